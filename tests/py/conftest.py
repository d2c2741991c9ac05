import os
from pathlib import Path

import pytest

import shared_build


@pytest.fixture(scope="session")
def repo_root():
    return Path(__file__).resolve().parents[2]


# ZGS_BUILD_DIR points the view tests at another output folder
@pytest.fixture(scope="session")
def build_dir(repo_root):
    return Path(os.environ.get("ZGS_BUILD_DIR", repo_root / "build")).resolve()


# the folder of builds that every worker of this run shares (see shared_build.build_once)
@pytest.fixture(scope="session")
def shared_folder(tmp_path_factory):
    return shared_build.run_folder(tmp_path_factory.getbasetemp())


# the router cases that `make cases` builds
@pytest.fixture(scope="session")
def cases_dir(build_dir):
    return build_dir / "cases"
