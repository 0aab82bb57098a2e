import os
from pathlib import Path

import cores

# one thread per process; set before numpy loads in any test module
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

# the kit's sections and devices that the project uses, which load in
# 0.15 s where the kit's library takes about 5 s (tests/test_models.py)
os.environ["SCAPUF_MODELS"] = str(Path(__file__).resolve().parent.parent / "build" / "models" / "sky130.lib.spice")


# xdist's own count for -n auto takes psutil's physical cores, which ignore
# taskset, before the cores that this process may use
def pytest_xdist_auto_num_workers(config):
    return cores.worker_count(cores.usable())
