import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import logic_measure  # noqa: E402
from logic_measure import MeasureError  # noqa: E402

WINDOW_S = 1024 * 4e-9


def test_reference_rate_counts_exactly():
    assert logic_measure.count_bounds(250e6, WINDOW_S) == (1024, 1024)
    assert logic_measure.count_exact(1024, 250e6, WINDOW_S)
    assert not logic_measure.count_exact(1023, 250e6, WINDOW_S)
    assert not logic_measure.count_exact(1025, 250e6, WINDOW_S)


def test_fractional_rate_allows_floor_and_ceiling():
    assert logic_measure.count_bounds(300e6, WINDOW_S) == (1228, 1229)
    assert logic_measure.count_exact(1228, 300e6, WINDOW_S)
    assert logic_measure.count_exact(1229, 300e6, WINDOW_S)
    assert not logic_measure.count_exact(1230, 300e6, WINDOW_S)


def test_count_off_by_a_factor_of_two_fails():
    assert not logic_measure.count_exact(2 * 4383, 1.07e9, WINDOW_S)
    assert not logic_measure.count_exact(4383 // 2, 1.07e9, WINDOW_S)
    assert logic_measure.count_exact(4383, 1.07e9, WINDOW_S)


@pytest.mark.parametrize("f_hz", [0.0, -250e6, math.nan, math.inf, "250e6", True])
def test_garbled_rate_fails(f_hz):
    with pytest.raises(MeasureError):
        logic_measure.count_bounds(f_hz, WINDOW_S)


@pytest.mark.parametrize("count", [-1, 1024.0, None, True])
def test_garbled_count_fails(count):
    with pytest.raises(MeasureError):
        logic_measure.count_exact(count, 250e6, WINDOW_S)


def test_edges_in_window_take_the_start_and_leave_the_end():
    rises = [0, 4_000_000, 8_000_000, 12_000_000]
    assert logic_measure.edges_in(rises, 4_000_000, 12_000_000) == 2
    assert logic_measure.edges_in(rises, 4_000_001, 12_000_001) == 2
    assert logic_measure.edges_in(rises, 0, 16_000_000) == 4


def test_edges_out_of_order_fail():
    with pytest.raises(MeasureError):
        logic_measure.edges_in([0, 8_000_000, 4_000_000], 0, 16_000_000)
    with pytest.raises(MeasureError):
        logic_measure.edges_in([0, 4_000_000], 8, 4)


def test_short_period_is_found_against_the_smaller_n():
    periods = [16.0] * 5 + [20.0] * 5
    assert logic_measure.short_periods(periods, 16) == 0
    assert logic_measure.short_periods(periods + [12.0], 16) == 1
    # judged against the larger N by mistake, every old period would count
    assert logic_measure.short_periods(periods, 20) == 5


@pytest.mark.parametrize("periods, shortest", [([16.0, math.nan], 16), ([16.0, -3.0], 16), ([16.0], 2), ([16.0], 16.0)])
def test_garbled_periods_fail(periods, shortest):
    with pytest.raises(MeasureError):
        logic_measure.short_periods(periods, shortest)


def decaying(sign=1):
    return [(k * 4_000_000, sign * (-1) ** k * 100e-12 * 0.9 ** k) for k in range(60)]


def test_settle_time_of_a_known_decay():
    # 100 ps falling 10% a cycle is last above 20 ps at cycle 15
    assert logic_measure.settle_time_s(decaying(), 0, 20e-12, 240_000_000) == pytest.approx(60e-9)
    assert logic_measure.settle_time_s(decaying(-1), 0, 20e-12, 240_000_000) == pytest.approx(60e-9)


def test_settle_time_counts_from_its_start():
    assert logic_measure.settle_time_s(decaying(), 20_000_000, 20e-12, 240_000_000) == pytest.approx(40e-9)
    assert logic_measure.settle_time_s(decaying(), 0, 1e-9, 240_000_000) == 0.0


def test_unsettled_record_gives_none():
    errors = decaying() + [(240_000_000, 30e-12)]
    assert logic_measure.settle_time_s(errors, 0, 20e-12, 240_000_000) is None


def test_garbled_error_record_fails():
    with pytest.raises(MeasureError):
        logic_measure.settle_time_s([], 0, 20e-12, 1_000_000)
    with pytest.raises(MeasureError):
        logic_measure.settle_time_s([(8, 1e-12), (4, 1e-12)], 0, 20e-12, 1_000_000)
    with pytest.raises(MeasureError):
        logic_measure.settle_time_s([(4, math.nan)], 0, 20e-12, 1_000_000)
    with pytest.raises(MeasureError):
        logic_measure.settle_time_s(decaying(), 0, -20e-12, 240_000_000)


def test_relock_takes_the_worse_switch_over_in_either_order():
    for notes in (["relock 16 to 20: locked_after_switch_ns 459.0", "relock 20 to 16: locked_after_switch_ns 435.0"],
                  ["relock 20 to 16: locked_after_switch_ns 459.0", "relock 16 to 20: locked_after_switch_ns 435.0"]):
        assert logic_measure.locked_after_switch_ns(["start-up: locked 161.6 us after reset"] + notes) == 459.0


@pytest.mark.parametrize("notes", [
    ["relock 16 to 20: locked_after_switch_ns 459.0"],
    ["relock 16 to 20: locked_after_switch_ns 459.0", "relock 16 to 20: locked_after_switch_ns 435.0"],
    ["relock 16 to 20: locked_after_switch_ns 459.0", "relock 20 to 16: locked_after_switch_ns fast"],
    ["relock 16 to 20: locked_after_switch_ns 459.0", "relock 20 to 16: locked_after_switch_ns nan"],
    ["relock 16 to 20: locked_after_switch_ns -4", "relock 20 to 16: locked_after_switch_ns 435.0"],
    [],
])
def test_missing_or_garbled_relock_fails(notes):
    with pytest.raises(MeasureError):
        logic_measure.locked_after_switch_ns(notes)
