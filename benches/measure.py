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
