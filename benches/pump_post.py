"""Figures of the pump bench: PFD overlap, pump currents and matching, static phase offset."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, figure, load_wrdata

CODES = (0, 3, 7)
POINTS = (0, 1, 2, 3)  # vctrl 0.20, 0.35, 0.50 V and mid-rail
MID = 3
SKEWS = (-5e-12, 0.0, 5e-12)
WINDOW = (1.2e-9, 2e-9)


def column(data, name, path):
    if name not in data:
        raise MeasureError(f"{path}: no column {name}")
    return data[name]


def held_current(path, driven, idle):
    """Mean current into vctrl while one PFD output is held high and the other low."""
    data = load_wrdata(path)
    time = data["time"]
    if time[-1] < WINDOW[1]:
        raise MeasureError(f"{path}: ends at {time[-1]:.3g} s, before the window")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"{path}: too few samples in the window")
    high = column(data, f"v({driven})", path)[inside]
    low = column(data, f"v({idle})", path)[inside]
    supply = max(np.max(high), np.max(low))
    if np.min(high) < 0.9 * supply or np.max(low) > 0.1 * supply:
        raise MeasureError(f"{path}: {driven} is not held high with {idle} low")
    current = column(data, "i(vhold)", path)
    grid = time[inside]
    return float(np.trapezoid(current[inside], grid) / (grid[-1] - grid[0]))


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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    up, down = {}, {}
    for code in CODES:
        for point in POINTS if code != 3 else (MID,):
            up[code, point] = held_current(folder / f"up{code}_{point}.txt", "up", "dn")
            down[code, point] = -held_current(folder / f"dn{code}_{point}.txt", "dn", "up")
    for key in up:
        if up[key] <= 0 or down[key] <= 0:
            raise MeasureError(f"code {key[0]}, point {key[1]}: a pump current has the wrong sign")
    mismatch = max(abs(up[key] - down[key]) / ((up[key] + down[key]) / 2) for key in up)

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
    if len(leakage["i(vhold)"]) != 3:
        raise MeasureError("off.txt: the leakage sweep needs three points")

    figure("overlap_min_ps", min(overlaps) * 1e12)
    figure("overlap_max_ps", max(overlaps) * 1e12)
    figure("up_ua", up[3, MID] * 1e6)
    figure("dn_ua", down[3, MID] * 1e6)
    figure("mismatch_max_pct", 100 * mismatch)
    figure("icp_min_ua", (up[0, MID] + down[0, MID]) / 2 * 1e6)
    figure("icp_max_ua", (up[7, MID] + down[7, MID]) / 2 * 1e6)
    figure("offset_ps", offset * 1e12)
    figure("qnet_fc", charges[SKEWS.index(0.0)] * 1e15)
    figure("dead_zone_ok", int(late > 0 and early < 0))
    figure("leak_pa", float(np.max(np.abs(leakage["i(vhold)"]))) * 1e12)


if __name__ == "__main__":
    main()
