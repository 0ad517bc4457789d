"""Waveform measurements shared by the benches' post scripts."""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or table that a measurement cannot be taken from."""


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names {names}; write with wr_singlescale and real vectors")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: the first line holds numbers, not names; write with wr_vecnames")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first column does not rise")
    return columns


def load_columns(path, names):
    """load_wrdata, failing unless every named column is present."""
    columns = load_wrdata(path)
    for name in names:
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def supply_level(columns, path, column="v(vdd)", least=0.3):
    """Median of the supply column, failing if it reads at or below least volts."""
    supply = float(np.median(columns[column]))
    if supply <= least:
        raise MeasureError(f"{path}: supply reads {supply:g} V")
    return supply


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level in the given direction, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays of two or more samples")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    before, after = value[:-1], value[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges, skip=0):
    """Mean frequency from a list of edge times, after dropping the first skip edges."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} edges are too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def division_errors(input_edges, output_edges, allowed):
    """Output periods whose count of input edges is not in allowed, and the periods judged.

    A period is judged only where input edges exist on both sides of it, so the first and
    last output edges bound the window.
    """
    input_edges = np.sort(np.asarray(input_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    if len(output_edges) < 2 or len(input_edges) < 2:
        raise MeasureError("too few edges to judge a division")
    counts = []
    for start, end in zip(output_edges[:-1], output_edges[1:]):
        if start < input_edges[0] or end > input_edges[-1]:
            continue
        counts.append(int(np.count_nonzero((input_edges > start) & (input_edges <= end))))
    if not counts:
        raise MeasureError("no output period lies inside the input edges")
    errors = sum(1 for count in counts if count not in allowed)
    return errors, len(counts), counts


def band_overlap(bands):
    """Smallest overlap between bands adjacent in frequency, as a percentage of the narrower span.

    bands is a list of (f_low, f_high) pairs in any order. Adjacent means neighbours when sorted
    by centre frequency. A gap between neighbours gives a negative overlap.
    """
    spans = []
    for low, high in bands:
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise MeasureError(f"band ({low}, {high}) is not a range")
        spans.append((low, high))
    if len(spans) < 2:
        raise MeasureError("two or more bands are needed for an overlap")
    spans.sort(key=lambda span: (span[0] + span[1]) / 2)
    worst = math.inf
    for (low_a, high_a), (low_b, high_b) in zip(spans[:-1], spans[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        worst = min(worst, 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrower)
    return worst


def phase_errors(reference_edges, divider_edges):
    """Divider edge time less the nearest reference edge, one value for each divider edge.

    Positive means the divider is late.
    """
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    divider_edges = np.sort(np.asarray(divider_edges, dtype=float))
    if len(reference_edges) < 2 or len(divider_edges) < 1:
        raise MeasureError("too few edges for a phase error")
    index = np.clip(np.searchsorted(reference_edges, divider_edges), 1, len(reference_edges) - 1)
    earlier = reference_edges[index - 1]
    later = reference_edges[index]
    nearest = np.where(divider_edges - earlier <= later - divider_edges, earlier, later)
    return divider_edges - nearest


def lock_decision(times, errors, divider_periods, period, cycles=20, band=10e-12, mean_limit=50e-12,
                  period_tolerance=1e-12):
    """Lock over the last cycles divider edges.

    times and errors are the divider edge times and their phase errors, divider_periods the
    periods between successive divider edges. Locked means every error of the last cycles lies
    within band of their mean, the mean is under mean_limit in magnitude, and every one of the
    last cycles divider periods is within period_tolerance of period. Returns locked (0 or 1),
    the magnitude of the mean, and the time of the last divider edge whose error lay outside
    band of the final mean (the first edge time if none did).
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    divider_periods = np.asarray(divider_periods, dtype=float)
    if len(errors) != len(times):
        raise MeasureError("one phase error is needed for each divider edge")
    if len(errors) < cycles or len(divider_periods) < cycles:
        raise MeasureError(f"{len(errors)} divider edges are too few to judge {cycles} cycles")
    last = errors[-cycles:]
    mean = float(np.mean(last))
    steady = bool(np.all(np.abs(last - mean) <= band))
    small = abs(mean) < mean_limit
    regular = bool(np.all(np.abs(divider_periods[-cycles:] - period) <= period_tolerance))
    outside = np.nonzero(np.abs(errors - mean) > band)[0]
    lock_time = float(times[outside[-1]]) if len(outside) else float(times[0])
    return int(steady and small and regular), abs(mean), lock_time


def average_power(time, current, voltage, start, stop):
    """Mean of voltage times current between start and stop, by the trapezoid rule.

    current is taken as flowing out of the supply into the circuit.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if current.shape != time.shape or voltage.shape not in (time.shape, ()):
        raise MeasureError("current and voltage must match the time axis")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise MeasureError("current or voltage holds a value that is not finite")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} lies outside the run, {time[0]} to {time[-1]}")
    power = voltage * current
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def tuning_gain(vctrl, freq):
    """K = (1/f) df/dvctrl at both ends of a tuning curve, per volt."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if len(vctrl) < 2 or len(vctrl) != len(freq):
        raise MeasureError("a tuning curve needs two or more equal-length points")
    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("a tuning curve needs distinct control voltages")
    if not np.all(np.isfinite(freq) & (freq > 0)):
        raise MeasureError("a tuning curve needs finite positive frequencies")
    low = (freq[1] - freq[0]) / (vctrl[1] - vctrl[0]) / freq[0]
    high = (freq[-1] - freq[-2]) / (vctrl[-1] - vctrl[-2]) / freq[-1]
    return low, high


def figure(name, value):
    """One figure line as signoff reads it."""
    print(f"{name} = {value:.6g}")


# block measurements of the model bench

def window_levels(time, node, supply, current, windows, least_edges=2):
    """Frequency of a ring node, mean supply and mean current in each (start, stop) window.

    The node is crossed half-way between its own extremes in the window. A window holding fewer
    than least_edges rising crossings gives None in place of its entry.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(values, dtype=float) for values in (node, supply, current)]
    if any(values.shape != time.shape for values in arrays):
        raise MeasureError("node, supply and current must match the time axis")
    found = []
    for start, stop in windows:
        if stop > time[-1] and stop - time[-1] < 1e-3 * (stop - start):
            stop = time[-1]
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 4:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few samples")
        wave = arrays[0][inside]
        level = (wave.max() + wave.min()) / 2
        edges = crossings(time[inside], wave, level)
        if len(edges) < least_edges or wave.max() - wave.min() < 0.05:
            found.append(None)
            continue
        grid = time[inside]
        span = grid[-1] - grid[0]
        found.append({"f_hz": (len(edges) - 1) / (edges[-1] - edges[0]),
                      "vreg_v": float(np.trapezoid(arrays[1][inside], grid) / span),
                      "i_a": float(np.trapezoid(arrays[2][inside], grid) / span)})
    return found


def dynamic_resistance(voltage_low, voltage_high, current_low, current_high):
    """dV/dI between two operating points of a load, which must draw more at the higher voltage."""
    values = [voltage_low, voltage_high, current_low, current_high]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"operating points are not finite: {values}")
    if not (voltage_high > voltage_low and current_high > current_low):
        raise MeasureError(f"the load does not draw more at the higher voltage: {values}")
    return (voltage_high - voltage_low) / (current_high - current_low)


def value_before(time, value, moment, span=0.2e-9):
    """Mean of value over span just before moment."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= moment - span) & (time <= moment)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"too few samples just before {moment:.4g} s")
    return float(np.mean(value[inside]))


def preset_residual(time, nodes, target, moment):
    """Distance from target of the node furthest from it at moment, with its sign."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    if not nodes:
        raise MeasureError("no node to judge")
    distances = [float(np.interp(moment, time, np.asarray(node, dtype=float))) - target for node in nodes]
    return max(distances, key=abs)


def filter_fit(frequency, admittance):
    """R1, C1 and C2 of R1 in series with C1, C2 in shunt, fitted to the admittance at the node.

    Z (s (C1 + C2) + s^2 R1 C1 C2) = 1 + s R1 C1 is linear in a = C1 + C2, b = R1 C1 C2 and
    c = R1 C1, so the fit is a linear least-squares one over every frequency, weighted to unit error.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or len(frequency) < 3:
        raise MeasureError("a filter fit needs three or more frequencies, each with its admittance")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(admittance == 0):
        raise MeasureError("the admittance holds a value that is zero or not finite")
    s = 2j * np.pi * frequency
    impedance = 1 / admittance
    columns = np.column_stack((impedance * s, impedance * s ** 2, -s))
    scale = np.abs(columns).max(axis=0)
    rows = np.vstack((np.real(columns / scale), np.imag(columns / scale)))
    target = np.concatenate((np.ones(len(s)), np.zeros(len(s))))
    solution = np.linalg.lstsq(rows, target, rcond=None)[0] / scale
    total, product, time_constant = solution
    if not (total > 0 and product > 0 and time_constant > 0):
        raise MeasureError(f"the admittance is not that of R1 with C1 and C2: {solution}")
    c2 = product / time_constant
    c1 = total - c2
    if not c1 > 0:
        raise MeasureError(f"C1 fitted as {c1:.4g} F")
    model = 1 / ((1 + s * time_constant) / (s * total + s ** 2 * product))
    if np.max(np.abs(model - admittance) / np.abs(admittance)) > 0.05:
        raise MeasureError("the admittance departs from R1 with C1 and C2 by more than 5%")
    return {"r1_ohm": float(time_constant / c1), "c1_f": float(c1), "c2_f": float(c2)}


def held_current(time, driven, idle, current, window):
    """Mean current over window while driven is high and idle low."""
    time = np.asarray(time, dtype=float)
    start, stop = window
    if time[-1] < stop:
        raise MeasureError(f"the run ends at {time[-1]:.3g} s, before the window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("too few samples in the window")
    high = np.asarray(driven, dtype=float)[inside]
    low = np.asarray(idle, dtype=float)[inside]
    supply = max(np.max(high), np.max(low))
    if supply <= 0 or np.min(high) < 0.9 * supply or np.max(low) > 0.1 * supply:
        raise MeasureError("the driven output is not held high with the other low")
    grid = time[inside]
    return float(np.trapezoid(np.asarray(current, dtype=float)[inside], grid) / (grid[-1] - grid[0]))


def edge_delay(time, cause, effect, level):
    """Time from the first rising crossing of cause to the first rising crossing of effect after it."""
    causes = crossings(time, cause, level)
    if not len(causes):
        raise MeasureError("the cause never rises")
    effects = crossings(time, effect, level)
    effects = effects[effects > causes[0]]
    if not len(effects):
        raise MeasureError("the effect never rises after the cause")
    return float(effects[0] - causes[0])


def overlaps(time, first, second, level):
    """Length of every interval in which both signals lie above level, whole intervals only."""
    both = np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    rises = crossings(time, both, level, "rise")
    falls = crossings(time, both, level, "fall")
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            found.append(float(later[0] - rise))
    if not found:
        raise MeasureError("the two signals are never high together")
    return found


def settling_time(time, value, start, final, share=0.95):
    """Time from start until value last rises through share of final, which must be positive.

    A value still below share of final at the end of the run fails.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not time[0] <= start < time[-1]:
        raise MeasureError("the run does not reach past start")
    if not final > 0:
        raise MeasureError(f"the final value {final:.4g} is not positive")
    after = time >= start
    times, values = time[after], value[after]
    below = np.nonzero(values < share * final)[0]
    if not len(below):
        return 0.0
    last = below[-1]
    if last == len(values) - 1:
        raise MeasureError(f"the value is still short of {share:.0%} of {final:.4g} at the end of the run")
    edge = crossings(times[last:last + 2], values[last:last + 2], share * final)
    return float(edge[0] - start)


def trailing_mean(time, value, span):
    """Mean of value over the span before each time point (over what there is at the start)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2 or not span > 0:
        raise MeasureError("a trailing mean needs matching samples and a positive span")
    area = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) / 2 * np.diff(time))))
    earlier = np.maximum(time - span, time[0])
    start_area = np.interp(earlier, time, area)
    width = time - earlier
    mean = value.copy()
    inside = width > 0
    mean[inside] = (area[inside] - start_area[inside]) / width[inside]
    return mean


def divider_delay(time, clock, output, level):
    """Mean time from each rising output edge back to the latest rising clock edge before it."""
    clocks = crossings(time, clock, level)
    outputs = crossings(time, output, level)
    delays = []
    for edge in outputs:
        earlier = clocks[clocks < edge]
        if len(earlier):
            delays.append(edge - earlier[-1])
    if not delays:
        raise MeasureError("no output edge follows a clock edge")
    return float(np.mean(delays))


def model_error_pct(model_errors, transistor_errors, step, cycles):
    """Largest difference between two phase-error sequences over their first cycles edges, as a
    percentage of the step. Both start with the step itself."""
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if step <= 0 or cycles < 2:
        raise MeasureError("the step must be positive and two or more cycles compared")
    for name, errors in (("model", model_errors), ("transistor", transistor_errors)):
        if errors.ndim != 1 or len(errors) < cycles:
            raise MeasureError(f"the {name} gives {errors.size} phase errors, fewer than {cycles}")
        if not np.all(np.isfinite(errors[:cycles])):
            raise MeasureError(f"the {name} phase errors hold a value that is not finite")
        if abs(errors[0] - step) > 0.05 * step:
            raise MeasureError(f"the {name}'s first phase error is {errors[0]:.4g} s, not the step of {step:.4g} s")
    return float(100 * np.max(np.abs(model_errors[:cycles] - transistor_errors[:cycles])) / step)
