"""Datasheet plots from the run folders of a sign-off run: ring tuning curves and the loop's lock transient.

Usage: plots.py RUN_FOLDER OUTPUT_FOLDER, where RUN_FOLDER is build/signoff/NAME/spec.
"""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ring_post  # noqa: E402


def tuning_curves(folder, vdd, output, title):
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    vctrl = ring_post.vctrl_points(vdd)
    for band in range(8):
        code = format(band, "03b")
        freqs = [ring_post.point(folder / f"ring_b{code}_p{index}.txt", vdd)[0] / 1e9 for index in range(len(vctrl))]
        axes.plot(vctrl, freqs, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(2.5, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (GHz)")
    axes.set_yscale("log")
    axes.set_yticks([0.5, 1, 2, 3, 4, 5, 6, 8, 10])
    axes.get_yaxis().set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.minorticks_off()
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lock_transient(path, vdd, output, title):
    data = measure.load_wrdata(path)
    time = data["time"]
    reference = measure.crossings(time, data["v(ref)"], vdd / 2)
    divider = measure.crossings(time, data["v(div_clk)"], vdd / 2)
    errors = measure.phase_errors(reference, divider)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    upper.plot(divider * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, linewidth=0.3)
    upper.set_title(title, fontsize=9)
    lower.plot(time * 1e9, data["v(x1.vctrl)"] * 1e3, linewidth=0.6)
    lower.set_ylabel("vctrl (mV)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(run, output):
    run, output = Path(run), Path(output)
    output.mkdir(parents=True, exist_ok=True)
    name = run.parent.name
    for temp in ("0", "105"):
        folder = run / "ring" / f"tt_temp_{temp}"
        tuning_curves(folder, 0.70, output / f"tuning_tt_{temp}c.png",
                      f"ring bench, tt 0.70 V {temp} C, schematic ({name})")
    lock_transient(run / "loop" / "tt" / "closed.txt", 0.70, output / "lock_tt.png",
                   f"loop bench, level 10, 100 ps step, tt, schematic ({name})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
