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


def main(report_path):
    report_path = Path(report_path)
    report = json.loads(report_path.read_text())
    spec = report["checks"].get("spec")
    if spec is None:
        sys.exit(f"{report_path}: no spec check")
    status = {item["name"]: ("pending" if item.get("pending") else item["status"]) for item in spec["items"]}
    values = {}
    with open(report_path.parent / "spec" / "values.csv", newline="") as stream:
        for line in csv.DictReader(stream):
            values.setdefault(line["row"], []).append((float(line["value"]), line["where"], line["netlist"]))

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
            state = status.get(name, "not run")
        print(f"| {name} | {limit} | {worst} | {where} | {source} | {state} |")
    print(f"\nFrom {report_path.parent.name}, verdict {report['verdict']}.")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results.py build/signoff/NAME/report.json")
    main(sys.argv[1])
