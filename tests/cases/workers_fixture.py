import os
from pathlib import Path

import pytest

FOLDER = Path(os.environ["WORKERS_CASE_FOLDER"])


def worker():
    return os.environ["PYTEST_XDIST_WORKER"]


@pytest.fixture(scope="module")
def written():
    # appended to, so that a second start of the fixture shows
    path = FOLDER / "written.txt"
    with path.open("a") as file:
        file.write(f"{worker()}\n")
    return path


@pytest.mark.xdist_group("written")
def test_first(written):
    (FOLDER / "first.txt").write_text(f"{worker()} saw {written.read_text()}")


def test_other_first():
    (FOLDER / "other_first.txt").write_text(f"{worker()}\n")


@pytest.mark.xdist_group("written")
def test_second(written):
    (FOLDER / "second.txt").write_text(f"{worker()} saw {written.read_text()}")


def test_other_second():
    (FOLDER / "other_second.txt").write_text(f"{worker()}\n")
