import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import search  # noqa: E402

VMID_HZ = 2.2e9


def table(gain_per_v, ratio=1.16, base=VMID_HZ):
    def frequency(band, offset_v):
        return base * ratio ** band * math.exp(gain_per_v * offset_v)
    return frequency


def counts(frequency, error=(0, 0, 0)):
    step = search.STEP_MV * 1e-3
    return ([search.count(frequency(band, 0.0), error=error[0]) for band in range(8)],
            [search.count(frequency(band, step), error=error[1]) for band in range(8)],
            [search.count(frequency(band, -step), error=error[2]) for band in range(8)])


def true_offset_mv(frequency, gain, level, band):
    return 1e3 * math.log((10 + level) * 250e6 / frequency(band, 0.0)) / gain


def test_ln_q_known_values():
    one = 1 << search.LN_BITS
    assert search.ln_q(1000, 1000) == 0
    assert search.ln_q(1221, 1000) / one == pytest.approx(math.log(1.221), abs=2e-3)
    assert search.ln_q(1000, 1221) == -search.ln_q(1221, 1000)


def test_divide_truncates_toward_zero():
    assert search.divide(7, 2) == 3
    assert search.divide(-7, 2) == -3
    assert search.divide(7, -2) == -3
    with pytest.raises(search.SearchError):
        search.divide(1, 0)


def test_offset_prediction_matches_an_exponential_band():
    frequency = table(4.0)
    choices = search.search(*counts(frequency))
    for choice in choices:
        assert choice.accepted
        truth = true_offset_mv(frequency, 4.0, choice.level, choice.band)
        assert choice.offset_mv == pytest.approx(truth, abs=0.5)


def test_band_nearest_the_target_is_kept():
    frequency = table(4.0)
    choices = search.search(*counts(frequency))
    for choice in choices:
        others = [abs(true_offset_mv(frequency, 4.0, choice.level, band) - search.TARGET_MV) for band in range(8)]
        assert others[choice.band] == pytest.approx(min(others), abs=0.5)


@pytest.mark.parametrize("gain, code", [(7.2, 0), (6.0, 1), (4.0, 3), (2.0, 7), (30.0, 0), (1.0, 7)])
def test_pump_code_for_a_known_gain(gain, code):
    frequency = table(gain)
    middle, high, low = counts(frequency)
    for offset_mv in (-120, 0, 20, 90):
        assert search.pump_code(search.lock_slope(offset_mv << search.OFFSET_BITS, middle[4], high[4], low[4])) == code


def test_slope_of_zero_or_less_takes_the_largest_code():
    assert search.pump_code(0) == 7
    assert search.pump_code(-500) == 7


def quadratic(gain_per_v, curvature_per_v2):
    """Exponential band whose K = gain + 2 curvature v varies linearly with the offset v from vmid."""
    def frequency(band, offset_v):
        return VMID_HZ * 1.16 ** band * math.exp(gain_per_v * offset_v + curvature_per_v2 * offset_v ** 2)
    return frequency


@pytest.mark.parametrize("offset_mv", [-120, -60, 0, 40, 90])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_slope_follows_a_gain_linear_in_vctrl(offset_mv, sign):
    # K from 4 per volt at vmid, rising toward one end by 10 per volt per volt
    frequency = quadratic(4.0, sign * -5.0)
    middle, high, low = counts(frequency)
    slope = search.lock_slope(offset_mv << search.OFFSET_BITS, middle[4], high[4], low[4])
    truth = 4.0 + 2 * sign * -5.0 * offset_mv * 1e-3
    assert slope / (1 << search.LN_BITS) / (search.STEP_MV * 1e-3) == pytest.approx(truth, abs=0.08)


def test_lock_point_beyond_vcal_takes_a_steeper_slope_than_its_secant():
    # steep below vmid: a level locking 100 mV below takes more than the secant below
    frequency = quadratic(4.0, -20.0)
    middle, high, low = counts(frequency)
    below = search.ln_q(middle[4], low[4])
    assert search.lock_slope(-100 << search.OFFSET_BITS, middle[4], high[4], low[4]) > 1.5 * below
    above = search.ln_q(high[4], middle[4])
    assert search.lock_slope(100 << search.OFFSET_BITS, middle[4], high[4], low[4]) < above


def test_level_no_band_covers_is_refused():
    frequency = table(4.0, base=0.5e9)
    choices = search.search(*counts(frequency))
    assert not choices[10].accepted
    assert choices[10].band == 7


def test_ties_go_to_the_lower_band():
    middle = [1000] * 8
    high = [1100] * 8
    low = [900] * 8
    choice = search.choose_level(0, middle, high, low)
    assert choice.band == 0


def test_band_that_does_not_tune_is_skipped():
    frequency = table(4.0)
    middle, high, low = counts(frequency)
    keep = search.choose_level(10, middle, high, low).band
    high[keep] = middle[keep]
    low[keep] = middle[keep]
    assert search.choose_level(10, middle, high, low).band != keep


@pytest.mark.parametrize("bad", [0, -3, None, 2.5, True])
def test_garbled_counts_fail(bad):
    middle, high, low = counts(table(4.0))
    middle[3] = bad
    with pytest.raises(search.SearchError):
        search.search(middle, high, low)


def test_missing_band_fails():
    middle, high, low = counts(table(4.0))
    with pytest.raises(search.SearchError):
        search.search(middle[:7], high, low)


def test_level_out_of_range_fails():
    middle, high, low = counts(table(4.0))
    with pytest.raises(search.SearchError):
        search.choose_level(11, middle, high, low)


def test_count_of_a_known_frequency():
    assert search.count(2.5e9) == 1024
    assert search.count(2.5e9, error=-1) == 1023
    with pytest.raises(search.SearchError):
        search.count(float("nan"))


@pytest.mark.parametrize("offset_mv, accepted", [(-129.0, True), (-131.0, False), (99.0, True), (101.0, False)])
def test_acceptance_reaches_further_below_vmid(offset_mv, accepted):
    choice = search.Choice(0, 0, round(offset_mv * (1 << search.OFFSET_BITS)), 0)
    assert choice.accepted == accepted


def true_curved_offset_mv(frequency, target_hz, band):
    low, high = -0.3, 0.3
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if frequency(band, middle) < target_hz else (low, middle)
    return 1e3 * 0.5 * (low + high)


@pytest.mark.parametrize("level, base", [(0, 2.9e9), (0, 2.75e9), (2, 3.3e9), (10, 4.5e9)])
def test_offset_of_a_band_steeper_below_vmid(level, base):
    # K = 4 - 40 v per volt: twice as steep 100 mV below vmid as at vmid
    def frequency(band, offset_v):
        return base * math.exp(4.0 * offset_v - 20.0 * offset_v ** 2)
    middle, high, low = counts(frequency)
    offset = search.band_offset_q(10 + level, middle[0], high[0], low[0]) / (1 << search.OFFSET_BITS)
    truth = true_curved_offset_mv(frequency, (10 + level) * 250e6, 0)
    secant = 1e3 * math.log((10 + level) * 250e6 / frequency(0, 0.0)) / (search.ln_q(middle[0], low[0]) / 65536 / 0.05)
    assert offset == pytest.approx(truth, abs=max(2.0, 0.06 * abs(truth)))
    if truth < -60:
        assert abs(secant - truth) > 2 * abs(offset - truth)


def test_far_band_is_bounded_and_still_refused():
    middle, high, low = [1000] * 8, [1001] * 8, [999] * 8
    choice = search.choose_level(10, middle, high, low)
    assert choice.band == 0 and not choice.accepted
