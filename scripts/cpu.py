"""CPU seconds that each bench printed in one or more sign-off runs, by bench and in total.

The planted faults' reruns of a bench count in the row faults of their run.
"""

import re
import sys
from pathlib import Path

LOGS = ("command.log", "run.log", "post.log")
FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.M)
# lines of the architecture's budget: one run of the analog core, the controller's run, all of CI
RUN_LINES_MIN = {"pll-w": 95.0, "pll_ctrl": 10.0}
CI_LINE_MIN = 200.0


class CpuError(RuntimeError):
    pass


def run_seconds(folder):
    """CPU seconds of one bench run: the last cpu_s that its logs print."""
    found = []
    for name in LOGS:
        path = folder / name
        if path.is_file():
            found += FIGURE.findall(path.read_text(errors="replace"))
    if not found:
        raise CpuError(f"{folder}: no cpu_s in {', '.join(LOGS)}")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise CpuError(f"{folder}: cpu_s is {found[-1]!r}") from None
    if not seconds >= 0 or seconds == float("inf"):
        raise CpuError(f"{folder}: cpu_s is {seconds}")
    return seconds


def bench_runs(spec):
    """Each bench run folder, spec/BENCH/CORNER, under a spec folder."""
    return [corner for bench in sorted(path for path in spec.iterdir() if path.is_dir())
            for corner in sorted(path for path in bench.iterdir() if path.is_dir())]


def fault_seconds(run):
    """{FAULT/BENCH/CORNER: seconds} of the planted faults' reruns in a run folder, empty without faults."""
    faults = Path(run) / "faults"
    if not faults.is_dir():
        return {}
    found = {}
    for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
        spec = fault / "run" / "spec"
        runs = bench_runs(spec) if spec.is_dir() else []
        if not runs:
            raise CpuError(f"{fault}: the fault ran no bench")
        for corner in runs:
            found[f"{fault.name}/{corner.parent.name}/{corner.name}"] = run_seconds(corner)
    return found


def run_table(run):
    """{bench: {corner: seconds}} of the run folder build/signoff/NAME, with the faults' reruns as faults."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise CpuError(f"{run}: no spec folder")
    table = {}
    for corner in bench_runs(spec):
        table.setdefault(corner.parent.name, {})[corner.name] = run_seconds(corner)
    if not table:
        raise CpuError(f"{run}: no bench ran")
    faults = fault_seconds(run)
    if faults:
        table["faults"] = faults
    return table


def run_line(name):
    """Budget line of a run folder's name, or None."""
    for prefix, line in RUN_LINES_MIN.items():
        if name.startswith(prefix):
            return line
    return None


def report(runs):
    tables = {Path(run).name: run_table(run) for run in runs}
    benches = sorted({bench for table in tables.values() for bench in table})
    names = list(tables)
    lines = ["| Bench | " + " | ".join(f"{name} runs | {name} CPU-min" for name in names) + " |",
             "|---|" + "---|---|" * len(names)]
    for bench in benches:
        cells = []
        for name in names:
            corners = tables[name].get(bench, {})
            cells += [str(len(corners)), f"{sum(corners.values()) / 60:.1f}" if corners else "not run"]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    totals = {name: sum(sum(corners.values()) for corners in table.values()) / 60 for name, table in tables.items()}
    lines.append("| total | " + " | ".join(f" | {totals[name]:.1f}" for name in names) + " |")
    for name, total in totals.items():
        line = run_line(name)
        if line is None:
            lines.append(f"{name}: {total:.1f} CPU-minutes, no line in the budget")
        else:
            state = "within" if total <= line else "over"
            lines.append(f"{name}: {total:.1f} CPU-minutes, {state} its line of {line:g}")
    if len(totals) > 1:
        whole = sum(totals.values())
        state = "within" if whole <= CI_LINE_MIN else "over"
        lines.append(f"all runs: {whole:.1f} CPU-minutes, {state} the line of {CI_LINE_MIN:g} for all of CI")
    return "\n".join(lines), totals


def main(arguments):
    if not arguments:
        print("usage: cpu.py build/signoff/NAME ...", file=sys.stderr)
        return 2
    try:
        text, _ = report(arguments)
    except CpuError as failure:
        print(f"cpu: {failure}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
