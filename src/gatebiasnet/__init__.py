# gatebiasnet
import os

# One BLAS thread per process, so that fits give the same numbers on any core count and
# the fit pool does not oversubscribe the machine.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
