"""Band table of the ring bench: frequency, tuning gain and duty cycle on clk_out."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# the bench's settling time and point count
SETTLE = 2e-9
POINTS = 7

SKIP_EDGES = 1
STEPS_PER_PERIOD = 50
DRIFT_LIMIT = 0.005


def vdd_value():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def vctrl_points(vdd):
    return [0.20, 0.25, 0.30, vdd / 2, 0.40, 0.45, 0.50]


def point(path, vdd):
    """Frequency, duty cycle and ring current of one run, after start-up."""
    data = measure.load_wrdata(path)
    time, clock = data["time"], data["v(clk_out)"]
    if time[-1] <= SETTLE:
        raise measure.MeasureError(f"{path}: stops at {time[-1]:.3g} s, before the settling time")
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    falls = measure.crossings(time, clock, vdd / 2, "fall")
    rises = rises[rises > SETTLE][SKIP_EDGES:]
    if len(rises) < 4:
        raise measure.MeasureError(f"{path}: {len(rises)} rising edges after start-up")
    freq = measure.frequency(rises)
    periods = np.diff(rises)
    half = len(periods) // 2
    drift = abs(np.mean(periods[half:]) / np.mean(periods[:half]) - 1)
    if drift > DRIFT_LIMIT:
        raise measure.MeasureError(f"{path}: period still moving by {100 * drift:.2f}% after start-up")

    inside = (time >= rises[0]) & (time <= rises[-1])
    step = np.max(np.diff(time[inside]))
    if step > np.min(periods) / STEPS_PER_PERIOD * 1.001:
        raise measure.MeasureError(f"{path}: step {step:.3g} s is over a 50th of the period")

    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise measure.MeasureError(f"{path}: {len(fall)} falling edges in one period")
        duties.append((fall[0] - start) / (end - start))
    ring_current = measure.average_power(time, data["i(vsense_ring)"], np.ones_like(time), rises[0], rises[-1])
    return freq, 100 * float(np.mean(duties)), ring_current


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = vdd_value()
    vctrl = vctrl_points(vdd)
    bands = {}
    duties = []
    ring_current = None
    for band in range(8):
        code = format(band, "03b")
        freqs = []
        for index in range(POINTS):
            freq, duty, current = point(folder / f"ring_b{code}_p{index}.txt", vdd)
            freqs.append(freq)
            duties.append(duty)
            if band == 7 and index == 3:
                ring_current = current
        if np.any(np.diff(freqs) <= 0):
            raise measure.MeasureError(f"band {band}: frequency does not rise with vctrl: {freqs}")
        bands[band] = np.array(freqs)

    spans = [(float(freqs.min()), float(freqs.max())) for freqs in bands.values()]
    measure.figure("f_low_ghz", min(low for low, _ in spans) / 1e9)
    measure.figure("f_high_ghz", max(high for _, high in spans) / 1e9)
    measure.figure("overlap_min_pct", measure.band_overlap(spans))
    for band, freqs in bands.items():
        k_low, k_high = measure.tuning_gain(vctrl, freqs)
        k_mid = (freqs[4] - freqs[2]) / (vctrl[4] - vctrl[2]) / freqs[3]
        measure.figure(f"f_mid_b{band}_ghz", freqs[3] / 1e9)
        measure.figure(f"k_low_b{band}", k_low)
        measure.figure(f"k_mid_b{band}", k_mid)
        measure.figure(f"k_high_b{band}", k_high)
    measure.figure("duty_min_pct", min(duties))
    measure.figure("duty_max_pct", max(duties))
    measure.figure("i_ring_ma", ring_current * 1e3)


if __name__ == "__main__":
    main()
