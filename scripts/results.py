"""Results table of a sign-off run, from its report.json and spec/values.csv."""

import csv
import fnmatch
import re
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows_of(config):
    data = tomllib.loads(config.read_text())
    rows = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        rows += rows_of(ROOT / include)
    return rows + data.get("spec", [])


CONFIGS = (ROOT / "signoff" / "pll.toml", ROOT / "signoff" / "pll_ctrl.toml")


def run_pattern(config):
    """The run folders' names of a configuration: its name with each $variable as a wildcard."""
    name = tomllib.loads(config.read_text()).get("name", config.stem)
    return re.sub(r"\$\w+", "*", name)


def configured_rows(names):
    """(row, run names that judge it) for every row of every configuration, in file order."""
    listed = []
    for config in CONFIGS:
        pattern = run_pattern(config)
        runs = [name for name in names if fnmatch.fnmatchcase(name, pattern)]
        listed += [(row, runs) for row in rows_of(config)]
    return listed


STATES = ("fail", "pending", "pass")


def run_values(report_path):
    """Row states and (value, where, netlist) entries of one run."""
    report_path = Path(report_path)
    report = json.loads(report_path.read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit(f"{report_path}: no spec check")
    status = {item["name"]: ("pending" if item.get("pending") else item["status"]) for item in spec["items"]}
    values = {}
    run = report_path.parent.name
    with open(report_path.parent / "spec" / "values.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            values.setdefault(line["row"], []).append((float(line["value"]), f"{run} {line['where']}",
                                                       line["netlist"]))
    return report, status, values


def worst_state(states):
    """fail before pending before pass; a row missing from any run is not run."""
    if not states or None in states:
        return "not run"
    for state in STATES:
        if state in states:
            return state
    return states[0]


def source_of(row, netlist):
    bench, figure = row["figure"].split(".", 1)
    if bench == "logic":
        return "RTL in Icarus, bench logic"
    if bench == "flow" and figure.startswith("reset_"):
        return "routed netlist in Icarus, bench flow"
    if bench == "flow":
        return "routed layout, OpenROAD extraction, bench flow"
    if bench == "model":
        return f"model on {netlist} block benches"
    if figure in ("model_error_pct", "model_error_low_pct"):
        return f"model against {netlist}, bench {bench}"
    return f"{netlist}, bench {bench}"


def margin(row, value):
    """Distance of value inside the row's nearer limit; negative outside it."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def judged(row, seen, states):
    """Worst (value, where, netlist) of seen, the one nearest or furthest past a limit, or None, and the
    row's state."""
    worst = None
    if seen:
        worst = min(seen, key=lambda entry: margin(row, entry[0]))
    if row.get("stretch"):
        if worst is None:
            return worst, "stretch, not measured"
        value = worst[0]
        met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
        return worst, "stretch, " + ("met" if met else "missed")
    return worst, worst_state(states)


def limit_text(row):
    unit = row.get("unit", "")
    return " and ".join(f"{word} {row[key]:g} {unit}".strip()
                        for key, word in (("min", "at least"), ("max", "at most")) if key in row)


def value_text(row, worst):
    return "not measured" if worst is None else f"{worst[0]:.4g} {row.get('unit', '')}".strip()


def main(report_paths):
    runs = {Path(path).parent.name: run_values(path) for path in report_paths}

    print(f"| Row | Limit | Worst | Where | Source | Status |")
    print("|---|---|---|---|---|---|")
    for row, names in configured_rows(list(runs)):
        if not names:
            continue
        name = row["name"]
        seen = [entry for run in names for entry in runs[run][2].get(name, [])]
        worst, state = judged(row, seen, [runs[run][1].get(name) for run in names])
        where, source = ("", "") if worst is None else (worst[1], source_of(row, worst[2]))
        print(f"| {name} | {limit_text(row)} | {value_text(row, worst)} | {where} | {source} | {state} |")
    names = ", ".join(f"{name} (verdict {report['verdict']})" for name, (report, _, _) in runs.items())
    print(f"\nWorst of {names}, each row over the runs of its own configuration." if len(runs) > 1
          else f"\nFrom {names}.")


def corner_temps():
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    return {corner["name"]: corner["temp"] for corner in limits.get("corner", [])}


def place(where, temps):
    """'ss temp=0' as 'ss, 0 C', and a bare corner with its own temperature."""
    corner, _, rest = where.partition(" ")
    if rest.startswith("temp="):
        return f"{corner}, {rest[5:]} °C"
    return f"{corner}, {temps[corner]:g} °C" + (f", {rest}" if rest else "") if corner in temps else where


def side_by_side(report_paths):
    """reStructuredText table with each run's worst figure and where it fell, row by row."""
    runs = [run_values(path) for path in report_paths]
    names = [Path(path).parent.name for path in report_paths]
    temps = corner_temps()
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {name}" for name in names] + ["     - Source", "     - Status"]
    for row, judging in configured_rows(names):
        if not judging:
            continue
        name = row["name"]
        cells, sources, states = [], [], []
        for run, (_, status, seen) in zip(names, runs):
            if run not in judging:
                cells.append("")
                continue
            worst, state = judged(row, seen.get(name, []), [status.get(name)])
            where = "" if worst is None else " (" + place(worst[1].split(" ", 1)[1], temps) + ")"
            cells.append(value_text(row, worst) + where)
            if worst is not None:
                sources.append(source_of(row, worst[2]))
            states.append(state)
        state = states[0] if len(set(states)) == 1 else ", ".join(f"{state} ({run})" for state, run in zip(states, judging))
        lines += [f"   * - {name}", f"     - {limit_text(row)}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {sources[0] if sources else ''}", f"     - {state}"]
    return "\n".join(lines)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    rst = arguments[:1] == ["--rst"]
    arguments = arguments[1:] if rst else arguments
    if not arguments:
        sys.exit("usage: results.py [--rst] build/signoff/NAME/report.json ...")
    if rst:
        print(side_by_side(arguments))
    else:
        main(arguments)
