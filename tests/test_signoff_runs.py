import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# stands in for signoff: each run names its folder, prints a bench's CPU and fails when told to
FAKE = """#!/usr/bin/env bash
if [ "$2" = signoff/pll_ctrl.toml ]; then name=pll_ctrl; else name=pll-w${4#wire=}; fi
echo "$@" > build/$name.arguments
mkdir -p build/signoff/$name/spec/loop/tt
echo "cpu_s = 60" > build/signoff/$name/spec/loop/tt/command.log
if [ "$name" = "$FAIL_RUN" ]; then echo "SIGNOFF FAIL"; exit 1; fi
echo "SIGNOFF OPEN"
"""


def run_all(tmp_path, fail_run):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(FAKE)
    (bin_folder / "signoff").chmod(0o755)
    (tmp_path / "scripts").mkdir()
    for name in ("signoff_runs.sh", "cpu.py"):
        (tmp_path / "scripts" / name).write_text((ROOT / "scripts" / name).read_text())
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FAIL_RUN=fail_run)
    return subprocess.run(["bash", "scripts/signoff_runs.sh", "signoff/pll.toml", "signoff/pll_ctrl.toml"],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)


def test_all_open_passes(tmp_path):
    done = run_all(tmp_path, "none")
    assert done.returncode == 0, done.stdout + done.stderr
    for name in ("pll-w1", "pll-w2", "pll_ctrl"):
        assert f"{name}: SIGNOFF OPEN (exit 0)" in done.stdout
    assert "all runs: 3.0 CPU-minutes" in done.stdout
    assert (tmp_path / "build" / "pll_ctrl.arguments").read_text().split() == ["run", "signoff/pll_ctrl.toml",
                                                                               "-j", "1"]
    assert (tmp_path / "build" / "pll-w2.arguments").read_text().split()[:4] == ["run", "signoff/pll.toml", "-D",
                                                                               "wire=2"]


@pytest.mark.parametrize("name", ["pll-w1", "pll-w2", "pll_ctrl"])
def test_any_failing_run_fails(tmp_path, name):
    done = run_all(tmp_path, name)
    assert done.returncode == 1
    assert f"{name}: SIGNOFF FAIL (exit 1)" in done.stdout
