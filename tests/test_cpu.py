import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cpu", ROOT / "scripts" / "cpu.py")
cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu)


def bench_run(root, bench, corner, log, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    return folder


def test_totals_by_bench_and_run(tmp_path):
    one, two = tmp_path / "pll-w1", tmp_path / "pll-w2"
    bench_run(one, "loop", "tt", "command.log", "band 3\ncpu_s = 600\n")
    bench_run(one, "loop", "ss", "command.log", "cpu_s = 1200\n")
    bench_run(one, "pump", "tt", "post.log", "cpu_s = 60\n")
    bench_run(two, "loop", "tt", "command.log", "cpu_s = 900\n")
    text, totals = cpu.report([one, two])
    assert totals == pytest.approx({"pll-w1": 31.0, "pll-w2": 15.0})
    assert "| loop | 2 | 30.0 | 1 | 15.0 |" in text
    assert "| pump | 1 | 1.0 | 0 | not run |" in text
    assert "all runs: 46.0 CPU-minutes, within the line of 200 for all of CI" in text


def test_last_figure_of_a_run_counts(tmp_path):
    folder = bench_run(tmp_path, "ring", "tt", "command.log", "cpu_s = 10\nretry\ncpu_s = 25.5\n")
    assert cpu.run_seconds(folder) == 25.5


def test_over_the_line_is_said(tmp_path):
    bench_run(tmp_path / "pll-w1", "loop", "tt", "command.log", "cpu_s = 5760\n")
    text, _ = cpu.report([tmp_path / "pll-w1"])
    assert "pll-w1: 96.0 CPU-minutes, over its line of 95" in text


def test_each_run_has_its_own_line(tmp_path):
    bench_run(tmp_path / "pll-w2", "loop", "tt", "command.log", "cpu_s = 5640\n")
    bench_run(tmp_path / "pll_ctrl", "flow", "tt", "command.log", "cpu_s = 660\n")
    text, _ = cpu.report([tmp_path / "pll-w2", tmp_path / "pll_ctrl"])
    assert "pll-w2: 94.0 CPU-minutes, within its line of 95" in text
    assert "pll_ctrl: 11.0 CPU-minutes, over its line of 10" in text
    assert "all runs: 105.0 CPU-minutes, within the line of 200" in text


def test_all_of_ci_over_its_line(tmp_path):
    for name in ("pll-w1", "pll-w2", "pll_ctrl"):
        bench_run(tmp_path / name, "loop", "tt", "command.log", "cpu_s = 4020\n")
    text, _ = cpu.report([tmp_path / name for name in ("pll-w1", "pll-w2", "pll_ctrl")])
    assert "all runs: 201.0 CPU-minutes, over the line of 200 for all of CI" in text


@pytest.mark.parametrize("text", ["no figure here\n", "cpu_s = fast\n", "cpu_s = nan\n", "cpu_s = -3\n"])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    bench_run(tmp_path / "pll-w1", "loop", "tt", "command.log", "cpu_s = 5\n")
    bench_run(tmp_path / "pll-w1", "ring", "tt", "command.log", text)
    with pytest.raises(cpu.CpuError, match="ring"):
        cpu.report([tmp_path / "pll-w1"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(cpu.CpuError, match="no spec folder"):
        cpu.report([tmp_path / "pll-w2"])
    assert cpu.main([str(tmp_path / "pll-w2")]) == 1


def fault_run(root, fault, bench, corner, text):
    return bench_run(root / "faults" / fault / "run", bench, corner, "command.log", text)


def test_fault_reruns_count_in_their_run(tmp_path):
    one, two = tmp_path / "pll-w1", tmp_path / "pll-w2"
    bench_run(one, "model", "tt", "command.log", "cpu_s = 300\n")
    bench_run(two, "model", "tt", "command.log", "cpu_s = 300\n")
    fault_run(one, "loop_filter_c2_decimal", "model", "tt", "cpu_s = 240\n")
    fault_run(one, "loop_filter_c2_decimal", "model", "ss", "cpu_s = 360\n")
    fault_run(one, "prescaler_missing_pullup", "prescaler", "ss_temp_0", "cpu_s = 60\n")
    table = cpu.run_table(one)
    assert table["faults"] == {"loop_filter_c2_decimal/model/ss": 360.0, "loop_filter_c2_decimal/model/tt": 240.0,
                               "prescaler_missing_pullup/prescaler/ss_temp_0": 60.0}
    text, totals = cpu.report([one, two])
    assert totals == pytest.approx({"pll-w1": 16.0, "pll-w2": 5.0})
    assert "| faults | 3 | 11.0 | 0 | not run |" in text
    assert "| total |  | 16.0 |  | 5.0 |" in text
    assert "all runs: 21.0 CPU-minutes" in text


@pytest.mark.parametrize("text", ["patched\n", "cpu_s = fast\n", None])
def test_fault_without_its_cpu_fails(tmp_path, text):
    bench_run(tmp_path / "pll-w1", "model", "tt", "command.log", "cpu_s = 5\n")
    if text is None:
        (tmp_path / "pll-w1" / "faults" / "loop_filter_c2_decimal" / "run").mkdir(parents=True)
    else:
        fault_run(tmp_path / "pll-w1", "loop_filter_c2_decimal", "model", "tt", text)
    with pytest.raises(cpu.CpuError, match="loop_filter_c2_decimal"):
        cpu.report([tmp_path / "pll-w1"])
