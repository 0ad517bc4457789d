"""ngspice runner and deck helpers shared by the command benches."""

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "divider.sp", ROOT / "circuits" / "pll_core.sp"]

REFERENCE_HZ = 250e6
TARGET_HZ = 5.0e9
WINDOW_V = (0.20, 0.50)
STEPS_PER_CYCLE = 50
MAX_STEP = 4e-12
EDGE = 20e-12


def pfd_drivers(reference, divider):
    """ref and div from the given sources through two inverters each, as in the pump bench."""
    return (f"vrefsrc refsrc 0 {reference}\nvdivsrc divsrc 0 {divider}\n"
            + PFD_DRIVER_STAGES)


PFD_DRIVER_STAGES = """\
Nrd1p refa refsrc vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nrd1n refa refsrc 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Nrd2p ref refa vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nrd2n ref refa 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndd1p diva divsrc vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndd1n diva divsrc 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndd2p div diva vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Ndd2n div diva 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
"""


# ngspice can report a failed analysis and still exit 0
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|"
                     r"no such command|is not a valid|undefined parameter|unable to open|"
                     r"too (few|many) parameters|could not find|unknown subckt|unknown model", re.I | re.M)

DRIVER = """\
.subckt reference_inverter in out vdrv vss
Np out in vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nn out in vss vss nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
.ends
"""


# Dynamic gmin stepping can end on a false operating point of the ring and loop decks (vreg
# at -426 V), so decks step the sources by default.
SOURCE_STEPPING = "gminsteps=0"
GMIN_STEPPING = ""


class BenchError(RuntimeError):
    """A simulation that failed or a figure that can't be taken."""


def kit_process(header):
    """tt, ss or ff, from the kit's model card that a corner's header includes."""
    try:
        text = Path(header).read_text(errors="replace")
    except OSError as failure:
        raise BenchError(f"the corner's header can't be read: {failure}") from None
    found = {name.lower() for name in re.findall(r"7nm_(TT|SS|FF)\.pm", text, re.I)}
    if len(found) != 1:
        raise BenchError(f"{header} includes {len(found)} of the kit's model cards, not one")
    return found.pop()


def bits(value, width):
    return [(value >> shift) & 1 for shift in reversed(range(width))]


def pwl(knots):
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in knots) + ")"


def staircase_knots(levels, holds, edge=EDGE):
    """PWL knots holding each level for its hold, with linear edges between."""
    knots, start = [(0.0, levels[0])], 0.0
    for index, hold in enumerate(holds[:-1]):
        start += hold
        knots += [(start, levels[index]), (start + edge, levels[index + 1])]
    return knots


class Runner:
    """Decks and runs in one folder, on a header and netlists given by the caller."""

    def __init__(self, folder, header, netlists, vdd, log=None):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlists = [Path(path) for path in netlists]
        self.vdd = float(vdd)
        self.log = log or (lambda text: None)
        self.cpu = {}
        self.folder.mkdir(parents=True, exist_ok=True)
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        (self.folder / ".spiceinit").write_text(
            f"set num_threads=1\nosdi {root}/asap7/models/osdi/bsimcmg.osdi\n")

    @classmethod
    def from_environment(cls, extra_netlists=(), **keywords):
        """A runner in the command bench's own folder, on its header and netlist, logging to stderr."""
        return cls(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                   [os.environ["SIGNOFF_NETLIST"], *extra_netlists], os.environ["SIGNOFF_VDD"],
                   log=lambda text: print(text, file=sys.stderr, flush=True), **keywords)

    def simulate(self, name, body, control, parents=False, temp=None, operating_point=SOURCE_STEPPING):
        """Write NAME.sp, run it once in the folder and return ngspice's CPU seconds.

        operating_point is the deck's option for its DC solution, SOURCE_STEPPING unless the
        caller asks for another. A failed operating point fails the bench like any other error.
        """
        includes = [self.header, *self.netlists, *(PARENTS if parents else [])]
        # the header's own .temp comes first, and the last one holds
        heat = [] if temp is None else [f".temp {temp:g}"]
        # rshunt gives the TSPC and bank nodes that float at DC a path, without which the
        # operating point does not converge; 1 Gohm on vctrl moves the phase by 0.2 ps at most.
        lines = [f"loop bench: {name}", *(f'.include "{path}"' for path in includes), *heat, "", body.strip(), "",
                 f".options method=trap rshunt=1e9 {operating_point}".rstrip(), ".control", "set wr_singlescale",
                 "set wr_vecnames", *control, "quit", ".endc", ".end", ""]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines))
        environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
        environment["HOME"] = str(self.folder)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[name] = seconds
        text = (self.folder / f"{name}.log").read_text(errors="replace")
        failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or failed:
            raise BenchError(f"{name}: ngspice exit {done.returncode}: {failed[:2]} (see {self.folder}/{name}.log)")
        self.log(f"{name}: {seconds:.1f} s of CPU")
        return seconds

    def waveform(self, file, stop):
        data = measure.load_wrdata(self.folder / file)
        time = data["time"]
        if time[-1] < stop * 0.999:
            raise BenchError(f"{file} ends at {time[-1]:.4g} s, short of {stop:.4g} s")
        return data


class Stopwatch:
    """CPU seconds of ngspice and of this process for each named part of a bench."""

    def __init__(self, bench, label="", parts=None):
        self.bench = bench
        self.label = label
        self.parts = {} if parts is None else parts

    def labelled(self, label):
        """A stopwatch into the same parts whose names start with label."""
        return Stopwatch(self.bench, label, self.parts)

    def __call__(self, name, action, *arguments, **keywords):
        name = f"{self.label} {name}" if self.label else name
        before_sims = sum(self.bench.cpu.values())
        before_self = time.process_time()
        result = action(*arguments, **keywords)
        spent = sum(self.bench.cpu.values()) - before_sims + time.process_time() - before_self
        self.parts[name] = self.parts.get(name, 0.0) + spent
        return result


def coverage_run(environment):
    """True for the runs that signoff adds at each temperature of the row calibration_coverage.

    signoff names such a run in the header's title line ("* ss temp=105"), which is the only
    thing that tells the ss run at 105 C from the added one. A run away from the corner's own
    temperature in the locked limits is taken as one too.
    """
    try:
        title = Path(environment["SIGNOFF_HEADER"]).read_text().splitlines()[0]
    except (OSError, IndexError):
        title = ""
    if "temp=" in title:
        return True
    import tomllib
    try:
        limits = tomllib.loads((ROOT / "signoff" / "pll.limits.toml").read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise BenchError(f"the corners can't be read from the locked limits: {failure}") from None
    for item in limits.get("corner", []):
        if item.get("name") == environment.get("SIGNOFF_CORNER"):
            return abs(float(item["temp"]) - float(environment["SIGNOFF_TEMP"])) > 0.5
    raise BenchError(f"corner {environment.get('SIGNOFF_CORNER')!r} is not in the locked limits")


def checked_figures(figures, names, optional=()):
    """(name, value) for each name, failing on a missing or non-finite figure."""
    found = []
    for name in names:
        if name not in figures:
            if name in optional:
                continue
            raise BenchError(f"no figure {name}")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(float(value)):
            raise BenchError(f"figure {name} is {value!r}")
        found.append((name, float(value)))
    return found

