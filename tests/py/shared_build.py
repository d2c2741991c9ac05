"""Builds that several tests need, made once per pytest run whatever worker asks first."""

import fcntl
import json
import os
from pathlib import Path


class SharedBuildError(Exception):
    pass


def run_folder(base_temp):
    """The folder that every worker of one pytest run shares.

    pytest-xdist gives each worker a base folder inside the one of the run (popen-gw0, popen-gw1, ...),
    so the shared folder is its parent; without workers it is the base folder itself.
    """
    base = Path(base_temp)
    return base.parent if os.environ.get("PYTEST_XDIST_WORKER") else base


def build_once(folder, name, make):
    """make(target) run once in folder/name under a file lock; every caller gets its JSON result.

    A build that failed is not tried again: later callers get its error.
    """
    target = Path(folder) / name
    done, failed = target / "done.json", target / "failed.txt"
    with open(Path(folder) / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            return json.loads(done.read_text())
        if failed.is_file():
            raise SharedBuildError(f"the shared build {name} failed before: {failed.read_text()}")
        target.mkdir(parents=True, exist_ok=True)
        try:
            text = json.dumps(make(target))
        except BaseException as error:
            failed.write_text(f"{type(error).__name__}: {error}")
            raise
        done.write_text(text)
        return json.loads(text)
