"""Measured figures of both wire settings, side by side, as reStructuredText for the datasheet.

Usage: datasheet.py COMMIT RUN_W1 RUN_W2 RUN_CTRL > doc/measured.rst, where each RUN is build/signoff/NAME:
the analog core at both wire settings and the controller's run. Every figure is read from the
"name = value" lines that the benches printed in that run.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cpu  # noqa: E402
import results  # noqa: E402

LOGS = ("command.log", "run.log", "post.log")
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
SHIFT_PCT = 5.0

# the shifts that the datasheet must explain: band table, K at the lock points, loop dynamics, power
SHIFTED = {"ring": re.compile(r"^(f_(low|high|mid_b\d)_ghz|k_mid_b\d)$"),
           "model": re.compile(r"^(bw_m(in|ax)_mhz|pm_min_deg|(supply_)?jitter_\w+_ps|relock_ns|k_10_per_v)$"),
           "loop": re.compile(r"^(k_lock(_low)?_per_v|lock_ns|power_mw)$")}

TABLES = [
    ("Loop, bench model (model)", "model", ["tt", "ss", "ff"], [
        ("lowest bandwidth (MHz)", "bw_min_mhz", "{:.2f}"),
        ("highest bandwidth (MHz)", "bw_max_mhz", "{:.2f}"),
        ("lowest phase margin (°)", "pm_min_deg", "{:.1f}"),
        ("supply-induced jitter, 10 mV at 1 MHz, 5.0 GHz (ps peak-to-peak)", "supply_jitter_pp_ps", "{:.2f}"),
        ("relock, 16 to 20 (ns)", "relock_ns", "{:.0f}"),
        ("uncovered levels, both calibration temperatures", "uncovered_levels", "{:.0f}"),
        ("level 10: band", "band_10", "{:.0f}"),
        ("level 10: pump code", "icp_code_10", "{:.0f}"),
        ("level 10: lock vctrl (V)", "vctrl_10_v", "{:.3f}"),
        ("level 10: K (1/V)", "k_10_per_v", "{:.2f}")]),
    ("Calibration coverage, bench model at each temperature end (model)", "model",
     ["tt_temp_0", "tt_temp_105", "ss_temp_0", "ss_temp_105", "ff_temp_0", "ff_temp_105"], [
        ("uncovered levels, calibration at this temperature", "uncovered_levels", "{:.0f}")]),
    ("Random jitter at ss, 10 kHz to 100 MHz, bench model (model estimate)", "model", ["ss"], [
        ("ring at 2.5 GHz (ps rms)", "jitter_2g5_ring_ps", "{:.2f}"),
        ("R1 at 2.5 GHz", "jitter_2g5_r1_ps", "{:.2f}"),
        ("regulator at 2.5 GHz", "jitter_2g5_vreg_ps", "{:.2f}"),
        ("pump at 2.5 GHz", "jitter_2g5_pump_ps", "{:.2f}"),
        ("total at 2.5 GHz", "jitter_2g5_ps", "{:.2f}"),
        ("ring at 5.0 GHz", "jitter_5g0_ring_ps", "{:.2f}"),
        ("R1 at 5.0 GHz", "jitter_5g0_r1_ps", "{:.2f}"),
        ("regulator at 5.0 GHz", "jitter_5g0_vreg_ps", "{:.2f}"),
        ("pump at 5.0 GHz", "jitter_5g0_pump_ps", "{:.2f}"),
        ("total at 5.0 GHz", "jitter_5g0_ps", "{:.2f}")]),
    ("Closed loop at level 10, bench loop (schematic; agreement against the model)", "loop", ["tt", "ss", "ff"], [
        ("locked", "locked", "{:.0f}"),
        ("static phase error (ps)", "static_phase_error_ps", "{:.2f}"),
        ("lock time, last exit from the 10 ps band (ns)", "lock_ns", "{:.1f}"),
        ("power of the core (mW)", "power_mw", "{:.3f}"),
        ("model against transistors (% of the step)", "model_error_pct", "{:.1f}"),
        ("band", "band", "{:.0f}"),
        ("pump code", "icp_code", "{:.0f}"),
        ("lock vctrl (V)", "vctrl_lock_v", "{:.3f}"),
        ("K at the lock point (1/V)", "k_lock_per_v", "{:.2f}")]),
    ("Closed loop at level 0, bench loop (schematic; agreement against the model)", "loop", ["tt", "ss", "ff"], [
        ("model against transistors (% of the step)", "model_error_low_pct", "{:.1f}"),
        ("band", "band_low", "{:.0f}"),
        ("pump code", "icp_code_low", "{:.0f}"),
        ("lock vctrl (V)", "vctrl_lock_low_v", "{:.3f}"),
        ("K at the lock point (1/V)", "k_lock_low_per_v", "{:.2f}")]),
    ("Ring, bench ring (schematic)", "ring",
     ["tt_temp_0", "tt_temp_105", "ss_temp_0", "ss_temp_105", "ff_temp_0", "ff_temp_105"], [
        ("lowest frequency in the window (GHz)", "f_low_ghz", "{:.3f}"),
        ("highest frequency in the window (GHz)", "f_high_ghz", "{:.2f}"),
        ("smallest band overlap (%)", "overlap_min_pct", "{:.1f}"),
        ("band 0 at mid-rail (GHz)", "f_mid_b0_ghz", "{:.2f}"),
        ("band 7 at mid-rail (GHz)", "f_mid_b7_ghz", "{:.2f}"),
        ("K at mid-rail, band 6 (1/V)", "k_mid_b6", "{:.2f}"),
        ("clk_out duty cycle, lowest (%)", "duty_min_pct", "{:.1f}"),
        ("clk_out duty cycle, highest (%)", "duty_max_pct", "{:.1f}")]),
    ("Ring drift, bench drift (schematic)", "drift", ["tt", "ss", "ff"], [
        ("largest change of a band's mid-rail frequency from 0 to 105 °C (%)", "drift_max_pct", "{:.2f}")]),
    ("Regulator, bench regulator (schematic)", "regulator", ["tt", "ss"], [
        ("vreg/vctrl, lowest", "gain_min", "{:.3f}"),
        ("vreg/vctrl, highest", "gain_max", "{:.3f}"),
        ("pass device margin to saturation (mV)", "sat_margin_mv", "{:.1f}"),
        ("supply rejection at DC (dB)", "psrr_db_dc", "{:.1f}"),
        ("supply rejection at 1 MHz (dB)", "psrr_db_1mhz", "{:.1f}"),
        ("vctrl to vreg bandwidth (MHz)", "bw_mhz", "{:.0f}"),
        ("vreg noise, 100 kHz to 100 MHz (nV/√Hz)", "vreg_noise_nv", "{:.2f}")]),
    ("Supply, bench supply (schematic)", "supply", ["tt", "ss", "ff"], [
        ("settled clk_out shift for 10 mV (%)", "df_max_pct", "{:.3f}"),
        ("clk_out time error, 10 mV step with a 20 ps edge (ps)", "fast_step_ps", "{:.1f}"),
        ("output buffer delay change (ps/V)", "buffer_delay_ps_per_v", "{:.0f}")]),
    ("Divider, benches prescaler and divider (schematic)", "divider",
     ["tt_temp_0", "tt_temp_105", "ss_temp_0", "ss_temp_105", "ff_temp_0", "ff_temp_105"], [
        ("wrong div_clk periods", "divider_errors", "{:.0f}"),
        ("periods judged", "divider_periods", "{:.0f}"),
        ("(P, S) pairs right", "pairs_ok", "{:.0f}"),
        ("ring's top frequency (GHz)", "ring_top_ghz", "{:.2f}")]),
    ("Prescaler at 6.25 GHz, bench prescaler (schematic)", "prescaler", ["ss_temp_0", "ss_temp_105"], [
        ("wrong periods", "errors", "{:.0f}"),
        ("periods judged", "periods", "{:.0f}")]),
    ("PFD and charge pump, bench pump (schematic)", "pump", ["tt", "ss", "ff"], [
        ("up/down overlap, inputs in phase (ps)", "overlap_min_ps", "{:.1f}"),
        ("code 0 current (µA)", "icp0_ua", "{:.2f}"),
        ("code 7 current (µA)", "icp7_ua", "{:.2f}"),
        ("largest error of a code against 1.2 a step (%)", "code_error_max_pct", "{:.2f}"),
        ("largest up/down mismatch, 0.20 to 0.50 V (%)", "mismatch_max_pct", "{:.2f}"),
        ("both currents within 5% after en rises (ns)", "settle_max_ns", "{:.3f}"),
        ("current into vctrl with the pump disabled (pA)", "leak_pa", "{:.0f}")]),
    ("Preset, bench preset (schematic)", "preset", ["tt", "ss", "ff"], [
        ("residual 20 ns after a 16 ns preset, vmid (mV)", "residual_mv", "{:.2f}"),
        ("the same, vcal below (mV)", "residual_cal_low_mv", "{:.2f}"),
        ("vcal above vmid (mV)", "vcal_step_mv", "{:.1f}"),
        ("vcal below vmid (mV)", "vcal_low_step_mv", "{:.1f}")]),
    ("Mismatch, bench mismatch (schematic, fixed seeds)", "mismatch", ["tt", "ss", "ff", "ss_temp_0", "ss_temp_105"], [
        ("wrong prescaler periods over the seeds", "prescaler_errors", "{:.0f}"),
        ("static phase error, worst seed (ps)", "static_phase_error_ps", "{:.2f}")]),
    ("Controller, bench logic (RTL in Icarus)", "logic", ["tt"], [
        ("failed checks", "failures", "{:.0f}"),
        ("cases", "cases", "{:.0f}"),
        ("unknown output bits in the reset test", "reset_unknown_outputs", "{:.0f}")]),
    ("Controller layout, bench flow (routed by the stock flow, timed on OpenROAD's extraction at its slow and fast "
     "Liberty corners)", "flow", ["tt"], [
        ("worst setup slack, 5% derate (ns)", "setup_slack_ns", "{:.4f}"),
        ("setup slack at slow (ns)", "setup_slack_slow_ns", "{:.4f}"),
        ("setup slack at fast (ns)", "setup_slack_fast_ns", "{:.4f}"),
        ("worst hold slack, 5% derate (ns)", "hold_slack_ns", "{:.4f}"),
        ("hold slack at slow (ns)", "hold_slack_slow_ns", "{:.4f}"),
        ("hold slack at fast (ns)", "hold_slack_fast_ns", "{:.4f}"),
        ("routing violations", "route_violations", "{:.0f}"),
        ("cells, fill excluded", "cells", "{:.0f}"),
        ("cell area (um2)", "cell_area_um2", "{:.0f}"),
        ("die area (um2)", "die_area_um2", "{:.0f}"),
        ("power, the flow's estimate (mW)", "power_mw", "{:.3f}"),
        ("unknown output bits in the reset test on the routed netlist", "reset_unknown_outputs", "{:.0f}"),
        ("CPU seconds of the layout build", "layout_cpu_s", "{:.0f}")]),
]


class DatasheetError(RuntimeError):
    pass


def figures(run):
    """{bench: {corner: {name: value}}} from the logs of a run folder; a garbled value fails."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{run}: no spec folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            values = {}
            for name in LOGS:
                path = corner / name
                if path.is_file():
                    for key, text in LINE.findall(path.read_text(errors="replace")):
                        try:
                            values[key] = float(text)
                        except ValueError:
                            raise DatasheetError(f"{path}: {key} = {text!r}") from None
            found.setdefault(bench.name, {})[corner.name] = values
    return found


def holding(runs, bench):
    """The runs whose configuration has the bench, all of them when none has."""
    found = [run for run in runs if bench in run]
    return found or runs


def cell(runs, bench, corner, name, form):
    texts = []
    for run in holding(runs, bench):
        value = run.get(bench, {}).get(corner, {}).get(name)
        texts.append("not run" if value is None else form.format(value))
    return " / ".join(texts)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {item}" for item in row[1:]]
    return "\n".join(lines)


def corner_label(corner):
    name, _, temp = corner.partition("_temp_")
    return f"{name} {temp} °C" if temp else name


def shifts(runs):
    """(bench, corner, name, w1, w2, percent) for each figure that moved more than SHIFT_PCT."""
    found = []
    first, second = runs
    for bench, pattern in SHIFTED.items():
        for corner, values in sorted(first.get(bench, {}).items()):
            for name, value in sorted(values.items()):
                other = second.get(bench, {}).get(corner, {}).get(name)
                if not pattern.match(name) or other is None or value == 0:
                    continue
                percent = 100 * (other - value) / abs(value)
                if abs(percent) > SHIFT_PCT:
                    found.append((bench, corner, name, value, other, percent))
    return found


def render(commit, run_folders):
    runs = [figures(folder) for folder in run_folders]
    names = [Path(folder).name for folder in run_folders]
    out = [f".. generated by scripts/datasheet.py from runs {', '.join(names)} at commit {commit}; "
           "make datasheet writes it again", ""]
    out += ["Rows of the specification", "~~~~~~~~~~~~~~~~~~~~~~~~~", "",
            f"Each run's worst figure over the corners and temperatures that the row names, at commit {commit}.", "",
            results.side_by_side([Path(folder) / "report.json" for folder in run_folders]), ""]
    for title, bench, corners, rows in TABLES:
        held = [name for name, run in zip(names, runs) if any(run is other for other in holding(runs, bench))]
        out += [title, "~" * len(title), "", f"Each cell gives {' / '.join(held)}.", ""]
        body = [[label] + [cell(runs, bench, corner, name, form) for corner in corners] for label, name, form in rows]
        out += [list_table(["Figure"] + [corner_label(corner) for corner in corners], body), ""]
    title = f"Shifts over {SHIFT_PCT:g}% from {names[0]} to {names[1]}"
    moved = shifts(runs[:2])
    out += [title, "~" * len(title), ""]
    if moved:
        body = [[bench, corner_label(corner), name, f"{first:.4g}", f"{second:.4g}", f"{percent:+.1f}"]
                for bench, corner, name, first, second, percent in moved]
        out += [list_table(["Bench", "Corner", "Figure", names[0], names[1], "Shift (%)"], body), ""]
    else:
        out += ["None.", ""]
    text, totals = cpu.report(run_folders)
    out += ["CPU time", "~~~~~~~~", "",
            "Each bench prints its CPU seconds. CPU-minutes by bench, all its runs, with the planted faults' reruns "
            "in the row faults:", ""]
    rows = [line.strip("|").split("|") for line in text.splitlines() if line.startswith("| ") and "---" not in line]
    header, body = rows[0], rows[1:]
    out += [list_table([item.strip() for item in header], [[item.strip() for item in row] for row in body]), ""]
    out += [f"The {len(totals)} runs took {sum(totals.values()):.1f} CPU-minutes together.", ""]
    return "\n".join(out)


def main(arguments):
    if len(arguments) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(render(arguments[0], arguments[1:]))
    except (DatasheetError, cpu.CpuError, OSError) as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
