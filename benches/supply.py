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
# the fast step's time error is judged over the span after the step that the row has always read
FAST_SPAN_S = 8.5e-9
STEP_STOP_S = STEP_AT_S + FAST_SPAN_S + 0.5e-9
# A step's settled response takes three time constants of the regulator's bias filter (25 ns at ss
# and 105 C) to read, so the settled figures come from runs held at the other supply from their own
# operating point instead. They are counted against the reference run once the buffer's ac coupling
# (2.6 ns at ss) has settled from the start, over four div_clk periods at 250 MHz.
SETTLED_FROM_S = 8e-9
HELD_STOP_S = 24e-9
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


def settled_shift(reference, held, start=SETTLED_FROM_S, stop=HELD_STOP_S):
    """Fractional frequency shift of a run held at another supply against the reference run, over
    the same window.

    Each reference edge in the window is paired with the nearest edge of the held run, and a
    least-squares line through their distances gives the shift from its slope s as -s/(1 + s). A
    line through every edge pair, rather than the first and last edge, averages out the sawtooth
    of up to 0.1 ps that interpolating between time steps leaves on clk_out's edges.
    """
    reference = edge_train(reference, "reference")
    held = edge_train(held, "held run")
    period = float(np.median(np.diff(reference)))
    if held[-1] < min(stop, reference[-1]) - period:
        raise measure.MeasureError("the held run ends before the window")
    # the reference's last edge may have no partner left in the held run
    inside = reference[(reference >= start) & (reference <= min(stop, held[-1] + period / 4))]
    if len(inside) < 5:
        raise measure.MeasureError(f"{len(inside)} edges between {start:.4g} and {stop:.4g} s, too few for a shift")
    later = np.clip(np.searchsorted(held, inside), 1, len(held) - 1)
    nearest = np.where(np.abs(held[later] - inside) < np.abs(held[later - 1] - inside), later, later - 1)
    errors = held[nearest] - inside
    if np.any(np.diff(nearest) != 1) or np.any(np.abs(errors) > period / 4):
        raise measure.MeasureError("the held run's edges do not pair with the reference's in the window")
    slope = float(np.polyfit(inside, errors, 1)[0])
    return -slope / (1 + slope)


def step_time_error(reference, stepped, step_time, shift, span=FAST_SPAN_S, stop=math.inf):
    """Time error of a supply step, with the settled shift taken out.

    reference and stepped are the edges of two runs that differ only by the step at step_time.
    Each edge's time error is its distance from the reference edge of the same index. The phase
    that the settled shift builds since the step is removed from every edge of the span after the
    step, and the largest remainder, with its sign, is the time error. A reference run that goes on
    after the stepped one is cut at stop.
    """
    reference = edge_train(reference, "reference")
    reference, stepped = paired(reference[reference <= stop], stepped)
    if not math.isfinite(shift) or abs(shift) >= 0.5:
        raise measure.MeasureError(f"a settled shift of {shift!r} does not fit a supply step")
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
    if not np.any(after):
        raise measure.MeasureError("no edge in the span after the step")
    if reference[-1] < step_time + span - period:
        raise measure.MeasureError("the runs end before the span after the step")
    slope = -shift / (1 + shift)
    remainder = errors[after] - slope * (reference[after] - step_time)
    return float(remainder[np.argmax(np.abs(remainder))])


def buffer_delay(ring, out, start=SETTLED_FROM_S, stop=HELD_STOP_S):
    """Mean delay from a ring node's edge to the clk_out edge that it leads to, over the clk_out
    edges between start and stop.

    Each clk_out edge is traced back to the latest ring edge before it, so the buffer must take
    less than a ring period, and the delays must agree to a quarter period.
    """
    ring, out = edge_train(ring, "ring node"), edge_train(out, "clk_out")
    period = float(np.median(np.diff(ring)))
    delays = []
    for edge in out[(out >= start) & (out <= stop)]:
        rings = ring[ring < edge]
        if len(rings):
            delays.append(edge - rings[-1])
    if len(delays) < 5:
        raise measure.MeasureError(f"{len(delays)} clk_out edges between {start:.4g} and {stop:.4g} s trace back "
                                   "to a ring edge, too few")
    if max(delays) - min(delays) > period / 4:
        raise measure.MeasureError(f"buffer delays from {min(delays):.4g} to {max(delays):.4g} s, no single edge pair")
    return float(np.mean(delays))


def launch_delay(ring, clock, divider, start=-math.inf, stop=math.inf):
    """Mean delay from a ring node's edge through clk_div to the div_clk edge that it launches,
    over the div_clk edges between start and stop.

    Each div_clk edge is traced back to the latest clk_div edge before it and that one to the
    latest ring edge before it, since neither hop takes a whole ring period.
    """
    ring, clock, divider = (edge_train(edges, name) for edges, name in
                            ((ring, "ring node"), (clock, "clk_div"), (divider, "div_clk")))
    delays = []
    for edge in divider[(divider >= start) & (divider <= stop)]:
        clocks = clock[clock < edge]
        if not len(clocks):
            continue
        rings = ring[ring < clocks[-1]]
        if len(rings):
            delays.append(edge - rings[-1])
    if not delays:
        raise measure.MeasureError("no div_clk edge can be traced back to a ring edge")
    return float(np.mean(delays))


def divider_delay_change(reference, held, ratio, start=SETTLED_FROM_S, stop=HELD_STOP_S):
    """Change of the delay from a ring node through clk_div to div_clk in a run held at another
    supply, against the reference run.

    reference and held are (ring, clk_div, div_clk) edge trains. Both runs need two or more div_clk
    edges in the window, at the ring's rate over ratio, which fails a divider that miscounts.
    """
    delays = []
    for (ring, clock, divider), name in ((reference, "reference"), (held, "held run")):
        ring, divider = edge_train(ring, f"{name} ring node"), edge_train(divider, f"{name} div_clk")
        inside = divider[(divider >= start) & (divider <= stop)]
        if len(inside) < 2:
            raise measure.MeasureError(f"{name}: {len(inside)} div_clk edges between {start:.4g} and {stop:.4g} s")
        divided = float(np.median(np.diff(inside))) / float(np.median(np.diff(ring)))
        if abs(divided / ratio - 1) > 0.01:
            raise measure.MeasureError(f"{name}: div_clk runs at the ring's rate over {divided:.3f}, not over {ratio}")
        delays.append(launch_delay(ring, clock, divider, start, stop))
    return delays[1] - delays[0]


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

    def supply_runs(self, label, band, vctrl, expected_hz, runs, divider=False):
        """Rising clk_out and falling n1 edges of one run for each (held, step) pair of supply changes
        in runs, the first (0, 0), and with divider the n1, clk_div and rising div_clk edges of a
        divider set to the point's level.

        A run with a step holds vdd until STEP_AT_S and ends after the span that the time error is
        judged over. The others hold vdd plus their offset from their operating point on, to
        HELD_STOP_S. Returns the reference run's frequency in the settled window and the edge trains
        in the order of runs.
        """
        vdd = self.vdd
        if divider and label not in DIVIDER_PAIRS:
            raise BenchError(f"no divider setting for the point {label!r}")
        if tuple(runs[0]) != (0, 0):
            raise BenchError(f"{label}: the first run must hold the supply at vdd, not change it by {runs[0]}")
        if any(held and step for held, step in runs):
            raise BenchError(f"{label}: a run either holds another supply or steps it, not both")
        supply = (f"pwl(0 {{vdd+held}} {STEP_AT_S:.6g} {{vdd+held}} {STEP_AT_S + EDGE_S:.6g} "
                  "{vdd+held+delta})")
        codes = ["{vdd}" if bit else "0" for bit in bits(band, 3)]
        nets = ["clk_out", "n1"] + (["clk_div", "div_clk"] if divider else [])
        body = ".param held=0 delta=0\n" + ring_body(supply, f"{vctrl:.6g}", codes, nets,
                                                      divider=DIVIDER_PAIRS[label] if divider else None, vdd=vdd)
        step = max_step(expected_hz)
        name = f"steps_{label}"
        stops = [STEP_STOP_S if delta else HELD_STOP_S for _, delta in runs]
        control = []
        for index, ((held, delta), stop) in enumerate(zip(runs, stops)):
            control += [f"alterparam held = {held:.6g}", f"alterparam delta = {delta:.6g}", "reset",
                        f"tran 1p {stop:.6g} 0 {step:.6g}",
                        f"wrdata {name}_{index}.txt " + " ".join(f"v({net})" for net in nets), "destroy all"]
        self.bench.simulate(name, body, control, parents=divider)
        data = [self.bench.waveform(f"{name}_{index}.txt", stop) for index, stop in enumerate(stops)]

        # n1 swings between the rails of vreg, so it is cut at its own middle before the step, on
        # the falling edge that leads to a rising clk_out
        early = (data[0]["time"] > 1e-9) & (data[0]["time"] < STEP_AT_S)
        middle = (data[0]["v(n1)"][early].max() + data[0]["v(n1)"][early].min()) / 2
        edges = {"out": [measure.crossings(run["time"], run["v(clk_out)"], vdd / 2) for run in data],
                 "ring": [measure.crossings(run["time"], run["v(n1)"], middle, "fall") for run in data]}
        if divider:
            edges["clock"] = [measure.crossings(run["time"], run["v(clk_div)"], vdd / 2) for run in data]
            edges["divider"] = [measure.crossings(run["time"], run["v(div_clk)"], vdd / 2) for run in data]
            launch = launch_delay(edges["ring"][0], edges["clock"][0], edges["divider"][0], SETTLED_FROM_S,
                                  HELD_STOP_S)
            self.log(f"{label}: {launch * 1e12:.1f} ps from n1 to div_clk")
        return window_frequency(edges["out"][0], SETTLED_FROM_S, HELD_STOP_S), edges

    def changes(self, label, edges, index):
        """Settled shifts of clk_out and n1 and the buffer's delay change of run index, held at
        another supply, against run 0, and the divider's delay change where the runs have div_clk."""
        out, ring = edges["out"], edges["ring"]
        found = {"shift": settled_shift(out[0], out[index]), "ring_shift": settled_shift(ring[0], ring[index]),
                 "delay": buffer_delay(ring[index], out[index]) - buffer_delay(ring[0], out[0])}
        if "divider" in edges:
            program, swallow = DIVIDER_PAIRS[label]
            trains = [(ring[run], edges["clock"][run], edges["divider"][run]) for run in (0, index)]
            found["divider"] = divider_delay_change(*trains, 3 * program + swallow)
        return found

    def steps(self, label, band, vctrl, expected_hz):
        """Reference run, 10 mV steps both ways and runs held 10 mV off both ways at one point;
        time errors and settled shifts."""
        runs = ((0.0, 0.0), (0.0, STEP_V), (0.0, -STEP_V), (STEP_V, 0.0), (-STEP_V, 0.0))
        rate, edges = self.supply_runs(label, band, vctrl, expected_hz, runs)
        out = edges["out"]
        up, down = self.changes(label, edges, 3), self.changes(label, edges, 4)
        up["time_error"] = step_time_error(out[0], out[1], STEP_AT_S, up["shift"], stop=STEP_STOP_S)
        down["time_error"] = step_time_error(out[0], out[2], STEP_AT_S, down["shift"], stop=STEP_STOP_S)
        self.log(f"{label}: band {band} vctrl {vctrl:.4f} V at {rate / 1e9:.4f} GHz, "
                 f"up {100 * up['shift']:+.4f} % (n1 {100 * up['ring_shift']:+.4f} %) {up['time_error'] * 1e12:+.2f} ps, "
                 f"down {100 * down['shift']:+.4f} % (n1 {100 * down['ring_shift']:+.4f} %) "
                 f"{down['time_error'] * 1e12:+.2f} ps, buffer {up['delay'] * 1e12:+.3f} and "
                 f"{down['delay'] * 1e12:+.3f} ps")
        return {"rate": rate, "up": up, "down": down}

    def sensitivity(self, label, band, vctrl, expected_hz):
        """Settled ring df/f and the buffer's and divider's delay changes per volt of vdd at one
        point, from the reference run and one held 10 mV higher."""
        rate, edges = self.supply_runs(label, band, vctrl, expected_hz, ((0.0, 0.0), (STEP_V, 0.0)), divider=True)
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
