"""Prescaler figures: wrong output periods in each mode at 6.25 GHz."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, division_errors, figure, load_columns, supply_level
from ngspice_cpu import cpu_seconds

STARTUP_EDGES = 3
MIN_PERIODS = 24


def judge(path, ratio, mode_high):
    columns = load_columns(path, ("v(clk)", "v(q)", "v(mc)", "v(vdd)"))
    time = columns["time"]
    supply = supply_level(columns, path)
    mode = columns["v(mc)"][len(time) // 10:]
    held = np.min(mode) > 0.9 * supply if mode_high else np.max(mode) < 0.1 * supply
    if not held:
        raise MeasureError(f"{path}: mc is not held at the mode of this run")
    clock_edges = crossings(time, columns["v(clk)"], supply / 2, "rise")
    output_edges = crossings(time, columns["v(q)"], supply / 2, "rise")
    if len(output_edges) <= STARTUP_EDGES + MIN_PERIODS:
        raise MeasureError(f"{path}: {len(output_edges)} output edges, too few to judge {MIN_PERIODS} periods")
    errors, periods, counts = division_errors(clock_edges, output_edges[STARTUP_EDGES:], {ratio})
    if periods < MIN_PERIODS:
        raise MeasureError(f"{path}: only {periods} periods judged")
    wrong = sorted(set(count for count in counts if count != ratio))
    print(f"divide-by-{ratio}: {periods} periods judged, {errors} wrong, wrong counts {wrong}")
    return errors, periods


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    errors4, periods4 = judge(run / "divide4.txt", 4, mode_high=True)
    errors3, periods3 = judge(run / "divide3.txt", 3, mode_high=False)
    figure("errors", errors3 + errors4)
    figure("periods", periods3 + periods4)
    figure("errors_div3", errors3)
    figure("errors_div4", errors4)
    figure("periods_div3", periods3)
    figure("periods_div4", periods4)
    figure("cpu_s", cpu_seconds(run / "cpu.txt"))


if __name__ == "__main__":
    main()
