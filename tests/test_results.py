import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("results", ROOT / "scripts" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def write_run(root, name, rows, states, verdict="OPEN"):
    folder = root / name
    (folder / "spec").mkdir(parents=True)
    items = [{"name": row, "status": state} if state != "pending" else {"name": row, "status": "fail", "pending": "x"}
             for row, state in states.items()]
    (folder / "report.json").write_text(json.dumps({"verdict": verdict, "checks": {"spec": {"items": items}}}))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},u,schematic" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "report.json"


def table_line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("order", [0, 1])
def test_worse_of_two_runs_in_either_order(tmp_path, capsys, order):
    one = write_run(tmp_path, "pll-w1", [("bandwidth_low", "tt", 7.4), ("power", "ss", 1.0)],
                    {"bandwidth_low": "pass", "power": "pass"})
    two = write_run(tmp_path, "pll-w2", [("bandwidth_low", "tt", 7.1), ("power", "ss", 1.2)],
                    {"bandwidth_low": "pass", "power": "fail"})
    results.main([one, two] if order == 0 else [two, one])
    text = capsys.readouterr().out
    assert "| 7.1 MHz | pll-w2 tt |" in table_line(text, "bandwidth_low")
    line = table_line(text, "power")
    assert "| 1.2 mW | pll-w2 ss |" in line and line.endswith("| fail |")
    assert "Worst of" in text


def test_worst_state():
    assert results.worst_state(["pass", "pending"]) == "pending"
    assert results.worst_state(["pending", "fail"]) == "fail"
    assert results.worst_state(["pass", "pass"]) == "pass"
    assert results.worst_state(["pass", None]) == "not run"


def test_report_without_spec_check_fails(tmp_path):
    folder = tmp_path / "pll-w1"
    folder.mkdir()
    (folder / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(SystemExit):
        results.main([folder / "report.json"])


def test_side_by_side_gives_each_run_its_own_worst(tmp_path):
    one = write_run(tmp_path, "pll-w1", [("bandwidth_low", "tt temp=25", 7.4), ("bandwidth_low", "ss", 7.2)],
                    {"bandwidth_low": "pass"})
    two = write_run(tmp_path, "pll-w2", [("bandwidth_low", "ff", 6.9)], {"bandwidth_low": "fail"})
    text = results.side_by_side([one, two])
    block = text.split("   * - bandwidth_low\n", 1)[1].split("   * - ", 1)[0]
    assert "     - 7.2 MHz (ss, 105 °C)\n     - 6.9 MHz (ff, 0 °C)\n" in block
    assert "pass (pll-w1), fail (pll-w2)" in block


def test_source_names_the_flow_bench_view():
    assert results.source_of({"figure": "flow.hold_slack_ns"}, "schematic") == "routed layout, OpenROAD extraction, bench flow"
    assert results.source_of({"figure": "flow.reset_unknown_outputs"}, "schematic") == "routed netlist in Icarus, bench flow"
    assert results.source_of({"figure": "logic.failures"}, "schematic") == "RTL in Icarus, bench logic"
    assert results.source_of({"figure": "pump.mismatch_max_pct"}, "schematic") == "schematic, bench pump"


def test_source_names_both_agreement_rows_of_the_loop_bench():
    for figure in ("loop.model_error_pct", "loop.model_error_low_pct"):
        assert results.source_of({"figure": figure}, "schematic") == "model against schematic, bench loop"
    assert results.source_of({"figure": "loop.k_lock_low_per_v"}, "schematic") == "schematic, bench loop"


TWO_SIDED = {"name": "preset_cal_low_step", "figure": "preset.vcal_low_step_mv", "min": -60, "max": -40,
             "unit": "mV"}


@pytest.mark.parametrize("values, worst", [([-45.0, -55.0, -41.0], -41.0), ([-41.0, -55.0, -45.0], -41.0),
                                           ([-45.0, -58.0, -50.0], -58.0), ([-58.0, -50.0, -45.0], -58.0),
                                           ([-39.0, -61.5], -61.5), ([-61.5, -39.0], -61.5)])
def test_two_sided_row_takes_the_value_nearest_or_furthest_past_either_limit(values, worst):
    seen = [(value, f"pll-w1 corner{index}", "schematic") for index, value in enumerate(values)]
    found, _ = results.judged(TWO_SIDED, seen, ["pass"])
    assert found[0] == worst


@pytest.mark.parametrize("row, values, worst", [({"max": 5}, [1.0, 4.0, 2.0], 4.0), ({"max": 5}, [4.0, 1.0], 4.0),
                                               ({"min": 40}, [45.0, 39.7, 43.0], 39.7),
                                               ({"min": 40}, [39.7, 45.0], 39.7)])
def test_one_sided_rows_in_either_order(row, values, worst):
    seen = [(value, "pll-w1 tt", "schematic") for value in values]
    found, _ = results.judged(dict(row, name="x", figure="b.x"), seen, ["pass"])
    assert found[0] == worst


def test_controller_rows_come_from_the_controller_run_alone(tmp_path, capsys):
    analog = write_run(tmp_path, "pll-w1", [("bandwidth_low", "tt", 7.4)], {"bandwidth_low": "pass"})
    control = write_run(tmp_path, "pll_ctrl", [("relock_locked", "tt", 512.0)], {"relock_locked": "pass"})
    results.main([analog, control])
    text = capsys.readouterr().out
    assert table_line(text, "relock_locked").endswith("| pll_ctrl tt | RTL in Icarus, bench logic | pass |")
    assert table_line(text, "bandwidth_low").endswith("| pass |")
    rst = results.side_by_side([analog, control])
    block = rst.split("   * - relock_locked\n", 1)[1].split("   * - ", 1)[0]
    assert "     - \n     - 512 ns (tt, 25 °C)\n" in block
