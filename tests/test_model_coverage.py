import copy
import dataclasses
import json
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import coverage, search  # noqa: E402
from model.figures import conditions, extremes  # noqa: E402
from model.parameters import validate  # noqa: E402


def load():
    return json.loads((ROOT / "tests" / "cases" / "loop_tt.json").read_text())


def scaled(params, cold, hot=None):
    params = copy.deepcopy(params)
    for key, factor in (("0", cold), ("105", cold if hot is None else hot)):
        rows = params["band_table"][key]["f_hz"]
        for band in rows:
            rows[band] = [value * factor for value in rows[band]]
    return params


def uncovered(params, calibration=None):
    if calibration is not None:
        params = dict(params, calibration_temp_c=calibration)
    return coverage.uncovered_levels(validate(params))


@pytest.mark.parametrize("shift", [0.99, 1.02])
def test_shifted_table_stays_covered(shift):
    assert uncovered(scaled(load(), shift)) == 0


def test_table_no_band_covers():
    # band 7, the fastest, reaches 2.5 GHz only 109 mV above vmid, beyond the acceptance
    corner = validate(scaled(load(), 0.3))
    missing = [item.level for item in coverage.calibrate(corner, 0.0) if not item.covered]
    assert missing == list(range(11))
    assert coverage.uncovered_levels(corner) == 11
    assert corner.tables[0.0].lock(7, 2.5e9) - corner.vmid_v > search.ACCEPT_ABOVE_MV * 1e-3


def test_worst_calibration_history_in_both_orders():
    # the ring runs 30 % fast hot: bands kept hot lock above the guarded window cold, not the reverse
    drifted = scaled(load(), 1.0, 1.3)
    assert uncovered(drifted, 0.0) == 0
    assert uncovered(drifted, 105.0) == 5
    assert uncovered(drifted) == 5
    swapped = copy.deepcopy(drifted)
    swapped["band_table"]["0"], swapped["band_table"]["105"] = drifted["band_table"]["105"], drifted["band_table"]["0"]
    assert uncovered(swapped, 0.0) == 5
    assert uncovered(swapped, 105.0) == 0
    assert uncovered(swapped) == 5


def test_lock_inside_the_guard_is_uncovered():
    params = load()
    corner = validate(params)
    item = next(item for item in coverage.calibrate(corner, 0.0) if item.level == 10)
    band = item.bands[0]
    highest = max(item.lock_v[band, temp] for temp in (0.0, 105.0))
    for margin, covered in ((0.005, False), (0.015, True)):
        params["window_v"] = [0.20, highest + margin]
        found = next(item for item in coverage.calibrate(validate(params), 0.0) if item.level == 10)
        assert found.covered is covered


def test_lock_interpolated_in_log_frequency():
    corner = validate(load())
    table = corner.tables[0.0]
    vctrl = table.lock(3, 3.3e9)
    assert float(table.frequency(3, vctrl)) == pytest.approx(3.3e9, rel=1e-7)
    assert table.lock(3, 100e9) != table.lock(3, 100e9)


def level_code(corner, band_level, vcal_high):
    """Code the rule gives for a level with vcal_high moved and exact counts."""
    moved = dataclasses.replace(corner, vcal_high_v=vcal_high)
    return search.search(*coverage.counts(moved, 0.0), levels=[band_level])[0].code


def threshold_vcal(params, level=10):
    """vcal_high on the edge where the kept band's code changes, so a count of one moves the code."""
    corner = validate(params)
    code = level_code(corner, level, corner.vcal_high_v)
    low = corner.vcal_high_v
    high = next(vctrl for vctrl in np.arange(low, 0.5, 0.5e-3) if level_code(corner, level, vctrl) != code)
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if level_code(corner, level, middle) == code else (low, middle)
    return low, code, level_code(corner, level, high)


def test_counting_error_takes_both_codes():
    params = load()
    params["vcal_high_v"], code, other = threshold_vcal(params)
    assert abs(other - code) == 1
    corner = validate(params)
    item = next(item for item in coverage.calibrate(corner, 0.0) if item.level == 10)
    assert sorted({code for _, code in item.choices}) == sorted([code, other])
    found = {(entry.code, entry.passive_end) for entry in conditions(corner) if entry.level == 10
             and entry.calibration_temp_c == 0.0}
    assert {code, other} <= {entry[0] for entry in found}


def test_bandwidth_extremes_take_the_codes_that_move_them():
    params = load()
    params["vcal_high_v"], _, _ = threshold_vcal(params)
    picks = extremes(params)
    assert picks["bw_min"]["code"] < picks["bw_max"]["code"] or picks["bw_min"]["k_per_v"] < picks["bw_max"]["k_per_v"]
    figures = model.evaluate(params)
    assert figures["bw_min_mhz"] == pytest.approx(picks["bw_min"]["crossover_mhz"])
    assert figures["bw_max_mhz"] == pytest.approx(picks["bw_max"]["crossover_mhz"])


def test_bandwidth_extremes_are_the_same_with_the_tables_swapped():
    params = scaled(load(), 1.0, 1.1)
    swapped = copy.deepcopy(params)
    swapped["band_table"]["0"], swapped["band_table"]["105"] = params["band_table"]["105"], params["band_table"]["0"]
    forward, backward = extremes(params), extremes(swapped)
    for name in ("bw_min", "bw_max", "pm_min"):
        assert forward[name]["crossover_mhz"] == pytest.approx(backward[name]["crossover_mhz"], rel=1e-9)
    assert forward["bw_min"]["crossover_mhz"] < forward["bw_max"]["crossover_mhz"]
