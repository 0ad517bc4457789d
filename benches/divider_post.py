"""Divider figures: input edges in every div_clk period for each division code at 2 and 7 GHz."""

import os
from pathlib import Path

from measure import MeasureError, crossings, division_errors, figure, load_columns, supply_level

FREQUENCIES = ["2e9", "7e9"]
PAIRS = [(3, 1), (3, 2), (4, 0), (4, 1), (4, 2), (5, 0), (5, 1), (5, 2), (6, 0), (6, 1), (6, 2)]
PERIODS_PER_RUN = 2


def judge(path, modulus):
    """Wrong periods and periods judged in one run; a period that never came counts as wrong."""
    columns = load_columns(path, ("v(clk)", "v(div_clk)", "v(vdd)"))
    time = columns["time"]
    supply = supply_level(columns, path)
    clock_edges = crossings(time, columns["v(clk)"], supply / 2, "rise")
    if len(clock_edges) < PERIODS_PER_RUN * modulus:
        raise MeasureError(f"{path}: {len(clock_edges)} input edges, the run stopped early")
    output_edges = crossings(time, columns["v(div_clk)"], supply / 2, "rise")
    if len(output_edges) < 2:
        return PERIODS_PER_RUN, 0, []
    errors, periods, counts = division_errors(clock_edges, output_edges, {modulus})
    missing = max(0, PERIODS_PER_RUN - periods)
    return errors + missing, periods, counts


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    total_errors = 0
    total_periods = 0
    pairs_ok = 0
    for p, s in PAIRS:
        modulus = 3 * p + s
        pair_errors = 0
        for frequency in FREQUENCIES:
            errors, periods, counts = judge(run / f"divide_{modulus}_{frequency}.txt", modulus)
            print(f"P {p} S {s} N {modulus} at {float(frequency) / 1e9:g} GHz: counts {counts}, {errors} wrong")
            pair_errors += errors
            total_errors += errors
            total_periods += periods
        if pair_errors == 0:
            pairs_ok += 1
    figure("divider_errors", total_errors)
    figure("divider_periods", total_periods)
    figure("pairs_ok", pairs_ok)


if __name__ == "__main__":
    main()
