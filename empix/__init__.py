"""empix: sizing, netlists and layouts of pixel readout channels."""

import os


def cores():
    """Cores that this process may run on, as nproc counts them."""
    return len(os.sched_getaffinity(0))
