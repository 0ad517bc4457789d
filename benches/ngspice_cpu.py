"""CPU seconds of a deck bench's ngspice run.

The deck ends with `shell python3 $ROOT/benches/ngspice_cpu.py cpu.txt`, which writes the CPU time
of the ngspice process above it, and the bench's post script reads the file back.
"""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError


def ngspice_seconds(pid):
    """User and system CPU seconds of the nearest ngspice process at or above pid."""
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise RuntimeError("no ngspice process above this one")


def cpu_seconds(path):
    """CPU seconds written by a deck's last line; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no CPU time; the deck did not reach its end")
    try:
        seconds = float(path.read_text().strip())
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    if not np.isfinite(seconds) or seconds <= 0:
        raise MeasureError(f"{path}: {seconds} CPU seconds")
    return seconds


if __name__ == "__main__":
    Path(sys.argv[1]).write_text(f"{ngspice_seconds(os.getppid()):.2f}\n")
