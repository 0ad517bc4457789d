"""Measurements of the controller testbench, taken on the plant's records."""

import math
import re


class MeasureError(ValueError):
    """A record that a measurement cannot be taken from."""


def _finite_positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, not {value!r}")
    return value


def count_bounds(f_hz, window_s):
    """Rising edges that any window of window_s can hold at a steady f_hz: floor and ceiling of f * T."""
    edges = _finite_positive("f_hz", f_hz) * _finite_positive("window_s", window_s)
    # a product that lands within 1e-9 of a whole number is taken as whole, so f_ref itself counts exactly
    nearest = round(edges)
    if abs(edges - nearest) < 1e-9:
        return nearest, nearest
    return math.floor(edges), math.ceil(edges)


def count_exact(count, f_hz, window_s):
    """True when a counted window holds as many edges as f_hz allows, and no more or fewer."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"count must be a whole number, not {count!r}")
    low, high = count_bounds(f_hz, window_s)
    return low <= count <= high


def edges_in(rises_fs, start_fs, stop_fs):
    """Rising edges at or after start_fs and before stop_fs."""
    if stop_fs < start_fs:
        raise MeasureError(f"window ends at {stop_fs} fs before it starts at {start_fs} fs")
    previous = None
    total = 0
    for time in rises_fs:
        if previous is not None and time <= previous:
            raise MeasureError(f"edge times must rise, {time} fs follows {previous} fs")
        previous = time
        if start_fs <= time < stop_fs:
            total += 1
    return total


def short_periods(periods_cycles, shortest):
    """Divider periods, in ring cycles, shorter than the smaller N of a switch-over."""
    if isinstance(shortest, bool) or not isinstance(shortest, int) or not 4 <= shortest <= 31:
        raise MeasureError(f"shortest N must be a whole number from 4 to 31, not {shortest!r}")
    short = 0
    for period in periods_cycles:
        if not math.isfinite(period) or period <= 0:
            raise MeasureError(f"period {period!r} is not a positive number of ring cycles")
        # periods are whole ring cycles; the margin only absorbs the phase arithmetic
        if period < shortest - 1e-6:
            short += 1
    return short


def settle_time_s(errors, start_fs, limit_s, stop_fs):
    """Time from start_fs after which every PFD error up to stop_fs stays within limit_s.

    errors holds (time in fs, error in s) in time order. None when the last error is still outside.
    """
    _finite_positive("limit_s", limit_s)
    if stop_fs <= start_fs:
        raise MeasureError("the record must run past its start")
    window = [(time, error) for time, error in errors if start_fs <= time <= stop_fs]
    if not window:
        raise MeasureError("no PFD error recorded after the start")
    last_outside = None
    previous = None
    for time, error in window:
        if previous is not None and time < previous:
            raise MeasureError("PFD errors are out of time order")
        if not math.isfinite(error):
            raise MeasureError(f"PFD error {error!r} at {time} fs is not a number")
        previous = time
        if abs(error) > limit_s:
            last_outside = time
    if last_outside == window[-1][0]:
        return None
    if last_outside is None:
        return 0.0
    return (last_outside - start_fs) * 1e-15


RELOCK_NOTE = re.compile(r"^relock (\d+) to (\d+): locked_after_switch_ns (\S+)$")


def locked_after_switch_ns(notes, switches=((16, 20), (20, 16))):
    """The worse time from level_req to locked over the switch-overs, each noted exactly once."""
    found = {}
    for note in notes:
        match = RELOCK_NOTE.match(note.strip())
        if not match:
            continue
        switch = (int(match.group(1)), int(match.group(2)))
        try:
            time_ns = float(match.group(3))
        except ValueError:
            raise MeasureError(f"relock time {match.group(3)!r} is not a number") from None
        if not math.isfinite(time_ns) or time_ns <= 0:
            raise MeasureError(f"relock time {time_ns!r} is not a positive number")
        if switch in found:
            raise MeasureError(f"relock {switch[0]} to {switch[1]} noted twice")
        found[switch] = time_ns
    missing = [f"{old} to {new}" for old, new in switches if (old, new) not in found]
    if missing:
        raise MeasureError(f"no relock time for {', '.join(missing)}")
    return max(found[switch] for switch in switches)
