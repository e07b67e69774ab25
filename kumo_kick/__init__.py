"""Sizing tool for the cold-start chain of harvester-powered sensor nodes."""

import os

# Every model and search worker runs on one thread, as every ngspice run does, so that the
# workers share the cores and a run takes the same time whatever else the machine does. The
# counts are set whatever the environment held, and before numpy is first imported.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

__version__ = "0.1.0"
