"""suvira: wire models of the sky130A stack."""

import os

__version__ = "0.1.0"

# Keep numeric libraries to one thread; the commands run one worker per core
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
