"""Regulator bench: the sweep under the ring, then steps and output noise on loaded copies."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import regulator_post  # noqa: E402
from spice import BenchError, Runner as LoopBench  # noqa: E402

DECK = Path(__file__).resolve().parent / "regulator.sp"
RESISTANCE = re.compile(r"ring dynamic resistance\s+(\S+)\s+(\S+)\s+(\S+)\s+ohm")
OPERATING_POINT = "Initial Transient Solution"

# The sweep deck, ring included, is a poor start for small-signal work, so the steps
# and .noise run on regulator copies loaded by the ring's dynamic resistance that the
# sweep measured. The copies start from their operating point. KLU returns a broken
# .noise, so these decks use the older sparse solver.
COPY = """\
vdd_step{name} vdd_step{name} 0 pwl(0 {{vdd}} 20n {{vdd}} 20.02n {{vdd+0.01}})
vctrl_step{name} vctrl_step{name} 0 ac 1 pwl(0 {vctrl} 120n {vctrl} 120.02n {stepped})
xbias_step{name} vdd_step{name} 0 vdd_step{name} 0 0 cp_step{name} ota_step{name} vmid_step{name} vcal_step{name} bias
Ncp_step{name} cp_step{name} cp_step{name} 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
xreg_step{name} vdd_step{name} 0 vdd_step{name} ota_step{name} vctrl_step{name} vreg_step{name} regulator
Rload_step{name} vreg_step{name} 0 {load:.6g}
Cw_vreg_step{name} vreg_step{name} 0 {{1f*wire}}
Cw_ota_step{name} ota_step{name} 0 {{1f*wire}}
Cw_cp_step{name} cp_step{name} 0 {{1f*wire}}
Cw_vctrl_step{name} vctrl_step{name} 0 {{1f*wire}}
"""
NOISE_COPY = "035"
NOISE_CONTROL = ["noise v(vreg_step035) vctrl_step035 dec 20 100k 100meg", "setplot previous",
                 "wrdata noise.txt onoise_spectrum"]


def copy_deck(name, load):
    """One regulator copy at its vctrl, with its step control.

    Each copy runs alone, because the three bias cells together defeat ngspice's operating point.
    """
    vctrl = int(name) / 100
    body = COPY.format(name=name, vctrl=f"{vctrl:.2f}", stepped=f"{vctrl + 0.005:.3f}", load=load) + ".options sparse\n"
    nodes = " ".join(f"v({node}{name})" for node in ("vdd_step", "vctrl_step", "vreg_step"))
    control = [f"save {nodes}", "tran 20p 145n 0 20p", "linearize", f"wrdata steps{name}.txt {nodes}"]
    return body, control


def noise_deck(load, point):
    """The mid-rail copy's .noise, started from that copy's transient operating point.

    At ss and 0 C the .noise finds no operating point of its own by any stepping method, while
    the transient's converges, so every node is given that solution as a .nodeset.
    """
    body, _ = copy_deck(NOISE_COPY, load)
    body += "".join(f".nodeset v({node})={value:.9g}\n" for node, value in point.items())
    return body, NOISE_CONTROL


def operating_point(log):
    """Node voltages of the one transient operating point that ngspice printed, without branch
    currents and device-internal nodes."""
    lines = log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == OPERATING_POINT]
    if len(starts) != 1:
        raise BenchError(f"the log holds {len(starts)} transient operating points, not one")
    rows = iter(lines[starts[0] + 1:])
    for line in rows:
        if line.split()[:2] == ["Node", "Voltage"]:
            break
    else:
        raise BenchError("the transient operating point has no table")
    point = {}
    for line in rows:
        fields = line.split()
        if not fields:
            if point:
                break
            continue
        if set(line.strip()) <= {"-", " "}:
            continue
        if len(fields) != 2:
            raise BenchError(f"an operating point line reads {line!r}")
        node, text = fields
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"node {node} reads {text!r}") from None
        if not np.isfinite(value):
            raise BenchError(f"node {node} reads {text!r}")
        if "#" not in node:
            point[node] = value
    if not point:
        raise BenchError("the transient operating point lists no node")
    return point


def merge_steps(folder):
    """steps.txt with every copy's columns on the common time axis of their linearized runs."""
    parts = [measure.load_wrdata(Path(folder) / f"steps{name}.txt") for name in regulator_post.LOADS]
    time = parts[0]["time"]
    for part in parts[1:]:
        if len(part["time"]) != len(time) or not np.allclose(part["time"], time, rtol=0, atol=1e-15):
            raise BenchError("the copies' runs do not share one time axis")
    columns = {"time": time}
    for part in parts:
        columns |= {name: values for name, values in part.items() if name != "time"}
    names = list(columns)
    lines = ["".join(f" {name:<20}" for name in names)]
    lines += ["".join(f" {value: .12e}" for value in row) for row in np.column_stack([columns[name] for name in names])]
    (Path(folder) / "steps.txt").write_text("\n".join(lines) + "\n")


def split_deck(text):
    """Netlist and control lines of a deck, without its title, options and .end."""
    lines = text.splitlines()
    try:
        start, stop = lines.index(".control"), lines.index(".endc")
    except ValueError:
        raise BenchError("the regulator deck has no .control block") from None
    body = [line for line in lines[1:start] if not line.lower().startswith(".options")]
    return "\n".join(body), lines[start + 1:stop]


def ring_resistances(log):
    """The ring's dynamic resistance at vctrl = 0.20, 0.35 and 0.50 V, as the sweep deck echoes it."""
    found = RESISTANCE.findall(log)
    if len(found) != 1:
        raise BenchError(f"the sweep deck printed its ring resistance {len(found)} times, not once")
    values = []
    for text in found[0]:
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"a ring resistance reads {text!r}") from None
        if not 100 < value < 1e6:
            raise BenchError(f"a ring resistance reads {value:g} ohm")
        values.append(value)
    return values


def main():
    bench = LoopBench.from_environment()
    folder = bench.folder
    try:
        body, control = split_deck(DECK.read_text())
        bench.simulate("sweep", body, control)
        loads = ring_resistances((folder / "sweep.log").read_text(errors="replace"))
        for name, load in zip(regulator_post.LOADS, loads):
            bench.simulate(f"copy{name}", *copy_deck(name, load))
            if name == NOISE_COPY:
                point = operating_point((folder / f"copy{name}.log").read_text(errors="replace"))
                bench.simulate(f"noise{name}", *noise_deck(load, point))
        merge_steps(folder)
        regulator_post.main()
    except (BenchError, measure.MeasureError) as failure:
        print(f"regulator bench failed: {failure}", file=sys.stderr)
        return 1
    measure.figure("cpu_s", sum(bench.cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
