"""Figures of the pump bench: PFD overlap and lock window, pump currents for every code, matching, settling after en,
static phase offset."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, figure, load_wrdata
from ngspice_cpu import cpu_seconds

CODES = range(8)
RATIO = 1.2
# held runs 0 to 7 are the codes at mid-rail, then codes 0 and 7 at vctrl 0.20 and 0.50 V
HELD = {code: (code, "mid") for code in CODES} | {8: (0, 0.20), 9: (0, 0.50), 10: (7, 0.20), 11: (7, 0.50)}
UP_WINDOW = (1.0e-9, 1.6e-9)
DOWN_WINDOW = (2.7e-9, 3.3e-9)
SETTLE_CODES = (0, 7)
SETTLE_BAND = 0.05
GUARD = 0.1e-9
SMOOTH = 50e-12
STEP = 2e-12
SKEWS = (-5e-12, 0.0, 5e-12)
WINDOW_TEMPERATURES = (0, 105)
# div's skew in each cycle of a window run, as the deck's window source sets it
WINDOW_SKEWS = np.array([0.0] + [sign * skew for skew in [8.0, 10.0, *np.arange(12.0, 20.01, 0.5), 24.0]
                                 for sign in (1, -1)]) * 1e-12
WINDOW_PERIOD = 4e-9
# the skews measured at the PFD stay within this of the source's
WINDOW_SKEW_TOLERANCE = 1e-12
# vctrl rests on the loop filter through the window runs and must stay in the tuning window
VCTRL_WINDOW = (0.20, 0.50)
# inwin is read three quarters of a reference period after each ref edge
WINDOW_READ = 0.75
# the lvt sensor diode falls 35 to 37 mV from 0 to 105 C
SENSOR_DROP = 0.02


def column(data, name, path):
    if name not in data:
        raise MeasureError(f"{path}: no column {name}")
    return data[name]


def check_levels(data, path, inside, high, low, supply, margin=0.1):
    """Fails unless high stays above 1 - margin and low below margin of the supply in the samples inside."""
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"{path}: too few samples in a window")
    for name in high:
        if np.min(column(data, f"v({name})", path)[inside]) < (1 - margin) * supply:
            raise MeasureError(f"{path}: {name} is not held high")
    for name in low:
        if np.max(column(data, f"v({name})", path)[inside]) > margin * supply:
            raise MeasureError(f"{path}: {name} is not held low")


def held_currents(path):
    """Mean up and down currents of one held run, each positive when it flows the right way."""
    data = load_wrdata(path)
    time = data["time"]
    if time[-1] < DOWN_WINDOW[1]:
        raise MeasureError(f"{path}: ends at {time[-1]:.3g} s, before the last window")
    supply = max(float(np.max(column(data, f"v({name})", path))) for name in ("up", "dn", "en"))
    current = column(data, "i(vhold)", path)
    means = []
    for window, driven, idle in ((UP_WINDOW, "up", "dn"), (DOWN_WINDOW, "dn", "up")):
        inside = (time >= window[0]) & (time <= window[1])
        check_levels(data, path, inside, (driven, "en"), (idle,), supply)
        grid = time[inside]
        means.append(float(np.trapezoid(current[inside], grid) / (grid[-1] - grid[0])))
    up, down = means[0], -means[1]
    if up <= 0 or down <= 0:
        raise MeasureError(f"{path}: a pump current has the wrong sign")
    return up, down


def trailing_mean(time, current, grid, width):
    """Mean of current over [t - width, t] at each grid time t, by the integral of its samples."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return (np.interp(grid, time, charge) - np.interp(grid - width, time, charge)) / width


def settling(time, current, start, stop, full, band=SETTLE_BAND, width=SMOOTH):
    """Time from start until the current, averaged over width, stays within band of full, up to stop.

    A current still outside the band at stop gives the whole span, as a lower bound. The average
    removes the trapezoidal rule's point-to-point ringing on the held source's current.
    """
    if full <= 0:
        raise MeasureError("the full current must be positive")
    if stop - start < 10 * STEP or start - width < time[0]:
        raise MeasureError("too short a span to judge settling")
    grid = np.arange(start, stop + STEP / 2, STEP)
    values = trailing_mean(time, current, grid, width)
    outside = np.nonzero(np.abs(values - full) > band * full)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(grid) - 1:
        return float(stop - start)
    # interpolate where the current enters the band for good
    edge = full * (1 - band) if values[last] < full else full * (1 + band)
    share = (values[last] - edge) / (values[last] - values[last + 1])
    return float(grid[last] + share * STEP - start)


def settle_run(path, up_full, down_full):
    """Settling of the up and down currents after each rise of en."""
    data = load_wrdata(path)
    time = data["time"]
    enable = column(data, "v(en)", path)
    supply = float(np.max(enable))
    rises = crossings(time, enable, supply / 2, "rise")
    falls = crossings(time, enable, supply / 2, "fall")
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"{path}: en must rise, fall and rise again")
    if enable[0] > 0.1 * supply:
        raise MeasureError(f"{path}: en does not start low")
    current = column(data, "i(vhold)", path)
    up_phase = (time >= rises[0]) & (time <= falls[0])
    down_phase = (time >= rises[1])
    # en switches the pump's pass gates onto the PFD outputs, which dip briefly, so only
    # their logic levels are checked here
    check_levels(data, path, up_phase, ("up",), ("dn",), supply, margin=0.5)
    check_levels(data, path, down_phase, ("dn",), ("up",), supply, margin=0.5)
    # the switches start to open before en falls through mid-supply
    up = settling(time, current, rises[0], falls[0] - GUARD, up_full)
    down = settling(time, -current, rises[1], time[-1], down_full)
    return up, down


def cycles(path):
    """Input skew, net charge per reference cycle and up/dn overlaps of one skew run."""
    data = load_wrdata(path)
    time = data["time"]
    ref = column(data, "v(ref)", path)
    supply = float(np.max(ref))
    half = supply / 2
    ref_edges = crossings(time, ref, half)
    div_edges = crossings(time, column(data, "v(div)", path), half)
    ref_edges = ref_edges[ref_edges > 2e-9]
    div_edges = div_edges[div_edges > 2e-9]
    if len(ref_edges) < 2 or len(div_edges) < 2:
        raise MeasureError(f"{path}: too few input edges")
    skew = float(np.mean(div_edges[:2] - ref_edges[:2]))

    # one cycle runs from half a period before an edge to half a period before the next
    period = ref_edges[1] - ref_edges[0]
    current = column(data, "i(vhold)", path)
    charges = []
    for start in ref_edges - period / 2:
        stop = start + period
        if start < 2e-9 or stop > time[-1]:
            continue
        grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    if not charges:
        raise MeasureError(f"{path}: no whole cycle after the start")

    both = np.minimum(column(data, "v(up)", path), column(data, "v(dn)", path))
    rises = crossings(time, both, half, "rise")
    falls = crossings(time, both, half, "fall")
    overlaps = []
    for rise in rises[rises > 2e-9]:
        later = falls[falls > rise]
        if len(later):
            overlaps.append(later[0] - rise)
    return skew, float(np.mean(charges)), overlaps


def code_error(currents, ratio=RATIO):
    """Largest |I(c)/I(0) - ratio^c| / ratio^c over the codes, in %."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (8,) or np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise MeasureError(f"code_error needs eight positive currents, not {currents}")
    design = ratio ** np.arange(8)
    return float(100 * np.max(np.abs(currents / currents[0] - design) / design))


def window_cycles(path):
    """Skew (div less ref) and inwin of each reference cycle of one window run, and the sensor's level."""
    data = load_wrdata(path)
    time = data["time"]
    ref = column(data, "v(ref)", path)
    inwin = column(data, "v(inwin)", path)
    sense = column(data, "v(sense)", path)
    vctrl = column(data, "v(vctrl)", path)
    if not (np.min(vctrl) >= VCTRL_WINDOW[0] and np.max(vctrl) <= VCTRL_WINDOW[1]):
        raise MeasureError(f"{path}: vctrl runs from {np.min(vctrl):.3f} to {np.max(vctrl):.3f} V, outside the "
                           "tuning window")
    supply = float(np.max(ref))
    half = supply / 2
    ref_edges = crossings(time, ref, half)
    div_edges = crossings(time, column(data, "v(div)", path), half)
    if len(ref_edges) < 4 or len(div_edges) < 4:
        raise MeasureError(f"{path}: too few input edges")
    period = float(np.median(np.diff(ref_edges)))
    skews, inside = [], []
    for edge in ref_edges:
        moment = edge + WINDOW_READ * period
        if moment > time[-1]:
            break
        skew = div_edges[np.argmin(np.abs(div_edges - edge))] - edge
        if abs(skew) > period / 4:
            raise MeasureError(f"{path}: no div edge near the ref edge at {edge:.4g} s")
        level = float(np.interp(moment, time, inwin))
        if 0.1 * supply < level < 0.9 * supply:
            raise MeasureError(f"{path}: inwin is {level:.3f} V at {moment:.4g} s, neither high nor low")
        skews.append(skew)
        inside.append(level > half)
    return np.array(skews), np.array(inside), float(np.median(sense))


def window_edges(skews, inside):
    """Window width with ref early (skew > 0) and with ref late, from cycles of known skew and inwin.

    Each edge lies midway between the widest skew still inside and the narrowest one outside on its
    side. inwin must be high at the smallest skew and fall exactly once on each side.
    """
    return tuple((inside_skew + outside_skew) / 2 for inside_skew, outside_skew in edge_brackets(skews, inside))


def edge_brackets(skews, inside):
    """(widest skew inside, narrowest skew outside) with ref early and with ref late, as magnitudes."""
    skews = np.asarray(skews, dtype=float)
    inside = np.asarray(inside)
    if skews.ndim != 1 or skews.shape != inside.shape or len(skews) < 4 or not np.all(np.isfinite(skews)):
        raise MeasureError("window_edges needs one finite skew and one inwin state for each of four or more cycles")
    if inside.dtype != bool:
        raise MeasureError("inwin states must be booleans")
    centre = int(np.argmin(np.abs(skews)))
    if not inside[centre]:
        raise MeasureError(f"inwin is low at the smallest skew, {skews[centre] * 1e12:.1f} ps")
    brackets = []
    for sign in (1, -1):
        chosen = sign * skews > 0
        chosen[centre] = True
        order = np.argsort(sign * skews[chosen])
        values, states = (sign * skews[chosen])[order], inside[chosen][order]
        if states.all():
            raise MeasureError(f"inwin never falls on the {'ref early' if sign > 0 else 'ref late'} side")
        last = int(np.argmin(states)) - 1
        if states[last + 1:].any():
            raise MeasureError(f"inwin rises again beyond the {'ref early' if sign > 0 else 'ref late'} edge")
        brackets.append((float(values[last]), float(values[last + 1])))
    return brackets[0], brackets[1]


def window_extremes(widths):
    """Narrowest and widest of the window widths."""
    values = np.asarray(list(widths), dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values) & (values > 0)):
        raise MeasureError(f"window widths must be finite and positive, not {values}")
    return float(np.min(values)), float(np.max(values))


def check_schedule(skews, path, expected=WINDOW_SKEWS, tolerance=WINDOW_SKEW_TOLERANCE):
    """Fails unless the run's cycles are the deck's skews, one for one."""
    skews = np.asarray(skews, dtype=float)
    if skews.shape != np.shape(expected):
        raise MeasureError(f"{path}: {len(skews)} cycles read where the deck runs {len(expected)}")
    worst = float(np.max(np.abs(skews - expected)))
    if worst > tolerance:
        raise MeasureError(f"{path}: a cycle's skew is {worst * 1e12:.2f} ps off the deck's")


def window_runs(folder):
    """Window widths and the gap that brackets each edge, for both signs at each temperature, failing if the sensor
    shows no change of temperature."""
    widths, gaps, sensors = {}, [], {}
    for temperature in WINDOW_TEMPERATURES:
        path = folder / f"window{temperature}.txt"
        skews, inside, sensors[temperature] = window_cycles(path)
        check_schedule(skews, path)
        widths[temperature] = window_edges(skews, inside)
        gaps += [outside - inside_skew for inside_skew, outside in edge_brackets(skews, inside)]
    drop = sensors[WINDOW_TEMPERATURES[0]] - sensors[WINDOW_TEMPERATURES[-1]]
    if drop < SENSOR_DROP:
        raise MeasureError(f"the sensor moved {1e3 * drop:.1f} mV between the window runs; "
                           "they did not take their temperatures")
    return widths, max(gaps)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    up, down = {}, {}
    for run, key in HELD.items():
        up[key], down[key] = held_currents(folder / f"held{run}.txt")
    mismatch = max(abs(up[key] - down[key]) / ((up[key] + down[key]) / 2) for key in up)
    icp = [(up[code, "mid"] + down[code, "mid"]) / 2 for code in CODES]

    settle_up, settle_down = [], []
    for code in SETTLE_CODES:
        rise_up, rise_down = settle_run(folder / f"settle{code}.txt", up[code, "mid"], down[code, "mid"])
        settle_up.append(rise_up)
        settle_down.append(rise_down)

    runs = [cycles(folder / f"skew{step}.txt") for step in range(len(SKEWS))]
    skews = np.array([result[0] for result in runs])
    charges = np.array([result[1] for result in runs])
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("the measured input skews do not rise with the set skews")
    sign = np.sign(charges)
    crossing = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if len(crossing):
        k = crossing[0]
        # interpolate between the two skews that bracket zero charge
        offset = skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k])
    else:
        # offset beyond the skews run: extrapolate the straight-line fit
        slope, intercept = np.polyfit(skews, charges, 1)
        offset = -intercept / slope
    overlaps = runs[SKEWS.index(0.0)][2]
    if len(overlaps) < 2:
        raise MeasureError("fewer than two up/dn overlaps in the in-phase run")
    early = runs[SKEWS.index(-5e-12)][1]
    late = runs[SKEWS.index(5e-12)][1]

    leakage = load_wrdata(folder / "off.txt")
    if len(column(leakage, "i(vhold)", "off.txt")) != 3:
        raise MeasureError("off.txt: the leakage sweep needs three points")
    windows, window_step = window_runs(folder)
    narrowest, widest = window_extremes(width for pair in windows.values() for width in pair)
    seconds = cpu_seconds(folder / "cpu.txt")

    figure("overlap_min_ps", min(overlaps) * 1e12)
    figure("overlap_max_ps", max(overlaps) * 1e12)
    for temperature, (ref_early, ref_late) in windows.items():
        figure(f"window_ref_early_t{temperature}_ps", ref_early * 1e12)
        figure(f"window_ref_late_t{temperature}_ps", ref_late * 1e12)
    figure("window_min_ps", narrowest * 1e12)
    figure("window_max_ps", widest * 1e12)
    figure("window_step_max_ps", window_step * 1e12)
    figure("up_ua", up[3, "mid"] * 1e6)
    figure("dn_ua", down[3, "mid"] * 1e6)
    figure("mismatch_max_pct", 100 * mismatch)
    figure("icp_min_ua", icp[0] * 1e6)
    figure("icp_max_ua", icp[7] * 1e6)
    for code in CODES:
        figure(f"icp{code}_ua", icp[code] * 1e6)
    figure("code_error_max_pct", code_error(icp))
    figure("settle_up_ns", max(settle_up) * 1e9)
    figure("settle_dn_ns", max(settle_down) * 1e9)
    figure("settle_max_ns", max(settle_up + settle_down) * 1e9)
    figure("offset_ps", offset * 1e12)
    figure("qnet_fc", charges[SKEWS.index(0.0)] * 1e15)
    figure("dead_zone_ok", int(late > 0 and early < 0))
    figure("leak_pa", float(np.max(np.abs(leakage["i(vhold)"]))) * 1e12)
    figure("cpu_s", seconds)


if __name__ == "__main__":
    main()
