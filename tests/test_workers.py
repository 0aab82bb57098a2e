import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import cores
from netlists import devices, extract

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.mark.parametrize("usable", [1, 2, 3, 8, 64])
def test_one_worker_a_core(usable):
    assert cores.worker_count(usable) == usable


def test_no_cores_fail():
    with pytest.raises(ValueError):
        cores.worker_count(0)


@pytest.mark.parametrize("usable, workers, share", [(1, 1, 1), (2, 2, 1), (3, 2, 1), (7, 2, 3), (8, 3, 2), (8, 1, 8)])
def test_share(usable, workers, share):
    assert cores.share(usable, workers) == share


def test_share_never_exceeds_a_workers_part():
    for usable in range(1, 17):
        for workers in range(1, cores.worker_count(usable) + 1):
            assert 1 <= cores.share(usable, workers) <= usable // workers


# an explicit -n wider than the cores still leaves each worker one run
def test_share_of_more_workers_than_cores_is_one():
    assert cores.share(2, 3) == 1


@pytest.mark.parametrize("usable, workers", [(0, 1), (2, 0)])
def test_share_of_nothing_fails(usable, workers):
    with pytest.raises(ValueError):
        cores.share(usable, workers)


def test_workers_without_xdist_are_one():
    assert cores.running_workers({}) == 1


@pytest.mark.parametrize("text", ["two", "", "0", "-1", " 2", "2.0"])
def test_garbled_worker_count_fails(text):
    with pytest.raises(ValueError):
        cores.running_workers({"PYTEST_XDIST_WORKER_COUNT": text})


def pytest_run(case, folder, options, affinity=None):
    """A run of pytest on a case module, whose tests leave notes in folder."""
    folder.mkdir()
    environment = {name: value for name, value in os.environ.items() if not name.startswith("PYTEST_")}
    environment["WORKERS_CASE_FOLDER"] = str(folder)

    # The rootdir brings in tests/conftest.py, whose worker count is under
    # test; the cache would be shared with this run's.
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir", ROOT / "tests",
               *options, CASES / case]
    if affinity is not None:
        command = ["taskset", "-c", affinity, *command]
    run = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return {path.stem: path.read_text() for path in folder.glob("*.txt")}


# xdist's own -n auto takes psutil's count of physical cores, which taskset
# does not narrow: here 8 workers under taskset -c 0.
@pytest.mark.parametrize("affinity, workers", [("0", 1), ("0,1", 2)])
def test_auto_starts_a_worker_a_usable_core(affinity, workers, tmp_path):
    notes = pytest_run("workers_count.py", tmp_path / "run", ["-n", "auto", "--dist", "loadgroup"], affinity)
    assert sorted(notes) == [f"gw{index}" for index in range(workers)]
    assert set(notes.values()) == {f"{workers}\n"}


def test_grouped_fixture_starts_once(tmp_path):
    notes = pytest_run("workers_fixture.py", tmp_path / "run", ["-n", "2", "--dist", "loadgroup"])
    grouped = notes["written"].strip()
    assert grouped in ("gw0", "gw1")
    assert notes["first"] == notes["second"] == f"{grouped} saw {grouped}\n"
    assert {grouped, notes["other_first"].strip(), notes["other_second"].strip()} == {"gw0", "gw1"}


def test_ungrouped_fixture_starts_on_each_worker(tmp_path):
    notes = pytest_run("workers_fixture.py", tmp_path / "run", ["-n", "2", "--dist", "load"])
    assert sorted(notes["written"].split()) == ["gw0", "gw1"]


# two extractions at once, as two workers may start them
def test_extractions_at_once_keep_apart(tmp_path):
    shared = ROOT / "build" / "extracted" / "sca_unit.spice"
    assert shared.is_file(), f"{shared} is missing: run make"
    written = shared.stat().st_mtime_ns
    with ThreadPoolExecutor(2) as pool:
        first, second = pool.map(lambda name: extract("sca_unit", tmp_path / name), ["first", "second"])
    assert devices(first, "sca_unit") == devices(second, "sca_unit") == devices(shared, "sca_unit")
    assert shared.stat().st_mtime_ns == written


def fake_tree(folder):
    """The project's tree of links, with a stand-in for benches/solve."""
    folder.mkdir()
    for path in ROOT.iterdir():
        if path.name != "benches":
            (folder / path.name).symlink_to(path)
    (folder / "benches").mkdir()
    for path in (ROOT / "benches").iterdir():
        if path.name != "solve":
            (folder / "benches" / path.name).symlink_to(path)
    (folder / "benches" / "solve").symlink_to(CASES / "convergence_fake_solve")
    return folder


def most_at_once(record):
    running = most = 0
    for line in record.read_text().split():
        running += {"start": 1, "end": -1}[line]
        most = max(most, running)
    return most


# two runs in the first phase and four in the second
@pytest.mark.parametrize("jobs, most", [(None, 4), ("3", 3), ("1", 1)])
def test_convergence_runs_no_wider_than_asked(jobs, most, tmp_path):
    tree = fake_tree(tmp_path / "tree")
    environment = {name: value for name, value in os.environ.items() if name != "SCAPUF_JOBS"}
    if jobs is not None:
        environment["SCAPUF_JOBS"] = jobs
    run = subprocess.run([tree / "benches" / "convergence" / "run", "tt_mm", "27", "1.8", "tt", "64", "0.3", "6", "op",
                          tmp_path / "run"], capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stdout + run.stderr
    assert most_at_once(tmp_path / "run" / "overlap.txt") == most


@pytest.mark.parametrize("jobs", ["0", "two", "", "-1", "1.5"])
def test_garbled_convergence_width_fails(jobs, tmp_path):
    run = subprocess.run([ROOT / "benches" / "convergence" / "run", "tt_mm", "27", "1.8", "tt", "64", "0.3", "6", "op",
                          tmp_path / "run"], capture_output=True, text=True, env=dict(os.environ, SCAPUF_JOBS=jobs))
    assert run.returncode == 2
    assert "SCAPUF_JOBS" in run.stderr
    assert not (tmp_path / "run").exists()
