"""The sequencer's search run on the measured band table, and the levels it leaves uncovered."""

import itertools
import math
from dataclasses import dataclass

from . import search
from .parameters import TEMPERATURES_C

# supply, interpolation and mismatch moves of the lock point
GUARD_V = 0.010
COUNT_ERRORS = (-1, 0, 1)


@dataclass(frozen=True)
class LevelCalibration:
    """Outcome of one level's search at one calibration temperature, over every counting error."""

    level: int
    calibration_temp_c: float
    choices: tuple
    refused: bool
    lock_v: dict
    covered: bool
    reason: str

    @property
    def bands(self):
        return sorted({band for band, _ in self.choices})


def f_out_hz(level, f_ref_hz):
    return (10 + level) * f_ref_hz


def counts(corner, temp_c, errors=(0, 0, 0)):
    """Edge counts of every band at vmid, vcal_high and vcal_low from the table at temp_c."""
    table = corner.tables[temp_c]
    result = []
    for vctrl, error in zip((corner.vmid_v, corner.vcal_high_v, corner.vcal_low_v), errors):
        result.append([search.count(float(table.frequency(band, vctrl)), corner.f_ref_hz, error)
                       for band in range(search.BANDS)])
    return result


def search_outcomes(corner, calibration_temp_c):
    """Every level's choices from the counts at calibration_temp_c, over every counting error."""
    outcomes = {}
    for errors in itertools.product(COUNT_ERRORS, repeat=3):
        for choice in search.search(*counts(corner, calibration_temp_c, errors)):
            outcomes.setdefault(choice.level, []).append(choice)
    return outcomes


def calibrate(corner, calibration_temp_c, guard_v=GUARD_V):
    """Choice for every level at one calibration temperature, judged at both temperature ends.

    Every combination of -1, 0 and +1 edge on the counts at vmid, vcal_high and vcal_low is run. A
    level is covered only when every combination accepts a band and every band kept locks inside
    the window less the guard at both ends. choices holds each (band, code) that a combination gives.
    """
    outcomes = search_outcomes(corner, calibration_temp_c)
    low, high = corner.window_v
    result = []
    for level, found in sorted(outcomes.items()):
        refused = any(not choice.accepted for choice in found)
        pairs = tuple(sorted({(choice.band, choice.code) for choice in found if choice.accepted}))
        lock_v = {}
        outside = []
        for band in sorted({band for band, _ in pairs}):
            for temp_c in TEMPERATURES_C:
                vctrl = corner.tables[temp_c].lock(band, f_out_hz(level, corner.f_ref_hz))
                lock_v[band, temp_c] = vctrl
                if not (math.isfinite(vctrl) and low + guard_v <= vctrl <= high - guard_v):
                    outside.append(f"band {band} at {temp_c:g} C")
        reason = "refused by the search rule" if refused else ""
        if outside:
            reason = "outside the guarded window: " + ", ".join(outside)
        result.append(LevelCalibration(level, calibration_temp_c, pairs, refused, lock_v, not reason, reason))
    return result


def uncovered_levels(corner):
    """Uncovered level count for the calibration temperature asked for, or the worse of the two."""
    temperatures = TEMPERATURES_C if corner.calibration_temp_c is None else (corner.calibration_temp_c,)
    return max(sum(not item.covered for item in calibrate(corner, temp_c)) for temp_c in temperatures)
