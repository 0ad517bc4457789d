"""Regulator figures from the vctrl sweep and the small-signal runs."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, load_wrdata

POINTS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
HOLD = 6e-9
WINDOW = 3e-9
AC_POINTS = ["0.20", "0.35", "0.50"]


def window_means(columns, names):
    """Mean of each named column over the last WINDOW of every vctrl step."""
    time = columns["time"]
    means = {name: [] for name in names}
    for index in range(len(POINTS)):
        stop = (index + 1) * HOLD
        inside = (time >= stop - WINDOW) & (time <= stop)
        if np.count_nonzero(inside) < 20:
            raise MeasureError(f"too few samples in the step ending at {stop:g} s")
        for name in names:
            means[name].append(float(np.mean(columns[name][inside])))
    return {name: np.array(values) for name, values in means.items()}


def value_at(frequency, value, target):
    if target < frequency[0] or target > frequency[-1]:
        raise MeasureError(f"{target:g} Hz is outside the ac sweep")
    return float(np.interp(np.log10(target), np.log10(frequency), value))


def bandwidth(frequency, gain_db):
    """First frequency at which the gain falls 3 dB below its low-frequency value."""
    below = np.nonzero(gain_db < gain_db[0] - 3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the closed-loop gain never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    level = gain_db[0] - 3.0
    share = (gain_db[lower] - level) / (gain_db[lower] - gain_db[upper])
    logf = np.log10(frequency[lower]) + share * (np.log10(frequency[upper]) - np.log10(frequency[lower]))
    return 10 ** logf


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    sweep = load_wrdata(run / "sweep.txt")
    for name in ["v(vctrl)", "v(vreg)", "vsd", "vdsat", "iring"]:
        if name not in sweep:
            raise MeasureError(f"sweep.txt has no column {name}")
    if sweep["time"][-1] < len(POINTS) * HOLD * 0.999:
        raise MeasureError("the sweep stopped early")
    means = window_means(sweep, ["v(vctrl)", "v(vreg)", "vsd", "vdsat", "iring"])
    ctrl = means["v(vctrl)"]
    if np.max(np.abs(ctrl - np.array(POINTS))) > 1e-3:
        raise MeasureError(f"vctrl steps are not where expected: {ctrl}")
    gain = means["v(vreg)"] / ctrl
    margin = 1e3 * (means["vsd"] - means["vdsat"])

    bandwidths, psrr_1mhz, psrr_dc, peaking = [], [], [], []
    for point in AC_POINTS:
        ac = load_wrdata(run / f"ac_{point}.txt")
        frequency = ac["frequency"]
        psrr_1mhz.append(-value_at(frequency, ac["psrr"], 1e6))
        psrr_dc.append(-value_at(frequency, ac["psrr"], 1e3))
        bandwidths.append(bandwidth(frequency, ac["gain"]))
        peaking.append(float(np.max(ac["gain"]) - ac["gain"][0]))

    for point, vreg, ratio, pad, current in zip(POINTS, means["v(vreg)"], gain, margin, means["iring"]):
        print(f"vctrl {point:.2f} V: vreg {vreg:.4f} V, gain {ratio:.4f}, margin {pad:.1f} mV, load {1e3 * current:.3f} mA")
    for point, bw, rejection, peak in zip(AC_POINTS, bandwidths, psrr_1mhz, peaking):
        print(f"ac at vctrl {point} V: bandwidth {bw / 1e6:.1f} MHz, rejection at 1 MHz {rejection:.1f} dB, peaking {peak:.2f} dB")
    print(f"gain_min = {np.min(gain):.4f}")
    print(f"gain_max = {np.max(gain):.4f}")
    print(f"sat_margin_mv = {np.min(margin):.1f}")
    print(f"vreg_max_v = {np.max(means['v(vreg)']):.4f}")
    print(f"load_max_ma = {1e3 * np.max(means['iring']):.3f}")
    print(f"psrr_db_1mhz = {min(psrr_1mhz):.1f}")
    print(f"psrr_db_dc = {min(psrr_dc):.1f}")
    print(f"bw_mhz = {min(bandwidths) / 1e6:.1f}")
    print(f"peaking_db = {max(peaking):.2f}")


if __name__ == "__main__":
    main()
