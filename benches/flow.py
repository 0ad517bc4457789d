"""Flow bench: pll_ctrl routed by flow/run.sh, timed at the slow and fast corners, and reset in Icarus."""

import json
import math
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

BASE = Path("asap7/pll_ctrl/base")
CORNERS = ("slow", "fast")
CROSSINGS = ("gray_count", "ps_request", "ps_ack", "ps_code")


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


def parse_crossings(text):
    """Worst slack in ps and the endpoint count over the crossing limits; every limit must hold a path."""
    found = {}
    for name, paths, slack in re.findall(r"^crossing (\S+) paths = (\S+) slack_ps = (\S+)$", text, re.MULTILINE):
        if name not in CROSSINGS or name in found:
            raise BenchError(f"the timing run printed crossing {name} unexpectedly or twice")
        try:
            found[name] = (int(paths), float(slack))
        except ValueError:
            raise BenchError(f"crossing {name}: {paths} paths, slack {slack}") from None
        if found[name][0] > 0 and not math.isfinite(found[name][1]):
            raise BenchError(f"crossing {name}: slack {slack}")
    missing = [name for name in CROSSINGS if name not in found]
    if missing:
        raise BenchError(f"the timing run printed no line for crossings {missing}")
    empty = [name for name, (paths, _) in found.items() if paths <= 0]
    if empty:
        raise BenchError(f"the crossing limits {empty} constrain no path")
    unlimited = re.findall(r"^crossing_unlimited = (\d+)$", text, re.MULTILINE)
    if len(unlimited) != 1:
        raise BenchError(f"the timing run printed {len(unlimited)} lines of crossing_unlimited, not one")
    if int(unlimited[0]) != 0:
        raise BenchError(f"{unlimited[0]} paths between the clocks are timed at the clocks' phase, outside every crossing limit")
    return min(slack for _, slack in found.values()), sum(paths for paths, _ in found.values())


def worst(by_corner):
    """The smaller slack of each kind over the corners, in ns."""
    if set(by_corner) != set(CORNERS):
        raise BenchError(f"slack for {sorted(by_corner)}, not slow and fast")
    setup = min(slack[0] for slack in by_corner.values())
    hold = min(slack[1] for slack in by_corner.values())
    return setup / 1000.0, hold / 1000.0


def worst_crossing(by_corner):
    """The smaller crossing slack over the corners in ns, and the smaller endpoint count."""
    if set(by_corner) != set(CORNERS):
        raise BenchError(f"crossing slack for {sorted(by_corner)}, not slow and fast")
    return (min(slack for slack, _ in by_corner.values()) / 1000.0,
            min(paths for _, paths in by_corner.values()))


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


def timing(folder, results, libraries, corner):
    """Setup, hold and crossing slack in ps and the crossing endpoint count at one corner."""
    environment = dict(os.environ,
                       FLOW_LIBS=" ".join(libraries[corner]),
                       FLOW_NETLIST=str(results / "6_final.v"),
                       FLOW_SPEF=str(results / "6_final.spef"),
                       FLOW_SDC=str(HERE / "flow_signoff.sdc"))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "flow_sta.tcl")],
               folder / f"sta_{corner}.log", env=environment)
    return parse_timing(text) + parse_crossings(text)


def reset_test(folder, results):
    """The logic bench's reset test on the routed netlist, with the platform's cell models."""
    models = sorted((Path(os.environ["FLOW_HOME"]) / "platforms/asap7/verilog/stdcell").glob("asap7sc7p5t_*.v"))
    if not models:
        raise BenchError("no asap7 cell models under $FLOW_HOME/platforms/asap7/verilog/stdcell")
    models.append(models[0].parent / "empty.v")
    try:
        return logic_run.run_reset(folder, results / "6_final.v", models)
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
    # the bench builds its own layout every run, inside its own folder
    work = folder / "layout"
    results = work / "results" / BASE
    logs = work / "logs" / BASE
    threads = os.environ.get("FLOW_THREADS", "1")
    try:
        if "FLOW_HOME" not in os.environ:
            raise BenchError("FLOW_HOME is not set")
        run(["bash", "flow/run.sh", str(work), threads], folder / "flow.log")
        for name in ("6_final.v", "6_final.spef", "6_final.odb", "6_final.gds"):
            if not (results / name).is_file():
                raise BenchError(f"the flow left no {results / name}")
        libraries = parse_libraries(run(["make", "-s", "-C", os.environ["FLOW_HOME"],
                                         f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
                                         "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                                        folder / "libraries.log"))
        by_corner = {corner: timing(folder, results, libraries, corner) for corner in CORNERS}
        setup, hold = worst({corner: figures[:2] for corner, figures in by_corner.items()})
        crossing_slack, crossing_paths = worst_crossing({corner: figures[2:] for corner, figures in by_corner.items()})
        violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        report = logs / "6_report.json"
        cells = metric(report, "finish__design__instance__count")
        area = metric(report, "finish__design__instance__area")
        die = metric(report, "finish__design__die__area")
        power = metric(report, "finish__power__total")
        unknown, wrong, reset_log = reset_test(folder, results)
        layout_cpu = flow_cpu_seconds(logs)
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold, corner_crossing, _) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup / 1000.0:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold / 1000.0:.4f}")
        print(f"crossing_slack_{corner}_ns = {corner_crossing / 1000.0:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"crossing_slack_ns = {crossing_slack:.4f}")
    print(f"crossing_paths = {crossing_paths}")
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
    print(f"layout_cpu_s = {layout_cpu:.1f}")
    # the build ran under this bench, so its CPU is counted here too
    print(f"cpu_s = {logic_run.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
