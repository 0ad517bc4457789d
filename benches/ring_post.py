"""Band table of the ring bench: frequency, tuning gain and duty cycle on clk_out."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# settling time of a run of its own, as the drift bench takes it
SETTLE = 2e-9
SKIP_EDGES = 1
LEAST_RISES_ALONE = 4

POINTS = 7
BANDS = 8
LEAST_RISES = 3
STEPS_PER_PERIOD = 50
DRIFT_LIMIT = 0.005
PLAN = "ring_plan.json"
COLUMNS = ["v(clk_out)", "i(vsense_ring)"]


def vdd_value():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def vctrl_points(vdd):
    return [0.20, 0.25, 0.30, vdd / 2, 0.40, 0.45, 0.50]


def rising_edges(time, clock, vdd, start, stop):
    """clk_out's rising crossings of mid-rail inside (start, stop]."""
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    return rises[(rises > start) & (rises <= stop)]


def clock_figures(time, clock, current, rises, vdd, label, least=LEAST_RISES):
    """Frequency, duty cycle in percent and mean ring current over the periods between rises."""
    if len(rises) < least:
        raise measure.MeasureError(f"{label}: {len(rises)} rising edges after settling")
    freq = measure.frequency(rises)
    periods = np.diff(rises)
    half = len(periods) // 2
    drift = abs(np.mean(periods[half:]) / np.mean(periods[:half]) - 1)
    if drift > DRIFT_LIMIT:
        raise measure.MeasureError(f"{label}: period still moving by {100 * drift:.2f}% after settling")

    inside = (time >= rises[0]) & (time <= rises[-1])
    step = np.max(np.diff(time[inside]))
    if step > np.min(periods) / STEPS_PER_PERIOD * 1.001:
        raise measure.MeasureError(f"{label}: step {step:.3g} s is over a 50th of the period")

    falls = measure.crossings(time, clock, vdd / 2, "fall")
    duties = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise measure.MeasureError(f"{label}: {len(fall)} falling edges in one period")
        duties.append((fall[0] - start) / (end - start))
    ring_current = measure.average_power(time, current, np.ones_like(time), rises[0], rises[-1])
    return freq, 100 * float(np.mean(duties)), ring_current


def point(path, vdd):
    """Frequency, duty cycle and ring current of a run of its own, after start-up."""
    data = measure.load_columns(path, COLUMNS)
    time, clock = data["time"], data["v(clk_out)"]
    if time[-1] <= SETTLE:
        raise measure.MeasureError(f"{path}: stops at {time[-1]:.3g} s, before the settling time")
    rises = rising_edges(time, clock, vdd, SETTLE, time[-1])[SKIP_EDGES:]
    return clock_figures(time, clock, data["i(vsense_ring)"], rises, vdd, str(path), LEAST_RISES_ALONE)


def window_point(data, start, stop, vdd, label):
    """Frequency, duty cycle and ring current from the rising edges inside one hold's window."""
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"{label}: the run stops at {time[-1]:.4g} s, inside the window")
    rises = rising_edges(time, data["v(clk_out)"], vdd, start, stop)
    return clock_figures(time, data["v(clk_out)"], data["i(vsense_ring)"], rises, vdd, label)


def read_plan(folder):
    """Each (band, index) of the table with its run file and window, from the bench's plan."""
    path = Path(folder) / PLAN
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    try:
        plan = json.loads(path.read_text())
        windows = {}
        for run in plan["runs"]:
            for entry in run["points"]:
                key = (int(entry["band"]), int(entry["index"]))
                if key in windows:
                    raise measure.MeasureError(f"{path}: band {key[0]} point {key[1]} appears twice")
                windows[key] = (run["file"], float(entry["start"]), float(entry["stop"]))
    except (ValueError, KeyError, TypeError) as failure:
        raise measure.MeasureError(f"{path}: unreadable plan ({failure})") from None
    missing = [(band, index) for band in range(BANDS) for index in range(POINTS) if (band, index) not in windows]
    if missing or len(windows) != BANDS * POINTS:
        raise measure.MeasureError(f"{path}: the plan holds {len(windows)} points, missing {missing[:4]}")
    return windows


def table(folder, vdd):
    """(frequency, duty, ring current) of every band at every point, from the plan's windows."""
    folder = Path(folder)
    windows = read_plan(folder)
    runs = {}
    found = {}
    for (band, index), (file, start, stop) in sorted(windows.items()):
        if file not in runs:
            runs[file] = measure.load_columns(folder / file, COLUMNS)
        found[band, index] = window_point(runs[file], start, stop, vdd, f"{file} band {band} point {index}")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = vdd_value()
    vctrl = vctrl_points(vdd)
    found = table(folder, vdd)
    bands = {}
    for band in range(BANDS):
        freqs = [found[band, index][0] for index in range(POINTS)]
        if np.any(np.diff(freqs) <= 0):
            raise measure.MeasureError(f"band {band}: frequency does not rise with vctrl: {freqs}")
        bands[band] = np.array(freqs)
    duties = [value[1] for value in found.values()]
    ring_current = found[7, 3][2]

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
