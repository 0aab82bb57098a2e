import os


def usable():
    # CI may run under taskset, where os.cpu_count() still counts every core
    return len(os.sched_getaffinity(0))


def worker_count(cores):
    """One pytest worker a usable core."""
    if cores < 1:
        raise ValueError(f"no worker fits on {cores} usable cores")
    return cores


def share(cores, workers):
    """The parallel runs that one worker's test may start."""
    if cores < 1 or workers < 1:
        raise ValueError(f"no share of {cores} cores among {workers} workers")
    return max(1, cores // workers)


def running_workers(environment=os.environ):
    """The workers of this run, as xdist tells each of them; 1 without xdist."""
    text = environment.get("PYTEST_XDIST_WORKER_COUNT")
    if text is None:
        return 1
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"PYTEST_XDIST_WORKER_COUNT is {text!r}, not a count of workers")
    return int(text)


def own_share():
    return share(usable(), running_workers())
