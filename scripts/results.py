"""Results table of a sign-off run, from its report.json and spec/values.csv."""

import csv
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


def main(report_paths):
    runs = [run_values(path) for path in report_paths]
    values = {}
    for _, _, seen in runs:
        for row, entries in seen.items():
            values.setdefault(row, []).extend(entries)

    print(f"| Row | Limit | Worst | Where | Source | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows_of(ROOT / "signoff" / "pll.toml"):
        name = row["name"]
        unit = row.get("unit", "")
        limit = " and ".join(f"{word} {row[key]:g} {unit}".strip()
                             for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        seen = values.get(name, [])
        if seen:
            pick = max if "max" in row else min
            value, where, netlist = pick(seen, key=lambda entry: entry[0])
            worst = f"{value:.4g} {unit}".strip()
            bench, figure = row["figure"].split(".", 1)
            source = f"{netlist}, bench {bench}"
            if bench == "logic":
                source = "RTL in Icarus, bench logic"
            elif bench == "model":
                source = f"model on {netlist} block benches"
            elif figure == "model_error_pct":
                source = f"model against {netlist}, bench {bench}"
        else:
            worst, where, source = "not measured", "", ""
        if row.get("stretch"):
            met = seen and ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
            state = "stretch, " + ("met" if met else "missed" if seen else "not measured")
        else:
            state = worst_state([status.get(name) for _, status, _ in runs])
        print(f"| {name} | {limit} | {worst} | {where} | {source} | {state} |")
    names = ", ".join(f"{Path(path).parent.name} (verdict {report['verdict']})"
                      for path, (report, _, _) in zip(report_paths, runs))
    print(f"\nWorst of {names}." if len(runs) > 1 else f"\nFrom {names}.")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: results.py build/signoff/NAME/report.json ...")
    main(sys.argv[1:])
