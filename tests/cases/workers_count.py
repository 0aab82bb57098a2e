import os
from pathlib import Path

FOLDER = Path(os.environ["WORKERS_CASE_FOLDER"])


def note():
    worker = os.environ["PYTEST_XDIST_WORKER"]
    (FOLDER / f"{worker}.txt").write_text(os.environ["PYTEST_XDIST_WORKER_COUNT"] + "\n")


def test_first():
    note()


def test_second():
    note()
