"""Supply steps and a supply sine on the regulated ring, at lock points that the bench finds itself."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import STEPS_PER_CYCLE, WINDOW_V, BenchError, Runner as LoopBench, bits  # noqa: E402

TARGETS_HZ = {"2g5": 2.5e9, "5g0": 5.0e9}
HIGHEST_OFFSET_V = 0.10
STEP_V = 0.01
EDGE_S = 20e-12
MAX_STEP_S = 5e-12
LOCK_TOLERANCE = 0.03

SURVEY_START_S = 2e-9
HOLD_S = 1.5e-9
COUNT_S = 1.0e-9
SURVEY_STEP_S = 4e-12
SURVEY_PERIODS = 3
PILOT_COUNT_S = 2e-9
PROBE_V = 0.04
PROBE_STOP_S = 3e-9
PROBE_COUNT_S = 1.2e-9

STEP_AT_S = 2e-9
# The slowest pole of the step deck is the regulator's bias filter (Cfilter, 5 pF x cscale, on its
# 10 uA diode in weak inversion), 25 ns at ss and 105 C against 2.6 ns for the buffer's ac coupling.
# Every figure is fitted from three of its time constants after the step on.
SLOWEST_TAU_S = 25e-9
SETTLE_S = 3 * SLOWEST_TAU_S
# holds a div_clk edge at 250 MHz
TAIL_S = 4.2e-9
# the fast step's time error is judged over the span after the step that the row has always read
FAST_SPAN_S = 8.5e-9
STEP_STOP_S = STEP_AT_S + SETTLE_S + TAIL_S
DIVIDER_PAIRS = {"2g5": (3, 1), "5g0": (6, 2), "top": (6, 2)}

SINE_HZ = 1e6
SINE_START_S = 20e-9
SINE_STOP_S = SINE_START_S + 1 / SINE_HZ


# measurements

def edge_train(edges, name="edge train"):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise measure.MeasureError(f"{name}: too few edges")
    if not np.all(np.isfinite(edges)):
        raise measure.MeasureError(f"{name}: holds a time that is not finite")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError(f"{name}: edge times do not rise")
    return edges


def window_frequency(edges, start, stop):
    """Frequency from the rising edges between start and stop; two edges are enough."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise measure.MeasureError(f"{len(inside)} edges between {start:.4g} and {stop:.4g} s, too few for a frequency")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def paired(reference, stepped, names=("reference", "stepped run")):
    """Two edge trains cut to the same count; a run may lose its last edge, no more."""
    reference = edge_train(reference, names[0])
    stepped = edge_train(stepped, names[1])
    if abs(len(reference) - len(stepped)) > 1:
        raise measure.MeasureError(f"{len(reference)} {names[0]} and {len(stepped)} {names[1]} edges do not pair")
    count = min(len(reference), len(stepped))
    return reference[:count], stepped[:count]


def step_response(reference, stepped, step_time, settle=SETTLE_S, span=FAST_SPAN_S):
    """Settled fractional frequency shift and the time error of a supply step.

    reference and stepped are the edges of two runs that differ only by the step at step_time.
    Each edge's time error is its distance from the reference edge of the same index. A straight
    line fitted by least squares to the time error of the edges from step_time + settle on gives
    the settled shift (its slope). That slope times the time since the step is removed from every
    edge of the span after the step, and the largest remainder, with its sign, is the time error.
    """
    reference, stepped = paired(reference, stepped)
    period = float(np.median(np.diff(reference)))
    errors = stepped - reference
    if np.any(np.abs(errors) > period / 4):
        raise measure.MeasureError(f"edges drift apart by {np.abs(errors).max():.4g} s, over a quarter period")
    before = reference < step_time
    if np.count_nonzero(before) < 2:
        raise measure.MeasureError("fewer than two edges before the step")
    if np.abs(errors[before]).max() > 1e-3 * period:
        raise measure.MeasureError("the runs differ before the step")
    after = (reference > step_time) & (reference <= step_time + span)
    settled = reference >= step_time + settle
    if np.count_nonzero(settled) < 5:
        raise measure.MeasureError(f"{np.count_nonzero(settled)} edges after the step has settled, too few")
    if not np.any(after):
        raise measure.MeasureError("no edge in the span after the step")
    slope, intercept = np.polyfit(reference[settled], errors[settled], 1)
    remainder = errors[after] - slope * (reference[after] - step_time)
    worst = remainder[np.argmax(np.abs(remainder))]
    return {"shift": float(-slope / (1 + slope)), "time_error": float(worst),
            "offset": float(intercept + slope * step_time), "slope": float(slope), "intercept": float(intercept),
            "middle": float(np.mean(reference[settled])), "period": period}


def delay_change(reference_out, stepped_out, reference_ring, stepped_ring, step_time, settle=SETTLE_S):
    """Settled change of the delay from a ring node to clk_out caused by a step.

    Both pairs of edge trains go through step_response, and the ring node's settled time error is
    taken from that of clk_out in the middle of the settled span, which leaves the output buffer's
    own part.
    """
    out = step_response(reference_out, stepped_out, step_time, settle)
    ring = step_response(reference_ring, stepped_ring, step_time, settle)
    middle = ring["middle"]
    return (out["intercept"] + out["slope"] * middle) - (ring["intercept"] + ring["slope"] * middle)


def launch_delay(ring, clock, divider):
    """Mean delay from a ring node's edge through clk_div to the div_clk edge that it launches.

    Each div_clk edge is traced back to the latest clk_div edge before it and that one to the
    latest ring edge before it, since neither hop takes a whole ring period.
    """
    ring, clock, divider = (edge_train(edges, name) for edges, name in
                            ((ring, "ring node"), (clock, "clk_div"), (divider, "div_clk")))
    delays = []
    for edge in divider:
        clocks = clock[clock < edge]
        if not len(clocks):
            continue
        rings = ring[ring < clocks[-1]]
        if len(rings):
            delays.append(edge - rings[-1])
    if not delays:
        raise measure.MeasureError("no div_clk edge can be traced back to a ring edge")
    return float(np.mean(delays))


def divider_delay_change(reference_ring, stepped_ring, reference_divider, stepped_divider, step_time, ratio, launch,
                         settle=SETTLE_S):
    """Settled change of the delay from a ring node to div_clk caused by a step.

    The ring node's settled time error is the line that step_response fits. Each div_clk edge from
    step_time + settle on has its own time error against the reference run, and the line's value
    at the ring edge that launched it, launch seconds earlier, is taken from it. Read at the div_clk
    edge itself, the line would count the ring's drift over the divider's delay with the divider.
    The mean is the divider's part, with the clk_div path. div_clk must run at the ring's rate over
    ratio after the step, which fails a divider that miscounts.
    """
    ring = step_response(reference_ring, stepped_ring, step_time, settle)
    reference_divider, stepped_divider = paired(reference_divider, stepped_divider,
                                                ("reference div_clk", "stepped div_clk"))
    if not (math.isfinite(launch) and 0 <= launch < ratio * ring["period"]):
        raise measure.MeasureError(f"a launch delay of {launch!r} s does not fit the divider")
    after = reference_divider[reference_divider > step_time]
    if len(after) < 2:
        raise measure.MeasureError("fewer than two div_clk edges after the step")
    divided = float(np.median(np.diff(after))) / ring["period"]
    if abs(divided / ratio - 1) > 0.01:
        raise measure.MeasureError(f"div_clk runs at the ring's rate over {divided:.3f}, not over {ratio}")
    settled = reference_divider >= step_time + settle
    if not np.any(settled):
        raise measure.MeasureError("no div_clk edge after the step has settled")
    errors = stepped_divider[settled] - reference_divider[settled]
    if np.any(np.abs(errors) > ring["period"] / 4):
        raise measure.MeasureError(f"div_clk edges drift apart by {np.abs(errors).max():.4g} s")
    line = ring["intercept"] + ring["slope"] * (reference_divider[settled] - launch)
    return float(np.mean(errors - line))


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"no worst value among {values}")
    return max(values, key=abs)


def frequency_modulation(edges, modulation_hz, start, stop):
    """Fractional frequency deviation at modulation_hz, fitted to the periods of an edge train.

    Each period's frequency is placed at its midpoint. A mean, a straight drift and a sine and
    cosine of (t - start) are fitted by least squares to the periods between start and stop.
    Returns the mean frequency, the in-phase and quadrature parts of the fractional deviation
    against sin(2 pi modulation_hz (t - start)), its peak and its phase in degrees.
    """
    edges = edge_train(edges)
    middle = (edges[1:] + edges[:-1]) / 2
    rate = 1 / np.diff(edges)
    inside = (middle >= start) & (middle <= stop)
    if stop - start < 1 / modulation_hz or np.count_nonzero(inside) < 20:
        raise measure.MeasureError("the edges do not span a period of the modulation")
    moment = middle[inside] - start
    angle = 2 * np.pi * modulation_hz * moment
    basis = np.column_stack([np.ones_like(moment), moment / (stop - start) - 0.5, np.sin(angle), np.cos(angle)])
    mean, _, sine, cosine = np.linalg.lstsq(basis, rate[inside], rcond=None)[0]
    in_phase, quadrature = sine / mean, cosine / mean
    return {"mean_hz": float(mean), "in_phase": float(in_phase), "quadrature": float(quadrature),
            "peak": float(math.hypot(in_phase, quadrature)),
            "phase_deg": float(math.degrees(math.atan2(quadrature, in_phase)))}


def survey_window(slowest_hz, periods=SURVEY_PERIODS, shortest=COUNT_S):
    """Count window that spans the given number of periods of the slowest band, and no less than shortest."""
    if not (math.isfinite(slowest_hz) and slowest_hz > 0):
        raise measure.MeasureError(f"no survey window for a band at {slowest_hz!r} Hz")
    return max(shortest, periods / slowest_hz)


def lock_vctrl(points, target):
    """vctrl at which ln f reaches ln target on a curve through (vctrl, f) points.

    A parabola through three or more points is used between its ends, the end secant beyond.
    """
    points = sorted(points)
    vctrl = np.array([point[0] for point in points])
    rate = np.array([point[1] for point in points])
    if len(points) < 2 or np.any(np.diff(vctrl) <= 0) or not np.all(rate > 0):
        raise measure.MeasureError(f"no tuning curve in {points}")
    level = np.log(rate)
    if np.any(np.diff(level) <= 0):
        raise measure.MeasureError(f"frequency does not rise with vctrl: {points}")
    goal = math.log(target)
    if goal < level[0]:
        return float(vctrl[0] + (goal - level[0]) * (vctrl[1] - vctrl[0]) / (level[1] - level[0]))
    if goal > level[-1]:
        return float(vctrl[-1] + (goal - level[-1]) * (vctrl[-1] - vctrl[-2]) / (level[-1] - level[-2]))
    if len(points) == 2:
        return float(np.interp(goal, level, vctrl))
    fit = np.polyfit(vctrl, level, 2)
    roots = np.roots(fit - np.array([0, 0, goal]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-12 and vctrl[0] - 1e-9 <= root.real <= vctrl[-1] + 1e-9]
    if not roots:
        return float(np.interp(goal, level, vctrl))
    return float(min(roots, key=lambda root: abs(root - np.interp(goal, level, vctrl))))


def bands_by_distance(rates, target):
    """Bands in order of their frequency's distance from the target on a log scale."""
    found = {band: rate for band, rate in rates.items() if rate is not None and rate > 0}
    if not found:
        raise measure.MeasureError("no band was measured")
    return sorted(sorted(found), key=lambda band: abs(math.log(found[band] / target)))


# decks

def max_step(frequency):
    return min(MAX_STEP_S, 1 / (STEPS_PER_CYCLE * frequency))


def pwl(knots):
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in knots) + ")"


def code_waveform(levels, vdd):
    """PWL of one code bit holding each level for its span: levels is a list of (start, bit)."""
    knots = [(0.0, vdd * levels[0][1])]
    for (start, bit), (_, previous) in zip(levels[1:], levels[:-1]):
        if bit != previous:
            knots += [(start, vdd * previous), (start + EDGE_S, vdd * bit)]
    if len(knots) == 1:
        return f"{knots[0][1]:.6g}"
    return pwl(knots)


def divider_codes(pair, vdd):
    """P and S of a (program, swallow) pair as the controller's register drives them."""
    program, swallow = pair
    lines = []
    for name, bit in zip(("p2", "p1", "p0", "s1", "s0"), bits(program, 3) + bits(swallow, 2)):
        lines += [f"vcode_{name} {name}_source 0 {vdd * bit:.6g}", f"Rcode_{name} {name}_source {name} {{1k*rscale}}",
                  f"Cw_{name} {name} 0 {{1f*wire}}"]
    return lines


def ring_body(supply, vctrl, codes, saved=("clk_out",), divider=None, vdd=None):
    """Bias, regulator, ring, output buffer and prescaler on one supply source.

    codes holds the source value of band2, band1 and band0, each driven through two inverters
    on the same supply, as the controller's register would drive them. With divider, a (program,
    swallow) pair, the whole divider with a phase detector input as its load takes the
    prescaler's place on clk_div.
    """
    lines = [f"vdd vdd 0 {supply}", f"vctrl vctrl 0 {vctrl}"]
    for bit, source in zip((2, 1, 0), codes):
        lines += [
            f"vband{bit} band{bit}_in 0 {source}",
            f"Nd{bit}a_p band{bit}_mid band{bit}_in vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
            f"Nd{bit}a_n band{bit}_mid band{bit}_in 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
            f"Nd{bit}b_p band{bit} band{bit}_mid vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
            f"Nd{bit}b_n band{bit} band{bit}_mid 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
            f"Cw_band{bit} band{bit} 0 {{1f*wire}}",
        ]
    lines += [
        "xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias",
        "* stands in for the pump's bias diode",
        "Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
        "xregulator vdd 0 vdd ibias_ota vctrl vreg regulator",
        "xring vreg 0 vdd band2 band1 band0 n1 n2 n3 ring",
        "xbuffer vdd 0 vreg n1 n2 clk_out clk_div output_buffer",
        "Cload clk_out 0 {20f*cscale}",
    ]
    nets = ["vctrl", "ibias_cp", "ibias_ota", "vmid", "vcal", "vreg", "n1", "n2", "n3", "clk_out", "clk_div"]
    if divider is None:
        lines.append("xprescaler vdd 0 clk_div vdd prescaled prescaler")
        nets.append("prescaled")
    else:
        if vdd is None:
            raise BenchError("the divider's codes need the supply's value")
        lines += divider_codes(divider, vdd)
        lines += [
            "xdivider vdd 0 clk_div p2 p1 p0 s1 s0 div_clk divider",
            "* phase detector input",
            "Ndiv_n div_clk_b div_clk 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
            "Ndiv_p div_clk_b div_clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
        ]
        nets += ["div_clk", "div_clk_b"]
    lines += [f"Cw_{net} {net} 0 {{1f*wire}}" for net in nets]
    # .ic on a ring node made the first time step fail at some lock points, so a small charge
    # kick on n3 starts the ring from its operating point instead
    lines += ["ikick 0 n3 pulse(0 100u 20p 5p 5p 20p 1)", ".save " + " ".join(f"v({net})" for net in saved)]
    return "\n".join(lines) + "\n"


class SupplyBench:
    """Lock points found by measurement, then supply steps at each of them."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.log = bench.log

    def staircase(self, name, holds, step=SURVEY_STEP_S, first=SURVEY_START_S + HOLD_S, hold=HOLD_S, count=COUNT_S):
        """Frequency at each (band, vctrl) of holds, in one transient that holds the first until
        first and every other for hold, counted over the last count of each."""
        vdd = self.vdd
        ends = [first + index * hold for index in range(len(holds))]
        starts = [0.0] + ends[:-1]
        codes = []
        for position in range(3):
            levels = [(start, bits(band, 3)[position]) for start, (band, _) in zip(starts, holds)]
            codes.append(code_waveform(levels, vdd))
        knots = [(0.0, holds[0][1])]
        for start, (_, vctrl), (_, previous) in zip(starts[1:], holds[1:], holds[:-1]):
            knots += [(start, previous), (start + EDGE_S, vctrl)]
        stop = ends[-1]
        body = ring_body("{vdd}", pwl(knots) if len(knots) > 1 else f"{knots[0][1]:.6g}", codes)
        self.bench.simulate(name, body, [f"tran 1p {stop:.6g} 0 {step:.6g}", f"wrdata {name}.txt v(clk_out)"])
        data = self.bench.waveform(f"{name}.txt", stop)
        edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2)
        rates = []
        for (band, vctrl), end in zip(holds, ends):
            rates.append(window_frequency(edges, end - count, end))
            self.log(f"{name}: band {band} vctrl {vctrl:.4f} V: {rates[-1] / 1e9:.4f} GHz")
        return rates

    def vmid(self):
        """The bias cell's vmid with preset asserted, from its operating point."""
        body = "\n".join([
            "vdd vdd 0 {vdd}",
            "xbias vdd 0 vdd vdd 0 ibias_cp ibias_ota vmid vcal bias",
            "* stands in for the pump's bias diode",
            "Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7",
            "* the regulator's bias input",
            "Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7",
            *(f"Cw_{net} {net} 0 {{1f*wire}}" for net in ("ibias_cp", "ibias_ota", "vmid", "vcal")),
        ])
        self.bench.simulate("vmid", body, ["op", "let value = v(vmid)", "echo vmid_value $&value"])
        text = (self.bench.folder / "vmid.log").read_text()
        found = [line.split()[1] for line in text.splitlines() if line.startswith("vmid_value ")]
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            raise BenchError("the vmid run printed no value") from None
        if not 0.3 * self.vdd < value < 0.7 * self.vdd:
            raise BenchError(f"vmid reads {value:.4f} V")
        self.log(f"vmid {value:.4f} V")
        return value

    def probe(self, name, band, vctrls, highest_hz):
        """Frequency at each vctrl in one band, one transient each from the operating point."""
        vdd = self.vdd
        codes = ["{vdd}" if bit else "0" for bit in bits(band, 3)]
        body = ring_body("{vdd}", f"{vctrls[0]:.6g}", codes)
        control = []
        for index, vctrl in enumerate(vctrls):
            control += [f"alter vctrl dc = {vctrl:.6g}", f"tran 1p {PROBE_STOP_S:.6g} 0 {max_step(highest_hz):.6g}",
                        f"wrdata {name}_{index}.txt v(clk_out)", "destroy all"]
        self.bench.simulate(name, body, control)
        rates = []
        for index, vctrl in enumerate(vctrls):
            data = self.bench.waveform(f"{name}_{index}.txt", PROBE_STOP_S)
            edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2)
            rates.append(window_frequency(edges, PROBE_STOP_S - PROBE_COUNT_S, PROBE_STOP_S))
            self.log(f"{name}: band {band} vctrl {vctrl:.4f} V: {rates[-1] / 1e9:.4f} GHz")
        return rates

    def lock_in_band(self, label, target, middle, rates):
        """Lock point in the band nearest the target at middle, or in the next nearest band if
        that one's lock vctrl falls outside the window."""
        low, high = WINDOW_V
        for band in bands_by_distance(rates, target)[:2]:
            # a band switch or a vctrl step leaves the ring settling for nanoseconds, so each
            # probe starts from its own operating point
            ends = (middle - PROBE_V, middle + PROBE_V)
            probed = self.probe(f"probe_{label}_{band}", band, ends, 1.3 * rates[band])
            curve = [(ends[0], probed[0]), (middle, rates[band]), (ends[1], probed[1])]
            vctrl = lock_vctrl(curve, target)

            # K grows fast towards the foot of the window, so a lock point beyond the probes is
            # probed itself and the curve fitted again
            if low <= vctrl <= high and not ends[0] <= vctrl <= ends[1]:
                extra = self.probe(f"probe_{label}_{band}_far", band, [vctrl], 1.3 * max(rates[band], target))
                curve = sorted(curve + [(vctrl, extra[0])])
                vctrl = lock_vctrl(curve[:3] if vctrl < ends[0] else curve[-3:], target)
            if low <= vctrl <= high:
                self.log(f"{label}: band {band}, lock vctrl {vctrl:.4f} V")
                return {"band": band, "vctrl": vctrl, "expected_hz": target, "curve": curve}
            self.log(f"{label}: band {band} would lock at {vctrl:.4f} V, outside the window")
        raise BenchError(f"{label}: no band locks inside the window")

    def lock_points(self):
        """Band and vctrl of each target level, and the highest lock vctrl's point."""
        middle = self.vdd / 2

        # band 0 is the slowest, and a short run of it alone sizes the survey's count window
        first = SURVEY_START_S + HOLD_S
        pilot = self.staircase("pilot", [(0, middle)], first=first, count=PILOT_COUNT_S)[0]
        window = survey_window(pilot)
        hold = HOLD_S - COUNT_S + window
        self.log(f"survey: count window {window * 1e9:.3f} ns for band 0 at {pilot / 1e9:.4f} GHz")

        # bands in rising order, so that each hold opens one more bank switch
        survey = self.staircase("survey", [(band, middle) for band in range(8)], first=first - HOLD_S + hold,
                                hold=hold, count=window)
        if min(survey) * window < 0.9 * SURVEY_PERIODS:
            raise BenchError(f"a band runs at {min(survey) / 1e9:.4f} GHz, too slow for its {window * 1e9:.3f} ns window")
        rates = dict(enumerate(survey))
        points = {}
        for label, target in TARGETS_HZ.items():
            points[label] = self.lock_in_band(label, target, middle, rates)
        vmid = self.vmid()
        band = points["5g0"]["band"]
        vctrl = vmid + HIGHEST_OFFSET_V
        curve = points["5g0"]["curve"]
        slope = math.log(curve[2][1] / curve[1][1]) / PROBE_V
        guess = curve[2][1] * math.exp(slope * (vctrl - curve[2][0]))
        points["top"] = {"band": band, "vctrl": vctrl, "expected_hz": guess, "curve": curve}
        self.log(f"top: band {band} at vmid {vmid:.4f} V + {HIGHEST_OFFSET_V * 1e3:.0f} mV, about {guess / 1e9:.3f} GHz")
        return points, vmid

    def step_runs(self, label, band, vctrl, expected_hz, deltas, divider=False):
        """Rising clk_out and falling n1 edges of one run for each supply step in deltas, the first 0,
        and with divider the rising div_clk edges of a divider set to the point's level.

        Returns the first run's frequency after the step time, the edge trains in the order of
        deltas, and with divider the first run's delay from n1 to div_clk.
        """
        vdd = self.vdd
        if divider and label not in DIVIDER_PAIRS:
            raise BenchError(f"no divider setting for the point {label!r}")
        if deltas[0] != 0:
            raise BenchError(f"{label}: the first run must hold the supply still, not step it by {deltas[0]} V")
        supply = f"pwl(0 {{vdd}} {STEP_AT_S:.6g} {{vdd}} {STEP_AT_S + EDGE_S:.6g} {{vdd+delta}})"
        codes = ["{vdd}" if bit else "0" for bit in bits(band, 3)]
        nets = ["clk_out", "n1"] + (["clk_div", "div_clk"] if divider else [])
        body = ".param delta=0\n" + ring_body(supply, f"{vctrl:.6g}", codes, nets,
                                              divider=DIVIDER_PAIRS[label] if divider else None, vdd=vdd)
        step = max_step(expected_hz)
        name = f"steps_{label}"
        control = []
        for index, delta in enumerate(deltas):
            control += [f"alterparam delta = {delta:.6g}", "reset", f"tran 1p {STEP_STOP_S:.6g} 0 {step:.6g}",
                        f"wrdata {name}_{index}.txt " + " ".join(f"v({net})" for net in nets), "destroy all"]
        self.bench.simulate(name, body, control, parents=divider)
        runs = [self.bench.waveform(f"{name}_{index}.txt", STEP_STOP_S) for index in range(len(deltas))]

        # n1 swings between the rails of vreg, so it is cut at its own middle before the step, on
        # the falling edge that leads to a rising clk_out
        early = (runs[0]["time"] > 1e-9) & (runs[0]["time"] < STEP_AT_S)
        middle = (runs[0]["v(n1)"][early].max() + runs[0]["v(n1)"][early].min()) / 2
        edges = {"out": [measure.crossings(data["time"], data["v(clk_out)"], vdd / 2) for data in runs],
                 "ring": [measure.crossings(data["time"], data["v(n1)"], middle, "fall") for data in runs]}
        if divider:
            edges["divider"] = [measure.crossings(data["time"], data["v(div_clk)"], vdd / 2) for data in runs]
            clock = measure.crossings(runs[0]["time"], runs[0]["v(clk_div)"], vdd / 2)
            edges["launch"] = launch_delay(edges["ring"][0], clock, edges["divider"][0])
            self.log(f"{label}: {edges['launch'] * 1e12:.1f} ps from n1 to div_clk")
        return window_frequency(edges["out"][0], STEP_AT_S, STEP_STOP_S), edges

    def changes(self, label, edges, index):
        """Settled ring shift and buffer delay change of run index against run 0, and the divider's
        delay change where the runs have div_clk."""
        out, ring = edges["out"], edges["ring"]
        found = {"ring_shift": step_response(ring[0], ring[index], STEP_AT_S)["shift"],
                 "delay": delay_change(out[0], out[index], ring[0], ring[index], STEP_AT_S)}
        if "divider" in edges:
            program, swallow = DIVIDER_PAIRS[label]
            found["divider"] = divider_delay_change(ring[0], ring[index], edges["divider"][0], edges["divider"][index],
                                                    STEP_AT_S, 3 * program + swallow, edges["launch"])
        return found

    def steps(self, label, band, vctrl, expected_hz):
        """Reference run and 10 mV steps both ways at one point; time errors and settled shifts."""
        rate, edges = self.step_runs(label, band, vctrl, expected_hz, (0.0, STEP_V, -STEP_V))
        out = edges["out"]
        up = step_response(out[0], out[1], STEP_AT_S) | self.changes(label, edges, 1)
        down = step_response(out[0], out[2], STEP_AT_S) | self.changes(label, edges, 2)
        self.log(f"{label}: band {band} vctrl {vctrl:.4f} V at {rate / 1e9:.4f} GHz, "
                 f"up {100 * up['shift']:+.4f} % (n1 {100 * up['ring_shift']:+.4f} %) {up['time_error'] * 1e12:+.2f} ps, "
                 f"down {100 * down['shift']:+.4f} % (n1 {100 * down['ring_shift']:+.4f} %) "
                 f"{down['time_error'] * 1e12:+.2f} ps")
        return {"rate": rate, "up": up, "down": down}

    def sensitivity(self, label, band, vctrl, expected_hz):
        """Settled ring df/f and the buffer's and divider's delay changes per volt of vdd at one
        point, from a run without and one with a 10 mV step up."""
        rate, edges = self.step_runs(label, band, vctrl, expected_hz, (0.0, STEP_V), divider=True)
        up = self.changes(label, edges, 1)
        found = {"rate": rate, "df_rel_per_v": up["ring_shift"] / STEP_V, "buffer_delay_s_per_v": up["delay"] / STEP_V,
                 "divider_delay_s_per_v": up["divider"] / STEP_V}
        if not all(math.isfinite(value) for value in found.values()):
            raise measure.MeasureError(f"{label}: a supply sensitivity is not finite: {found}")
        self.log(f"{label}: band {band} vctrl {vctrl:.4f} V at {rate / 1e9:.4f} GHz, "
                 f"df/f {found['df_rel_per_v']:+.5f} per V, buffer {found['buffer_delay_s_per_v'] * 1e12:+.1f} ps/V, "
                 f"divider {found['divider_delay_s_per_v'] * 1e12:+.1f} ps/V")
        return found


def worst_sensitivities(results):
    """df/f per volt, the largest in size over the points with its sign, and the buffer's and
    divider's delay changes per volt, both from the point where they differ most.

    The loop passes the divider's change to clk_out with the opposite sign, close to whole at
    1 MHz, so the two partly cancel. They are kept together from one point, because the largest of
    each, taken from different points, would cancel more than any point does.
    """
    if not results:
        raise measure.MeasureError("no point to take the supply sensitivities from")
    names = ("df_rel_per_v", "buffer_delay_s_per_v", "divider_delay_s_per_v")
    for name in names:
        values = {label: result.get(name, math.nan) for label, result in results.items()}
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values.values()):
            raise measure.MeasureError(f"{name} is missing or not finite: {values}")
    worst = {"df_rel_per_v": largest(result["df_rel_per_v"] for result in results.values())}
    label = max(results, key=lambda key: abs(results[key]["buffer_delay_s_per_v"]
                                             - results[key]["divider_delay_s_per_v"]))
    worst["buffer_delay_s_per_v"] = float(results[label]["buffer_delay_s_per_v"])
    worst["divider_delay_s_per_v"] = float(results[label]["divider_delay_s_per_v"])
    return worst


def step_figures(points, results):
    """Figures of every point, then the worst of all."""
    figures = {}
    shifts, errors = [], []
    for label in points:
        result = results[label]
        figures[f"band_{label}"] = points[label]["band"]
        figures[f"vctrl_{label}_v"] = points[label]["vctrl"]
        figures[f"f_{label}_ghz"] = result["rate"] / 1e9
        figures[f"df_up_{label}_pct"] = 100 * result["up"]["shift"]
        figures[f"df_down_{label}_pct"] = 100 * result["down"]["shift"]
        figures[f"fast_step_{label}_ps"] = abs(largest([result["up"]["time_error"], result["down"]["time_error"]])) * 1e12
        shifts += [result["up"]["shift"], result["down"]["shift"]]
        errors += [result["up"]["time_error"], result["down"]["time_error"]]
    figures["df_max_pct"] = 100 * abs(largest(shifts))
    figures["fast_step_ps"] = 1e12 * abs(largest(errors))
    middle = results["5g0"]
    figures["df_rel_per_v"] = (middle["up"]["ring_shift"] - middle["down"]["ring_shift"]) / (2 * STEP_V)
    figures["buffer_delay_ps_per_v"] = 1e12 * (middle["up"]["delay"] - middle["down"]["delay"]) / (2 * STEP_V)
    return figures


def run_steps(bench):
    supply = SupplyBench(bench)
    points, vmid = supply.lock_points()
    results = {}
    for label, point in points.items():
        result = supply.steps(label, point["band"], point["vctrl"], point["expected_hz"])
        if label in TARGETS_HZ and abs(result["rate"] / point["expected_hz"] - 1) > LOCK_TOLERANCE:
            raise BenchError(f"{label}: the ring runs at {result['rate'] / 1e9:.4f} GHz, off its level by over "
                             f"{100 * LOCK_TOLERANCE:.0f} %")
        results[label] = result
    figures = step_figures(points, results)
    figures["vmid_v"] = vmid
    return figures


def run_sine(bench):
    """The 10 mV 1 MHz supply sine at the 5.0 GHz lock point, one cycle after a settling start."""
    supply = SupplyBench(bench)
    points, _ = supply.lock_points()
    point = points["5g0"]
    vdd = bench.vdd
    source = f"sin({vdd:.6g} {STEP_V:.6g} {SINE_HZ:.6g} {SINE_START_S:.6g})"
    codes = ["{vdd}" if bit else "0" for bit in bits(point["band"], 3)]
    body = ring_body(source, f"{point['vctrl']:.6g}", codes)
    step = max_step(point["expected_hz"])
    bench.simulate("sine", body, [f"tran 1p {SINE_STOP_S:.6g} 0 {step:.6g}", "wrdata sine.txt v(clk_out)"])
    data = bench.waveform("sine.txt", SINE_STOP_S)
    edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2)
    found = frequency_modulation(edges, SINE_HZ, SINE_START_S, SINE_STOP_S)
    return {"band_5g0": point["band"], "vctrl_5g0_v": point["vctrl"], "f_5g0_ghz": found["mean_hz"] / 1e9,
            "fm_peak_pct": 100 * found["peak"], "fm_in_phase_rel_per_v": found["in_phase"] / STEP_V,
            "fm_quadrature_rel_per_v": found["quadrature"] / STEP_V, "fm_phase_deg": found["phase_deg"],
            "time_error_peak_ps": 1e12 * found["peak"] / (2 * np.pi * SINE_HZ)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sine", action="store_true", help="run the 1 MHz supply sine instead of the steps")
    arguments = parser.parse_args(argv)
    bench = LoopBench.from_environment()
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr, flush=True)
    try:
        figures = run_sine(bench) if arguments.sine else run_steps(bench)
    except (BenchError, measure.MeasureError) as failure:
        print(f"supply bench failed: {failure}", file=sys.stderr)
        return 1
    figures["cpu_s"] = sum(bench.cpu.values())
    for name, value in figures.items():
        measure.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
