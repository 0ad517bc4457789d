"""Datasheet plots from the run folders of sign-off runs: ring tuning curves, the loop's lock transients
and phase noise by source at ss.

Usage: plots.py OUTPUT_FOLDER COMMIT RUN [RUN ...], where RUN is build/signoff/NAME and COMMIT names
the commit that the runs were made at. The first run is drawn solid and the second dashed.
"""

import json
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import ring_post  # noqa: E402

STYLES = ("-", "--", ":")


def tuning_curves(runs, temp, vdd, output, label):
    figure, axes = plt.subplots(figsize=(5.4, 3.8), dpi=110)
    vctrl = ring_post.vctrl_points(vdd)
    for style, run in zip(STYLES, runs):
        found = ring_post.table(run / "spec" / "ring" / f"tt_temp_{temp}", vdd)
        for band in range(8):
            freqs = [found[band, index][0] / 1e9 for index in range(len(vctrl))]
            axes.plot(vctrl, freqs, style, color=f"C{band}", marker="o", markersize=2.5,
                      label=f"band {band}" if style == STYLES[0] else None)
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (GHz)")
    axes.set_yscale("log")
    axes.set_yticks([0.5, 1, 2, 3, 4, 5, 6, 8, 10])
    axes.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.minorticks_off()
    names = " solid, ".join(run.name for run in runs) + (" dashed" if len(runs) > 1 else "")
    axes.set_title(f"ring bench, tt 0.70 V {temp} C, schematic\n{names}, {label}", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lock_transient(runs, waveform, vdd, output, title):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.4, 4.4), dpi=110, sharex=True)
    for style, run in zip(STYLES, runs):
        data = measure.load_wrdata(run / "spec" / "loop" / "tt" / waveform)
        time = data["time"]
        reference = measure.crossings(time, data["v(ref)"], vdd / 2)
        divider = measure.crossings(time, data["v(div_clk)"], vdd / 2)
        errors = measure.phase_errors(reference, divider)
        upper.plot(divider[:len(errors)] * 1e9, errors * 1e12, style, marker=".", markersize=3, linewidth=0.8,
                   label=run.name)
        lower.plot(time * 1e9, data["v(x1.vctrl)"] * 1e3, style, linewidth=0.6, label=run.name)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, linewidth=0.3)
    upper.legend(fontsize=7)
    upper.set_title(title, fontsize=8)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def phase_noise(run, output, label):
    from model import noise, parameters
    params = json.loads((run / "spec" / "model" / "ss" / "parameters.json").read_text())
    corner = parameters.validate(params)
    noise.plot_phase_noise(corner, 10, output, note=f"{run.name}, {label}")


def main(arguments):
    if len(arguments) < 3:
        sys.exit(__doc__)
    output, label, runs = Path(arguments[0]), f"commit {arguments[1]}", [Path(run) for run in arguments[2:]]
    output.mkdir(parents=True, exist_ok=True)
    for temp in ("0", "105"):
        tuning_curves(runs, temp, 0.70, output / f"tuning_tt_{temp}c.png", label)
    names = ", ".join(run.name for run in runs)
    lock_transient(runs, "closed.txt", 0.70, output / "lock_tt.png",
                   f"loop bench, level 10 (5.0 GHz), 100 ps step, tt, schematic\n{names}, {label}")
    lock_transient(runs, "closed_low.txt", 0.70, output / "lock_low_tt.png",
                   f"loop bench, level 0 (2.5 GHz), 100 ps step, tt, schematic\n{names}, {label}")
    phase_noise(runs[-1], output / "phase_noise_5g0_ss.png", label)


if __name__ == "__main__":
    main(sys.argv[1:])
