"""Mismatch bench: prescaler periods, the pump's static phase error and inwin at that error, over fixed seeds of
10 mV sigma delvtrand."""

import argparse
import os
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import BenchError, Runner as LoopBench, bits, coverage_run, pfd_drivers, pwl  # noqa: E402
from measure import MeasureError  # noqa: E402
from mismatch_netlist import SIGMA_V, NetlistError, expand  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "charge_pump", "prescaler", "swallow_counter", "program_counter"]

# seeds of the signoff runs; more run from the make target
PRESCALER_SEEDS = tuple(range(1, 7))
PUMP_SEEDS = tuple(range(1, 9))

# prescaler at 6.25 GHz
CLOCK_PERIOD = 160e-12
PRESCALER_STEP = 3.2e-12
JUDGE_START = 2e-9
JUDGED_PERIODS = 9
MODES = ((4, True), (3, False))

# pump and PFD at the level-10 lock point
REFERENCE_PERIOD = 4e-9
FIRST_EDGE = 0.5e-9
SKEWS = (-25e-12, 0.0, 25e-12)
PUMP_CODE = 5
PUMP_VCTRL = (0.36,)
PUMP_STEP = 10e-12
EDGE = 20e-12

# inwin at each seed's own zero-charge skew: one cycle in phase, then two at the skew, each read
# three quarters of a period after its ref edge
WINDOW_CYCLES = 2
WINDOW_READ = 0.75
# the skew run must land within this of the zero-charge skew, which the drivers' own offsets move
SKEW_TOLERANCE = 0.5e-12
# Far from zero the drivers' offset in the window run can differ from the charge runs' by more than
# the tolerance, so the source skew is moved by the miss and the window run made again.
WINDOW_TRIES = 3

# Leakage is largest at ff and 105 C, away from the corner's own 0 C, so the ff run takes the
# pump again there. The static phase error figures stay at the corner's own temperature.
EXTRA_TEMPS = {"ff": (105.0,)}

# The default chgtol (10 fC) is far above the charge of a femtofarad node, so the error control
# all but ignores those nodes: the pump's zero-charge skew moved by up to 4 ps between runs that
# differed only in reltol and step. With 0.1 fC it stays within 0.3 ps of a run at a quarter of
# the step, and the stalls seen at ff and 0 C are gone.
CHARGE_TOLERANCE = "chgtol=1e-16"

# devices whose offsets ngspice is asked to print back, one per cell
PROBES = {"prescaler": ["xprescaler.nsample1_a", "xswallow.nloadbn", "xprogram.np2bn"],
          "pump": ["xpfd.nug1p1", "xpfd.nwbt3n", "xcp.nswu", "xbias.nenb_p"]}

PRESCALER_BODY = """\
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* clock driver, 160 ps period with 20 ps edges
vclock clock_source 0 pulse(0 {vdd} 80p 20p 20p 60p 160p)
Nclock_n1 clock_mid clock_source 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nclock_p1 clock_mid clock_source vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
* 8 fins give edges near those of the output buffer
Nclock_n2 clk clock_mid 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nclock_p2 clk clock_mid vdrv vdrv pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Cw_clock_mid clock_mid 0 {1f*wire}

* mode driver, 2 fins like the swallow counter's output
vmode mode_source 0 {vdd}
Nmode_n1 mode_mid mode_source 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nmode_p1 mode_mid mode_source vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nmode_n2 mc mode_mid 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nmode_p2 mc mode_mid vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Cw_mode_mid mode_mid 0 {1f*wire}

* prescaler and its counters, counting P = 6, S = 2 so that every counter stage toggles
xprescaler vdd 0 clk mc q prescaler
xswallow vdd 0 q load vdrv 0 mc_unused swallow_counter
xprogram vdd 0 q vdrv vdrv 0 load div_clk program_counter

Cw_clk clk 0 {1f*wire}
Cw_mc mc 0 {1f*wire}
Cw_q q 0 {1f*wire}
Cw_load load 0 {1f*wire}
Cw_mc_unused mc_unused 0 {1f*wire}
Cw_div_clk div_clk 0 {1f*wire}

* only what the judgement reads
.save v(clk) v(q) v(mc) v(vdd)
"""

PUMP_BODY = """\
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference and divider edges through two inverters each
%(drivers)s
* en held high through the controller's output stage
vensrc ensrc 0 {vdd}
Ned1p ena ensrc vdrv vdrv pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ned1n ena ensrc 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ned2p en ena vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ned2n en ena 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7

* static pump code and the held control voltage
vicp2 icp2 0 %(icp2)s
vicp1 icp1 0 %(icp1)s
vicp0 icp0 0 %(icp0)s
vhold vctrl 0 %(vctrl)s

* bias cell with preset low; ibias_ota ends in a diode like the regulator's
xbias vdd 0 vdd 0 0 ibias ibias_ota vmid vcal bias
Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7

xpfd vdd 0 ref div up upb dn dnb inwin pfd
* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Cw_inwin inwin 0 {1f*wire}
xcp vdd 0 up upb dn dnb ibias icp2 icp1 icp0 en vctrl charge_pump

Cw_refa refa 0 {1f*wire}
Cw_diva diva 0 {1f*wire}
Cw_ena ena 0 {1f*wire}
Cw_ref ref 0 {1f*wire}
Cw_div div 0 {1f*wire}
Cw_en en 0 {1f*wire}
Cw_up up 0 {1f*wire}
Cw_upb upb 0 {1f*wire}
Cw_dn dn 0 {1f*wire}
Cw_dnb dnb 0 {1f*wire}
Cw_ibias ibias 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_vmid vmid 0 {1f*wire}
Cw_vcal vcal 0 {1f*wire}
Cw_vctrl vctrl 0 {1f*wire}

* only what the judgement reads
.save v(ref) v(div) v(inwin) i(vhold)

* Both flops start cleared. Left alone, the operating point leaves them half set.
.ic v(xpfd.uq)=0 v(xpfd.dq)=0
"""


class MismatchError(RuntimeError):
    """A seed's run that could not be judged."""


def control_options(options):
    # set in the control section, since the runner's own .options line comes last in the deck
    return [f"option {options}"]


# prescaler

def prescaler_errors(clock_edges, output_edges, ratio, start, stop):
    """Wrong output periods in (start, stop], and the periods a working prescaler must give there.

    An output period is right when it spans exactly ratio clock rises. Every period of the
    window that is missing or wrong counts, so a prescaler that stops or never starts gives as
    many errors as the window holds periods.
    """
    if not stop > start:
        raise MeasureError("the judged window is empty")
    clocks = np.sort(np.asarray(clock_edges, dtype=float))
    outputs = np.sort(np.asarray(output_edges, dtype=float))
    clocks = clocks[(clocks > start) & (clocks <= stop)]
    expected = len(clocks) // ratio - 1
    if expected < 1:
        raise MeasureError(f"{len(clocks)} clock rises in the window, too few for one period of {ratio}")
    outputs = outputs[(outputs > start) & (outputs <= stop)]
    counts = [int(np.count_nonzero((clocks > first) & (clocks <= second)))
              for first, second in zip(outputs[:-1], outputs[1:])]
    wrong = sum(1 for count in counts if count != ratio)
    return max(wrong, expected - (len(counts) - wrong)), expected, counts


def judge_mode(path, ratio, mode_high, stop):
    columns = measure.load_columns(path, ("v(clk)", "v(q)", "v(mc)", "v(vdd)"))
    time_s = columns["time"]
    if time_s[-1] < stop * 0.999:
        raise MeasureError(f"{path}: ends at {time_s[-1]:.4g} s, short of {stop:.4g} s")
    supply = measure.supply_level(columns, path)
    mode = columns["v(mc)"][time_s > JUDGE_START / 2]
    held = np.min(mode) > 0.9 * supply if mode_high else np.max(mode) < 0.1 * supply
    if not held:
        raise MeasureError(f"{path}: mc is not held at the mode of this run")
    clock = measure.crossings(time_s, columns["v(clk)"], supply / 2, "rise")
    output = measure.crossings(time_s, columns["v(q)"], supply / 2, "rise")
    return prescaler_errors(clock, output, ratio, JUDGE_START, stop)


def mode_stop(ratio):
    # half a clock period past the last whole count, so no clock edge sits on the window's end
    return JUDGE_START + ((JUDGED_PERIODS + 1) * ratio + 0.5) * CLOCK_PERIOD


def prescaler_seed(bench, netlist_text, seed, sigma=SIGMA_V, within=None):
    """Wrong periods and periods judged in both modes for one seed."""
    body, offsets = expand(PRESCALER_BODY, netlist_text, seed, sigma, within)
    # every run starts at 0 V, since the prescaler must leave any power-up state by itself
    if not MODES[0][1]:
        raise MismatchError("the first mode must start with mc high, as the mode source does")

    deck = f"prescaler_seed{seed}"
    control = control_options(CHARGE_TOLERANCE)
    for index, (ratio, mode_high) in enumerate(MODES):
        if index:
            control.append(f"alter vmode dc = {bench.vdd if mode_high else 0:.6g}")
        control += [f"tran {PRESCALER_STEP:.4g} {mode_stop(ratio):.6g} 0 {PRESCALER_STEP:.4g} uic",
                    f"wrdata {deck}_div{ratio}.txt v(clk) v(q) v(mc) v(vdd)"]
    bench.simulate(deck, body, control + probe_lines(PROBES["prescaler"]))
    check_probes(bench.folder / f"{deck}.log", PROBES["prescaler"], offsets)
    errors, periods, details = 0, 0, []
    for ratio, mode_high in MODES:
        wrong, judged, counts = judge_mode(bench.folder / f"{deck}_div{ratio}.txt", ratio, mode_high,
                                           mode_stop(ratio))
        errors += wrong
        periods += judged
        details.append(f"divide-by-{ratio} {wrong} wrong of {judged}" +
                       (f" (counts {sorted(set(counts))})" if wrong else ""))
    bench.log(f"seed {seed}: prescaler " + ", ".join(details))
    return errors, periods


# pump and PFD

def divider_source(skews, supply):
    """PWL of the divider's source: one rise a reference period, each shifted by its skew."""
    knots = [(0.0, 0.0)]
    for index, skew in enumerate((0.0,) + tuple(skews)):
        rise = FIRST_EDGE + index * REFERENCE_PERIOD + skew
        fall = rise + REFERENCE_PERIOD / 2
        knots += [(rise, 0.0), (rise + EDGE, supply), (fall, supply), (fall + EDGE, 0.0)]
    return pwl(knots)


def pump_stop(count):
    return FIRST_EDGE + (count + 0.5) * REFERENCE_PERIOD + 0.2e-9


def pump_body(vdd, vctrl, skews=SKEWS):
    code = bits(PUMP_CODE, 3)
    reference = (f"pulse(0 {{vdd}} {FIRST_EDGE:.6g} {EDGE:.6g} {EDGE:.6g} "
                 f"{REFERENCE_PERIOD / 2 - EDGE:.6g} {REFERENCE_PERIOD:.6g})")
    return PUMP_BODY % {"drivers": pfd_drivers(reference, divider_source(skews, vdd)), "vctrl": f"{vctrl:.6g}",
                        "icp2": f"{code[0] * vdd:.6g}", "icp1": f"{code[1] * vdd:.6g}",
                        "icp0": f"{code[2] * vdd:.6g}"}


def cycle_charges(time_s, current, reference_edges, divider_edges, period):
    """Skew (divider less reference) and net charge into vctrl of each whole cycle.

    A cycle runs from half a period before its reference edge to half a period after, and its
    divider edge is the one nearest the reference edge.
    """
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if len(divider_edges) == 0:
        raise MeasureError("no divider edge")
    skews, charges = [], []
    for edge in reference_edges:
        start, stop = edge - period / 2, edge + period / 2
        if start < time_s[0] or stop > time_s[-1]:
            continue
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"no divider edge within a quarter period of the reference edge at {edge:.4g} s")
        grid = np.concatenate(([start], time_s[(time_s > start) & (time_s < stop)], [stop]))
        skews.append(float(nearest - edge))
        charges.append(float(np.trapezoid(np.interp(grid, time_s, current), grid)))
    return np.array(skews), np.array(charges)


def zero_charge_skew(skews, charges):
    """Skew at which the net charge per cycle is zero.

    Charge must rise with skew (a later divider edge lengthens up). Between the two skews that
    bracket zero the charge is interpolated, and beyond the skews run the nearest pair is
    extended, since the charge is a straight line on each side of the point where the pulses
    align.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or len(skews) < 2:
        raise MeasureError("two or more skews with a charge each are needed")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise MeasureError("a skew or a charge is not finite")
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("two cycles share a skew")
    if np.any(np.diff(charges) <= 0):
        raise MeasureError(f"the charge does not rise with the divider's delay: {charges}")
    index = int(np.searchsorted(charges, 0.0))
    index = min(max(index, 1), len(skews) - 1)
    low, high = index - 1, index
    return float(skews[low] - charges[low] * (skews[high] - skews[low]) / (charges[high] - charges[low]))


def source_skew(measured, target, set_skews=SKEWS):
    """Skew of the divider's source that brings div to the PFD target after ref, from the skews measured
    at the PFD for the set ones.

    The drivers add an offset of their own, which moves by about 1 ps over ±25 ps of skew, so the
    measured skews are interpolated, and extended beyond the skews run by the nearest pair.
    """
    measured = np.asarray(measured, dtype=float)
    set_skews = np.asarray(set_skews, dtype=float)
    if measured.shape != set_skews.shape or len(measured) < 2 or not np.all(np.isfinite(measured)):
        raise MeasureError("one finite measured skew is needed for each set skew")
    order = np.argsort(set_skews)
    measured, set_skews = measured[order], set_skews[order]
    if np.any(np.diff(measured) <= 0):
        raise MeasureError(f"the measured skews {measured} do not rise with the set ones")
    index = min(max(int(np.searchsorted(measured, target)), 1), len(measured) - 1)
    low, high = index - 1, index
    slope = (set_skews[high] - set_skews[low]) / (measured[high] - measured[low])
    return float(set_skews[low] + (target - measured[low]) * slope)


def window_states(time_s, inwin, reference_edges, divider_edges, period, supply, read=WINDOW_READ):
    """Skew and inwin (True when high) of each cycle, inwin read read periods after its ref edge.

    A level short of nine tenths of the supply counts as low, since the controller's flop would
    not take it as high. A cycle whose read falls past the run's end is left out.
    """
    time_s = np.asarray(time_s, dtype=float)
    inwin = np.asarray(inwin, dtype=float)
    divider_edges = np.asarray(divider_edges, dtype=float)
    if time_s.ndim != 1 or inwin.shape != time_s.shape or len(time_s) < 2:
        raise MeasureError("inwin needs one value for each time point")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(inwin))):
        raise MeasureError("inwin or its time holds a value that is not finite")
    if not supply > 0:
        raise MeasureError("the supply must be positive")
    if len(divider_edges) == 0:
        raise MeasureError("no divider edge")
    skews, states = [], []
    for edge in reference_edges:
        moment = edge + read * period
        if moment > time_s[-1]:
            continue
        nearest = divider_edges[np.argmin(np.abs(divider_edges - edge))]
        if abs(nearest - edge) > period / 4:
            raise MeasureError(f"no divider edge within a quarter period of the reference edge at {edge:.4g} s")
        skews.append(float(nearest - edge))
        states.append(bool(np.interp(moment, time_s, inwin) >= 0.9 * supply))
    return np.array(skews), np.array(states, dtype=bool)


def low_seeds(states):
    """Seeds with inwin low in any judged cycle, from seed (or (seed, temperature)) to inwin states."""
    if not states:
        raise MeasureError("no seed was judged for inwin")
    found = set()
    for key, values in states.items():
        values = list(values)
        if not values or not all(isinstance(value, (bool, np.bool_)) for value in values):
            raise MeasureError(f"{key}: inwin states must be one or more booleans, not {values!r}")
        if not all(values):
            found.add(key[0] if isinstance(key, tuple) else key)
    return sorted(found)


def run_columns(path, names, stop):
    columns = measure.load_columns(path, names)
    if columns["time"][-1] < stop * 0.999:
        raise MeasureError(f"{path}: ends at {columns['time'][-1]:.4g} s, short of {stop:.4g} s")
    return columns


def input_edges(columns, after):
    supply = float(np.max(columns["v(ref)"]))
    reference = measure.crossings(columns["time"], columns["v(ref)"], supply / 2, "rise")
    divider = measure.crossings(columns["time"], columns["v(div)"], supply / 2, "rise")
    return reference[reference > after], divider, supply


def pump_seed(bench, netlist_text, seed, levels=PUMP_VCTRL, sigma=SIGMA_V, within=None, temp=None):
    """Zero-charge skew and inwin there at each held vctrl for one seed: lists of seconds and of inwin states."""
    suffix = "" if temp is None else f"_t{temp:g}"
    body, offsets = expand(pump_body(bench.vdd, levels[0]), netlist_text, seed, sigma, within)
    stop = pump_stop(len(SKEWS))
    deck = f"pump_seed{seed}{suffix}"
    control = control_options(CHARGE_TOLERANCE)
    for index, level in enumerate(levels):
        if index:
            control.append(f"alter vhold dc = {level:.6g}")
        control += [f"tran 1p {stop:.6g} 0 {PUMP_STEP:.4g}", f"wrdata {deck}_v{index}.txt v(ref) v(div) i(vhold)"]
    bench.simulate(deck, body, control + probe_lines(PROBES["pump"]), temp=temp)
    check_probes(bench.folder / f"{deck}.log", PROBES["pump"], offsets)

    offsets_s, states = [], []
    for index, vctrl in enumerate(levels):
        path = bench.folder / f"{deck}_v{index}.txt"
        columns = run_columns(path, ("v(ref)", "v(div)", "i(vhold)"), stop)
        # the first cycle only settles the pump
        reference, divider, _ = input_edges(columns, FIRST_EDGE + REFERENCE_PERIOD / 2)
        skews, charges = cycle_charges(columns["time"], columns["i(vhold)"], reference, divider, REFERENCE_PERIOD)
        if len(skews) != len(SKEWS):
            raise MeasureError(f"{path}: {len(skews)} whole cycles where {len(SKEWS)} were run")
        offset = zero_charge_skew(skews, charges)
        offsets_s.append(offset)
        bench.log(f"seed {seed}{suffix}: vctrl {vctrl:.3f} V, charge {np.round(charges * 1e15, 3)} fC at skews "
                  f"{np.round(skews * 1e12, 2)} ps, zero charge at {offset * 1e12:+.2f} ps")

        source = source_skew(skews, offset)
        for attempt in range(WINDOW_TRIES):
            window_deck = f"window_seed{seed}{suffix}_v{index}" + (f"_c{attempt}" if attempt else "")
            window_skews, inside = window_run(bench, netlist_text, seed, sigma, within, vctrl, source,
                                              window_deck, offsets, temp)
            if np.max(np.abs(window_skews - offset)) <= SKEW_TOLERANCE:
                break
            bench.log(f"{window_deck}: skews {np.round(window_skews * 1e12, 2)} ps against the zero-charge skew "
                      f"{offset * 1e12:+.2f} ps; source skew moved by the miss")
            source = corrected_source(source, window_skews, offset)
        else:
            raise MeasureError(f"{window_deck}: skews {np.round(window_skews * 1e12, 2)} ps, not the zero-charge "
                               f"skew {offset * 1e12:+.2f} ps after {WINDOW_TRIES} runs")
        states.append(list(inside))
        bench.log(f"seed {seed}{suffix}: inwin {'high' if inside.all() else 'LOW'} at skews "
                  f"{np.round(window_skews * 1e12, 2)} ps")
    return offsets_s, states


def window_run(bench, netlist_text, seed, sigma, within, vctrl, source, deck, offsets, temp):
    """Skews and inwin states of the cycles of one window run with the divider's source at source."""
    body, _ = expand(pump_body(bench.vdd, vctrl, (source,) * WINDOW_CYCLES), netlist_text, seed, sigma, within)
    stop = FIRST_EDGE + (WINDOW_CYCLES + WINDOW_READ) * REFERENCE_PERIOD + 0.1e-9
    bench.simulate(deck, body, control_options(CHARGE_TOLERANCE)
                   + [f"tran 1p {stop:.6g} 0 {PUMP_STEP:.4g}", f"wrdata {deck}.txt v(ref) v(div) v(inwin)"]
                   + probe_lines(PROBES["pump"]), temp=temp)
    check_probes(bench.folder / f"{deck}.log", PROBES["pump"], offsets)
    columns = run_columns(bench.folder / f"{deck}.txt", ("v(ref)", "v(div)", "v(inwin)"), stop)
    reference, divider, supply = input_edges(columns, FIRST_EDGE + REFERENCE_PERIOD / 2)
    skews, inside = window_states(columns["time"], columns["v(inwin)"], reference, divider, REFERENCE_PERIOD, supply)
    if len(inside) != WINDOW_CYCLES:
        raise MeasureError(f"{deck}: {len(inside)} cycles read where {WINDOW_CYCLES} were run")
    return skews, inside


def corrected_source(source, landed, target):
    """Source skew moved by the window run's mean miss of the target."""
    landed = np.asarray(landed, dtype=float)
    if landed.ndim != 1 or len(landed) == 0 or not np.all(np.isfinite(landed)) or not np.isfinite(target):
        raise MeasureError("the landed skews and the target must be finite")
    return float(source + target - np.mean(landed))


# probes of the drawn offsets

def probe_lines(paths):
    return [f"print @n.{path}[delvtrand]" for path in paths]


def check_probes(log_path, paths, offsets, tolerance=1e-7):
    """Fails unless ngspice reports the drawn delvtrand of each probed device."""
    text = Path(log_path).read_text(errors="replace")
    for path in paths:
        key = path.lower()
        if key not in offsets:
            raise MismatchError(f"{path} is not a device of the expanded netlist")
        found = re.search(rf"@n\.{re.escape(path)}\[delvtrand\]\s*=\s*(\S+)", text, re.I)
        if not found:
            raise MismatchError(f"{log_path}: ngspice printed no delvtrand for {path}")
        if abs(float(found.group(1)) - offsets[key]) > tolerance:
            raise MismatchError(f"{path}: ngspice holds delvtrand {found.group(1)}, the draw was {offsets[key]:.6e}")


def worst(values):
    """(seed, value) of largest magnitude; the first of equals."""
    if not values:
        raise MeasureError("no seed gave a value")
    seed = max(values, key=lambda key: abs(values[key]))
    return seed, values[seed]


# runs

def run_prescaler(bench, netlist_text, seeds, sigma=SIGMA_V, within=None):
    errors, periods = {}, 0
    for seed in seeds:
        errors[seed], judged = prescaler_seed(bench, netlist_text, seed, sigma, within)
        periods += judged
    failing = [seed for seed in seeds if errors[seed]]
    if failing:
        bench.log(f"prescaler: seeds {failing} give wrong periods")
    return {"prescaler_errors": sum(errors.values()), "prescaler_periods": periods,
            "prescaler_failing_seeds": len(failing), "prescaler_seeds": len(seeds)}


def run_pump(bench, netlist_text, seeds, levels=PUMP_VCTRL, sigma=SIGMA_V, within=None, extra_temps=()):
    """Static phase error over the seeds at the run's temperature, and inwin at each seed's own error there
    and at each extra temperature."""
    found, states = {}, {}
    for temp in (None, *extra_temps):
        for seed in seeds:
            offsets, inside = pump_seed(bench, netlist_text, seed, levels, sigma, within, temp)
            for index, offset in enumerate(offsets):
                states[(seed, temp, levels[index])] = inside[index]
                if temp is None:
                    found[(seed, levels[index])] = offset
    (seed, vctrl), offset = worst(found)
    bench.log(f"pump: worst seed {seed} at vctrl {vctrl:.3f} V, {offset * 1e12:+.2f} ps")
    spread = np.array(list(found.values()))
    for temp in (None, *extra_temps):
        low = low_seeds({key: value for key, value in states.items() if key[1] == temp})
        where = "the run's temperature" if temp is None else f"{temp:g} C"
        bench.log(f"window: seeds with inwin low at their own zero-charge skew at {where}: "
                  f"{', '.join(map(str, low)) or 'none'}")
    return {"static_phase_error_ps": abs(offset) * 1e12, "static_phase_error_signed_ps": offset * 1e12,
            "static_phase_error_seed": seed, "static_phase_error_sigma_ps": float(np.std(spread)) * 1e12,
            "pump_seeds": len(seeds), "window_low_seeds": len(low_seeds(states))}


def parse_seeds(text):
    """Seeds from '1-8,12' style text."""
    seeds = []
    for part in text.split(","):
        part = part.strip()
        if re.fullmatch(r"\d+", part):
            seeds.append(int(part))
        elif re.fullmatch(r"\d+-\d+", part):
            first, last = (int(value) for value in part.split("-"))
            if last < first:
                raise ValueError(f"seed range {part} runs backwards")
            seeds += list(range(first, last + 1))
        else:
            raise ValueError(f"not a seed or a range of seeds: {part!r}")
    if len(set(seeds)) != len(seeds):
        raise ValueError("a seed is named twice")
    return seeds


def corner_header(corner, temp, wire):
    """Header of a run outside signoff, from the locked corners."""
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    for item in limits["corner"]:
        if item["name"] == corner:
            break
    else:
        raise MismatchError(f"corner {corner!r} is not in the locked limits")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    model = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}[item["process"]]
    params = item["params"]
    header = (f"* {corner} temp={temp:g}\n.include {pdk}/asap7/models/ngspice/{model}\n.option seed=1\n"
              f".temp {temp:g}\n.param vdd={item['vdd']:g}\n.param rscale={params['rscale']:g}\n"
              f".param cscale={params['cscale']:g}\n.param wire={wire:g}\n")
    return header, item["vdd"]


def signoff_run():
    """The run signoff asks for: the pump at each corner, the prescaler in the runs added at 0 and 105 C."""
    environment = os.environ
    bench = LoopBench(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], [], environment["SIGNOFF_VDD"],
                      log=lambda text: print(text, file=sys.stderr, flush=True))
    netlist_text = Path(environment["SIGNOFF_NETLIST"]).read_text()
    added = coverage_run(environment)
    bench.log(f"bench mismatch, corner {environment.get('SIGNOFF_CORNER', '?')}, {environment['SIGNOFF_TEMP']} C, "
              f"{SIGMA_V * 1e3:g} mV sigma delvtrand on every device")
    figures = {}
    if added:
        figures |= run_prescaler(bench, netlist_text, PRESCALER_SEEDS)
        bench.log("pump not run: its row is judged at the corners' own temperatures")
    else:
        extra = EXTRA_TEMPS.get(environment.get("SIGNOFF_CORNER", ""), ())
        figures |= run_pump(bench, netlist_text, PUMP_SEEDS, extra_temps=extra)
        bench.log("prescaler not run: its row is judged in the runs added at 0 and 105 C")
    return bench, figures


def seeds_run(arguments):
    """More seeds outside signoff, in build/mismatch-seeds."""
    seeds = parse_seeds(arguments.seeds)
    header, vdd = corner_header(arguments.corner, arguments.temp, arguments.wire)
    group = re.sub(r"\W+", "_", arguments.only).strip("_")
    folder = (ROOT / "build" / "mismatch-seeds" /
              f"{arguments.corner}_{arguments.temp:g}c_w{arguments.wire:g}_{arguments.part}_{arguments.sigma_mv:g}mv"
              f"{'_' + group if group else ''}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header)
    bench = LoopBench(folder, folder / "header.sp", [], vdd, log=lambda text: print(text, file=sys.stderr, flush=True))
    netlist_text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)
    sigma = arguments.sigma_mv * 1e-3
    levels = tuple(float(level) for level in arguments.vctrl.split(","))
    within = arguments.only.split("+") if arguments.only else None
    bench.log(f"mismatch seeds {seeds[0]} to {seeds[-1]} ({len(seeds)}), corner {arguments.corner} at "
              f"{arguments.temp:g} C, wire {arguments.wire:g}, {arguments.sigma_mv:g} mV sigma"
              f"{' on ' + arguments.only if within else ''}, schematic, in {folder}")
    figures = {}
    if arguments.part in ("prescaler", "both"):
        figures |= run_prescaler(bench, netlist_text, seeds, sigma, within)
    if arguments.part in ("pump", "both"):
        figures |= run_pump(bench, netlist_text, seeds, levels, sigma, within)
    return bench, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    started = time.process_time()
    try:
        if argv:
            parser = argparse.ArgumentParser(description="mismatch seeds outside signoff")
            parser.add_argument("--corner", default="ss")
            parser.add_argument("--temp", type=float, required=True)
            parser.add_argument("--wire", type=float, default=1.0)
            parser.add_argument("--seeds", required=True)
            parser.add_argument("--part", choices=("prescaler", "pump", "both"), default="both")
            parser.add_argument("--vctrl", default=",".join(f"{level:g}" for level in PUMP_VCTRL))
            parser.add_argument("--sigma-mv", type=float, default=SIGMA_V * 1e3)
            parser.add_argument("--only", default="", help="device path prefixes joined by +, the rest drawn as 0")
            bench, figures = seeds_run(parser.parse_args(argv))
        else:
            bench, figures = signoff_run()
    except (BenchError, MeasureError, MismatchError, NetlistError, OSError, KeyError, ValueError) as failure:
        print(f"mismatch bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1
    figures["cpu_s"] = sum(bench.cpu.values()) + time.process_time() - started
    for name, value in figures.items():
        measure.figure(name, value)
    if argv:
        (bench.folder / "figures.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
