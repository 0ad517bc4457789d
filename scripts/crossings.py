"""Tables of a crossings run for doc/crossings.rst, from its report.json, spec/values.csv and bench logs."""

import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "crossings.toml"
# the run's pointers to its own log files, which mean nothing in a document
LOG_POINTER = re.compile(r" \(see /[^)]*\)|; see build/\S+")


class TableError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {text!r} is not finite")
    return value


def load_config(path=CONFIG):
    data = tomllib.loads(Path(path).read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    benches = [bench["name"] for bench in data.get("bench", [])]
    if not corners or not benches or not data.get("spec"):
        raise TableError(f"{path}: corners, benches and rows are all needed")
    return corners, benches, data["spec"]


def load_values(path):
    """{row: {where: value}} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: no row, where and value columns")
        for line_number, line in enumerate(reader, start=2):
            values.setdefault(line["row"], {})[line["where"]] = number(line["value"], f"{path}:{line_number}")
    return values


def load_verdicts(path):
    """{row: (status, text)} of the report's spec check, pending rows marked as such."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: no spec check in the report") from None
    verdicts = {}
    for item in items:
        status = "pending" if item.get("pending") else item["status"]
        verdicts[item["name"]] = (status, LOG_POINTER.sub("", item.get("text", "")))
    return report.get("verdict", "?"), verdicts


def printed(folder, name):
    """A figure that a bench printed in one run folder, or None where it printed none."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = []
    for log_name in ("command.log", "post.log"):
        log = Path(folder) / log_name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = pattern.match(line)
                if match:
                    found.append(number(match.group(1), f"{log}: {name}"))
    if len(found) > 1:
        raise TableError(f"{folder}: {name} printed {len(found)} times")
    return found[0] if found else None


def cpu_table(spec_folder, benches, corners):
    return {bench: {corner: printed(Path(spec_folder) / bench / corner, "cpu_s") for corner in corners}
            for bench in benches}


def fill_from_logs(values, rows, corners, spec_folder):
    """Figures of rows that the run left out of values.csv, because another crossing gave no
    value, are read from the bench's own log and marked."""
    marked = set()
    for row in rows:
        seen = values.setdefault(row["name"], {})
        bench, name = row["figure"].split(".", 1)
        for corner in corners:
            if corner not in seen:
                value = printed(Path(spec_folder) / bench / corner, name)
                if value is not None:
                    seen[corner] = value
                    marked.add((row["name"], corner))
    return marked


def limit_text(row):
    unit = row.get("unit", "")
    words = [f"{word} {row[key]:g} {unit}".strip() for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    return " and ".join(words)


def cell(value, marked=False):
    if value is None:
        return "no value"
    return f"{value:.4g} (log)" if marked else f"{value:.4g}"


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    out.append("")
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {entry}" for entry in line[1:]]
    return "\n".join(out)


def row_table(rows, corners, values, verdicts, marked=frozenset()):
    lines = []
    for row in rows:
        seen = values.get(row["name"], {})
        status = "stretch" if row.get("stretch") else verdicts.get(row["name"], ("not run", ""))[0]
        lines.append([row["name"], limit_text(row),
                      *(cell(seen.get(corner), (row["name"], corner) in marked) for corner in corners), status])
    return list_table(["Row", "Limit", *corners, "Verdict"], lines)


def cpu_rst(cpu, corners):
    lines = []
    totals = dict.fromkeys(corners, 0.0)
    for bench, seconds in cpu.items():
        lines.append([bench, *(cell(seconds[corner]) for corner in corners)])
        for corner in corners:
            totals[corner] += seconds[corner] or 0.0
    lines.append(["total", *(f"{totals[corner]:.0f}" for corner in corners)])
    return list_table(["Bench", *corners], lines), sum(totals.values())


def render(run_folder, config=CONFIG):
    run_folder = Path(run_folder)
    corners, benches, rows = load_config(config)
    values = load_values(run_folder / "spec" / "values.csv")
    verdict, verdicts = load_verdicts(run_folder / "report.json")
    marked = fill_from_logs(values, rows, corners, run_folder / "spec")
    cpu, total = cpu_rst(cpu_table(run_folder / "spec", benches, corners), corners)
    notes = [f"* {name}: {verdicts[name][1]}" for name in (row["name"] for row in rows)
             if name in verdicts and verdicts[name][0] != "pass"]
    lead = f"Run {run_folder.name}, verdict {verdict}."
    if marked:
        lead += (" Figures marked (log) are missing from the run's values.csv, because the row gave no value at"
                 " another crossing, and were read from the bench's own log.")
    parts = [lead, row_table(rows, corners, values, verdicts, marked),
             "Rows not passed, as the run reported them:", "\n".join(notes) or "none",
             f"CPU seconds, {total / 60:.1f} CPU-minutes in all:", cpu]
    return "\n\n".join(parts) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: crossings.py build/signoff/crossings-wN")
    try:
        print(render(sys.argv[1]), end="")
    except TableError as failure:
        sys.exit(f"crossings.py: {failure}")
