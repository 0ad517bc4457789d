#!/usr/bin/env python3
"""Run the level-10 transistor loop of the loop bench with a chosen set of blocks behavioural.

    python3 scripts/swap_loop.py --behavioural all --folder build/swap/all
    python3 scripts/swap_loop.py --behavioural pfd,charge_pump --corner ss

Each behavioural block is taken from behavioural/NAME.sp under the transistor cell's own name,
so circuits/divider.sp and circuits/pll_core.sp serve unchanged.
"""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

BLOCKS = ["bias", "pfd", "charge_pump", "loop_filter", "regulator", "ring", "output_buffer",
          "prescaler", "swallow_counter", "program_counter"]


def corner_of(name, wire):
    limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            params = {key: str(value).replace("$wire", wire) for key, value in corner.get("params", {}).items()}
            return corner, params
    raise SystemExit(f"no corner {name} in signoff/pll.limits.toml")


def header(corner, params):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set; it must name the folder that holds asap7")
    lines = [f".include {root}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm", ".option seed=1",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def netlist(behavioural):
    parts = []
    for block in BLOCKS:
        if block in behavioural:
            text = (ROOT / "behavioural" / f"{block}.sp").read_text()
            text, count = re.subn(rf"(?im)^(\.subckt\s+){block}_beh\b", rf"\g<1>{block}", text)
            if count != 1:
                raise SystemExit(f"behavioural/{block}.sp does not define {block}_beh")
        else:
            path = ROOT / "circuits" / f"{block}.sp"
            if not path.is_file():
                raise SystemExit(f"{path} is missing; run with {block} behavioural")
            text = path.read_text()
        parts.append(f"* {block}, {'behavioural' if block in behavioural else 'transistors'}\n{text}")
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", default="all",
                        help="blocks to run behavioural, comma-separated, or all or none")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire", default="1")
    parser.add_argument("--folder", default=str(ROOT / "build" / "swap"))
    parser.add_argument("--stop-ns", type=float, default=None,
                        help=f"length of the closed-loop run (default {loop.AFTER_STEP * 1e9:.1f} ns after the step)")
    arguments = parser.parse_args()

    chosen = {"all": set(BLOCKS), "none": set()}.get(arguments.behavioural)
    if chosen is None:
        chosen = {name.strip() for name in arguments.behavioural.split(",") if name.strip()}
        if unknown := chosen - set(BLOCKS):
            raise SystemExit(f"unknown blocks: {', '.join(sorted(unknown))}")

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner, params = corner_of(arguments.corner, arguments.wire)
    (folder / "header.spice").write_text(header(corner, params))
    (folder / "cells.spice").write_text(netlist(chosen))
    print(f"behavioural: {', '.join(sorted(chosen)) or 'none'}; corner {arguments.corner}", flush=True)

    bench = loop.TransistorLoop(folder, folder / "header.spice", [folder / "cells.spice"], corner["vdd"],
                                log=lambda text: print(text, flush=True))
    try:
        figures = loop.run(bench, None if arguments.stop_ns is None else arguments.stop_ns * 1e-9)
    except (loop.BenchError, measure.MeasureError) as failure:
        print(f"loop failed: {failure}", flush=True)
        return 1
    for name in loop.ORDER:
        measure.figure(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
