"""retune-domino: a sizing and layout loop for footed domino cells on IHP SG13G2."""

import os as _os


def cores() -> int:
    """The cores this process may run on (its affinity, as `nproc` counts them; os.cpu_count() counts the
    machine's even under taskset or a CI runner's limit)."""
    return len(_os.sched_getaffinity(0)) or 1
