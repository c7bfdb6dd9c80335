import os

# The search runs one worker process per core, and numerical libraries would start one thread per core in
# each of them, so every library is held to one thread unless the caller says otherwise.
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
