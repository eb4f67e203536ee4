"""Measurements on the ngspice records of the tubhold testbenches."""

import os

# OpenBLAS starts a busy thread per core when numpy is imported. We use no BLAS, and the
# post commands run beside other benches, so we keep it to one thread unless told otherwise.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


class MeasurementError(Exception):
    """A record or table that cannot give the figure asked for."""
