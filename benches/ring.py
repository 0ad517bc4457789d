"""Ring bench: every band at every vctrl point of the window on benches/ring.sp, then ring_post's table.

Each run holds vctrl at one point and steps the band code up from band 0, so the regulator
never sees a vctrl step. The columns run from the top of the window down, and each one takes
its step and its hold times from the column above it.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring_post  # noqa: E402
from spice import EDGE, BenchError, Runner as LoopBench, bits, pwl  # noqa: E402
from regulator import split_deck  # noqa: E402

DECK = Path(__file__).resolve().parent / "ring.sp"
SOURCES = {"vctrl": "vctrl vctrl 0 0.2", "vband2": "vband2 band2_in 0 0", "vband1": "vband1 band1_in 0 0",
           "vband0": "vband0 band0_in 0 0"}

# settling
# From the operating point band 0 needs about 0.5 ns, or two and a half periods at the foot of the
# window. After a band step at ss and 105 C the period that follows the one holding the switch is
# still about 0.5% short, with an ideal supply too. Windows that open 0.6 ns or more after the
# step drift by less than 0.1%, so the band settle is 0.8 ns.
FIRST_SETTLE = 0.6e-9
START_PERIODS = 2.5
BAND_SETTLE = 0.8e-9
PROBE_SETTLE = 0.8e-9

# windows and steps
# Steps of 8 ps and more have stopped ngspice on clk_out edges, so the step stays at 7 ps or less.
WINDOW_PERIODS = 3.05
MAX_STEP = 7e-12
TRIES = 3

# bounds
# The probe (band 7 at the top of the window) needs none of the other points. Bands lie about
# 1.16 apart, and the growth per volt only falls along the window, so the column above bounds
# each point's frequency from above and, with its growth widened by CURVATURE, from below.
PROBE_SLOWEST = 4e9
PROBE_FASTEST = 12.5e9
BAND_RATIO_MAX = 1.22
TOP_GROWTH_MAX = 1.2
CURVATURE = 1.7
STEP_MARGIN = 1.01
PROBE_MARGIN = 1.02


def stimulus(body, vdd, vctrl, bands, holds):
    """The deck's body with vctrl held at one point and the band code stepped after each hold."""
    knots = {name: [] for name in ("vband2", "vband1", "vband0")}
    start = 0.0
    for index, band in enumerate(bands):
        for name, bit in zip(knots, bits(band, 3)):
            level = vdd * bit
            if index == 0:
                knots[name].append((0.0, level))
            else:
                knots[name] += [(start, knots[name][-1][1]), (start + EDGE, level)]
        start += holds[index]
    lines = {"vctrl": f"vctrl vctrl 0 {vctrl:.6g}"}
    lines |= {name: f"{SOURCES[name].rsplit(' ', 1)[0]} {pwl(points)}" for name, points in knots.items()}
    for name, line in SOURCES.items():
        if body.count(f"\n{line}\n") != 1:
            raise BenchError(f"the ring deck's source {name} is not where the bench expects it")
        body = body.replace(f"\n{line}\n", f"\n{lines[name]}\n")
    return body


def schedule(count, longest, first=None):
    """Hold times and (start, stop) windows for points whose periods are at most longest."""
    if first is None:
        first = max(FIRST_SETTLE, START_PERIODS * longest[0])
    holds, windows, start = [], [], 0.0
    for index in range(count):
        settle = first if index == 0 else BAND_SETTLE
        hold = settle + WINDOW_PERIODS * longest[index]
        holds.append(hold)
        windows.append((start + settle, start + hold))
        start += hold
    return holds, windows


def top_bounds(probe):
    """Longest period of each band and the fastest frequency at the top of the window, from the probe."""
    longest = [BAND_RATIO_MAX ** (7 - band) / probe for band in range(8)]
    return longest, probe * PROBE_MARGIN


def next_bounds(vctrl, index, above, twice_above=None):
    """Longest period of each band and the fastest frequency at point index, from the columns above it.

    above and twice_above are the frequencies of bands 0 to 7 at points index + 1 and index + 2.
    """
    above = np.asarray(above, dtype=float)
    if twice_above is None:
        low, high = np.ones_like(above), np.full_like(above, TOP_GROWTH_MAX)
    else:
        twice_above = np.asarray(twice_above, dtype=float)
        if np.any(twice_above <= above):
            raise BenchError(f"the frequency does not rise from point {index + 1} to {index + 2}")
        gain = np.log(twice_above / above) / (vctrl[index + 2] - vctrl[index + 1])
        span = vctrl[index + 1] - vctrl[index]
        low, high = np.exp(gain * span), np.exp(CURVATURE * gain * span)
    longest = high / above
    return longest.tolist(), float(np.max(above / low)) * STEP_MARGIN


class RingTable:
    """Runs of the ring deck in the bench's folder, and the windows they were measured in."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.vdd
        self.vctrl = ring_post.vctrl_points(self.vdd)
        self.body = split_deck(DECK.read_text())[0]
        self.control = split_deck(DECK.read_text())[1]
        self.runs = []

    def column(self, name, index, bands, longest, fastest, first=None, probe=False):
        """clk_out frequency, duty and ring current of each band at point index, run again with
        wider bounds where a window holds too few edges or the step proves too coarse.

        A probe only bounds the runs after it, so it gives its mean frequency alone, unchecked.
        A failed simulation is never run again: it fails the bench with ngspice's own words.
        """
        longest = list(longest)
        for attempt in range(TRIES):
            label = f"{name}_{attempt}"
            step = min(MAX_STEP, 1 / (ring_post.STEPS_PER_PERIOD * fastest))
            holds, windows = schedule(len(bands), longest, first)
            stop = sum(holds)
            body = stimulus(self.body, self.vdd, self.vctrl[index], bands, holds)
            control = [*self.control, f"tran {step:.6e} {stop:.9e} 0 {step:.6e}",
                       f"wrdata {label}.txt {' '.join(ring_post.COLUMNS)}"]
            self.bench.simulate(label, body, control)
            data = self.bench.waveform(f"{label}.txt", stop)
            short, fast = self.survey(data, windows, longest, step)
            if not short and not fast and probe:
                start, end = windows[0]
                rises = ring_post.rising_edges(data["time"], data["v(clk_out)"], self.vdd, start, end)
                return {bands[0]: (measure.frequency(rises), None, None)}
            if not short and not fast:
                found = {}
                for band, (start, end) in zip(bands, windows):
                    found[band] = ring_post.window_point(data, start, end, self.vdd, f"{label} band {band}")
                self.runs.append({"file": f"{label}.txt", "points": [
                    {"band": band, "index": index, "start": start, "stop": end}
                    for band, (start, end) in zip(bands, windows)]})
                return found
            if fast:
                fastest = fast
            self.bench.log(f"{label}: {len(short)} windows short of three periods, "
                           f"step {'too coarse' if fast else 'fine'}; again")
        raise BenchError(f"{name}: no clean run after {TRIES} tries")

    def survey(self, data, windows, longest, step):
        """Windows with too few rising edges (their bounds widened in longest) and, if the step
        is over a 50th of the fastest period seen, a new bound on the frequency."""
        short, fastest = [], 0.0
        for number, (start, end) in enumerate(windows):
            rises = ring_post.rising_edges(data["time"], data["v(clk_out)"], self.vdd, start, end)
            if len(rises) >= 2:
                fastest = max(fastest, 1 / np.min(np.diff(rises)))
            if len(rises) < ring_post.LEAST_RISES:
                short.append(number)
                longest[number] = 1.2 * float(np.max(np.diff(rises))) if len(rises) >= 2 else 3 * longest[number]
        fast = 1.1 * fastest if fastest * step * ring_post.STEPS_PER_PERIOD > 1 else None
        return short, fast

    def run(self):
        """The probe, then each column from the top of the window down."""
        top = len(self.vctrl) - 1
        probe = self.column("ring_probe", top, [7], [1 / PROBE_SLOWEST], PROBE_FASTEST, PROBE_SETTLE, probe=True)
        longest, fastest = top_bounds(probe[7][0])
        frequencies = {top: self.frequencies(self.column(f"ring_c{top}", top, range(8), longest, fastest))}
        for index in range(top - 1, -1, -1):
            longest, fastest = next_bounds(self.vctrl, index, frequencies[index + 1], frequencies.get(index + 2))
            frequencies[index] = self.frequencies(self.column(f"ring_c{index}", index, range(8), longest, fastest))
        plan = {"vctrl": self.vctrl, "runs": self.runs}
        (self.bench.folder / ring_post.PLAN).write_text(json.dumps(plan, indent=1))

    @staticmethod
    def frequencies(found):
        return [found[band][0] for band in range(8)]


def main():
    bench = LoopBench.from_environment()
    try:
        RingTable(bench).run()
        ring_post.main()
    except (BenchError, measure.MeasureError) as failure:
        print(f"ring bench failed: {failure}", file=sys.stderr)
        return 1
    measure.figure("cpu_s", sum(bench.cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
