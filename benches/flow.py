"""Flow bench: pll_ctrl routed by flow/run.sh, timed at the slow and fast corners, and reset in Icarus."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "logic"))
import run as logic_run  # noqa: E402

# relative, so that a copy of the project builds its own layout
WORK = Path("build/flow")
RESULTS = WORK / "results/asap7/pll_ctrl/base"
LOGS = WORK / "logs/asap7/pll_ctrl/base"
CORNERS = ("slow", "fast")


class BenchError(RuntimeError):
    """A step that could not run or left no usable result."""


def run(command, log, **options):
    result = subprocess.run(command, capture_output=True, text=True, **options)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise BenchError(f"{command[0]} {command[1] if len(command) > 1 else ''} failed (see {log}):\n{tail}")
    return result.stdout


def parse_libraries(text):
    """SLOW_LIB_FILES and FAST_LIB_FILES from the flow's print- targets."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(SLOW|FAST)_LIB_FILES: (.*)$", line)
        if match:
            corner = match.group(1).lower()
            files = match.group(2).split()
            if not files or corner in found:
                raise BenchError(f"{match.group(1)}_LIB_FILES printed empty or twice")
            found[corner] = files
    if set(found) != set(CORNERS):
        raise BenchError(f"the flow printed Liberty lists for {sorted(found)}, not slow and fast")
    return found


def parse_timing(text):
    """Worst setup and hold slack in ps, from one corner's timing run; both clocks must be there."""
    figures = {}
    for name in ("setup_slack_ps", "hold_slack_ps", "clocks"):
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the timing run printed {len(values)} lines of {name}, not one")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise BenchError(f"the timing run printed {name} = {values[0]}") from None
    if figures["clocks"] != 2:
        raise BenchError(f"the timing run found {figures['clocks']:g} clocks, not ref_clk and div_clk")
    return figures["setup_slack_ps"], figures["hold_slack_ps"]


def worst(by_corner):
    """The smaller slack of each kind over the corners, in ns."""
    if set(by_corner) != set(CORNERS):
        raise BenchError(f"slack for {sorted(by_corner)}, not slow and fast")
    setup = min(slack[0] for slack in by_corner.values())
    hold = min(slack[1] for slack in by_corner.values())
    return setup / 1000.0, hold / 1000.0


def metric(path, key):
    try:
        value = json.loads(Path(path).read_text())[key]
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    except KeyError:
        raise BenchError(f"{path} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{path}: {key} is {value!r}, not a number")
    return value


def timing(folder, libraries, corner):
    environment = dict(os.environ,
                       FLOW_LIBS=" ".join(libraries[corner]),
                       FLOW_NETLIST=str(RESULTS / "6_final.v"),
                       FLOW_SPEF=str(RESULTS / "6_final.spef"),
                       FLOW_SDC=str(HERE / "flow_signoff.sdc"))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "flow_sta.tcl")],
               folder / f"sta_{corner}.log", env=environment)
    return parse_timing(text)


def reset_test(folder):
    """The logic bench's reset test on the routed netlist, with the platform's cell models."""
    models = sorted((Path(os.environ["FLOW_HOME"]) / "platforms/asap7/verilog/stdcell").glob("asap7sc7p5t_*.v"))
    if not models:
        raise BenchError("no asap7 cell models under $FLOW_HOME/platforms/asap7/verilog/stdcell")
    models.append(models[0].parent / "empty.v")
    try:
        return logic_run.run_reset(folder, RESULTS / "6_final.v", models)
    except logic_run.BenchError as error:
        raise BenchError(str(error)) from None


def flow_cpu_seconds(logs):
    """CPU seconds of every step of the stock flow, from its step logs."""
    total = 0.0
    steps = 0
    for log in sorted(Path(logs).glob("*.log")):
        for user, system in re.findall(r"CPU time: user ([\d.]+) sys ([\d.]+)", log.read_text(errors="replace")):
            total += float(user) + float(system)
            steps += 1
    if steps == 0:
        raise BenchError(f"no step of the flow in {logs} printed its CPU time")
    return total


def main():
    os.chdir(ROOT)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    threads = os.environ.get("FLOW_THREADS", "2")
    try:
        if "FLOW_HOME" not in os.environ:
            raise BenchError("FLOW_HOME is not set")
        run(["bash", "flow/run.sh", str(WORK), threads], folder / "flow.log")
        for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
            if not (RESULTS / name).is_file():
                raise BenchError(f"the flow left no {RESULTS / name}")
        libraries = parse_libraries(run(["make", "-s", "-C", os.environ["FLOW_HOME"],
                                         f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
                                         "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                                        folder / "libraries.log"))
        by_corner = {corner: timing(folder, libraries, corner) for corner in CORNERS}
        setup, hold = worst(by_corner)
        violations = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
        report = LOGS / "6_report.json"
        cells = metric(report, "finish__design__instance__count")
        area = metric(report, "finish__design__instance__area")
        die = metric(report, "finish__design__die__area")
        power = metric(report, "finish__power__total")
        unknown, wrong, reset_log = reset_test(folder)
        layout_cpu = flow_cpu_seconds(LOGS)
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup / 1000.0:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold / 1000.0:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations:g}")
    print(f"cells = {cells:g}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"die_area_um2 = {die:.1f}")
    print(f"power_mw = {power * 1000.0:.3f}")
    for line in reset_log.splitlines():
        if line.startswith("reset "):
            print(f"routed {line}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"reset_wrong_outputs = {wrong}")
    # the layout may have been built before this bench, by make flow or the other run's flow bench
    print(f"layout_cpu_s = {layout_cpu:.1f}")
    print(f"cpu_s = {logic_run.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
