from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROWS_MIN = 10           # a wave shorter than this is a run that stopped early


def parallel(jobs):
    """The results of calling each job, in the order of jobs, two at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(lambda job: job(), jobs))


def read_columns(path, names, what, error=ValueError):
    """The first len(names) columns of a table that ngspice's wrdata wrote, every value finite."""
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as cause:
        raise error(f"{path}: no {what} ({cause})") from None
    if table.shape[1] < len(names) or table.shape[0] < ROWS_MIN or not np.all(np.isfinite(table)):
        raise error(f"{path}: expected {', '.join(names[:-1])} and {names[-1]} columns of finite numbers")
    return tuple(table[:, index] for index in range(len(names)))
