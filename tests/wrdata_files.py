from pathlib import Path

import numpy as np


def write_wrdata(path, columns):
    """A file as ngspice's wrdata leaves it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")
