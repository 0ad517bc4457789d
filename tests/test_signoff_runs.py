import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

FAKE = """#!/usr/bin/env bash
wire=${4#wire=}
mkdir -p build/signoff/pll-w$wire/spec/loop/tt
echo "cpu_s = 60" > build/signoff/pll-w$wire/spec/loop/tt/command.log
if [ "$wire" = "$FAIL_WIRE" ]; then echo "SIGNOFF FAIL"; exit 1; fi
echo "SIGNOFF OPEN"
"""


def run_both(tmp_path, fail_wire):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(FAKE)
    (bin_folder / "signoff").chmod(0o755)
    (tmp_path / "scripts").mkdir()
    for name in ("signoff_runs.sh", "cpu.py"):
        (tmp_path / "scripts" / name).write_text((ROOT / "scripts" / name).read_text())
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FAIL_WIRE=fail_wire)
    return subprocess.run(["bash", "scripts/signoff_runs.sh", "signoff/pll.toml"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_both_open_passes(tmp_path):
    done = run_both(tmp_path, "none")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "pll-w1: SIGNOFF OPEN (exit 0)" in done.stdout
    assert "pll-w2: SIGNOFF OPEN (exit 0)" in done.stdout
    assert "all runs: 2.0 CPU-minutes" in done.stdout


@pytest.mark.parametrize("wire", ["1", "2"])
def test_either_failing_run_fails(tmp_path, wire):
    done = run_both(tmp_path, wire)
    assert done.returncode == 1
    assert f"pll-w{wire}: SIGNOFF FAIL (exit 1)" in done.stdout
