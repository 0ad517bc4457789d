import sys
from pathlib import Path

import pytest

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import run  # noqa: E402

RESET_LOG = """reset during the start-up wait: outputs at their reset values
reset test: 0 outputs wrong at reset
reset test: unknown output bits 00000000111000000000
reset_unknown_outputs = 3
reset test finished after 6 resets
"""


def test_reset_log_known_answer():
    assert run.parse_reset(RESET_LOG) == (3, 0)
    assert run.parse_reset(RESET_LOG.replace("0 outputs wrong", "2 outputs wrong")) == (3, 2)


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset test finished after 6 resets\n", ""),
    RESET_LOG.replace("reset_unknown_outputs = 3", "reset_unknown_outputs = x"),
    RESET_LOG + "reset_unknown_outputs = 0\n",
    RESET_LOG.replace("after 6 resets", "after 1 resets"),
])
def test_reset_log_garbled_or_cut_fails(text):
    with pytest.raises(run.BenchError):
        run.parse_reset(text)


def check(case, ok):
    return {"case": case, "check": "c", "ok": ok, "detail": ""}


def test_tally_counts_failed_checks_and_crashes():
    cases = ("a", "b", "c")
    outcome = {"a": "passed", "b": "failed", "c": "failed"}
    checks = [check("a", True), check("b", False), check("b", False), check("c", True)]
    failures, misses, _ = run.tally(cases, outcome, checks)
    # two failed checks in b, and c failed with every check passed (a crash after them)
    assert failures == 3
    assert misses == ["b", "c"]


def test_tally_case_without_checks_is_a_miss():
    failures, misses, _ = run.tally(("a",), {"a": "passed"}, [])
    assert (failures, misses) == (1, ["a"])


@pytest.mark.parametrize("outcome", [{}, {"a": "skipped"}])
def test_tally_case_that_did_not_run_fails(outcome):
    with pytest.raises(run.BenchError):
        run.tally(("a",), outcome, [check("a", True)])
