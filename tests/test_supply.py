import copy
import math

import numpy as np
import pytest

import supply
from measure import MeasureError

PERIOD = 200e-12
STEP_AT = 3e-9
STOP = 11.5e-9


def reference_train(period=PERIOD, start=0.1e-9, stop=STOP):
    return np.arange(start, stop, period)


def bump(since, peak=-20e-12, final=-8e-12, tau=0.4e-9):
    """Time error of a fast step: a peak near tau that settles to final."""
    since = np.maximum(since, 0.0)
    return peak * (since / tau) * np.exp(1 - since / tau) + final * (1 - np.exp(-since / tau))


def stepped_train(reference, slope, **shape):
    since = np.maximum(reference - STEP_AT, 0.0)
    return reference + slope * since + bump(since, **shape)


def phase_train(rate, stop=supply.HELD_STOP_S, drift=-5e-4, tau=10e-9, start_up=0.0, quick=0.5e-9):
    """Edges where the phase rate (t + drift tau (1 - exp(-t/tau)) + start_up quick (1 - exp(-t/quick)))
    passes a whole cycle: a ring whose frequency drifts by drift after its start, as every run does,
    and moves by start_up over the first nanoseconds, as a run from another operating point may."""
    time = np.arange(0.0, stop, 0.1e-12)
    phase = rate * (time + drift * tau * (1 - np.exp(-time / tau)) + start_up * quick * (1 - np.exp(-time / quick)))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


# settled shift of a held run

@pytest.mark.parametrize("shift", [3.4e-4, -1.7e-4])
def test_settled_shift_reads_the_held_run_against_the_reference(shift):
    reference = phase_train(5e9)
    held = phase_train(5e9 * (1 + shift), start_up=2e-3)
    assert supply.settled_shift(reference, held) == pytest.approx(shift, rel=1e-3)
    assert supply.settled_shift(held, reference) == pytest.approx(-shift / (1 + shift), rel=1e-3)


def test_settled_shift_averages_the_interpolation_sawtooth_on_the_edges():
    # edges that slide along a 4 ps time grid, each read up to 0.1 ps off
    reference = phase_train(5e9)
    held = phase_train(5e9 * (1 + 3.4e-4))
    sawtooth = 0.1e-12 * ((held % 4e-12) / 4e-12 - 0.5)
    assert supply.settled_shift(reference, held + sawtooth) == pytest.approx(3.4e-4, rel=0.03)


def test_settled_shift_is_counted_after_the_start():
    reference = phase_train(5e9)
    held = phase_train(5e9 * (1 + 3.4e-4), start_up=-2e-2, quick=1e-9)
    assert abs(supply.settled_shift(reference, held, start=0.5e-9) / 3.4e-4 - 1) > 0.2
    assert supply.settled_shift(reference, held) == pytest.approx(3.4e-4, rel=0.02)


@pytest.mark.parametrize("change", ["empty", "falling", "nan", "short", "unpaired", "ends early"])
def test_settled_shift_rejects_bad_trains(change):
    reference = phase_train(5e9)
    held = phase_train(5e9 * (1 + 3.4e-4))
    stop = supply.HELD_STOP_S
    if change == "empty":
        held = np.array([])
    elif change == "falling":
        held = held[::-1]
    elif change == "nan":
        held[30] = np.nan
    elif change == "short":
        stop = supply.SETTLED_FROM_S + 0.5e-9
    elif change == "unpaired":
        held = phase_train(10e9)
    elif change == "ends early":
        held = held[held < 16e-9]
    with pytest.raises(MeasureError):
        supply.settled_shift(reference, held, stop=stop)


# time error of a step

@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_step_time_error_removes_the_settled_shift(slope):
    reference = reference_train()
    stepped = stepped_train(reference, slope)
    shift = -slope / (1 + slope)
    since = reference[reference > STEP_AT] - STEP_AT
    worst = bump(since)[np.argmax(np.abs(bump(since)))]
    assert worst < -20e-12
    assert supply.step_time_error(reference, stepped, STEP_AT, shift) == pytest.approx(worst, abs=0.05e-12)
    # the shift with its sign swapped leaves 34 ps at the span's end
    assert abs(supply.step_time_error(reference, stepped, STEP_AT, -shift) - worst) > 10e-12


def test_a_later_edge_after_the_step_reads_as_a_positive_time_error():
    reference = reference_train()
    stepped = stepped_train(reference, 1e-3, peak=15e-12, final=5e-12)
    assert supply.step_time_error(reference, stepped, STEP_AT, -1e-3 / (1 + 1e-3)) > 14e-12


def test_the_time_error_is_judged_over_the_span_after_the_step():
    # a slow part keeps growing after the span, and only the span counts
    reference = reference_train(stop=STEP_AT + 20e-9)
    since = np.maximum(reference - STEP_AT, 0.0)
    stepped = reference - 1e-3 * since
    found = supply.step_time_error(reference, stepped, STEP_AT, 0.0, span=8.5e-9)
    assert found == pytest.approx(-1e-3 * (reference[reference <= STEP_AT + 8.5e-9][-1] - STEP_AT), rel=1e-6)
    assert supply.step_time_error(reference, stepped, STEP_AT, 0.0, span=16e-9) < 1.8 * found
    with pytest.raises(MeasureError, match="span"):
        supply.step_time_error(reference, stepped, STEP_AT, 0.0, span=0.05e-9)


def test_a_longer_reference_is_cut_at_the_stepped_run_end():
    reference = reference_train(stop=supply.HELD_STOP_S)
    stepped = stepped_train(reference_train(stop=STOP), 4e-4)
    shift = -4e-4 / (1 + 4e-4)
    with pytest.raises(MeasureError, match="pair"):
        supply.step_time_error(reference, stepped, STEP_AT, shift)
    found = supply.step_time_error(reference, stepped, STEP_AT, shift, stop=STOP)
    assert found == pytest.approx(supply.step_time_error(reference_train(), stepped, STEP_AT, shift))


@pytest.mark.parametrize("change", ["empty", "falling", "nan", "differ before", "far apart", "unpaired", "ends early",
                                    "no shift"])
def test_step_time_error_rejects_bad_trains(change):
    reference = reference_train()
    stepped = stepped_train(reference, 4e-4)
    shift = -4e-4 / (1 + 4e-4)
    if change == "empty":
        stepped = np.array([])
    elif change == "falling":
        stepped = stepped[::-1]
    elif change == "nan":
        stepped[30] = np.nan
    elif change == "differ before":
        stepped[2] += 1e-12
    elif change == "far apart":
        stepped = stepped + np.where(reference > 6e-9, 60e-12, 0.0)
    elif change == "unpaired":
        stepped = stepped[:-3]
    elif change == "ends early":
        reference, stepped = reference[reference < 8e-9], stepped[reference < 8e-9]
    elif change == "no shift":
        shift = math.nan
    with pytest.raises(MeasureError):
        supply.step_time_error(reference, stepped, STEP_AT, shift)


# buffer and divider delays

@pytest.mark.parametrize("delay", [41e-12, 120e-12])
def test_buffer_delay_traces_each_clk_out_edge_to_its_ring_edge(delay):
    ring = phase_train(5e9)
    assert supply.buffer_delay(ring, ring + delay) == pytest.approx(delay, abs=1e-16)
    # the change of a held run, with its sign
    held = phase_train(5e9 * (1 + 3e-4))
    change = supply.buffer_delay(held, held + delay - 0.85e-12) - supply.buffer_delay(ring, ring + delay)
    assert change == pytest.approx(-0.85e-12, abs=1e-16)


def test_buffer_delay_reads_only_the_window():
    ring = phase_train(5e9)
    late = np.where(ring < supply.SETTLED_FROM_S - 0.3e-9, 2e-12, 0.0)
    assert supply.buffer_delay(ring, ring + 41e-12 + late) == pytest.approx(41e-12, abs=1e-16)


@pytest.mark.parametrize("change", ["empty", "nan", "falling", "short", "spread"])
def test_buffer_delay_rejects_bad_trains(change):
    ring = phase_train(5e9)
    out = ring + 41e-12
    stop = supply.HELD_STOP_S
    if change == "empty":
        out = np.array([])
    elif change == "nan":
        out[40] = np.nan
    elif change == "falling":
        ring = ring[::-1]
    elif change == "short":
        stop = supply.SETTLED_FROM_S + 0.5e-9
    elif change == "spread":
        # half the edges a period later: no single pairing
        out = out + np.where(np.arange(len(out)) % 2 == 0, 0.0, 150e-12)
        out = np.sort(out)
    with pytest.raises(MeasureError):
        supply.buffer_delay(ring, out, stop=stop)


def divider_run(delay, ratio=20, rate=5e9, skip=0):
    """n1, clk_div 50 ps later, and div_clk every ratio clk_div edges, 100 ps plus delay after it."""
    ring = phase_train(rate)
    clock = ring + 50e-12
    divider = clock[skip::ratio] + 100e-12 + delay
    return ring, clock, divider


@pytest.mark.parametrize("delay", [-1.68e-12, 0.9e-12])
def test_divider_delay_change_gives_the_divider_part_with_its_sign(delay):
    reference = divider_run(0.0)
    held = divider_run(delay, rate=5e9 * (1 - 3e-4), skip=7)
    assert supply.divider_delay_change(reference, held, 20) == pytest.approx(delay, abs=1e-16)
    assert supply.divider_delay_change(held, reference, 20) == pytest.approx(-delay, abs=1e-16)


def test_divider_delay_change_refuses_a_divider_that_miscounts():
    reference, held = divider_run(0.0, ratio=10), divider_run(-1.68e-12, ratio=10)
    with pytest.raises(MeasureError, match="over"):
        supply.divider_delay_change(reference, held, 20)
    assert supply.divider_delay_change(reference, held, 10) == pytest.approx(-1.68e-12, abs=1e-16)


@pytest.mark.parametrize("change", ["empty", "nan", "one edge", "no ring"])
def test_divider_delay_change_rejects_bad_trains(change):
    reference = divider_run(0.0)
    ring, clock, divider = divider_run(-1.68e-12)
    if change == "empty":
        divider = np.array([])
    elif change == "nan":
        divider[-1] = np.nan
    elif change == "one edge":
        divider = divider[(divider > 10e-9)][:1]
    elif change == "no ring":
        ring = ring[:1]
    with pytest.raises(MeasureError):
        supply.divider_delay_change(reference, (ring, clock, divider), 20)


# worst of several

@pytest.mark.parametrize("values", [[0.2, -0.7, 0.5], [0.5, -0.7, 0.2]])
def test_largest_keeps_the_sign_of_the_biggest(values):
    assert supply.largest(values) == -0.7


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_largest_rejects_nothing_to_pick(values):
    with pytest.raises(MeasureError):
        supply.largest(values)


def point(up_shift, down_shift, up_error, down_error, rate=5e9, up_delay=0.4e-12, down_delay=-0.3e-12,
          up_divider=-1.5e-12, down_divider=1.9e-12):
    return {"rate": rate,
            "up": {"shift": up_shift, "ring_shift": up_shift + 1e-5, "time_error": up_error, "delay": up_delay,
                   "divider": up_divider},
            "down": {"shift": down_shift, "ring_shift": down_shift - 1e-5, "time_error": down_error,
                     "delay": down_delay, "divider": down_divider}}


def test_step_figures_take_the_worst_point_and_direction():
    points = {label: {"band": band, "vctrl": 0.33} for label, band in (("2g5", 2), ("5g0", 6), ("top", 6))}
    results = {"2g5": point(-5e-4, 6e-4, -20e-12, 21e-12), "5g0": point(-4e-4, 4.5e-4, -17e-12, 18e-12),
               "top": point(-7e-4, 7.6e-4, -11e-12, 12e-12)}
    figures = supply.step_figures(points, results)
    assert figures["df_max_pct"] == pytest.approx(0.076)
    assert figures["fast_step_ps"] == pytest.approx(21)
    assert figures["fast_step_5g0_ps"] == pytest.approx(18)
    # the ring node's shifts, 1e-5 off those of clk_out
    assert figures["df_rel_per_v"] == pytest.approx(-0.0415)
    assert figures["buffer_delay_ps_per_v"] == pytest.approx(35)
    swapped = {"2g5": point(6e-4, -5e-4, 21e-12, -20e-12), "5g0": results["5g0"],
               "top": point(7.6e-4, -7e-4, -12e-12, 11e-12)}
    figures = supply.step_figures(points, swapped)
    assert figures["df_max_pct"] == pytest.approx(0.076)
    assert figures["fast_step_ps"] == pytest.approx(21)


# frequency modulation

def modulated_train(frequency, depth, modulation=1e6, start=20e-9, stop=1.02e-6, drift=0.0):
    """Edges of a clock whose frequency is f (1 + depth sin(2 pi fm (t - start)) + drift (t - start) / span)."""
    time = np.arange(0.0, stop, 0.25e-12)
    since = np.maximum(time - start, 0.0)
    span = stop - start
    omega = 2 * np.pi * modulation
    phase = frequency * (time + depth * (1 - np.cos(omega * since)) / omega + drift * since ** 2 / (2 * span))
    return np.interp(np.arange(np.ceil(phase[0]), np.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("depth", [4e-4, -3e-4])
def test_frequency_modulation_gives_depth_and_phase(depth):
    edges = modulated_train(5e9, depth, drift=2e-4)
    found = supply.frequency_modulation(edges, 1e6, 20e-9, 1.02e-6)
    assert found["peak"] == pytest.approx(abs(depth), rel=0.02)
    assert found["in_phase"] == pytest.approx(depth, rel=0.02)
    assert abs(found["quadrature"]) < 0.02 * abs(depth)
    assert abs(found["phase_deg"]) == pytest.approx(0.0 if depth > 0 else 180.0, abs=2.0)
    assert found["mean_hz"] == pytest.approx(5e9 * (1 + 1e-4), rel=2e-5)


def test_frequency_modulation_needs_a_whole_cycle():
    edges = modulated_train(5e9, 4e-4, stop=0.5e-6)
    with pytest.raises(MeasureError):
        supply.frequency_modulation(edges, 1e6, 20e-9, 0.5e-6)


# lock search

def curve(vctrl, gain=4.0, middle=0.33, rate=5e9):
    return [(value, rate * math.exp(gain * (value - middle))) for value in vctrl]


@pytest.mark.parametrize("target, expected", [(5.2e9, 0.33 + math.log(1.04) / 4), (4.6e9, 0.33 + math.log(0.92) / 4),
                                              (6.5e9, 0.33 + math.log(1.3) / 4)])
def test_lock_vctrl_inverts_the_tuning_curve(target, expected):
    points = curve([0.29, 0.33, 0.37])
    assert supply.lock_vctrl(points, target) == pytest.approx(expected, abs=1e-6)
    assert supply.lock_vctrl(points[::-1], target) == pytest.approx(expected, abs=1e-6)


def test_lock_vctrl_rejects_a_falling_curve():
    with pytest.raises(MeasureError):
        supply.lock_vctrl([(0.29, 5.2e9), (0.33, 5.0e9), (0.37, 5.5e9)], 5.1e9)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_band_is_nearest_on_a_log_scale(order):
    rates = dict(enumerate([1.852e9, 2.177e9, 2.564e9, 3.020e9, 3.570e9, 4.224e9, 4.991e9, 5.877e9]))
    rates = dict(list(rates.items())[::order])
    assert supply.bands_by_distance(rates, 2.5e9)[:3] == [2, 1, 3]
    assert supply.bands_by_distance(rates, 5.0e9)[:3] == [6, 7, 5]


def test_bands_by_distance_rejects_an_empty_survey():
    with pytest.raises(MeasureError):
        supply.bands_by_distance({0: 0.0, 1: None}, 5e9)


class RingModel(supply.SupplyBench):
    """Lock search on a ring of known bands and gain, with no simulation."""

    def __init__(self, gain=3.5, base=2.05e9, vdd=0.7, vmid=0.35):
        self.vdd, self.gain, self.base, self.vmid_v = vdd, gain, base, vmid
        self.log = lambda text: None
        self.probed = []

    def rate(self, band, vctrl):
        return self.base * 1.16 ** band * math.exp(self.gain * (vctrl - self.vdd / 2))

    def staircase(self, name, holds, step=None, first=None, hold=None, count=None):
        return [self.rate(band, vctrl) for band, vctrl in holds]

    def probe(self, name, band, vctrls, highest_hz):
        self.probed.append(band)
        return [self.rate(band, vctrl) for vctrl in vctrls]

    def vmid(self):
        return self.vmid_v


def test_lock_points_find_each_level_and_the_top_point():
    ring = RingModel()
    points, vmid = ring.lock_points()
    assert [points[label]["band"] for label in ("2g5", "5g0", "top")] == [1, 6, 6]
    for label, target in (("2g5", 2.5e9), ("5g0", 5e9)):
        assert ring.rate(points[label]["band"], points[label]["vctrl"]) == pytest.approx(target, rel=1e-4)
    assert points["top"]["vctrl"] == pytest.approx(0.45)
    assert points["top"]["expected_hz"] == pytest.approx(ring.rate(6, 0.45), rel=1e-4)


def test_lock_points_move_to_the_next_band_when_the_nearest_locks_outside_the_window():
    # band 6 lies 7% above 5.0 GHz and would lock 140 mV below vdd/2, under the window at 0.665 V;
    # band 5 lies 8% below and locks 156 mV above it
    ring = RingModel(gain=0.5, base=5e9 * math.exp(0.07) / 1.16 ** 6, vdd=0.665, vmid=0.338)
    points, _ = ring.lock_points()
    assert ring.probed == [1, 1, 6, 5, 5]
    assert points["5g0"]["band"] == 5
    assert points["5g0"]["vctrl"] == pytest.approx(0.3325 + math.log(5e9 / ring.rate(5, 0.3325)) / 0.5, abs=1e-4)


class SteepRing(RingModel):
    """Gain that grows towards the foot of the window, as the ring's does."""

    def rate(self, band, vctrl):
        offset = vctrl - self.vdd / 2
        return self.base * 1.16 ** band * math.exp(self.gain * offset - 40.0 * min(offset, 0.0) ** 2)


def test_lock_point_beyond_the_probes_is_probed_and_refitted():
    # level 0 lies 85 mV below vdd/2 in band 0, where the curve bends away from the probes' fit
    ring = SteepRing(gain=3.5, base=2.5e9 * math.exp(0.30), vdd=0.735)
    points, _ = ring.lock_points()
    assert points["2g5"]["band"] == 0
    assert ring.probed[:2] == [0, 0]
    assert ring.rate(0, points["2g5"]["vctrl"]) == pytest.approx(2.5e9, rel=0.01)


def test_lock_points_fail_when_no_band_locks():
    with pytest.raises(supply.BenchError):
        RingModel(gain=0.05).lock_points()


def test_window_frequency_counts_edges_inside_the_window():
    edges = np.arange(0.0, 4e-9, 400e-12)
    assert supply.window_frequency(edges, 2.9e-9, 4e-9) == pytest.approx(2.5e9)
    with pytest.raises(MeasureError):
        supply.window_frequency(edges, 3.7e-9, 4e-9)


def test_code_waveform_switches_only_where_the_bit_changes():
    assert supply.code_waveform([(0.0, 1), (2e-9, 1)], 0.7) == "0.7"
    text = supply.code_waveform([(0.0, 0), (2e-9, 1), (3.5e-9, 1), (5e-9, 0)], 0.7)
    assert text == "pwl(0 0 2e-09 0 2.02e-09 0.7 5e-09 0.7 5.02e-09 0)"


@pytest.mark.parametrize("rate, window", [(5e9, 1e-9), (2.4e9, 1.25e-9), (1.68e9, 1.7857e-9)])
def test_survey_window_spans_three_periods_of_the_slowest_band(rate, window):
    assert supply.survey_window(rate) == pytest.approx(window, rel=1e-4)


@pytest.mark.parametrize("rate", [0.0, -2e9, float("nan"), float("inf")])
def test_survey_window_rejects_a_garbled_rate(rate):
    with pytest.raises(MeasureError):
        supply.survey_window(rate)


class ClockBench:
    """Stands in for the loop bench: clk_out is a square wave at the rate of the band that the
    deck's code sources select, read back from the deck text."""

    def __init__(self, rates, vdd=0.665):
        self.rates, self.vdd = rates, vdd
        self.log = lambda text: None
        self.runs = []

    def simulate(self, name, body, control):
        codes = {}
        for line in body.splitlines():
            fields = line.split(maxsplit=3)
            if fields and fields[0].startswith("vband"):
                codes[int(fields[0][5:])] = fields[3]
        stop = float(next(line for line in control if line.startswith("tran")).split()[2])
        self.runs.append((name, codes, stop))

    def level(self, source, time):
        if not source.startswith("pwl("):
            return np.full_like(time, float(source))
        knots = np.array(source[4:-1].split(), dtype=float).reshape(-1, 2)
        return np.interp(time, knots[:, 0], knots[:, 1])

    def waveform(self, name, stop):
        _, codes, _ = self.runs[-1]
        time = np.arange(0.0, stop + 0.5e-12, 1e-12)
        band = sum((self.level(codes[bit], time) > self.vdd / 2).astype(int) << bit for bit in range(3))
        phase = np.cumsum(np.asarray(self.rates)[band]) * 1e-12
        return {"time": time, "v(clk_out)": self.vdd * (phase % 1.0 < 0.5)}


def test_survey_counts_three_periods_of_a_slow_band_0():
    # bands 0 and 1 at 1.68 and 1.95 GHz, as with wire loads doubled at ss and 0 C, where a 1 ns
    # window holds a single edge
    rates = [1.68e9 * 1.16 ** band for band in range(8)]
    bench = ClockBench(rates)
    survey = supply.SupplyBench(bench)
    pilot = survey.staircase("pilot", [(0, 0.3325)], first=3.5e-9, count=supply.PILOT_COUNT_S)[0]
    window = supply.survey_window(pilot)
    assert window * rates[0] == pytest.approx(3, rel=0.01)
    with pytest.raises(MeasureError):
        survey.staircase("survey", [(band, 0.3325) for band in range(8)])
    found = survey.staircase("survey", [(band, 0.3325) for band in range(8)], first=2.5e-9 + window,
                             hold=0.5e-9 + window, count=window)
    assert found == pytest.approx(rates, rel=0.005)


class NotedRing(RingModel):
    """RingModel that notes each staircase's timing and can slow one band."""

    def __init__(self, slow_band=None, **shape):
        super().__init__(**shape)
        self.slow_band, self.staircases = slow_band, []

    def staircase(self, name, holds, step=None, first=None, hold=None, count=None):
        self.staircases.append((name, first, hold, count))
        return [self.rate(band, vctrl) / (4 if band == self.slow_band else 1) for band, vctrl in holds]


def test_lock_points_size_the_survey_from_the_pilot():
    ring = NotedRing(base=1.68e9, vdd=0.665)
    ring.lock_points()
    (pilot, *_), (survey, first, hold, count) = ring.staircases[:2]
    assert pilot == "pilot" and survey == "survey"
    assert count == pytest.approx(3 / 1.68e9)
    assert hold == pytest.approx(count + 0.5e-9)
    assert first == pytest.approx(2e-9 + hold)


def test_lock_points_fail_when_a_band_is_slower_than_the_pilot():
    with pytest.raises(supply.BenchError):
        NotedRing(slow_band=3, base=1.68e9, vdd=0.665).lock_points()


# sensitivities for the model

class StepBench:
    """Stands in for the loop bench in a supply deck. Every run's ring drifts after its start. A run
    held at vdd + held runs faster by df_rel_per_v, its buffer's delay moves by delay_per_v and its
    divider's delay by divider_per_v, all from the start. A run stepped by delta at the step time
    takes the same changes on with a 0.5 ns settling and gains a further kick of phase."""

    def __init__(self, df_rel_per_v, delay_per_v, divider_per_v, rate=5e9, vdd=0.665, kick=10e-12):
        self.df_rel_per_v, self.delay_per_v, self.divider_per_v = df_rel_per_v, delay_per_v, divider_per_v
        self.rate, self.vdd, self.kick = rate, vdd, kick
        self.log = lambda text: None
        self.runs, self.stops, self.bodies = [], [], []

    def simulate(self, name, body, control, parents=False):
        assert "{vdd+held+delta}" in body
        assert parents == ("xdivider" in body)
        self.bodies.append(body)
        helds = [float(line.split("=")[1]) for line in control if line.startswith("alterparam held")]
        deltas = [float(line.split("=")[1]) for line in control if line.startswith("alterparam delta")]
        self.runs = list(zip(helds, deltas))
        self.stops = [float(line.split()[2]) for line in control if line.startswith("tran")]

    def phase(self, time, held, delta):
        since = np.maximum(time - supply.STEP_AT_S, 0.0)
        settling = since - 0.5e-9 * (1 - np.exp(-since / 0.5e-9))
        drift = -5e-4 * 10e-9 * (1 - np.exp(-time / 10e-9))
        kick = np.sign(delta) * self.kick * (1 - np.exp(-since / 0.3e-9))
        return self.rate * (time + drift + self.df_rel_per_v * (held * time + delta * settling) + kick)

    def waveform(self, name, stop):
        held, delta = self.runs[int(name.rsplit("_", 1)[1].split(".")[0])]
        time = np.arange(0.0, stop + 0.25e-12, 0.5e-12)
        settling = held + delta * (1 - np.exp(-np.maximum(time - supply.STEP_AT_S, 0.0) / 0.5e-9))
        delay = 25e-12 + self.delay_per_v * settling
        # clk_div rises 50 ps after n1 falls, and div_clk 100 ps after clk_div
        divider = 100e-12 + self.divider_per_v * settling
        clock = self.phase(time - 50e-12, held, delta) - 0.5
        return {"time": time, "v(n1)": 0.15 + 0.15 * np.sin(2 * np.pi * self.phase(time, held, delta)),
                "v(clk_out)": self.vdd / 2 * (1 - np.sin(2 * np.pi * self.phase(time - delay, held, delta))),
                "v(clk_div)": self.vdd / 2 * (1 + np.sin(2 * np.pi * clock)),
                "v(div_clk)": self.vdd / 2 * (1 + np.sin(2 * np.pi * np.interp(time - divider, time, clock) / 20))}


@pytest.mark.parametrize("df_rel_per_v, delay_per_v, divider_per_v", [(-0.044, -170e-12, -120e-12),
                                                                      (0.02, 60e-12, 180e-12)])
def test_sensitivity_gives_the_ring_buffer_and_divider_parts(df_rel_per_v, delay_per_v, divider_per_v):
    bench = StepBench(df_rel_per_v, delay_per_v, divider_per_v)
    found = supply.SupplyBench(bench).sensitivity("5g0", 6, 0.333, 5e9)
    assert bench.runs == [(0.0, 0.0), (supply.STEP_V, 0.0)]
    assert bench.stops == [supply.HELD_STOP_S] * 2
    assert found["rate"] == pytest.approx(5e9, rel=1e-3)
    assert found["df_rel_per_v"] == pytest.approx(df_rel_per_v, rel=0.02)
    assert found["buffer_delay_s_per_v"] == pytest.approx(delay_per_v, rel=0.02)
    assert found["divider_delay_s_per_v"] == pytest.approx(divider_per_v, rel=0.02)


def test_step_deck_runs_the_divider_at_the_level_of_its_point():
    bench = StepBench(-0.04, -1e-10, -1e-10)
    measured = supply.SupplyBench(bench)
    measured.sensitivity("5g0", 6, 0.333, 5e9)
    assert "xdivider vdd 0 clk_div p2 p1 p0 s1 s0 div_clk divider" in bench.bodies[-1]
    # P = 6 and S = 2 for N = 20
    for name, level in (("p2", 0.665), ("p1", 0.665), ("p0", 0), ("s1", 0.665), ("s0", 0)):
        assert f"vcode_{name} {name}_source 0 {level:.6g}" in bench.bodies[-1]
    assert "xprescaler" not in bench.bodies[-1]
    with pytest.raises(MeasureError, match="over"):
        supply.SupplyBench(StepBench(-0.04, -1e-10, -1e-10, rate=2.5e9)).sensitivity("2g5", 2, 0.333, 2.5e9)
    with pytest.raises(supply.BenchError):
        measured.sensitivity("middle", 6, 0.333, 5e9)


@pytest.mark.parametrize("kick", [10e-12, -6e-12])
def test_steps_give_the_rows_from_clk_out_and_the_ring_shift_from_n1(kick):
    bench = StepBench(-0.03, -150e-12, -160e-12, kick=kick)
    found = supply.SupplyBench(bench).steps("5g0", 6, 0.333, 5e9)
    step, held = supply.STEP_STOP_S, supply.HELD_STOP_S
    assert bench.runs == [(0.0, 0.0), (0.0, supply.STEP_V), (0.0, -supply.STEP_V), (supply.STEP_V, 0.0),
                          (-supply.STEP_V, 0.0)]
    assert bench.stops == [held, step, step, held, held]
    assert "xprescaler vdd 0 clk_div vdd prescaled prescaler" in bench.bodies[-1]
    for direction, sign in (("up", 1), ("down", -1)):
        assert found[direction]["shift"] == pytest.approx(-0.03 * sign * supply.STEP_V, rel=0.02)
        assert found[direction]["ring_shift"] == pytest.approx(-0.03 * sign * supply.STEP_V, rel=0.02)
        assert found[direction]["delay"] == pytest.approx(-150e-12 * sign * supply.STEP_V, rel=0.02)
        # the kick, the buffer's change and the ring's 0.5 ns lag behind its settled shift
        expected = sign * (-kick - 150e-12 * supply.STEP_V - 0.03 * supply.STEP_V * 0.5e-9)
        assert found[direction]["time_error"] == pytest.approx(expected, abs=0.06e-12)
        assert "divider" not in found[direction]


@pytest.mark.parametrize("runs", [((supply.STEP_V, 0.0), (0.0, 0.0)), ((0.0, 0.0), (supply.STEP_V, supply.STEP_V))])
def test_supply_runs_need_a_still_first_run_and_one_change_a_run(runs):
    with pytest.raises(supply.BenchError):
        supply.SupplyBench(StepBench(-0.04, -1e-10, -1e-10)).supply_runs("5g0", 6, 0.333, 5e9, runs)


@pytest.mark.parametrize("order", [1, -1])
def test_launch_delay_traces_each_div_clk_edge_back(order):
    ring = np.arange(0.1e-9, 20e-9, 180e-12)
    clock = ring + 60e-12
    divider = clock[::20] + 150e-12
    assert supply.launch_delay(ring, clock, divider) == pytest.approx(210e-12)
    with pytest.raises(MeasureError):
        supply.launch_delay(ring, clock, divider[::order][:0])
    with pytest.raises(MeasureError):
        supply.launch_delay(ring, clock[::-1], divider)


WORST = {"2g5": {"df_rel_per_v": -0.059, "buffer_delay_s_per_v": -96e-12, "divider_delay_s_per_v": -20e-12},
         "5g0": {"df_rel_per_v": -0.044, "buffer_delay_s_per_v": -172e-12, "divider_delay_s_per_v": -168e-12},
         "top": {"df_rel_per_v": 0.071, "buffer_delay_s_per_v": 120e-12, "divider_delay_s_per_v": -10e-12}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sensitivities_take_df_by_size_and_the_delays_where_they_differ_most(order):
    # the buffer is largest at 5g0, but there the divider cancels it; top leaves 130 ps/V
    found = dict(list(copy.deepcopy(WORST).items())[::order])
    assert supply.worst_sensitivities(found) == {"df_rel_per_v": 0.071, "buffer_delay_s_per_v": 120e-12,
                                                 "divider_delay_s_per_v": -10e-12}


def test_worst_sensitivities_follow_a_swapped_divider_sign():
    found = copy.deepcopy(WORST)
    found["5g0"]["divider_delay_s_per_v"] = 168e-12
    assert supply.worst_sensitivities(found)["buffer_delay_s_per_v"] == -172e-12
    assert supply.worst_sensitivities(found)["divider_delay_s_per_v"] == 168e-12


@pytest.mark.parametrize("damage", ["missing", "nan", "empty", "no divider", "text"])
def test_worst_sensitivities_refuse_a_missing_part(damage):
    found = copy.deepcopy(WORST)
    if damage == "missing":
        del found["5g0"]["buffer_delay_s_per_v"]
    elif damage == "nan":
        found["2g5"]["df_rel_per_v"] = math.nan
    elif damage == "no divider":
        del found["top"]["divider_delay_s_per_v"]
    elif damage == "text":
        found["top"]["divider_delay_s_per_v"] = "-10p"
    else:
        found = {}
    with pytest.raises(MeasureError):
        supply.worst_sensitivities(found)
