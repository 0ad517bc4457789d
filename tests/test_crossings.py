import json
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

CONFIG = """
kind = "models"
[[corner]]
name = "cold"
[[corner]]
name = "hot"
[[bench]]
name = "ring"
[[bench]]
name = "pump"
[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 5.0
unit = "GHz"
[[spec]]
name = "pump_settle"
figure = "pump.settle_max_ns"
max = 5
unit = "ns"
[[spec]]
name = "noise"
figure = "pump.noise"
max = 3
stretch = true
"""


def write_run(folder, values=None, report=None, logs=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    if values is not None:
        (spec / "values.csv").write_text(values)
    if report is not None:
        # signoff points at a log by its absolute path in the run folder
        (folder / "report.json").write_text(report.replace("RUN", str(folder)))
    for (bench, corner, name), text in (logs or {}).items():
        (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        (spec / bench / corner / name).write_text(text)
    config = folder / "crossings.toml"
    config.write_text(CONFIG)
    return config


VALUES = """row,where,value,unit,netlist
range_high,cold,7.5,GHz,schematic
range_high,hot,4.25,GHz,schematic
pump_settle,hot,0.125,ns,schematic
"""

REPORT = json.dumps({"verdict": "SIGNOFF FAIL", "checks": {"spec": {"items": [
    {"name": "range_high", "status": "fail", "text": "4.25 GHz (at least 5) at hot; 2 values from 4.25 to 7.5, 1 outside"},
    {"name": "pump_settle", "status": "error", "text": "1 of 2 runs gave no value: at cold, ngspice exit 0: ['Error'] "
     "(see RUN/spec/pump/cold/deck.log); see build/signoff/run/spec/pump/cold/post.log"}]}}})

LOGS = {("ring", "cold", "command.log"): "f_high_ghz = 7.5\ncpu_s = 120\n",
        ("ring", "hot", "command.log"): "f_high_ghz = 4.25\ncpu_s = 30.5\n",
        ("pump", "hot", "post.log"): "settle_max_ns = 0.125\ncpu_s = 60\n",
        ("pump", "cold", "post.log"): "garbage before the end\n"}


def test_values_land_under_their_own_crossing(tmp_path):
    config = write_run(tmp_path, VALUES, REPORT, LOGS)
    text = crossings.render(tmp_path, config)
    lines = text.splitlines()
    start = lines.index("   * - range_high")
    assert lines[start:start + 6] == ["   * - range_high", "     - at least 5 GHz", "     - 7.5", "     - 4.25",
                                      "     - fail", "   * - pump_settle"]
    start = lines.index("   * - pump_settle")
    assert lines[start + 2:start + 5] == ["     - no value", "     - 0.125", "     - error"]
    assert "     - stretch" in lines
    assert "* range_high: 4.25 GHz (at least 5) at hot; 2 values from 4.25 to 7.5, 1 outside" in lines
    assert "* pump_settle: 1 of 2 runs gave no value: at cold, ngspice exit 0: ['Error']" in lines
    assert "Run " + tmp_path.name + ", verdict SIGNOFF FAIL." in lines


def test_figures_missing_from_the_values_come_from_the_logs(tmp_path):
    values = "row,where,value,unit,netlist\nrange_high,cold,7.5,GHz,schematic\n"
    config = write_run(tmp_path, values, REPORT, LOGS)
    lines = crossings.render(tmp_path, config).splitlines()
    start = lines.index("   * - range_high")
    assert lines[start + 2:start + 4] == ["     - 7.5", "     - 4.25 (log)"]
    start = lines.index("   * - pump_settle")
    assert lines[start + 2:start + 4] == ["     - no value", "     - 0.125 (log)"]
    assert "read from the bench's own log" in lines[0]


def test_figure_printed_twice_fails(tmp_path):
    write_run(tmp_path, logs={("ring", "cold", "command.log"): "f_high_ghz = 7.5\nf_high_ghz = 7.6\n"})
    with pytest.raises(crossings.TableError, match="printed 2 times"):
        crossings.printed(tmp_path / "spec" / "ring" / "cold", "f_high_ghz")


def test_cpu_seconds_by_bench_and_crossing(tmp_path):
    write_run(tmp_path, logs=LOGS)
    table = crossings.cpu_table(tmp_path / "spec", ["ring", "pump"], ["cold", "hot"])
    assert table == {"ring": {"cold": 120.0, "hot": 30.5}, "pump": {"cold": None, "hot": 60.0}}
    text, total = crossings.cpu_rst(table, ["cold", "hot"])
    assert total == pytest.approx(210.5)
    assert text.splitlines()[-3:] == ["   * - total", "     - 120", "     - 90"]


def test_pending_rows_are_shown_as_pending(tmp_path):
    report = json.dumps({"verdict": "SIGNOFF OPEN", "checks": {"spec": {"items": [
        {"name": "range_high", "status": "fail", "text": "low", "pending": "known, three attempts"}]}}})
    write_run(tmp_path, values=VALUES, report=report)
    _, verdicts = crossings.load_verdicts(tmp_path / "report.json")
    assert verdicts["range_high"][0] == "pending"


def test_missing_report_fails(tmp_path):
    config = write_run(tmp_path, values=VALUES)
    with pytest.raises(crossings.TableError, match="report.json"):
        crossings.render(tmp_path, config)


def test_report_without_spec_check_fails(tmp_path):
    config = write_run(tmp_path, values=VALUES, report=json.dumps({"verdict": "SIGNOFF ERROR", "checks": {}}))
    with pytest.raises(crossings.TableError, match="no spec check"):
        crossings.render(tmp_path, config)


def test_garbled_value_fails(tmp_path):
    config = write_run(tmp_path, values=VALUES.replace("4.25", "4.2.5"), report=REPORT)
    with pytest.raises(crossings.TableError, match="not a number"):
        crossings.render(tmp_path, config)


def test_garbled_cpu_figure_fails(tmp_path):
    write_run(tmp_path, logs={("ring", "cold", "command.log"): "cpu_s = nan\n"})
    with pytest.raises(crossings.TableError, match="not finite"):
        crossings.cpu_table(tmp_path / "spec", ["ring"], ["cold"])


def test_configuration_keeps_the_locked_limits():
    root = Path(__file__).resolve().parent.parent
    own = tomllib.loads((root / "benches" / "crossings.toml").read_text())
    locked = tomllib.loads((root / "signoff" / "pll.limits.toml").read_text())
    project = tomllib.loads((root / "signoff" / "pll.toml").read_text())
    assert "include" not in own
    assert not {corner["name"] for corner in own["corner"]} & {corner["name"] for corner in locked["corner"]}
    benches = {bench["name"] for bench in own["bench"]}
    rows = {row["name"]: row for row in own["spec"]}
    for row in locked["spec"] + project["spec"]:
        if row["figure"].split(".")[0] not in benches or row.get("samples"):
            continue
        assert row["name"] in rows
        for key in ("figure", "min", "max"):
            assert rows[row["name"]].get(key) == row.get(key), (row["name"], key)
