import math

import numpy as np
import pytest

from measure import (MeasureError, average_power, band_overlap, crossings, division_errors, figure,
                     frequency, load_columns, load_wrdata, lock_decision, phase_errors, supply_level,
                     tuning_gain)


def write(tmp_path, text, name="run.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# load_wrdata

def test_load_columns_requires_every_name(tmp_path):
    path = write(tmp_path, "time v(a) v(vdd)\n0 0.1 0.7\n1e-9 0.2 0.7\n")
    assert set(load_columns(path, ["v(a)", "v(vdd)"])) == {"time", "v(a)", "v(vdd)"}
    with pytest.raises(MeasureError, match="no column v\\(b\\)"):
        load_columns(path, ["v(a)", "v(b)"])


@pytest.mark.parametrize("values, level", [([0.7, 0.7, 0.69], 0.7), ([0.665, 0.0, 0.665], 0.665)])
def test_supply_level_is_the_median(values, level):
    assert supply_level({"v(vdd)": np.array(values)}, "run.txt") == pytest.approx(level)


@pytest.mark.parametrize("values", [[0.0, 0.0, 0.0], [0.3, 0.3, 0.7]])
def test_supply_level_rejects_a_dead_supply(values):
    with pytest.raises(MeasureError, match="supply reads"):
        supply_level({"v(vdd)": np.array(values)}, "run.txt")


def test_load_wrdata_reads_named_columns(tmp_path):
    path = write(tmp_path, " time            v(a)            v(b)\n"
                           " 0.00000000e+00  1.00000000e-01 -2.00000000e-01\n"
                           "\n"
                           " 1.00000000e-12  3.00000000e-01  4.00000000e-01\n"
                           " 2.00000000e-12  5.00000000e-01  6.00000000e-01\n")
    columns = load_wrdata(path)
    assert list(columns) == ["time", "v(a)", "v(b)"]
    np.testing.assert_allclose(columns["time"], [0.0, 1e-12, 2e-12])
    np.testing.assert_allclose(columns["v(a)"], [0.1, 0.3, 0.5])
    np.testing.assert_allclose(columns["v(b)"], [-0.2, 0.4, 0.6])


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-12\n2e-12 3\n",
    "time v(a)\n0 1\n1e-12 2 9\n",
    "time v(a)\n0 1\n1e-12 two\n",
    "time v(a)\n0 1\n1e-12 nan\n",
    "time v(a)\n0 1\n1e-12 inf\n",
    "time v(a)\n2e-12 1\n1e-12 2\n",
], ids=["empty", "header only", "one sample", "short row", "long row", "word", "nan", "inf", "time falls"])
def test_load_wrdata_rejects_garbled_files(tmp_path, text):
    with pytest.raises(MeasureError):
        load_wrdata(write(tmp_path, text))


def test_load_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "absent.txt")


def test_load_wrdata_rejects_repeated_names(tmp_path):
    path = write(tmp_path, "frequency v(out) v(out)\n1e6 0.5 -0.1\n2e6 0.4 -0.2\n")
    with pytest.raises(MeasureError):
        load_wrdata(path)


def test_load_wrdata_rejects_a_file_without_names(tmp_path):
    path = write(tmp_path, "0 0.1\n1e-12 0.2\n2e-12 0.3\n3e-12 0.4\n")
    with pytest.raises(MeasureError):
        load_wrdata(path)


# crossings

def triangle(cycles=4, period=1e-9, samples=100):
    """0 V to 1 V in the first half of each period and back in the second."""
    time = np.linspace(0.0, cycles * period, cycles * samples + 1)
    phase = (time / period) % 1.0
    return time, np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def test_crossings_rise_and_fall_at_a_level():
    time, value = triangle()
    cycles = np.arange(4) * 1e-9
    np.testing.assert_allclose(crossings(time, value, 0.25), cycles + 0.125e-9, rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(time, value, 0.25, "rise"), cycles + 0.125e-9, rtol=0, atol=1e-18)
    np.testing.assert_allclose(crossings(time, value, 0.25, "fall"), cycles + 0.875e-9, rtol=0, atol=1e-18)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.2, 1.0, 0.0])
    np.testing.assert_allclose(crossings(time, value, 0.6), [1.5])
    np.testing.assert_allclose(crossings(time, value, 0.6, "fall"), [2.4])


def test_crossings_of_a_level_never_reached():
    time, value = triangle()
    assert len(crossings(time, value, 1.5)) == 0


@pytest.mark.parametrize("time, value, edge", [
    (np.arange(5.0), np.arange(4.0), "rise"),
    (np.arange(1.0), np.arange(1.0), "rise"),
    (np.ones((3, 2)), np.ones((3, 2)), "rise"),
    (np.arange(5.0), np.arange(5.0), "both"),
], ids=["unequal", "one sample", "two-dimensional", "edge name"])
def test_crossings_reject_bad_input(time, value, edge):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5, edge)


# frequency

def test_frequency_of_regular_edges():
    edges = 0.3e-9 + np.arange(11) / 2.5e9
    assert frequency(edges) == pytest.approx(2.5e9, rel=1e-12)


def test_frequency_skips_start_up_edges():
    edges = np.concatenate(([0.0, 0.1e-9, 0.15e-9], 1e-9 + np.arange(6) / 4e9))
    assert frequency(edges, skip=3) == pytest.approx(4e9, rel=1e-12)
    assert frequency(edges) != pytest.approx(4e9, rel=1e-3)


@pytest.mark.parametrize("edges, skip", [([], 0), ([0.0, 1e-9], 0), ([0.0, 1e-9, 2e-9, 3e-9], 2)])
def test_frequency_needs_three_edges(edges, skip):
    with pytest.raises(MeasureError):
        frequency(edges, skip)


# division_errors

def divided(counts, period=0.16e-9, delay=30e-12, lead=3, trail=3):
    """Input edges, and output edges that follow every counts[k] input edges."""
    total = lead + sum(counts) + trail
    inputs = np.arange(total) * period
    marks = lead + np.concatenate(([0], np.cumsum(counts)))
    return inputs, inputs[marks] + delay


def test_division_errors_of_a_clean_divide_by_four():
    inputs, outputs = divided([4] * 8)
    errors, judged, counts = division_errors(inputs, outputs, {4})
    assert (errors, judged, counts) == (0, 8, [4] * 8)


def test_division_errors_count_wrong_periods():
    inputs, outputs = divided([4, 4, 3, 4, 5, 4])
    assert division_errors(inputs, outputs, {3, 4}) == (1, 6, [4, 4, 3, 4, 5, 4])
    assert division_errors(inputs, outputs, {4}) == (2, 6, [4, 4, 3, 4, 5, 4])
    assert division_errors(inputs, outputs, {3}) == (5, 6, [4, 4, 3, 4, 5, 4])


def test_division_errors_judge_only_periods_inside_the_input():
    inputs, outputs = divided([4] * 6)
    outputs = np.concatenate(([inputs[0] - 1e-9], outputs, [inputs[-1] + 1e-9]))
    assert division_errors(inputs, outputs, {4}) == (0, 6, [4] * 6)


@pytest.mark.parametrize("inputs, outputs", [
    (np.arange(10) * 1e-10, [5e-10]),
    ([0.0], [1e-10, 2e-10]),
    (np.arange(10) * 1e-10, [2e-9, 3e-9]),
], ids=["one output edge", "one input edge", "no period inside"])
def test_division_errors_reject_too_few_edges(inputs, outputs):
    with pytest.raises(MeasureError):
        division_errors(inputs, outputs, {4})


# band_overlap

def test_band_overlap_is_a_share_of_the_narrower_band():
    # lower pair overlaps 0.2 of a 1.0 span, upper pair 0.5 of a 1.2 span
    bands = [(1.0, 2.0), (1.8, 3.0), (2.5, 4.0)]
    assert band_overlap(bands) == pytest.approx(20.0)
    assert band_overlap(bands[::-1]) == pytest.approx(20.0)
    assert band_overlap([bands[1], bands[0], bands[2]]) == pytest.approx(20.0)


def test_band_overlap_finds_the_worst_pair_in_either_place():
    lower_worst = [(2.0, 3.0), (2.9, 4.0), (3.5, 5.0)]
    upper_worst = [(2.0, 3.0), (2.5, 3.6), (3.5, 5.0)]
    assert band_overlap(lower_worst) == pytest.approx(10.0)
    assert band_overlap(upper_worst) == pytest.approx(100.0 * 0.1 / 1.1)
    assert band_overlap(lower_worst[::-1]) == pytest.approx(10.0)
    assert band_overlap(upper_worst[::-1]) == pytest.approx(100.0 * 0.1 / 1.1)


def test_band_overlap_of_a_gap_is_negative():
    assert band_overlap([(2.5, 3.5), (1.0, 2.0)]) == pytest.approx(-50.0)


@pytest.mark.parametrize("bands", [
    [(1.0, 2.0)],
    [(1.0, 2.0), (2.5, 2.5)],
    [(1.0, 2.0), (3.0, 2.5)],
    [(1.0, 2.0), (math.nan, 2.5)],
    [(1.0, math.inf), (1.5, 2.5)],
], ids=["one band", "empty band", "reversed band", "nan", "inf"])
def test_band_overlap_rejects_bad_bands(bands):
    with pytest.raises(MeasureError):
        band_overlap(bands)


# phase_errors

def test_phase_errors_are_positive_when_the_divider_is_late():
    reference = np.arange(10) * 4e-9
    late = phase_errors(reference, reference[2:8] + 20e-12)
    early = phase_errors(reference, reference[2:8] - 30e-12)
    np.testing.assert_allclose(late, 20e-12, rtol=0, atol=1e-21)
    np.testing.assert_allclose(early, -30e-12, rtol=0, atol=1e-21)


def test_phase_errors_take_the_nearest_reference_edge():
    reference = np.arange(10) * 4e-9
    divider = np.array([-50e-12, 5.9e-9, 6.1e-9, 12e-9, 36.07e-9])
    expected = [-50e-12, 1.9e-9, -1.9e-9, 0.0, 70e-12]
    np.testing.assert_allclose(phase_errors(reference, divider), expected, rtol=0, atol=1e-21)
    np.testing.assert_allclose(phase_errors(reference[::-1], divider[::-1]), expected, rtol=0, atol=1e-21)


@pytest.mark.parametrize("reference, divider", [([0.0], [1e-9]), ([0.0, 4e-9], [])],
                         ids=["one reference edge", "no divider edge"])
def test_phase_errors_reject_too_few_edges(reference, divider):
    with pytest.raises(MeasureError):
        phase_errors(reference, divider)


# lock_decision

PERIOD = 4e-9


def lock_inputs(count=30, mean=5e-12, wobble=2e-12):
    times = np.arange(count) * PERIOD
    errors = mean + wobble * (-1.0) ** np.arange(count)
    periods = np.full(count - 1, PERIOD)
    return times, errors, periods


def test_lock_decision_of_a_steady_loop():
    times, errors, periods = lock_inputs()
    locked, mean, lock_time = lock_decision(times, errors, periods, PERIOD)
    assert locked == 1
    assert mean == pytest.approx(5e-12, abs=0.2e-12)
    assert lock_time == times[0]


def test_lock_decision_reports_the_last_edge_outside_the_band():
    times, errors, periods = lock_inputs()
    errors[:8] = 100e-12
    locked, _, lock_time = lock_decision(times, errors, periods, PERIOD)
    assert (locked, lock_time) == (1, times[7])


@pytest.mark.parametrize("position", [-20, -1], ids=["first of window", "last of window"])
@pytest.mark.parametrize("step", [15e-12, -15e-12], ids=["late", "early"])
def test_lock_decision_rejects_one_stray_error(position, step):
    times, errors, periods = lock_inputs()
    errors[position] += step
    locked, _, lock_time = lock_decision(times, errors, periods, PERIOD)
    assert locked == 0
    assert lock_time == times[position]


@pytest.mark.parametrize("mean, locked", [(40e-12, 1), (-40e-12, 1), (60e-12, 0), (-60e-12, 0)])
def test_lock_decision_limits_the_mean_of_either_sign(mean, locked):
    times, errors, periods = lock_inputs(mean=mean)
    result = lock_decision(times, errors, periods, PERIOD)
    assert result[0] == locked
    assert result[1] == pytest.approx(abs(mean), abs=0.2e-12)


@pytest.mark.parametrize("position", [-20, -1], ids=["first of window", "last of window"])
@pytest.mark.parametrize("step", [2e-12, -2e-12], ids=["long", "short"])
def test_lock_decision_rejects_one_wrong_period(position, step):
    times, errors, periods = lock_inputs()
    periods[position] += step
    assert lock_decision(times, errors, periods, PERIOD)[0] == 0


def test_lock_decision_ignores_a_wrong_period_before_the_window():
    times, errors, periods = lock_inputs()
    periods[-21] += 50e-12
    assert lock_decision(times, errors, periods, PERIOD)[0] == 1


@pytest.mark.parametrize("times, errors, periods", [
    (np.arange(30) * PERIOD, np.zeros(29), np.full(29, PERIOD)),
    (np.arange(19) * PERIOD, np.zeros(19), np.full(19, PERIOD)),
    (np.arange(30) * PERIOD, np.zeros(30), np.full(19, PERIOD)),
], ids=["unequal", "too few edges", "too few periods"])
def test_lock_decision_rejects_bad_input(times, errors, periods):
    with pytest.raises(MeasureError):
        lock_decision(times, errors, periods, PERIOD)


# average_power

def test_average_power_of_a_constant_current():
    time = np.linspace(0.0, 10e-9, 101)
    assert average_power(time, np.full(101, 1e-3), 0.7, 1.23e-9, 8.71e-9) == pytest.approx(0.7e-3, rel=1e-12)


def test_average_power_of_a_ramp_between_samples():
    time = np.linspace(0.0, 10e-9, 11)
    current = 1e5 * time
    start, stop = 2.5e-9, 7.25e-9
    expected = 0.7 * 1e5 * (start + stop) / 2
    assert average_power(time, current, np.full(11, 0.7), start, stop) == pytest.approx(expected, rel=1e-12)


def test_average_power_of_a_half_duty_pulse():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9, 2e-9 + 1e-15, 3e-9])
    current = np.array([2e-3, 2e-3, 0.0, 0.0, 2e-3, 2e-3])
    assert average_power(time, current, 0.7, 0.0, 2e-9) == pytest.approx(0.7e-3, rel=1e-5)
    assert average_power(time, -current, 0.7, 0.0, 2e-9) == pytest.approx(-0.7e-3, rel=1e-5)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 5e-9), (6e-9, 5e-9)],
                         ids=["before", "after", "empty", "reversed"])
def test_average_power_rejects_a_window_outside_the_run(start, stop):
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(11), 0.7, start, stop)


def test_average_power_rejects_unequal_lengths():
    time = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(MeasureError):
        average_power(time, np.ones(10), 0.7, 1e-9, 5e-9)


def test_average_power_rejects_a_current_that_is_not_finite():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.ones(11)
    current[3] = math.nan
    with pytest.raises(MeasureError):
        average_power(time, current, 0.7, 1e-9, 5e-9)


# tuning_gain

def test_tuning_gain_at_both_ends():
    vctrl = np.array([0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50])
    freq = 3e9 + 9e9 * (vctrl - 0.35)
    low, high = tuning_gain(vctrl, freq)
    assert low == pytest.approx(9e9 / 1.65e9, rel=1e-9)
    assert high == pytest.approx(9e9 / 4.35e9, rel=1e-9)
    order = [3, 6, 0, 5, 1, 4, 2]
    assert tuning_gain(vctrl[order], freq[order]) == pytest.approx((low, high), rel=1e-12)
    assert tuning_gain(vctrl[::-1], freq[::-1]) == pytest.approx((low, high), rel=1e-12)


def test_tuning_gain_keeps_its_sign():
    vctrl = np.array([0.2, 0.3, 0.4, 0.5])
    low, high = tuning_gain(vctrl, 4e9 - 2e9 * vctrl)
    assert low == pytest.approx(-2e9 / 3.6e9, rel=1e-9)
    assert high == pytest.approx(-2e9 / 3.0e9, rel=1e-9)


@pytest.mark.parametrize("vctrl, freq", [([0.2], [3e9]), ([0.2, 0.3, 0.4], [3e9, 3.1e9])],
                         ids=["one point", "unequal"])
def test_tuning_gain_rejects_a_short_curve(vctrl, freq):
    with pytest.raises(MeasureError):
        tuning_gain(vctrl, freq)


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
def test_tuning_gain_rejects_a_repeated_vctrl():
    with pytest.raises(MeasureError):
        tuning_gain([0.2, 0.2, 0.3], [3.0e9, 3.1e9, 3.2e9])


# figure

def test_figure_prints_one_name_and_value(capsys):
    figure("ring.f_low_ghz", 2.41234567)
    assert capsys.readouterr().out == "ring.f_low_ghz = 2.41235\n"
