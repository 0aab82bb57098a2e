import os

# one thread per process, as every run of the project; a threaded BLAS on a
# shared machine made each small batched solve take seconds
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
