import os
from pathlib import Path

import pytest


@pytest.fixture(scope="session")
def repo_root():
    return Path(__file__).resolve().parents[2]


# ZGS_BUILD_DIR points the view tests at another output folder
@pytest.fixture(scope="session")
def build_dir(repo_root):
    return Path(os.environ.get("ZGS_BUILD_DIR", repo_root / "build")).resolve()
