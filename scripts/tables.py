#!/usr/bin/env python3
"""Sizing tables of the ASAP7 devices and of a one-fin inverter. Usage: tables.py OUTDIR"""

import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import MeasureError, crossings, load_wrdata  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models"

CORNERS = {
    "tt": {"vdd": 0.70, "temp": 25, "models": "7nm_TT.pm"},
    "ss": {"vdd": 0.665, "temp": 105, "models": "7nm_SS.pm"},
    "ff": {"vdd": 0.735, "temp": 0, "models": "7nm_FF.pm"},
}

FLAVOURS = ["nmos_lvt", "nmos_rvt", "nmos_slvt", "pmos_lvt", "pmos_rvt", "pmos_slvt"]
STACKED = ["nmos_lvt", "pmos_lvt"]

VGS_STEP = 0.02
FINE_STEP = 0.005
INVERTER_LOADS = [1e-15, 2e-15, 4e-15]
INVERTER_SUPPLIES = np.round(np.arange(0.20, 0.75 + 1e-9, 0.025), 3)

ERROR_PATTERN = re.compile(
    r"error|abort|too small|singular|fatal|not found|no such|cannot|can't|failed|unknown", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def drain_voltages(vdd):
    return [0.1, 0.2, round(vdd / 2, 4), vdd]


def junctions(nfin):
    area = nfin * 1e-15
    perimeter = nfin * 54e-9 + 70e-9
    return f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"


def device(name, drain, gate, source, bulk, model, nfin=1):
    return f"{name} {drain} {gate} {source} {bulk} {model} l=20n nfin={nfin} {junctions(nfin)}"


def header(title, corner):
    settings = CORNERS[corner]
    return [title, f".include {MODELS / 'ngspice' / settings['models']}", f".temp {settings['temp']}"]


def run_ngspice(workdir, name, lines, outputs):
    """Run one deck in workdir and return its wrdata files, loaded."""
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines + [".end", ""]))
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                            env=environment, check=False)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    faults = [line.strip() for line in log.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or faults:
        detail = "; ".join(faults[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"ngspice on {name}: {detail}")
    try:
        return [load_wrdata(workdir / output) for output in outputs]
    except MeasureError as error:
        raise SimulationError(f"ngspice on {name}: {error}") from None


def spiceinit(workdir):
    (workdir / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {MODELS / 'osdi' / 'bsimcmg.osdi'}\n")


# device sweeps

def vgs_grid(vdd):
    return np.append(np.round(np.arange(0.0, vdd - 1e-9, VGS_STEP), 4), vdd)


def sweep_device(workdir, corner, model):
    """Drain current, gm, gds and Cgg of one fin against Vgs, from its operating-point values."""
    vdd = CORNERS[corner]["vdd"]
    sign = -1.0 if model.startswith("pmos") else 1.0
    name = f"{model}_{corner}"
    vectors = "i(vd) @ndut[gm] @ndut[gds] @ndut[cgg]"

    lines = header(f"{name} sweep", corner)
    lines += ["vd d 0 0", "vg g 0 0", device("Ndut", "d", "g", "0", "0", model)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}"]
    # the sweep always ascends, since load_wrdata wants a rising first column
    start, stop = sorted([-sign * FINE_STEP, sign * (vdd + FINE_STEP)])
    outputs = []
    for index, vds in enumerate(drain_voltages(vdd)):
        outputs.append(f"{name}_{index}.txt")
        lines += [f"alter vd dc = {sign * vds:.6g}", f"dc vg {start:.6g} {stop:.6g} {FINE_STEP:.6g}",
                  f"wrdata {outputs[-1]} {vectors}"]
    lines += [".endc"]

    grid = vgs_grid(vdd)
    curves = {}
    for vds, columns in zip(drain_voltages(vdd), run_ngspice(workdir, name, lines, outputs)):
        vgs, current, gm, gds, cgg = list(columns.values())
        order = np.argsort(sign * vgs)
        curves[vds] = [np.interp(grid, sign * vgs[order], quantity[order])
                       for quantity in (-sign * current, gm, gds, cgg)]
    return name, table_rows(name, grid, curves)


def sweep_stack(workdir, corner, model):
    """The same for two one-fin devices in series with a common gate, from an AC solution.

    A stack has no operating-point values of its own, and finite differences of its leakage
    currents drown in the solver tolerance, so every bias point gets two copies of the stack in
    one deck: one driven at the gate and one at the drain.
    """
    vdd = CORNERS[corner]["vdd"]
    sign = -1.0 if model.startswith("pmos") else 1.0
    name = f"{model}_stack2_{corner}"
    grid = vgs_grid(vdd)
    frequency = 1e6

    lines = header(f"{name} small signal", corner)
    for group, vds in enumerate(drain_voltages(vdd)):
        for point, vgs in enumerate(grid):
            for drive in ("g", "d"):
                copy = f"{drive}{group}_{point}"
                lines += [f"vg{copy} g{copy} 0 dc {sign * vgs:.6g}" + (" ac 1" if drive == "g" else ""),
                          f"vd{copy} d{copy} 0 dc {sign * vds:.6g}" + (" ac 1" if drive == "d" else ""),
                          device(f"Nupper{copy}", f"d{copy}", f"g{copy}", f"m{copy}", "0", model),
                          device(f"Nlower{copy}", f"m{copy}", f"g{copy}", "0", "0", model)]
    lines += ["vdummy dummy 0 0"]

    # a two-point dummy sweep and two frequencies, since load_wrdata wants two rows
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "dc vdummy 0 1m 1m"]
    outputs = []
    for group in range(len(drain_voltages(vdd))):
        outputs.append(f"{name}_dc{group}.txt")
        lines += [f"wrdata {outputs[-1]} " + " ".join(f"i(vdg{group}_{point})" for point in range(len(grid)))]
    lines += [f"ac dec 1 {frequency:g} {10 * frequency:g}"]
    for group in range(len(drain_voltages(vdd))):
        for quantity in ("real(i(vdg{})", "real(i(vdd{})", "imag(i(vgg{})"):
            outputs.append(f"{name}_ac{len(outputs)}.txt")
            vectors = " ".join(quantity.format(f"{group}_{point}") + ")" for point in range(len(grid)))
            lines += [f"wrdata {outputs[-1]} {vectors}"]
    lines += [".endc"]

    results = [list(columns.values())[1:] for columns in run_ngspice(workdir, name, lines, outputs)]
    groups = len(drain_voltages(vdd))
    curves = {}
    for group, vds in enumerate(drain_voltages(vdd)):
        current = -sign * np.array([column[0] for column in results[group]])
        gm, gds, charge = [np.array([column[0] for column in results[groups + 3 * group + part]])
                           for part in range(3)]
        curves[vds] = [current, -gm, -gds, -charge / (2 * math.pi * frequency)]
    return name, table_rows(name, grid, curves)


def table_rows(name, grid, curves):
    rows = []
    for vds, values in curves.items():
        for point, (id_, gm_, gds_, cgg_) in zip(grid, zip(*values)):
            if id_ <= 0 or gm_ <= 0 or gds_ <= 0 or cgg_ <= 0:
                raise SimulationError(f"{name}: a non-positive value at vds {vds}, vgs {point}")
            rows.append((vds, point, id_ * 1e6, gm_ / id_, gm_ / gds_, gm_ / (2 * math.pi * cgg_) / 1e9))
    return rows


def write_device_table(outdir, name, rows):
    path = outdir / f"{name}.csv"
    with path.open("w") as table:
        table.write("vds_v,vgs_v,id_ua_per_fin,gm_id_per_v,gm_gds,ft_ghz\n")
        for row in rows:
            table.write(f"{row[0]:.4g},{row[1]:.4g},{row[2]:.4g},{row[3]:.4g},{row[4]:.4g},{row[5]:.4g}\n")
    return path


# inverter delays

def drive_currents(workdir, corner):
    """Current of each diode-connected flavour against supply, for the transient windows."""
    lines = header(f"drive {corner}", corner)
    lines += ["vs s 0 0.75"]
    names = []
    for flavour in ("lvt", "rvt", "slvt"):
        lines += [f"vn{flavour} s n{flavour} 0", device(f"Nn{flavour}", f"n{flavour}", f"n{flavour}", "0", "0",
                                                         f"nmos_{flavour}"),
                  f"vp{flavour} s p{flavour} 0", device(f"Np{flavour}", "0", "0", f"p{flavour}", f"p{flavour}",
                                                         f"pmos_{flavour}")]
        names += [f"i(vn{flavour})", f"i(vp{flavour})"]
    low, high = INVERTER_SUPPLIES[0], INVERTER_SUPPLIES[-1]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vs {low} {high} 0.025", f"wrdata drive_{corner}.txt {' '.join(names)}", ".endc"]
    columns = list(run_ngspice(workdir, f"drive_{corner}", lines, [f"drive_{corner}.txt"])[0].values())
    supply = columns[0]
    currents = {}
    for position, flavour in enumerate(("lvt", "rvt", "slvt")):
        pair = np.abs([columns[1 + 2 * position], columns[2 + 2 * position]])
        currents[flavour] = (supply, pair.min(axis=0), pair.max(axis=0))
    return currents


def inverter_delays(workdir, corner, flavour, supply, weaker, stronger, window=8.0):
    """Fall and rise delays of a one-fin inverter into each load, driven by an equal inverter."""
    # the window comes from the weaker device's current and the step from the stronger one's;
    # a run that does not settle is repeated with a four times longer window
    level = supply / 2
    for _ in range(3):
        slowest = (INVERTER_LOADS[-1] + 0.5e-15) * supply / (2 * weaker)
        fastest = (INVERTER_LOADS[0] + 0.5e-15) * supply / (2 * stronger)
        half = window * slowest
        step = fastest / 10
        delay = half / 4
        name = f"inverter_{corner}_{flavour}_{supply * 1000:.0f}"
        lines = header(f"{name} delay", corner)
        # without a nodeset the first operating-point iteration can hit a singular matrix on
        # a device's thermal node and fall back to gmin stepping
        lines += [".options method=trap", f"vs vs 0 {supply}",
                  f"vin in 0 pulse(0 {supply} {delay:.4g} {fastest:.4g} {fastest:.4g} {half:.4g} {4 * half:.4g})"]
        nodes = []
        for index, load in enumerate(INVERTER_LOADS):
            lines += [device(f"Nshapeup{index}", f"a{index}", "in", "vs", "vs", f"pmos_{flavour}"),
                      device(f"Nshapedown{index}", f"a{index}", "in", "0", "0", f"nmos_{flavour}"),
                      device(f"Nup{index}", f"y{index}", f"a{index}", "vs", "vs", f"pmos_{flavour}"),
                      device(f"Ndown{index}", f"y{index}", f"a{index}", "0", "0", f"nmos_{flavour}"),
                      f"Cload{index} y{index} 0 {load:.4g}"]
            nodes += [f"v(a{index})", f"v(y{index})"]
        settle = " ".join(f"v(a{index})={supply} v(y{index})=0" for index in range(len(INVERTER_LOADS)))
        lines += [f".nodeset v(vs)={supply} v(in)=0 {settle}"]
        stop = delay + 2 * half
        lines += [".control", "set wr_singlescale", "set wr_vecnames",
                  f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {name}.txt {' '.join(nodes)}", ".endc"]
        columns = list(run_ngspice(workdir, name, lines, [f"{name}.txt"])[0].values())
        time = columns[0]
        rows = []
        settled = True
        for index, load in enumerate(INVERTER_LOADS):
            node_in, node_out = columns[1 + 2 * index], columns[2 + 2 * index]
            in_fall = crossings(time, node_in, level, "fall")
            in_rise = crossings(time, node_in, level, "rise")
            out_rise = crossings(time, node_out, level, "rise")
            out_fall = crossings(time, node_out, level, "fall")
            edge_high = np.interp(delay + half, time, node_out)
            edge_low = node_out[-1]
            if (len(in_fall) != 1 or len(in_rise) != 1 or len(out_rise) != 1 or len(out_fall) != 1
                    or edge_high < 0.95 * supply or edge_low > 0.05 * supply):
                settled = False
                break
            rise = out_rise[0] - in_fall[0]
            fall = out_fall[0] - in_rise[0]
            if min(rise, fall) < 5 * step:
                raise SimulationError(f"{name}: a delay of {min(rise, fall):.3g} s is too short for the step")
            rows.append((flavour, load, supply, fall, rise))
        if settled:
            return rows
        window *= 4
    raise SimulationError(f"{name}: the output does not settle inside the window")


def write_inverter_table(outdir, corner, rows):
    path = outdir / f"inverter_{corner}.csv"
    with path.open("w") as table:
        table.write("flavour,load_ff,vdd_v,tphl_ps,tplh_ps,tpd_ps\n")
        for flavour, load, supply, fall, rise in rows:
            table.write(f"{flavour},{load * 1e15:.0f},{supply:.3f},{fall * 1e12:.4g},{rise * 1e12:.4g},"
                        f"{(fall + rise) / 2 * 1e12:.4g}\n")
    return path


def main(arguments):
    if len(arguments) != 1:
        print("usage: tables.py OUTDIR", file=sys.stderr)
        return 2
    outdir = Path(arguments[0])
    outdir.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="tables-") as scratch:
        workdir = Path(scratch)
        spiceinit(workdir)
        for corner in CORNERS:
            for model in FLAVOURS:
                write_device_table(outdir, *sweep_device(workdir, corner, model))
            for model in STACKED:
                write_device_table(outdir, *sweep_stack(workdir, corner, model))

            currents = drive_currents(workdir, corner)
            rows = []
            for flavour, (supplies, weaker, stronger) in currents.items():
                for supply in INVERTER_SUPPLIES:
                    rows += inverter_delays(workdir, corner, flavour, supply,
                                            float(np.interp(supply, supplies, weaker)),
                                            float(np.interp(supply, supplies, stronger)))
            write_inverter_table(outdir, corner, rows)
            print(f"{corner}: tables written to {outdir}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimulationError, MeasureError) as error:
        print(f"tables.py: {error}", file=sys.stderr)
        sys.exit(1)
