import multiprocessing

import pytest

from shared_build import SharedBuildError, build_once, run_folder


def count_and_wait(folder):
    """A build that leaves a mark of each run and takes long enough for a second caller to wait."""
    marks = folder.parent / "marks.txt"
    with open(marks, "a") as out:
        out.write("built\n")
    multiprocessing.Event().wait(0.5)
    return {"value": 7, "folder": str(folder)}


def call(folder, results):
    results.put(build_once(folder, "counted", count_and_wait))


def test_two_processes_build_once(tmp_path):
    results = multiprocessing.Queue()
    workers = [multiprocessing.Process(target=call, args=(tmp_path, results)) for _ in range(2)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(30)
    assert [worker.exitcode for worker in workers] == [0, 0]
    assert results.get(timeout=1) == results.get(timeout=1) == {"value": 7, "folder": str(tmp_path / "counted")}
    assert (tmp_path / "marks.txt").read_text() == "built\n"


def test_second_call_reads_the_first(tmp_path):
    first = build_once(tmp_path, "one", lambda folder: [1, 2])
    assert build_once(tmp_path, "one", lambda folder: pytest.fail("built twice")) == first == [1, 2]


def test_failed_build_fails_every_later_caller(tmp_path):
    def broken(folder):
        raise ValueError("no layout")

    with pytest.raises(ValueError):
        build_once(tmp_path, "broken", broken)
    with pytest.raises(SharedBuildError, match="no layout"):
        build_once(tmp_path, "broken", lambda folder: "would pass")


def test_result_that_is_not_json_fails(tmp_path):
    with pytest.raises(TypeError):
        build_once(tmp_path, "path", lambda folder: folder)
    with pytest.raises(SharedBuildError):
        build_once(tmp_path, "path", lambda folder: "would pass")


def test_workers_share_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PYTEST_XDIST_WORKER", "gw1")
    assert run_folder(tmp_path / "popen-gw1") == tmp_path
    monkeypatch.delenv("PYTEST_XDIST_WORKER")
    assert run_folder(tmp_path) == tmp_path

