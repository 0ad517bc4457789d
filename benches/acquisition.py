"""Acquisition at level 10 from the switch-over's preset, on transistors and in the model, outside signoff."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from blocks import (Blocks, check_parameters, choose, measure_parameters, plain, predicted_lock,  # noqa: E402
                    table_entry, table_points)
from spice import DRIVER, MAX_STEP, REFERENCE_HZ, STEPS_PER_CYCLE, BenchError, Stopwatch, bits, pwl  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "charge_pump", "loop_filter", "regulator", "ring", "output_buffer", "prescaler",
         "swallow_counter", "program_counter"]

CORNERS = {
    # model file, vdd, scale, run and calibration temperatures
    "tt": ("7nm_TT.pm", 0.70, 1.0, 25.0, 25.0),
    "ss-hot": ("7nm_SS.pm", 0.665, 1.15, 105.0, 0.0),
}

LEVEL = 10
PROGRAM, SWALLOW = 6, 2
RATIO = 3 * PROGRAM + SWALLOW
PERIOD = 1 / REFERENCE_HZ
PRESET_S = 16e-9
ENABLE_S = 8e-9
REFERENCE_S = 2e-9
STOP_S = 600e-9
EDGE = 20e-12
SETTLE_LIMIT = 20e-12
QUIET_CYCLES = 20
FAST_MARGIN = 1.05
PFD_STARTS = ("cleared", "up")


def settling_time(times, errors, limit=SETTLE_LIMIT, start=0.0, quiet=QUIET_CYCLES):
    """Time from start to the first divider edge after which every error stays under limit.

    inf when the last error is not under limit or fewer than quiet edges follow the settling.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("one phase error is needed for each divider edge")
    if len(times) < quiet + 1 or not limit > 0:
        raise MeasureError(f"{len(times)} divider edges are too few to judge settling to {limit!r}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
        raise MeasureError("divider edges must be finite and rising")
    after = times > start
    large = np.nonzero(after & (np.abs(errors) >= limit))[0]
    first = int(np.argmax(after)) if np.any(after) else len(times)
    settled = first if not len(large) else large[-1] + 1
    if settled >= len(times) or len(times) - settled < quiet:
        return math.inf
    return float(times[settled] - start)


def trace_difference(first, second, period=PERIOD, after=0.0):
    """Largest difference of two (times, errors) traces, each read at the other's divider edges.

    Errors are unwrapped over whole periods before they are interpolated, and each difference is
    taken modulo the period, because an error just under half a period and one just over it (a
    slipped cycle) are nearly the same phase. Only edges after after, inside the other trace's
    span, count. Returns the difference and the number of edges compared.
    """
    def checked(trace):
        times, errors = (np.asarray(item, dtype=float) for item in trace)
        if times.ndim != 1 or times.shape != errors.shape or len(times) < 2:
            raise MeasureError("a trace needs two or more divider edges, each with one error")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))) or np.any(np.diff(times) <= 0):
            raise MeasureError("a trace's edges must be finite and rising, and its errors finite")
        return times, np.unwrap(errors, period=period)

    def read(one, other):
        times = one[0][(one[0] > after) & (one[0] >= other[0][0]) & (one[0] <= other[0][-1])]
        ours = np.interp(times, *one)
        theirs = np.interp(times, *other)
        return (ours - theirs + period / 2) % period - period / 2

    one, two = checked(first), checked(second)
    differences = np.concatenate((read(one, two), read(two, one)))
    if not len(differences):
        raise MeasureError("the traces share no span of time")
    return float(np.max(np.abs(differences))), len(differences)


def header_text(corner, temp):
    model, vdd, scale, _, _ = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set; it must name the folder that holds asap7")
    return (f"* {corner} temp={temp:g}\n.include {pdk}/asap7/models/ngspice/{model}\n.option seed=1\n.temp {temp:g}\n"
            f".param vdd={vdd:g}\n.param rscale={scale:g}\n.param cscale={scale:g}\n.param wire=1\n")


def make_bench(folder, corner, temp, log, circuits):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(header_text(corner, temp))
    return Blocks(folder, header, [circuits / f"{cell}.sp" for cell in CELLS], CORNERS[corner][1], log=log,
                  level=LEVEL)


def pfd_start_lines(pfd_start, vdd):
    """Comment and .ic continuation for the PFD's latches, cleared or with up set after a reference edge."""
    if pfd_start == "cleared":
        return "* the PFD's two latch outputs are held low for the operating point", "+ v(x1.xpfd.uq)=0 v(x1.xpfd.dq)=0"
    if pfd_start == "up":
        # The reference starts low, which forces the ref flop's inner nodes, so only the latch is set.
        # The div flop is held as after a reset, so a div_clk that starts high can't set dn as well.
        return ("* the PFD starts with up set, as if a reference edge had just arrived",
                f"+ v(x1.xpfd.uq)={vdd:.6g} v(x1.xpfd.uqb)=0 v(x1.xpfd.dq)=0 v(x1.xpfd.dqb)={vdd:.6g}\n"
                f"+ v(x1.xpfd.d1)=0 v(x1.xpfd.d2)={vdd:.6g}")
    raise BenchError(f"unknown PFD start {pfd_start!r}, expected one of {', '.join(PFD_STARTS)}")


def acquisition_body(bench, band, code, preset_v, pfd_start="cleared"):
    vdd = bench.vdd
    start_comment, start_lines = pfd_start_lines(pfd_start, vdd)
    level = bits(band, 3) + bits(code, 3) + bits(PROGRAM, 3) + bits(SWALLOW, 2)
    tie = " ".join("vdd" if value else "0" for value in level)
    width = PERIOD / 2 - EDGE
    reference = f"PULSE(0 {vdd:.6g} {REFERENCE_S:.6e} 20p 20p {width:.6e} {PERIOD:.6e})"
    # each source drives two inverters, so preset and en_cp arrive with the sources' own sense
    preset = pwl([(0.0, vdd), (PRESET_S, vdd), (PRESET_S + EDGE, 0.0)])
    enable = pwl([(0.0, 0.0), (ENABLE_S, 0.0), (ENABLE_S + EDGE, vdd)])
    return f"""\
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vsource ref_source 0 {reference}
vpreset preset_source 0 {preset}
venable enable_source 0 {enable}
xdrive1 ref_source ref_mid vdrv 0 reference_inverter
xdrive2 ref_mid ref vdrv 0 reference_inverter
xpreset1 preset_source preset_mid vdrv 0 reference_inverter
xpreset2 preset_mid preset vdrv 0 reference_inverter
xenable1 enable_source enable_mid vdrv 0 reference_inverter
xenable2 enable_mid en_cp vdrv 0 reference_inverter
Cw_ref_mid ref_mid 0 {{1f*wire}}
Cw_ref ref 0 {{1f*wire}}
Cw_preset_mid preset_mid 0 {{1f*wire}}
Cw_preset preset 0 {{1f*wire}}
Cw_enable_mid enable_mid 0 {{1f*wire}}
Cw_en_cp en_cp 0 {{1f*wire}}
x1 vdd 0 ref vdd vdd en_cp preset 0 0 {tie} clk_out div_clk inwin pll_core
* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Cw_inwin inwin 0 {{1f*wire}}
Cload clk_out 0 {{20f*cscale}}
Cw_clk_out clk_out 0 {{1f*wire}}
{DRIVER}
{start_comment}
.ic v(x1.vctrl)={preset_v:.6g} v(x1.xfilter.nzero)={preset_v:.6g} v(x1.n1)=0
{start_lines}
.save v(ref) v(div_clk) v(x1.clk_div) v(x1.vctrl) v(x1.xfilter.nzero) v(preset) v(en_cp) v(x1.up) v(x1.dn)
"""


def transistor_run(bench, band, code, preset_v, fastest_hz, stop, pfd_start="cleared"):
    step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * fastest_hz))
    bench.log(f"acquisition: band {band}, code {code}, step {step * 1e12:.2f} ps, {stop * 1e9:.0f} ns, "
              f"PFD {pfd_start}")
    vectors = "v(ref) v(div_clk) v(x1.clk_div) v(x1.vctrl) v(x1.xfilter.nzero) v(preset) v(en_cp) v(x1.up) v(x1.dn)"
    bench.simulate("acquisition", acquisition_body(bench, band, code, preset_v, pfd_start),
                   [f"tran 1p {stop:.6g} 0 {step:.6g}", f"wrdata acquisition.txt {vectors}"], parents=True)
    data = bench.waveform("acquisition.txt", stop)
    time_axis, half = data["time"], bench.vdd / 2
    reference = measure.crossings(time_axis, data["v(ref)"], half)
    divider = measure.crossings(time_axis, data["v(div_clk)"], half)
    releases = measure.crossings(time_axis, data["v(preset)"], half, "fall")
    enables = measure.crossings(time_axis, data["v(en_cp)"], half, "rise")
    if len(releases) != 1 or len(enables) != 1:
        raise BenchError(f"preset fell {len(releases)} and en_cp rose {len(enables)} times in the run")
    before = divider[divider < enables[0]]
    if not len(reference) or not len(before):
        raise BenchError("no reference edge or no divider edge before the pump was enabled")
    up_first, dn_first = (float(data[name][0]) > half for name in ("v(x1.up)", "v(x1.dn)"))
    if (up_first, dn_first) != (pfd_start == "up", False):
        raise BenchError(f"the PFD started with up {'high' if up_first else 'low'} and dn "
                         f"{'high' if dn_first else 'low'}, not {pfd_start}")
    errors = measure.phase_errors(reference, divider)
    # the ring's own rate under the preset, after its start-up and before the pump can move vctrl
    ring = measure.crossings(time_axis, data["v(x1.clk_div)"], half)
    held = ring[(ring > REFERENCE_S) & (ring < enables[0])]
    if len(held) < 10:
        raise BenchError(f"the ring gave {len(held)} edges under the preset before the pump was enabled")
    return {
        "reference_s": float(reference[0]), "divider_s": divider, "errors_s": errors,
        "anchor_s": float(before[-1]), "enable_s": float(enables[0]), "release_s": float(releases[0]),
        "held_v": measure.value_before(time_axis, data["v(x1.vctrl)"], enables[0]),
        "preset_v": measure.value_before(time_axis, data["v(x1.vctrl)"], releases[0]),
        "node_v": measure.value_before(time_axis, data["v(x1.xfilter.nzero)"], releases[0]),
        "divider_delay_s": measure.divider_delay(time_axis, data["v(x1.clk_div)"], data["v(div_clk)"], half),
        "vctrl_end_v": float(np.mean(data["v(x1.vctrl)"][time_axis > stop - 20 * PERIOD])),
        "preset_hz": measure.frequency(held), "step_s": step,
        "first_up_fall_s": first_fall(time_axis, data["v(x1.up)"], half),
    }


def first_fall(time_axis, values, level):
    """First falling crossing, or nan where the signal never falls."""
    falls = measure.crossings(time_axis, values, level, "fall")
    return float(falls[0]) if len(falls) else math.nan


def band_counts(bench, bias, temp):
    """Each band at vcal below, vmid and vcal above, padded onto the seven table points."""
    points = table_points(bias)
    counted = bench.band_table([temp], points[2:5])[temp]
    return points, {band: [math.nan, math.nan, *values, math.nan, math.nan] for band, values in counted.items()}


def band_curve(bench, band, points, counted, temp):
    """The kept band across the window at the run's temperature."""
    middle = counted[band][3]
    # a band falls to about 0.3 of its mid-rail rate at the window's bottom, and runs faster hot than cold
    periods = 1.3 / middle * np.exp(8.0 * np.clip(points[3] - np.asarray(points), 0.0, None))
    shortest = 0.4 / counted[band][4]
    return bench.band_curve(f"curve_{temp:g}c_b{band}", band, points, periods, temp, shortest)


def model_run(params, band, code, run, stop, scale=1.0):
    from model.acquisition import Start, preset_start
    # C1 holds the preset's charge, and vctrl follows it within R1 C2 after the release
    start = Start(reference_s=run["reference_s"], divider_s=run["anchor_s"], preset_v=run["node_v"],
                  enable_s=run["enable_s"], release_s=run["release_s"])
    return preset_start(params, "run", band, code, RATIO, start, stop, scale)


def plot(path, title, transistor, model, aligned):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    traces = ((transistor, "schematic", "-"), (model, "model", "--"), (aligned, "model, curve at the loop's rate", ":"))
    # the model's divider runs from t = 0, the transistor ring only once it has started
    first = float(np.min(transistor[0]))
    for (times, errors), label, style in traces:
        times, errors = np.asarray(times), np.asarray(errors)
        shown = times >= first - 1e-12
        axes.plot(times[shown] * 1e9, errors[shown] * 1e12, style, linewidth=1.0, label=label)
    axes.axhspan(-20, 20, color="0.9", zorder=0)
    axes.set_xlabel("time from preset rise (ns)")
    axes.set_ylabel("PFD phase error (ps)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def replot(folder, path):
    record = json.loads((folder / "acquisition.json").read_text())
    figures = record["figures"]
    start = "" if record.get("pfd_start", "cleared") == "cleared" else f", PFD {record['pfd_start']} at start"
    title = (f"level {LEVEL}, {record['corner']} {record['run_temp_c']:g} C, band {figures['band']} and code "
             f"{figures['icp_code']} from {record['calibration_temp_c']:g} C{start}, commit {record['commit']}")
    traces = [(record[key]["time_s"], record[key]["error_s"]) for key in ("schematic", "model", "model_aligned")]
    plot(path, title, *traces)


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        return found.stdout.strip() or "unknown"
    except OSError:
        return "unknown"


def acquire(corner, folder, stop, plot_path, log, circuits=ROOT / "circuits", pfd_start="cleared"):
    _, vdd, scale, run_temp, calibration_temp = CORNERS[corner]
    bench = make_bench(folder, corner, run_temp, log, circuits)
    calibration = bench if calibration_temp == run_temp else \
        make_bench(folder / "calibration", corner, calibration_temp, log, circuits)
    watch = Stopwatch(bench)
    watch_calibration = watch if calibration is bench else Stopwatch(calibration)

    # bias and band counts at the calibration temperature
    bias = watch("bias and preset", bench.preset, residual=True)
    bias_calibration = bias if calibration is bench else \
        watch_calibration("bias", calibration.preset, residual=False)
    points_calibration, counted = watch_calibration("band counts", band_counts, calibration, bias_calibration,
                                                    calibration_temp)
    choice = choose(counted, points_calibration, bias_calibration, LEVEL)
    band, code = choice.band, choice.code
    log(f"search at {calibration_temp:g} C: band {band}, offset {choice.offset_mv:.2f} mV, code {code}")

    # the kept band, its lock point and the blocks at the run temperature
    points = table_points(bias)
    curve = watch("band curve", band_curve, bench, band, points, counted, run_temp)
    log(f"band {band} at {run_temp:g} C: {np.round(np.array(curve) / 1e9, 4)} GHz")
    target = RATIO * REFERENCE_HZ
    params = {"corner": corner, "temp_c": run_temp, "vdd": vdd, "rscale": scale, "cscale": scale, "wire": 1.0,
              "f_ref_hz": REFERENCE_HZ, "window_v": [0.20, 0.50], "pump_design_ratio": 1.2,
              "calibration_temp_c": calibration_temp, **bias,
              "band_table": {"run": table_entry(points, {band: curve})}}
    try:
        guess = predicted_lock({band: curve}, points, band, target)
    except BenchError as failure:
        raise BenchError(f"band {band} can't reach level {LEVEL} at {run_temp:g} C: {failure}") from None
    operating = watch("operating point", bench.lock, band, guess)
    measure_parameters(bench, params, watch, LEVEL, counted, points_calibration, bias_calibration,
                       operating["vctrl_v"], divider=False, operating=operating)

    # transistor loop from the preset
    fastest = FAST_MARGIN * max(target, float(np.interp(bias["vmid_v"], points, curve)))
    run = watch("acquisition", transistor_run, bench, band, code, bias["vmid_v"], fastest, stop, pfd_start)
    params["delays"]["divider_s"] = run["divider_delay_s"]
    params = check_parameters(plain(params), full=False)
    (folder / "parameters.json").write_text(json.dumps(params, indent=1))

    transistor = (run["divider_s"], run["errors_s"])
    model = watch("model", model_run, params, band, code, run, stop)
    # the same with the curve moved to the rate the ring showed in the loop under the preset
    curve_rate = float(np.exp(np.interp(run["held_v"], points, np.log(curve))))
    scale = run["preset_hz"] / curve_rate
    aligned = watch("model", model_run, params, band, code, run, stop, scale)
    transistor_settle = settling_time(*transistor)
    model_settle = settling_time(*model)
    aligned_settle = settling_time(*aligned)
    difference, compared = trace_difference(transistor, model)
    aligned_difference, _ = trace_difference(transistor, aligned)
    locked, static, lock_time = measure.lock_decision(run["divider_s"], run["errors_s"], np.diff(run["divider_s"]),
                                                      PERIOD)
    model_last = np.asarray(model[1])[-QUIET_CYCLES:]

    figures = {
        "band": band, "icp_code": code, "offset_mv": choice.offset_mv, "vlock_v": operating["vctrl_v"],
        "k_lock_per_v": operating["k_per_v"], "held_vctrl_v": run["held_v"], "preset_vctrl_v": run["preset_v"],
        "preset_c1_v": run["node_v"],
        "vctrl_end_v": run["vctrl_end_v"], "f_vmid_run_ghz": float(np.interp(bias["vmid_v"], points, curve)) / 1e9,
        "settle_schematic_ns": transistor_settle * 1e9, "settle_model_ns": model_settle * 1e9,
        "static_phase_error_schematic_ps": static * 1e12, "locked_schematic": locked,
        "lock_band_time_schematic_ns": lock_time * 1e9,
        "static_phase_error_model_ps": abs(float(np.mean(model_last))) * 1e12,
        "largest_difference_ps": difference * 1e12, "compared_edges": compared,
        "preset_rate_loop_ghz": run["preset_hz"] / 1e9, "preset_rate_curve_ghz": curve_rate / 1e9,
        "settle_model_aligned_ns": aligned_settle * 1e9, "largest_difference_aligned_ps": aligned_difference * 1e12,
        "step_ps": run["step_s"] * 1e12, "first_up_fall_ns": run["first_up_fall_s"] * 1e9,
    }
    seconds = sum(bench.cpu.values()) + (0.0 if calibration is bench else sum(calibration.cpu.values())) \
        + time.process_time()
    parts = dict(watch.parts)
    if calibration is not bench:
        parts |= {f"{name} at {calibration_temp:g} C": value for name, value in watch_calibration.parts.items()}
    record = {
        "target": f"acquire-{corner}", "commit": commit(), "corner": corner, "pfd_start": pfd_start, "vdd": vdd,
        "rscale": scale,
        "run_temp_c": run_temp, "calibration_temp_c": calibration_temp, "stop_s": stop,
        "figures": plain(figures), "cpu_s": seconds, "cpu_parts_s": plain(parts),
        "start": {key: run[key] for key in ("reference_s", "anchor_s", "enable_s", "release_s", "held_v", "preset_v",
                                            "node_v")},
        "schematic": {"time_s": plain(run["divider_s"]), "error_s": plain(run["errors_s"])},
        "model": {"time_s": plain(model[0]), "error_s": plain(model[1])},
        "model_aligned": {"scale": scale, "time_s": plain(aligned[0]), "error_s": plain(aligned[1])},
    }
    (folder / "acquisition.json").write_text(json.dumps(record, indent=1))
    if plot_path is not None:
        replot(folder, plot_path)
    return figures, seconds, parts


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--stop", type=float, default=STOP_S, help="transient length after the preset rises, s")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--circuits", type=Path, default=ROOT / "circuits", help="folder of the leaf cells")
    parser.add_argument("--pfd-start", choices=PFD_STARTS, default="cleared",
                        help="the PFD's latches at the start: both outputs held low for the operating point, or up "
                             "set as after a reference edge with the div flop as after a reset")
    parser.add_argument("--replot", action="store_true", help="only draw the plot again from the run's record")
    options = parser.parse_args(arguments)
    sys.path.insert(0, str(ROOT))
    suffix = "" if options.pfd_start == "cleared" else f"-pfd-{options.pfd_start}"
    folder = (options.folder or ROOT / "build" / f"acquire-{options.corner}{suffix}").resolve()

    def log(text):
        print(text, file=sys.stderr, flush=True)

    if options.replot:
        if options.plot is None:
            parser.error("--replot needs --plot")
        replot(folder, options.plot)
        return 0

    try:
        figures, seconds, parts = acquire(options.corner, folder, options.stop, options.plot, log,
                                           options.circuits.resolve(), options.pfd_start)
    except (BenchError, MeasureError, ValueError, RuntimeError) as failure:
        print(f"acquisition at {options.corner} failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name:34s} {value:.6g}" if isinstance(value, float) else f"{name:34s} {value}")
    for name, value in parts.items():
        print(f"cpu {name:30s} {value:.1f} s")
    print(f"{'cpu_s':34s} {seconds:.1f}")
    # a loop that never settles is a result, recorded as such, and not a failure of the bench
    return 0


if __name__ == "__main__":
    sys.exit(main())
