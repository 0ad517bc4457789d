"""Controller bench: the cocotb cases and the Icarus reset test, built and run in $SIGNOFF_DIR."""

import json
import os
import re
import resource
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import logic_measure  # noqa: E402
RTL = ROOT / "rtl" / "pll_ctrl.sv"
CASES = ("startup_every_level", "uncovered_level", "switch_16_20", "illegal_writes", "fast_clock_request",
         "exact_reference_edges", "highest_rate", "table_shifted_down_1pct", "table_shifted_up_2pct",
         "level0_fast_hot", "seeded_tables", "pump_code_worst_error", "loss_of_lock", "reset_mid_switch", "stuck_band_decode",
         "railed_off_0_2pct", "railed_off_1_5pct", "relock_16_20", "relock_20_16", "register_port",
         "window_never_opens", "offset_outside_window", "window_stuck_high", "railed_off_0_04pct",
         "railed_off_0_01pct")


class BenchError(RuntimeError):
    """A simulation that could not run or left no usable result."""


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def netlist(folder):
    """pll_ctrl after Yosys's generic synthesis, for the same cases and reset test."""
    target = folder / "pll_ctrl_netlist.v"
    script = f"read_slang {RTL}; synth -top pll_ctrl; write_verilog -noattr {target}"
    synthesis = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    (folder / "yosys.log").write_text(synthesis.stdout + synthesis.stderr)
    if synthesis.returncode != 0 or not target.is_file():
        raise BenchError(f"yosys failed:\n{synthesis.stderr}")
    target.write_text("`timescale 1ns / 1fs\n" + target.read_text())
    return target


def run_cases(folder, cases, source=RTL):
    from cocotb_tools.runner import get_runner

    ledger = folder / "ledger.jsonl"
    ledger.unlink(missing_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # the runner hands sys.path to the simulator's Python as PYTHONPATH
    for path in (str(ROOT), str(HERE)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=[source], hdl_toplevel="pll_ctrl", build_args=["-g2012"], build_dir=folder / "cocotb",
                 always=True, log_file=folder / "build.log")
    environment = {
        "LOGIC_LEDGER": str(ledger),
        "PYTHONDONTWRITEBYTECODE": "1",
        "COCOTB_RANDOM_SEED": "1",
    }
    runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", build_dir=folder / "cocotb",
                test_dir=folder, results_xml=str(results), extra_env=environment, testcase=list(cases),
                log_file=folder / "cases.log")
    if not results.is_file():
        raise BenchError("the cocotb run left no results.xml")
    outcome = {}
    for testcase in ElementTree.parse(results).getroot().iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        skipped = testcase.find("skipped") is not None
        outcome[testcase.get("name")] = "skipped" if skipped else ("failed" if failed else "passed")
    checks = []
    if ledger.is_file():
        for line in ledger.read_text().splitlines():
            checks.append(json.loads(line))
    notes = []
    log = folder / "cases.log"
    if log.is_file():
        notes = [line.split(" test ", 1)[1].strip() for line in log.read_text().splitlines() if " INFO     test " in line]
    return outcome, checks, notes


def run_reset(folder, source=RTL, libraries=()):
    binary = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(HERE / "reset_tb.sv"), str(source),
                            *map(str, libraries)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    simulation = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise BenchError(f"vvp failed on the reset test:\n{simulation.stderr}")
    unknown, wrong = parse_reset(simulation.stdout)
    return unknown, wrong, simulation.stdout


def parse_reset(text):
    """Unknown output bits and wrong reset values from the reset test's log."""
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", text, re.MULTILINE)
    wrong = re.findall(r"^reset test: (\d+) outputs wrong at reset$", text, re.MULTILINE)
    finished = re.findall(r"^reset test finished after (\d+) resets$", text, re.MULTILINE)
    if len(found) != 1 or len(wrong) != 1 or len(finished) != 1:
        raise BenchError("the reset test ended without exactly one of each result line")
    if int(finished[0]) < 2:
        raise BenchError(f"the reset test asserted reset {finished[0]} times")
    return int(found[0]), int(wrong[0])


def tally(cases, outcome, checks):
    """Failed checks, missed cases and a line for each case; a case that did not run is an error."""
    failures = 0
    misses = []
    lines = []
    for case in cases:
        own = [check for check in checks if check["case"] == case]
        failed = [check for check in own if not check["ok"]]
        state = outcome.get(case)
        if state not in ("passed", "failed"):
            raise BenchError(f"case {case} did not run")
        if failed:
            failures += len(failed)
        elif state == "failed" or not own:
            # a crash, or a case that made no check at all, is one failure
            failures += 1
        if failed or state == "failed" or not own:
            misses.append(case)
        lines.append(f"case {case}: {len(own)} checks, {len(failed)} failed, {state}")
        lines.extend(f"  miss: {check['check']}: {check['detail']}" for check in failed)
    return failures, misses, lines


def main(argv):
    options = [word for word in argv[1:] if word.startswith("--")]
    if set(options) - {"--netlist"}:
        print(f"logic bench: unknown options {options}; only --netlist is known", file=sys.stderr)
        return 2
    cases = tuple(word for word in argv[1:] if not word.startswith("--")) or CASES
    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        source = netlist(folder) if "--netlist" in options else RTL
        outcome, checks, notes = run_cases(folder, cases, source)
        unknown, wrong, reset_log = run_reset(folder, source)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    try:
        failures, misses, lines = tally(cases, outcome, checks)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for note in notes:
        print(f"note: {note}")
    for line in reset_log.splitlines():
        if line.startswith("reset "):
            print(line)
    # a reset that leaves a known but wrong value is a failed check of the bench
    failures += wrong

    relock_ns = None
    if {"relock_16_20", "relock_20_16"} <= set(cases):
        try:
            relock_ns = logic_measure.locked_after_switch_ns(notes)
        except logic_measure.MeasureError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            failures += 1

    print(f"missed cases: {', '.join(misses) if misses else 'none'}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknown_outputs = {unknown}")
    if relock_ns is not None:
        print(f"locked_after_switch_ns = {relock_ns:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
