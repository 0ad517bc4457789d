"""Block measurements, the loop's parameter dict and the transistor loop: benches model, loop and loop_low."""

import math
import os
import re
import resource
import subprocess
import sys
import time
import types
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "divider.sp", ROOT / "circuits" / "pll_core.sp"]

REFERENCE_HZ = 250e6
TARGET_HZ = 5.0e9
PROGRAM, SWALLOW = 6, 2
DIVIDER_CODES = {0: (3, 1), 10: (6, 2)}
PHASE_STEP = 100e-12
STEP_TOLERANCE = 5e-12
WINDOW_V = (0.20, 0.50)
BAND_RATIO = 1.16
TEMPERATURES_C = (0.0, 105.0)
PUMP_DESIGN_RATIO = 1.2
K_TOP_PER_V = 7.2

RING_SETTLE = 2.5e-9
RING_STOP = 4.5e-9
OPEN_STOP = 10e-9
AFTER_STEP = 200e-9
COMPARE_CYCLES = 30
POWER_CYCLES = 10
STEPS_PER_CYCLE = 50
MAX_STEP = 4e-12
RING_START_OFFSET = 0.012

# band table staircases
# A 50 mV step of vctrl rings in the regulator for about 2 ns, by about 0.7 % of frequency
# after 1.2 ns. That is a lock vctrl 2 mV off, well inside the search's guard, so the
# table holds each point only 1.2 ns before its window.
TABLE_FIRST_SETTLE = 1.8e-9
TABLE_SETTLE = 1.2e-9
TABLE_PERIODS = 2.0
TABLE_MAX_STEP = 8e-12
TABLE_STEPS_PER_CYCLE = 25
TABLE_TRIES = 3
EDGE = 20e-12

# lock point and regulator load
LOCK_DELTA = 0.005
OPERATING_SETTLE = 3.5e-9
OPERATING_WINDOW = 1.0e-9

# pump
CODE_HOLD = 2.5e-9
CODE_WINDOW = 0.5e-9
ENABLE_AT = 2e-9
SETTLE_STOP = 20e-9
SETTLE_SHARE = 0.95
SETTLE_MEAN = 50e-12

# preset
PRESET_START = 2e-9
PRESET_WIDTH = 16e-9
PRESET_AFTER = 20e-9
PRESET_OFFSET = 0.1
PRESET_LEVELS = 6e-9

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


class BenchError(RuntimeError):
    """A simulation that failed or a figure that can't be taken."""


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


def choose_icp(gain):
    """Pump code whose current, 1.2 a step, holds Icp K nearest its design value."""
    if not gain > 0:
        raise BenchError(f"no pump code for a gain of {gain}")
    return min(7, max(0, math.floor(math.log(K_TOP_PER_V / gain) / math.log(PUMP_DESIGN_RATIO) + 0.5)))


class LoopBench:
    """Decks and runs in one folder, on a header and netlists given by the caller."""

    def __init__(self, folder, header, netlists, vdd, log=None, level=10):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlists = [Path(path) for path in netlists]
        self.vdd = float(vdd)
        self.log = log or (lambda text: None)
        self.cpu = {}
        self.level = level
        self.target = (10 + level) * REFERENCE_HZ
        self.program, self.swallow = DIVIDER_CODES.get(level, (PROGRAM, SWALLOW))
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

    def simulate(self, name, body, control, parents=False, temp=None):
        """Write NAME.sp, run it in the folder and return ngspice's CPU seconds.

        A deck whose operating point fails with the sources stepped is run once more with gmin
        stepping, which the ring and regulator decks need at some corners.
        """
        try:
            return self.run_deck(name, body, control, parents, temp, "gminsteps=0")
        except BenchError:
            text = (self.folder / f"{name}.log").read_text(errors="replace")
            if "operating point could not be simulated" not in text:
                raise
            self.log(f"{name}: no operating point with the sources stepped, run again with gmin stepping")
            spent = self.cpu[name]
            seconds = self.run_deck(name, body, control, parents, temp, "")
            self.cpu[name] = spent + seconds
            return spent + seconds

    def run_deck(self, name, body, control, parents, temp, stepping):
        includes = [self.header, *self.netlists, *(PARENTS if parents else [])]
        # the header's own .temp comes first, and the last one holds
        heat = [] if temp is None else [f".temp {temp:g}"]
        # rshunt gives the TSPC and bank nodes that float at DC a path, without which the
        # operating point does not converge; 1 Gohm on vctrl moves the phase by 0.2 ps at most.
        # Dynamic gmin stepping can end on a false operating point of the ring decks (vreg at
        # -426 V), so the sources are stepped first.
        lines = [f"loop bench: {name}", *(f'.include "{path}"' for path in includes), *heat, "", body.strip(), "",
                 f".options method=trap rshunt=1e9 {stepping}".rstrip(), ".control", "set wr_singlescale", "set wr_vecnames",
                 *control, "quit", ".endc", ".end", ""]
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

    # ring, regulator, bias and output buffer from a bench vctrl

    def ring_body(self, band, vctrl="0", supply="{vdd}"):
        tie = {2 - bit: self.vdd * value for bit, value in enumerate(bits(band, 3))}
        return f"""\
vdd vdd 0 {supply}
vctrl vctrl 0 {vctrl}
vband2 band2 0 {tie[2]:.6g}
vband1 band1 0 {tie[1]:.6g}
vband0 band0 0 {tie[0]:.6g}
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
* stands in for the pump's bias diode
Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
xregulator vdd 0 vdd ibias_ota vctrl vreg regulator
vload vreg vring 0
xring vring 0 vdd band2 band1 band0 n1 n2 n3 ring
xbuffer vdd 0 vring n1 n2 clk_out clk_div output_buffer
xprescaler vdd 0 clk_div vdd prescaled prescaler
Cload clk_out 0 {{20f*cscale}}
Cw_ibias_cp ibias_cp 0 {{1f*wire}}
Cw_ibias_ota ibias_ota 0 {{1f*wire}}
Cw_vmid vmid 0 {{1f*wire}}
Cw_vcal vcal 0 {{1f*wire}}
Cw_vreg vreg 0 {{1f*wire}}
Cw_n1 n1 0 {{1f*wire}}
Cw_n2 n2 0 {{1f*wire}}
Cw_n3 n3 0 {{1f*wire}}
Cw_clk_out clk_out 0 {{1f*wire}}
Cw_clk_div clk_div 0 {{1f*wire}}
Cw_prescaled prescaled 0 {{1f*wire}}
.ic v(n1)=0
.save v(clk_out) v(n1) v(vreg) i(vload)
"""

    def ring_frequencies(self, name, points):
        """Output frequency for each (band, vctrl) in points, one short transient each."""
        control = []
        for index, (band, vctrl) in enumerate(points):
            control += [f"alter vband{2 - bit} dc = {self.vdd * value:.6g}" for bit, value in enumerate(bits(band, 3))]
            control += [f"alter vctrl dc = {vctrl:.6g}", f"tran 1p {RING_STOP:.6g} 0 2p",
                        f"wrdata {name}_{index}.txt v(clk_out)", "destroy all"]
        self.simulate(name, self.ring_body(0, f"{self.vdd / 2:.6g}"), control)
        found = []
        for index, (band, vctrl) in enumerate(points):
            data = self.waveform(f"{name}_{index}.txt", RING_STOP)
            edges = measure.crossings(data["time"], data["v(clk_out)"], self.vdd / 2)
            edges = edges[edges > RING_SETTLE]
            found.append(measure.frequency(edges))
            self.log(f"band {band} vctrl {vctrl:.4f} V: {found[-1] / 1e9:.4f} GHz")
        return found

    def staircase(self, name, band, levels, holds, settles, step, temp=None):
        """Frequency, mean vreg and mean ring current at the end of each hold of a vctrl staircase.

        The frequency is taken on the ring node n1, since clk_out's ac-coupled buffer keeps
        drifting for several nanoseconds after the start.
        """
        stop = float(np.sum(holds))
        source = pwl(staircase_knots(levels, holds))
        body = self.ring_body(band, source)
        self.simulate(name, body, [f"tran 1p {stop:.6e} 0 {step:.6e}", f"wrdata {name}.txt v(n1) v(vreg) i(vload)"],
                      temp=temp)
        data = self.waveform(f"{name}.txt", stop)
        ends = np.cumsum(holds)
        windows = [(end - hold + settle, end) for end, hold, settle in zip(ends, holds, settles)]
        return measure.window_levels(data["time"], data["v(n1)"], data["v(vreg)"], data["i(vload)"], windows)

    def band_curve(self, name, band, points, periods, temp, shortest=None):
        """One band's frequency at each point, held in one staircase, retried with longer holds.

        periods bounds each point's period from above, shortest the shortest one from below.
        """
        periods = np.array(periods, dtype=float)
        shortest = periods.min() / 1.35 if shortest is None else shortest
        cap = TABLE_MAX_STEP
        for attempt in range(TABLE_TRIES):
            settles = [TABLE_FIRST_SETTLE] + [TABLE_SETTLE] * (len(points) - 1)
            holds = [settle + TABLE_PERIODS * period for settle, period in zip(settles, periods)]
            step = min(cap, shortest / TABLE_STEPS_PER_CYCLE)
            try:
                found = self.staircase(f"{name}_{attempt}", band, points, holds, settles, step, temp)
            except BenchError as failure:
                # ngspice now and then stalls on an edge at the longest steps; a shorter one passes
                if "timestep too small" not in str(failure).lower() or attempt == TABLE_TRIES - 1:
                    raise
                # the log must not repeat ngspice's words, which signoff takes as a failure
                self.log(f"{name}_{attempt}: the solver stalled at a {step * 1e12:.1f} ps step; again at half of it")
                cap = step / 2
                continue
            short = [index for index, point in enumerate(found) if point is None]
            fast = [point["f_hz"] for point in found if point is not None and point["f_hz"] * step > 1 / 20]
            if not short and not fast:
                frequencies = [point["f_hz"] for point in found]
                if np.any(np.diff(frequencies) <= 0):
                    raise BenchError(f"band {band} at {temp:g} C does not rise with vctrl: {frequencies}")
                return frequencies
            for index, point in enumerate(found):
                periods[index] = periods[index] * 3 if point is None else 1.35 / point["f_hz"]
            shortest = min([shortest] + [1 / point["f_hz"] for point in found if point is not None])
            self.log(f"{name}: {len(short)} points short of a period, {len(fast)} too fast for the step; again")
        raise BenchError(f"band {band} at {temp:g} C: no whole period at some points after {TABLE_TRIES} runs")

    def band_table(self, temps, points, bounds=None):
        """clk_out frequency of every band at every point, coldest temperature and fastest band first.

        bounds may give each band's periods from above and its shortest period from below.
        """
        table = {}
        for temp in sorted(temps):
            rows = {}
            for band in reversed(range(8)):
                # bands lie about 1.16 apart, and a ring runs faster hot than cold
                shortest = None
                if bounds is not None:
                    periods, shortest = bounds[band]
                elif band + 1 in rows:
                    periods = 1.35 / np.array(rows[band + 1])
                elif table:
                    periods = 1.3 / np.array(next(iter(table.values()))[band])
                else:
                    # band 7 reaches 10 GHz at the window top at ff
                    periods = 0.18e-9 * np.exp(4.8 * (WINDOW_V[1] - np.asarray(points)))
                    shortest = 0.1e-9
                rows[band] = self.band_curve(f"table_{temp:g}c_b{band}", band, points, periods, temp, shortest)
                self.log(f"band {band} at {temp:g} C: {np.round(np.array(rows[band]) / 1e9, 4)} GHz")
            table[temp] = rows
        return table

    def lock_point(self):
        """Band nearest the target at mid-rail, then the lock vctrl and K in that band."""
        middle = self.vdd / 2
        found = {}

        def visit(bands):
            bands = [band for band in dict.fromkeys(bands) if 0 <= band <= 7 and band not in found]
            if bands:
                frequencies = self.ring_frequencies(f"bands{len(found)}", [(band, middle) for band in bands])
                found.update(zip(bands, frequencies))

        def nearest():
            return min(found, key=lambda band: abs(np.log(found[band] / self.target)))

        # bands lie about 1.16 apart, so one run predicts the rest
        visit([4])
        guess = min(7, max(0, 4 + int(round(np.log(self.target / found[4]) / np.log(BAND_RATIO)))))
        visit([guess])
        while True:
            band = nearest()
            toward = band + (1 if found[band] < self.target else -1)
            if not 0 <= toward <= 7 or toward in found:
                break
            visit([toward])

        low, high = WINDOW_V
        sweep = [middle - 0.05, middle, middle + 0.05]
        swept = self.ring_frequencies("sweep", [(band, sweep[0]), (band, sweep[2])])
        swept.insert(1, found[band])
        if not swept[0] <= self.target <= swept[-1]:
            ends = self.ring_frequencies("ends", [(band, low), (band, high)])
            sweep, swept = [low, *sweep, high], [ends[0], *swept, ends[1]]
        swept = np.array(swept)
        if np.any(np.diff(swept) <= 0):
            raise BenchError(f"band {band} does not rise with vctrl: {swept}")
        if not swept[0] <= self.target <= swept[-1]:
            raise BenchError(f"band {band} spans {swept[0]:.4g} to {swept[-1]:.4g} Hz, not the target")
        guess = float(np.interp(np.log(self.target), np.log(swept), sweep))
        vlock, gain = self.fine_lock(band, guess)
        return band, vlock, gain

    def fine_lock(self, band, guess, delta=0.01):
        near = [guess - delta, guess + delta]
        fine = np.array(self.ring_frequencies("lock", [(band, vctrl) for vctrl in near]))
        if not fine[1] > fine[0]:
            raise BenchError(f"band {band} does not rise with vctrl near {guess:.4f} V: {fine}")
        gain = float(np.log(fine[1] / fine[0]) / (2 * delta))
        vlock = guess + float(np.log(self.target / np.sqrt(fine[0] * fine[1]))) / gain
        if not WINDOW_V[0] <= vlock <= WINDOW_V[1]:
            raise BenchError(f"lock at {vlock:.4f} V is outside the window")
        return vlock, gain

    def lock(self, band, guess, tries=3, tolerance=0.002):
        """Operating point at the lock vctrl, run again from each estimate until it moves less than tolerance."""
        for _ in range(tries):
            found = self.operating_point(band, guess)
            if abs(found["vctrl_v"] - guess) < tolerance:
                return found
            guess = found["vctrl_v"]
        raise BenchError(f"the lock vctrl of band {band} still moves after {tries} runs: {guess:.4f} V")

    def operating_point(self, band, vlock, temp=None):
        """Ring at vlock -+ LOCK_DELTA: the lock vctrl, K and the regulator's load (its dynamic resistance)."""
        levels = [vlock - LOCK_DELTA, vlock + LOCK_DELTA]
        holds = [OPERATING_SETTLE + OPERATING_WINDOW] * len(levels)
        settles = [OPERATING_SETTLE] * len(levels)
        step = min(MAX_STEP, 1 / (STEPS_PER_CYCLE * self.target))
        found = self.staircase(f"operating_{len(self.cpu)}", band, levels, holds, settles, step, temp)
        if any(point is None for point in found):
            raise BenchError("the ring gave no whole period in a window of the operating run")
        low, high = found[:2]
        gain = math.log(high["f_hz"] / low["f_hz"]) / (2 * LOCK_DELTA)
        if not gain > 0:
            raise BenchError(f"band {band} does not rise with vctrl near {vlock:.4f} V")
        vcentre = vlock + math.log(self.target / math.sqrt(low["f_hz"] * high["f_hz"])) / gain
        load = measure.dynamic_resistance(low["vreg_v"], high["vreg_v"], low["i_a"], high["i_a"])
        point = {"vctrl_v": vcentre, "k_per_v": gain, "load_ohm": load, "vreg_v": 0.5 * (low["vreg_v"] + high["vreg_v"])}
        self.log(f"operating point: band {band}, vctrl {vcentre:.5f} V, K {gain:.3f}/V, ring load {load:.0f} ohm")
        return point

    # bias, filter and preset

    def preset(self, residual=True):
        """vmid, vcal above and below vmid, and the preset residual on vctrl and C1.

        Without the residual the run stops before the preset falls, and the levels are read at its end.
        """
        vdd = self.vdd
        release = PRESET_START + PRESET_WIDTH
        stop = release + PRESET_AFTER if residual else PRESET_START + PRESET_LEVELS
        copies = []
        for suffix, side, select in (("mid", 0, 0), ("low", 1, 1)):
            copies.append(f"""\
xbias_{suffix} vdd 0 vdd preset {"vdd" if side else "0"} ibias_cp_{suffix} ibias_ota_{suffix} vmid_{suffix} vcal_{suffix} bias
Nota_{suffix} ibias_ota_{suffix} ibias_ota_{suffix} 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=4.39e-7 pdej=4.39e-7
Ncp_{suffix} ibias_cp_{suffix} ibias_cp_{suffix} 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Cw_vmid_{suffix} vmid_{suffix} 0 {{1f*wire}}
Cw_vcal_{suffix} vcal_{suffix} 0 {{1f*wire}}
Cw_ibias_cp_{suffix} ibias_cp_{suffix} 0 {{1f*wire}}
Cw_ibias_ota_{suffix} ibias_ota_{suffix} 0 {{1f*wire}}""" + ("" if not residual else f"""
xfilter_{suffix} vdd 0 vctrl_{suffix} preset {"vdd" if select else "0"} vmid_{suffix} vcal_{suffix} loop_filter
xpump_{suffix} vdd 0 0 vdd 0 vdd ibias_cp_{suffix} vdd vdd vdd 0 vctrl_{suffix} charge_pump
Cw_vctrl_{suffix} vctrl_{suffix} 0 {{1f*wire}}
.ic v(vctrl_{suffix})={vdd / 2 + PRESET_OFFSET:.6g} v(xfilter_{suffix}.nzero)={vdd / 2 + PRESET_OFFSET:.6g}"""))
        body = f"""\
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vpulse preset_in 0 pulse(0 {vdd:.6g} {PRESET_START - 20e-12:.6e} 20p 20p {PRESET_WIDTH - 20e-12:.6e} 1)
Ndrv1_p preset_b preset_in vdrv vdrv pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndrv1_n preset_b preset_in 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndrv2_p preset preset_b vdrv vdrv pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Ndrv2_n preset preset_b 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Cw_preset preset 0 {{1f*wire}}
{chr(10).join(copies)}
"""
        vectors = "v(preset) v(vmid_mid) v(vcal_mid) v(vcal_low)"
        if residual:
            vectors += " v(vctrl_mid) v(xfilter_mid.nzero) v(vctrl_low) v(xfilter_low.nzero)"
        self.simulate("preset", body, [f"save {vectors}", f"tran 10p {stop:.6e} 0 10p", f"wrdata preset.txt {vectors}"])
        data = self.waveform("preset.txt", stop)
        time, half = data["time"], vdd / 2
        rises = measure.crossings(time, data["v(preset)"], half, "rise")
        falls = measure.crossings(time, data["v(preset)"], half, "fall")
        if len(rises) != 1 or len(falls) != (1 if residual else 0):
            raise BenchError(f"preset rose {len(rises)} and fell {len(falls)} times in the run")
        read = falls[0] if residual else stop
        levels = {name: measure.value_before(time, data[f"v({name})"], read) for name in ("vmid_mid", "vcal_mid", "vcal_low")}
        found = {"vmid_v": levels["vmid_mid"], "vcal_high_v": levels["vcal_mid"], "vcal_low_v": levels["vcal_low"]}
        if residual:
            settled = falls[0] + PRESET_AFTER - 0.1e-9
            found["preset_residual_v"] = abs(max(
                measure.preset_residual(time, [data["v(vctrl_mid)"], data["v(xfilter_mid.nzero)"]], levels["vmid_mid"], settled),
                measure.preset_residual(time, [data["v(vctrl_low)"], data["v(xfilter_low.nzero)"]], levels["vcal_low"], settled),
                key=abs))
        self.log("bias: " + ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in found.items()))
        if not found["vcal_low_v"] < found["vmid_v"] < found["vcal_high_v"]:
            raise BenchError(f"vcal below, vmid and vcal above do not rise: {found}")
        return found

    def filter_values(self):
        """R1, C1 and C2 fitted to the filter's impedance at vctrl, preset off."""
        body = """\
vdd vdd 0 {vdd}
vprobe vctrl 0 dc 0.35 ac 1
xfilter vdd 0 vctrl 0 0 vdd vdd loop_filter
Cw_vctrl vctrl 0 {1f*wire}
"""
        self.simulate("filter", body, ["ac dec 20 1e4 1e10", "let y = -i(vprobe)", "let yr = real(y)",
                                       "let yi = imag(y)", "wrdata filter.txt yr yi"])
        data = measure.load_columns(self.folder / "filter.txt", ["frequency", "yr", "yi"])
        values = measure.filter_fit(data["frequency"], data["yr"] + 1j * data["yi"])
        self.log(f"filter: R1 {values['r1_ohm']:.1f} ohm, C1 {values['c1_f'] * 1e12:.3f} pF, C2 {values['c2_f'] * 1e12:.4f} pF")
        return values

    def regulator_transfer(self, vctrl, load_ohm):
        """vreg/vctrl of the regulator under its bias, loaded by the ring's dynamic resistance."""
        body = f"""\
vdd vdd 0 {{vdd}}
vctrl vctrl 0 dc {vctrl:.6g} ac 1
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
xregulator vdd 0 vdd ibias_ota vctrl vreg regulator
* the running ring's average load at this vctrl
Rring vreg 0 {load_ohm:.6g}
Cw_vctrl vctrl 0 {{1f*wire}}
Cw_vreg vreg 0 {{1f*wire}}
Cw_ibias_cp ibias_cp 0 {{1f*wire}}
Cw_ibias_ota ibias_ota 0 {{1f*wire}}
"""
        self.simulate("regulator", body, ["op", "print v(vreg)", "ac dec 10 1e3 1e10", "let hr = real(v(vreg))",
                                          "let hi = imag(v(vreg))", "wrdata regulator.txt hr hi"])
        data = measure.load_columns(self.folder / "regulator.txt", ["frequency", "hr", "hi"])
        if not data["hr"][0] > 0:
            raise BenchError(f"vreg/vctrl reads {data['hr'][0]:.4g} at {data['frequency'][0]:.3g} Hz")
        self.log(f"regulator: vreg/vctrl {data['hr'][0]:.4f} at {data['frequency'][0]:.3g} Hz")
        return {"gain": float(data["hr"][0]), "f_hz": data["frequency"].tolist(), "h_re": data["hr"].tolist(),
                "h_im": data["hi"].tolist()}

    # PFD, pump and divider

    def pump_body(self, code, vctrl, enable="{vdd}", reference=True, divider=False, period=1.0, pulses=1):
        """PFD, pump and bias at a held vctrl; code may be a list, stepped every CODE_HOLD."""
        vdd = self.vdd
        if isinstance(code, int):
            tie = ["vdd" if bit else "0" for bit in bits(code, 3)]
        else:
            tie = [f"icp{2 - bit}" for bit in range(3)]
        codes = "" if isinstance(code, int) else "\n".join(
            f"vicp{2 - bit} icp{2 - bit} 0 " + pwl(staircase_knots([vdd * bits(value, 3)[bit] for value in code],
                                                                 [CODE_HOLD] * len(code)))
            for bit in range(3))

        def source(on):
            width = min(0.6e-9, period / 2)
            return f"pulse(0 {vdd if on else 0:.6g} 0.3n 20p 20p {width:.6e} {period:.6e} {pulses})"
        return f"""\
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vrefsrc refsrc 0 {source(reference)}
vdivsrc divsrc 0 {source(divider)}
xref1 refsrc refa vdrv 0 reference_inverter
xref2 refa ref vdrv 0 reference_inverter
xdiv1 divsrc diva vdrv 0 reference_inverter
xdiv2 diva div vdrv 0 reference_inverter
ven en 0 {enable}
vhold vctrl 0 {vctrl:.6g}
xbias vdd 0 vdd 0 0 ibias ibias_ota vmid vcal bias
Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
xpfd vdd 0 ref div up upb dn dnb inwin pfd
* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Cw_inwin inwin 0 {{1f*wire}}
xcp vdd 0 up upb dn dnb ibias {tie[0]} {tie[1]} {tie[2]} en vctrl charge_pump
{codes}
Cw_refa refa 0 {{1f*wire}}
Cw_diva diva 0 {{1f*wire}}
Cw_ref ref 0 {{1f*wire}}
Cw_div div 0 {{1f*wire}}
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}
Cw_ibias ibias 0 {{1f*wire}}
Cw_ibias_ota ibias_ota 0 {{1f*wire}}
{DRIVER}
* both flops start cleared, else the operating point can leave them half set
.ic v(xpfd.uq)=0 v(xpfd.dq)=0
"""

    def pump(self, vctrl, codes=range(8), settle_code=None):
        """Up and down current of each code held at vctrl, the PFD's delay and up/dn overlap, and the
        settling of the settle_code's currents after en rises."""
        codes = list(codes)
        stop = CODE_HOLD * len(codes)
        ends = CODE_HOLD * np.arange(1, len(codes) + 1)
        found, delays = {}, []
        for name, reference in (("up", True), ("dn", False)):
            run = f"pump_{name}"
            body = self.pump_body(codes, vctrl, reference=reference, divider=not reference)
            self.simulate(run, body, [f"tran 2p {stop:.6e} 0 10p", f"wrdata {run}.txt v(ref) v(div) v(up) v(dn) i(vhold)"])
            data = self.waveform(f"{run}.txt", stop)
            driven, idle = ("up", "dn") if reference else ("dn", "up")
            currents = []
            for end in ends:
                halves = [measure.held_current(data["time"], data[f"v({driven})"], data[f"v({idle})"], data["i(vhold)"],
                                               (end - CODE_WINDOW * share, end - CODE_WINDOW * (share - 0.5)))
                          for share in (1.0, 0.5)]
                if abs(halves[1] - halves[0]) > 0.01 * abs(halves[1]):
                    raise BenchError(f"{run}: the current still moves {CODE_WINDOW * 1e9:.1f} ns after the code step: {halves}")
                currents.append((halves[0] + halves[1]) / 2 * (1 if reference else -1))
            found["up_a" if reference else "down_a"] = currents
            source = "v(ref)" if reference else "v(div)"
            delays.append(measure.edge_delay(data["time"], data[source], data[f"v({driven})"], self.vdd / 2))
        up, down = found["up_a"], found["down_a"]
        if min(up) <= 0 or min(down) <= 0:
            raise BenchError(f"a pump current has the wrong sign: up {up}, down {down}")

        body = self.pump_body(3, vctrl, reference=True, divider=True, period=4e-9, pulses=3)
        # a 10 ps step cap stopped ngspice on a too-small step at ff after the window sampler joined the PFD
        self.simulate("pump_overlap", body, ["tran 2p 10n 0 5p", "wrdata pump_overlap.txt v(up) v(dn)"])
        data = self.waveform("pump_overlap.txt", 10e-9)
        overlaps = measure.overlaps(data["time"], data["v(up)"], data["v(dn)"], self.vdd / 2)
        found |= {"pfd_s": float(np.mean(delays)), "overlap_s": float(np.mean(overlaps))}

        if settle_code is not None:
            enable = pwl([(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + EDGE, self.vdd)])
            for name, reference in (("up", True), ("dn", False)):
                run = f"pump_enable_{name}"
                body = self.pump_body(settle_code, vctrl, enable=enable, reference=reference, divider=not reference)
                self.simulate(run, body, [f"tran 10p {SETTLE_STOP:.6e} 0 10p", f"wrdata {run}.txt i(vhold)"])
                data = self.waveform(f"{run}.txt", SETTLE_STOP)
                current = data["i(vhold)"] * (1 if reference else -1)
                final = (up if reference else down)[codes.index(settle_code)]
                # trap leaves the held source's current alternating from point to point at ff
                current = measure.trailing_mean(data["time"], current, SETTLE_MEAN)
                found[f"settle_{'up' if reference else 'down'}_s"] = measure.settling_time(
                    data["time"], current, ENABLE_AT, final, SETTLE_SHARE)
        self.log("pump: up " + " ".join(f"{value * 1e6:.2f}" for value in up) + " uA, down "
                 + " ".join(f"{value * 1e6:.2f}" for value in down) + f" uA, PFD {found['pfd_s'] * 1e12:.1f} ps, "
                 f"overlap {found['overlap_s'] * 1e12:.1f} ps"
                 + "".join(f", {key} {found[key] * 1e9:.2f} ns" for key in ("settle_up_s", "settle_down_s") if key in found))
        return found

    def divider_delay(self):
        """clk_div to div_clk delay of the divider at this level's P and S, driven at the level's rate."""
        vdd = self.vdd
        period = 1 / self.target
        tie = ["vdd" if bit else "0" for bit in bits(self.program, 3) + bits(self.swallow, 2)]
        stop = 0.5e-9 + 1.2 / REFERENCE_HZ
        body = f"""\
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vsource clk_source 0 pulse(0 {vdd:.6g} 0.2n 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})
xdrive1 clk_source clk_mid vdrv 0 reference_inverter
xdrive2 clk_mid clk_div vdrv 0 reference_inverter
xdivider vdd 0 clk_div {" ".join(tie)} div_clk divider
xpfd vdd 0 0 div_clk up upb dn dnb inwin pfd
* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Cw_inwin inwin 0 {{1f*wire}}
Cw_clk_mid clk_mid 0 {{1f*wire}}
Cw_clk_div clk_div 0 {{1f*wire}}
Cw_div_clk div_clk 0 {{1f*wire}}
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}
{DRIVER}
"""
        step = min(MAX_STEP, period / STEPS_PER_CYCLE)
        self.simulate("divider", body, [f"tran 1p {stop:.6e} 0 {step:.6e} uic", "wrdata divider.txt v(clk_div) v(div_clk)"],
                      parents=True)
        data = self.waveform("divider.txt", stop)
        delay = measure.divider_delay(data["time"], data["v(clk_div)"], data["v(div_clk)"], vdd / 2)
        self.log(f"divider: {delay * 1e12:.1f} ps from clk_div to div_clk")
        return delay

    # whole loop

    def loop_body(self, band, icp_code, vlock, pump_on, reference_delay, start_high=False):
        vdd = self.vdd
        level = dict(zip(["b2", "b1", "b0"], bits(band, 3))) | dict(zip(["i2", "i1", "i0"], bits(icp_code, 3)))
        level |= dict(zip(["p2", "p1", "p0"], bits(self.program, 3))) | dict(zip(["s1", "s0"], bits(self.swallow, 2)))
        tie = {name: "vdd" if value else "0" for name, value in level.items()}
        # vreg follows vctrl with a gain near 1
        half = vlock / 2
        # with both inputs high at the start, each flop is held as after a reset with its clock
        # high, so that it waits for the next rising edge (at ff it else set up at t = 0)
        held = "" if not start_high else (f"\n+ v(x1.xpfd.u1)=0 v(x1.xpfd.u2)={vdd:.6g} v(x1.xpfd.d1)=0 "
                                          f"v(x1.xpfd.d2)={vdd:.6g}")
        period = 1 / REFERENCE_HZ
        width = period / 2 - 20e-12
        if start_high:
            width = min(width, reference_delay - 120e-12)
            if width < 200e-12:
                raise BenchError(f"a reference that starts high has no room before {reference_delay:.4g} s")
            source = f"PULSE({vdd:.6g} 0 {reference_delay - 20e-12 - width:.6e} 20p 20p {width:.6e} {period:.6e})"
        else:
            source = f"PULSE(0 {vdd:.6g} {reference_delay:.6e} 20p 20p {width:.6e} {period:.6e})"
        return f"""\
vdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
vsource ref_source 0 {source}
xdrive1 ref_source ref_mid vdrv 0 reference_inverter
xdrive2 ref_mid ref vdrv 0 reference_inverter
Cw_ref_mid ref_mid 0 {{1f*wire}}
Cw_ref ref 0 {{1f*wire}}
x1 vdd 0 ref vdd vdd {"vdd" if pump_on else "0"} 0 0 0 {tie["b2"]} {tie["b1"]} {tie["b0"]}
+ {tie["i2"]} {tie["i1"]} {tie["i0"]} {tie["p2"]} {tie["p1"]} {tie["p0"]} {tie["s1"]} {tie["s0"]}
+ clk_out div_clk inwin pll_core
* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Cw_inwin inwin 0 {{1f*wire}}
Cload clk_out 0 {{20f*cscale}}
Cw_clk_out clk_out 0 {{1f*wire}}
{DRIVER}
* The PFD's reset loop gives its operating point a mid-level solution that can
* resolve with dn held high, which would pump from t = 0 with en_cp tied high.
* Its two state latches (uq, dq) are therefore started low, and the reference
* starts at the divider's own level, so that neither input shows an edge at t = 0.
* The ring starts from its mid-level with n3 slightly off. A ring node held at a
* rail would leave the buffer's coupling capacitors a step that takes 10 ns to
* settle, and the divider's rate measured meanwhile would be 0.2 % off at ss.
.ic v(x1.vctrl)={vlock:.6g} v(x1.xfilter.nzero)={vlock:.6g} v(x1.n1)={half:.6g} v(x1.n2)={half:.6g}
+ v(x1.n3)={half + RING_START_OFFSET:.6g} v(x1.xpfd.uq)=0 v(x1.xpfd.dq)=0 v(x1.xpfd.uqb)={vdd:.6g}
+ v(x1.xpfd.dqb)={vdd:.6g}{held}
.save v(ref) v(div_clk) v(x1.clk_div) v(x1.vctrl) v(x1.up) v(x1.dn) i(vdd)
"""

    def time_step(self):
        return min(MAX_STEP, 1 / (STEPS_PER_CYCLE * self.target))

    def first_edges(self, band, icp_code, vlock):
        """Divider's first rising edge, its level at t = 0, the reference driver's delay and the
        divider's own rate against the reference, pump off."""
        trial_delay = 1e-9
        body = self.loop_body(band, icp_code, vlock, False, trial_delay)
        self.simulate("open", body, [f"tran 1p {OPEN_STOP:.6g} 0 {self.time_step():.6g}",
                                     "wrdata open.txt v(ref) v(div_clk) v(x1.clk_div) v(x1.up) v(x1.dn)"], parents=True)
        data = self.waveform("open.txt", OPEN_STOP)
        time, half = data["time"], self.vdd / 2
        ref_edges = measure.crossings(time, data["v(ref)"], half)
        div_edges = measure.crossings(time, data["v(div_clk)"], half)
        if len(ref_edges) < 1 or len(div_edges) < 2:
            raise BenchError(f"open loop gave {len(ref_edges)} reference and {len(div_edges)} divider edges")
        driver = ref_edges[0] - trial_delay
        start_high = bool(data["v(div_clk)"][0] > half)
        slow = np.diff(div_edges).mean() * REFERENCE_HZ
        self.divider_s = measure.divider_delay(time, data["v(x1.clk_div)"], data["v(div_clk)"], half) \
            if "v(x1.clk_div)" in data else None
        self.log(f"open loop: divider edges {div_edges[:3] * 1e9} ns, starting {'high' if start_high else 'low'}, "
                 f"driver delay {driver * 1e12:.1f} ps, divider period {np.diff(div_edges).mean() * 1e9:.4f} ns")
        return div_edges[0], start_high, driver, slow

    def closed_loop(self, band, icp_code, vlock, gain, stop=None, judge_lock=True, cycles=None):
        """Returns the figures, the transistor phase errors and the lock vctrl that the loop was started from."""
        first_divider, start_high, driver, slow = self.first_edges(band, icp_code, vlock)

        # The ring bench runs 0.1 to 0.4 % faster than the whole loop at one vctrl, so the start is
        # moved by the divider's own frequency error, and its first edge scaled to match.
        vlock += float(np.log(slow)) / gain
        first_divider /= slow
        self.log(f"lock vctrl moved to {vlock:.5f} V for a divider {100 * (slow - 1):.3f} % slow")
        delay = first_divider - PHASE_STEP - driver
        if delay < 0:
            raise BenchError(f"the divider's first edge at {first_divider:.4g} s leaves no room for the reference")
        if stop is None:
            stop = first_divider + (AFTER_STEP if cycles is None else cycles / REFERENCE_HZ)
        body = self.loop_body(band, icp_code, vlock, True, delay, start_high)
        # Nine tenths of this run's CPU time is device evaluation, at 3.6 Newton iterations a point with
        # every step at its limit. Sparse in place of KLU, reltol 2e-3 and a looser vntol and abstol
        # each saved less than 5 %, so the solver keeps its defaults.
        seconds = self.simulate("closed", body, [f"tran 1p {stop:.6g} 0 {self.time_step():.6g}",
                                                 "wrdata closed.txt v(ref) v(div_clk) v(x1.vctrl) v(x1.up) v(x1.dn) i(vdd)"],
                                parents=True)
        data = self.waveform("closed.txt", stop)
        time, half = data["time"], self.vdd / 2
        ref_edges = measure.crossings(time, data["v(ref)"], half)
        div_edges = measure.crossings(time, data["v(div_clk)"], half)
        # with both inputs high at t = 0 the PFD gives one joint up and dn pulse, which nets no charge
        quiet = (time > 0.5e-9) & (time < delay + driver - 20e-12)
        if max(data["v(x1.up)"][quiet].max(), data["v(x1.dn)"][quiet].max()) > half:
            raise BenchError("the PFD is not idle before the first compared edges")
        errors = measure.phase_errors(ref_edges, div_edges)
        if abs(errors[0] - PHASE_STEP) > STEP_TOLERANCE:
            raise BenchError(f"the first compared edges are {errors[0] * 1e12:.1f} ps apart, not {PHASE_STEP * 1e12:.0f} ps")
        self.log(f"first phase errors {np.round(errors[:4] * 1e12, 1)} ps, last {np.round(errors[-4:] * 1e12, 1)} ps")
        figures = {"cpu_s": seconds, "vctrl_lock_v": vlock, "errors": errors}
        if judge_lock:
            locked, mean, lock_time = measure.lock_decision(div_edges, errors, np.diff(div_edges), 1 / REFERENCE_HZ)
            end = time[-1]
            power = measure.average_power(time, -data["i(vdd)"], self.vdd, end - POWER_CYCLES / REFERENCE_HZ, end)
            figures |= {"locked": locked, "static_phase_error_ps": mean * 1e12, "lock_ns": lock_time * 1e9,
                        "power_mw": power * 1e3}
        return figures


def run(bench, stop=None):
    """Transistor loop alone: the band nearest at mid-rail, its lock point and the closed loop."""
    band, vlock, gain = bench.lock_point()
    icp_code = choose_icp(gain)
    figures = bench.closed_loop(band, icp_code, vlock, gain, stop)
    figures |= {"band": band, "icp_code": icp_code, "k_lock_per_v": gain}
    figures["bench_cpu_s"] = sum(bench.cpu.values())
    return figures


ORDER = ["locked", "static_phase_error_ps", "lock_ns", "power_mw", "cpu_s", "band", "icp_code",
         "vctrl_lock_v", "k_lock_per_v", "bench_cpu_s"]


# parameter dict

def table_points(bias):
    """Window ends, vcal below, vmid and vcal above, and a point half-way out from each vcal."""
    low, high = WINDOW_V
    points = [low, (low + bias["vcal_low_v"]) / 2, bias["vcal_low_v"], bias["vmid_v"], bias["vcal_high_v"],
              (bias["vcal_high_v"] + high) / 2, high]
    if np.any(np.diff(points) <= 0.005):
        raise BenchError(f"vcal below, vmid and vcal above do not lie inside the window in order: {bias}")
    return points


def choose(table_rows, points, bias, level):
    """The sequencer's band and pump code for level from one temperature's table."""
    from model import search

    def at(vctrl):
        index = points.index(vctrl)
        return [search.count(float(table_rows[band][index]), REFERENCE_HZ) for band in range(8)]

    choice = search.search(at(bias["vmid_v"]), at(bias["vcal_high_v"]), at(bias["vcal_low_v"]), levels=[level])[0]
    if not choice.accepted:
        raise BenchError(f"the search rule refuses level {level}: band {choice.band}, offset {choice.offset_mv}")
    return choice


def predicted_lock(rows, points, band, target):
    """vctrl at which band reaches target, interpolated in ln f."""
    frequencies = np.log(np.asarray(rows[band], dtype=float))
    if not frequencies[0] <= math.log(target) <= frequencies[-1]:
        raise BenchError(f"band {band} spans {math.exp(frequencies[0]):.4g} to {math.exp(frequencies[-1]):.4g} Hz, "
                         f"not {target:.4g} Hz")
    return float(np.interp(math.log(target), frequencies, points))


def check_parameters(params, full=True):
    """Every entry the model reads is present and finite; BenchError names the first that is not."""
    def walk(node, path):
        if isinstance(node, dict):
            for key, value in node.items():
                walk(value, f"{path}.{key}" if path else str(key))
        elif isinstance(node, (list, tuple)):
            if not node:
                raise BenchError(f"parameter {path} is empty")
            for index, value in enumerate(node):
                walk(value, f"{path}[{index}]")
        elif isinstance(node, str) and path == "corner":
            pass
        elif node is None and path == "noise":
            pass
        elif isinstance(node, bool) or not isinstance(node, (int, float)):
            raise BenchError(f"parameter {path} is {node!r}")
        elif isinstance(node, float) and not math.isfinite(node):
            raise BenchError(f"parameter {path} is not finite")

    required = ["corner", "temp_c", "vdd", "rscale", "cscale", "wire", "f_ref_hz", "window_v", "vmid_v",
                "vcal_high_v", "vcal_low_v", "band_table", "pump.up_a", "pump.down_a", "pump_design_ratio",
                "filter.r1_ohm", "filter.c1_f", "filter.c2_f", "regulator.gain", "regulator.f_hz",
                "regulator.h_re", "regulator.h_im", "delays.pfd_s", "delays.divider_s", "pfd_overlap_s"]
    if full:
        required += ["pump.settle_up_s", "pump.settle_down_s", "preset_residual_v", "supply.df_rel_per_v",
                     "supply.buffer_delay_s_per_v", "noise"]
    for name in required:
        node = params
        for key in name.split("."):
            if not isinstance(node, dict) or key not in node:
                raise BenchError(f"parameter {name} is missing")
            node = node[key]
        if node is None and name != "noise":
            raise BenchError(f"parameter {name} is missing")
    walk(params, "")
    for name in ("up_a", "down_a"):
        if len(params["pump"][name]) != 8:
            raise BenchError(f"parameter pump.{name} holds {len(params['pump'][name])} codes, not 8")
    for key, table in params["band_table"].items():
        points = table["vctrl_v"]
        if len(points) < (7 if full else 3) or np.any(np.diff(points) <= 0):
            raise BenchError(f"band_table.{key}.vctrl_v is not a rising list of enough points: {points}")
        for band, row in table["f_hz"].items():
            if len(row) != len(points) or np.any(np.diff(row) <= 0):
                raise BenchError(f"band_table.{key}.f_hz.{band} does not rise with vctrl: {row}")
    if full and set(params["band_table"]) != {"0", "105"}:
        raise BenchError(f"band_table holds {sorted(params['band_table'])}, not 0 and 105")
    return params


def corner_parameters(environment):
    return {"corner": environment.get("SIGNOFF_CORNER", "?"), "temp_c": float(environment["SIGNOFF_TEMP"]),
            "vdd": float(environment["SIGNOFF_VDD"]), "rscale": float(environment["SIGNOFF_RSCALE"]),
            "cscale": float(environment["SIGNOFF_CSCALE"]), "wire": float(environment.get("SIGNOFF_WIRE", "1")),
            "f_ref_hz": REFERENCE_HZ, "window_v": list(WINDOW_V), "pump_design_ratio": PUMP_DESIGN_RATIO}


def table_entry(points, rows):
    return {"vctrl_v": [float(point) for point in points],
            "f_hz": {str(band): [float(value) for value in row] for band, row in sorted(rows.items())}}


class Stopwatch:
    """CPU seconds of ngspice and of this process for each named part of a bench."""

    def __init__(self, bench):
        self.bench = bench
        self.parts = {}

    def __call__(self, name, action, *arguments, **keywords):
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


def plain(value):
    """NumPy arrays and scalars as lists and floats, for the parameter dict."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.integer):
        return int(value)
    if isinstance(value, np.floating):
        return float(value)
    return value


def measure_parameters(bench, params, watch, level, table, points, bias, lock_v, divider=True, operating=None,
                       settle=True):
    """Pump, filter, regulator, delays and overlap at level's lock point, into params.

    Without settle the pump's settling is not run.
    """
    choice = choose(table, points, bias, level)
    if operating is None:
        operating = watch("operating point", bench.operating_point, choice.band, lock_v)
    pump = watch("pump", bench.pump, operating["vctrl_v"], settle_code=choice.code if settle else None)
    params["pump"] = {"up_a": pump["up_a"], "down_a": pump["down_a"]}
    if settle:
        params["pump"] |= {"settle_up_s": pump["settle_up_s"], "settle_down_s": pump["settle_down_s"]}
    params["filter"] = watch("filter", bench.filter_values)
    params["regulator"] = watch("regulator", bench.regulator_transfer, operating["vctrl_v"], operating["load_ohm"])
    params["delays"] = {"pfd_s": pump["pfd_s"], "divider_s": watch("divider", bench.divider_delay) if divider else None}
    params["pfd_overlap_s"] = pump["overlap_s"]
    params["noise"] = None
    return choice, operating


def common_parameters(bench, environment, watch, residual=True, temps=TEMPERATURES_C):
    """Corner entries, bias levels and the band table at temps, both temperature ends unless told."""
    params = corner_parameters(environment)
    bias = watch("bias and preset", bench.preset, residual=residual)
    params |= bias
    points = table_points(bias)
    table = watch("band table", bench.band_table, temps, points)
    params["band_table"] = {f"{key:g}": table_entry(points, rows) for key, rows in table.items()}
    return params, bias, points, table


def model_bench(bench, environment, watch):
    """Parameters of the corner, then the model's figures."""
    import model
    if coverage_run(environment):
        return coverage_bench(bench, environment, watch), {"coverage_only": 1}
    params, bias, points, table = common_parameters(bench, environment, watch)
    temp = params["temp_c"]
    nearest = min(TEMPERATURES_C, key=lambda end: abs(end - temp))

    # level 10's lock point from the table nearest the run's temperature
    choice = choose(table[nearest], points, bias, 10)
    guess = predicted_lock(table[nearest], points, choice.band, TARGET_HZ)
    choice, operating = measure_parameters(bench, params, watch, 10, table[nearest], points, bias, guess)
    spots = supply_points(table, points, bias, temp, choice.band, operating["vctrl_v"])
    params["supply"] = watch("supply", supply_parameters, bench, spots)
    if params["corner"] == "ss":
        params["noise"] = watch("noise", noise_parameters, bench, table[nearest], points, bias)
    params = check_parameters(plain(params))
    (bench.folder / "parameters.json").write_text(json_text(params))
    figures = watch("model", model.evaluate, params)
    for name, item in model.extremes(params).items():
        bench.log(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in item.items()))
    return figures, {"band_10": choice.band, "icp_code_10": choice.code, "vctrl_10_v": operating["vctrl_v"],
                     "k_10_per_v": operating["k_per_v"], "df_rel_per_v": params["supply"]["df_rel_per_v"],
                     "buffer_delay_ps_per_v": params["supply"]["buffer_delay_s_per_v"] * 1e12}


class MeasuredCurves:
    """Band curves at one temperature, each over the points measured for it so far.

    Between a band's points ln f is the model's monotone cubic, whose piece next to a window end
    rests on the three points nearest that end. A lock point is judged against the window's
    guard, so a curve is only needed out to the end that some level's frequency lies toward.
    """

    def __init__(self, window):
        self.window = window
        self.points = {band: {} for band in range(8)}

    def add(self, band, points, frequencies):
        self.points[band].update((float(point), float(value)) for point, value in zip(points, frequencies))

    def curve(self, band):
        points = sorted(self.points[band])
        values = np.array([self.points[band][point] for point in points])
        if len(points) < 2 or np.any(values <= 0) or np.any(np.diff(values) <= 0):
            raise BenchError(f"band {band} has no rising curve: {dict(zip(points, values))}")
        return points, values

    def frequency(self, band, vctrl):
        for point, value in self.points[band].items():
            if abs(point - vctrl) < 1e-9:
                return value
        raise BenchError(f"band {band} is not measured at {vctrl:.4f} V")

    def lock(self, band, frequency_hz):
        from model.parameters import BandTable
        points, values = self.curve(band)
        if frequency_hz < values[0] and points[0] > self.window[0] + 1e-9 \
                or frequency_hz > values[-1] and points[-1] < self.window[1] - 1e-9:
            raise BenchError(f"band {band} is not measured out to {frequency_hz / 1e9:.3f} GHz")
        return BandTable(points, np.log(values)[np.newaxis, :]).lock(0, frequency_hz)


def coverage_corner(params, tables):
    """The entries the coverage reads, checked, with the measured curves at each temperature end."""
    check = plain(params)
    for name in ("vmid_v", "vcal_high_v", "vcal_low_v", "f_ref_hz", "calibration_temp_c"):
        if not isinstance(check.get(name), float) or not math.isfinite(check[name]):
            raise BenchError(f"parameter {name} is missing or not finite")
    if set(tables) != set(TEMPERATURES_C):
        raise BenchError(f"curves at {sorted(tables)} C, not at both temperature ends")
    return types.SimpleNamespace(tables=tables, vmid_v=check["vmid_v"], vcal_high_v=check["vcal_high_v"],
                                 vcal_low_v=check["vcal_low_v"], f_ref_hz=check["f_ref_hz"],
                                 window_v=tuple(check["window_v"]), calibration_temp_c=check["calibration_temp_c"])


def coverage_figures(corner):
    """Levels left uncovered by a calibration at the corner's calibration temperature, judged at both ends."""
    from model import coverage
    for item in coverage.calibrate(corner, corner.calibration_temp_c):
        if not item.covered:
            print(f"level {item.level} uncovered, bands {item.bands}: {item.reason}", file=sys.stderr)
    return {"uncovered_levels": coverage.uncovered_levels(corner)}


def kept_frequencies(corner):
    """Output frequency of each level that the search keeps on a band, by band, at any counting error."""
    from model import coverage
    kept = {}
    for level, choices in coverage.search_outcomes(corner, corner.calibration_temp_c).items():
        for choice in choices:
            if choice.accepted:
                kept.setdefault(choice.band, set()).add(coverage.f_out_hz(level, corner.f_ref_hz))
    return kept


def measure_ends(bench, corner, points, kept):
    """The kept bands at the other temperature end, then each curve out to the window end a level needs."""
    calibration = corner.calibration_temp_c
    other = next(end for end in TEMPERATURES_C if end != calibration)
    middle = points[2:5]
    # a ring runs up to 1.45 times faster at 105 C than at 0 C
    longest, fastest = (1.3, 0.65) if other > calibration else (1.6, 0.95)
    for band in sorted(kept, reverse=True):
        rates = np.array([corner.tables[calibration].frequency(band, point) for point in middle])
        found = bench.band_curve(f"middle_{other:g}c_b{band}", band, middle, longest / rates, other,
                                 fastest / rates.max())
        corner.tables[other].add(band, middle, found)

    for end in TEMPERATURES_C:
        curves = corner.tables[end]
        for band, targets in sorted(kept.items(), reverse=True):
            bottom, top = curves.frequency(band, points[2]), curves.frequency(band, points[4])
            if min(targets) < bottom:
                # the window's bottom runs down to about 0.46 of vcal below's rate
                lower = points[:2]
                periods = 1.3 / bottom * np.exp(8.0 * (points[2] - np.asarray(lower)))
                curves.add(band, lower, bench.band_curve(f"bottom_{end:g}c_b{band}", band, lower, periods, end,
                                                         0.9 / bottom))
            if max(targets) > top:
                upper = points[5:]
                curves.add(band, upper, bench.band_curve(f"top_{end:g}c_b{band}", band, upper, [1.3 / top] * 2, end,
                                                         0.7 / top))


def coverage_bench(bench, environment, watch):
    """Levels uncovered by a calibration at the temperature end nearest the run, judged at both ends.

    Every band is counted at vcal below, vmid and vcal above at the calibration temperature. Only
    the bands that the search keeps for a level are measured at the other end, and only out to a
    window end where a level's frequency lies beyond vcal.
    """
    params = corner_parameters(environment)
    bias = watch("bias and preset", bench.preset, residual=False)
    params |= bias
    points = table_points(bias)
    calibration = min(TEMPERATURES_C, key=lambda end: abs(end - params["temp_c"]))
    params["calibration_temp_c"] = float(calibration)
    corner = coverage_corner(params, {end: MeasuredCurves(WINDOW_V) for end in TEMPERATURES_C})

    counted = watch("band counts", bench.band_table, [calibration], points[2:5])[calibration]
    for band, row in counted.items():
        corner.tables[calibration].add(band, points[2:5], row)
    kept = kept_frequencies(corner)
    bench.log("kept bands: " + ", ".join(f"{band} for {sorted(round(value / 1e9, 2) for value in targets)} GHz"
                                         for band, targets in sorted(kept.items())))
    watch("band ends", measure_ends, bench, corner, points, kept)
    return watch("model", coverage_figures, corner)


def rows_at(table, temp):
    """Band rows at temp, blended in ln f between the two temperature ends as the model blends them."""
    cold, hot = TEMPERATURES_C
    share = min(1.0, max(0.0, (temp - cold) / (hot - cold)))
    return {band: np.exp((1 - share) * np.log(table[cold][band]) + share * np.log(table[hot][band]))
            for band in table[cold]}


def supply_points(table, points, bias, temp, band, vlock):
    """Band, vctrl and expected frequency at the supply bench's three lock points, at the run's temperature.

    Level 0 takes the band that the search gives it on the table nearest the run, level 10 its
    measured lock point, and the third lies 100 mV above vmid in level 10's band, the highest
    lock vctrl that the search accepts for any level.
    """
    from model import search
    nearest = min(TEMPERATURES_C, key=lambda end: abs(end - temp))
    rows = rows_at(table, temp)

    def expected(band, vctrl):
        return float(np.exp(np.interp(vctrl, points, np.log(rows[band]))))

    low = choose(table[nearest], points, bias, 0).band
    top = bias["vmid_v"] + search.ACCEPT_ABOVE_MV * 1e-3
    return {"2g5": {"band": low, "vctrl_v": predicted_lock(rows, points, low, 10 * REFERENCE_HZ),
                    "f_hz": 10 * REFERENCE_HZ},
            "5g0": {"band": band, "vctrl_v": vlock, "f_hz": TARGET_HZ},
            "top": {"band": band, "vctrl_v": top, "f_hz": expected(band, top)}}


def supply_parameters(bench, spots):
    """Ring df/f and buffer delay change per volt of vdd, each at its worst over the lock points."""
    import supply
    measured = supply.SupplyBench(bench)
    found = {}
    for label, spot in spots.items():
        found[label] = measured.sensitivity(label, spot["band"], spot["vctrl_v"], spot["f_hz"])
        if abs(found[label]["rate"] / spot["f_hz"] - 1) > supply.LOCK_TOLERANCE:
            raise BenchError(f"supply point {label}: the ring runs at {found[label]['rate'] / 1e9:.4f} GHz, not near "
                             f"{spot['f_hz'] / 1e9:.4f} GHz")
    worst = supply.worst_sensitivities(found)
    bench.log(f"supply: worst df/f {worst['df_rel_per_v']:+.5f} per V, "
              f"worst buffer delay {worst['buffer_delay_s_per_v'] * 1e12:+.1f} ps/V")
    return worst


def noise_parameters(bench, rows, points, bias):
    import noise
    offsets = np.logspace(4, 8, 41)
    found = {"f_hz": offsets.tolist()}
    for level in (0, 10):
        choice = choose(rows, points, bias, level)
        f_out = (10 + level) * REFERENCE_HZ
        vctrl = predicted_lock(rows, points, choice.band, f_out)
        spectra = plain(noise.measure(bench, choice.band, vctrl, choice.code, f_out, offsets))
        # the estimate's notes in words stay in the log
        for key in [key for key, value in spectra.items() if isinstance(value, str)]:
            bench.log(f"noise at level {level}, {key}: {spectra.pop(key)}")
        found[f"level{level}"] = {"f_out_hz": f_out, "band": choice.band, "vctrl_v": vctrl, "icp_code": choice.code,
                                  **spectra}
    return found


def json_text(params):
    import json
    return json.dumps(params, indent=1)


def loop_bench(bench, environment, watch, judge_lock):
    """The corner's parameters, the closed loop at the bench's level and the model's phase step beside it.

    The band table is measured at the run's own temperature alone. Band and pump code come from the
    search rule on its counts, and the phase step runs on it. The parameter dict holds what a loop
    started in lock reads, with the divider's delay from the open-loop run.
    """
    from model import packets, parameters
    temp = float(environment["SIGNOFF_TEMP"])
    params, bias, points, table = common_parameters(bench, environment, watch, residual=False, temps=[temp])
    rows = table[temp]
    choice = choose(rows, points, bias, bench.level)
    operating = watch("operating point", bench.lock, choice.band, bias["vmid_v"] + choice.offset_mv * 1e-3)
    measure_parameters(bench, params, watch, bench.level, rows, points, bias, operating["vctrl_v"], divider=False,
                       operating=operating, settle=False)
    band, code = choice.band, choice.code
    cycles = None if judge_lock else COMPARE_CYCLES - 0.5
    figures = watch("closed loop", bench.closed_loop, band, code, operating["vctrl_v"], operating["k_per_v"],
                    cycles=cycles, judge_lock=judge_lock)
    params["delays"]["divider_s"] = bench.divider_s
    params = check_parameters(plain(params), full=False)
    (bench.folder / "parameters.json").write_text(json_text(params))
    predicted = watch("model", lambda: packets.phase_step(parameters.step_corner(params, temp), bench.level, band,
                                                          figures["vctrl_lock_v"], code, PHASE_STEP, COMPARE_CYCLES,
                                                          temp))
    bench.log(f"model phase errors {np.round(np.asarray(predicted[:8]) * 1e12, 1)} ps")
    error = measure.model_error_pct(predicted, figures["errors"], PHASE_STEP, COMPARE_CYCLES)
    result = {"model_error_pct": error, "band": band, "icp_code": code, "vctrl_lock_v": figures["vctrl_lock_v"],
              "k_lock_per_v": operating["k_per_v"]}
    if judge_lock:
        result |= {name: figures[name] for name in ("locked", "static_phase_error_ps", "lock_ns", "power_mw")}
    return result


MODEL_FIGURES = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_2g5_ps", "jitter_5g0_ps", "supply_jitter_pp_ps",
                 "supply_jitter_loop_pp_ps", "supply_jitter_buffer_pp_ps", "relock_ns", "uncovered_levels"]
LOOP_FIGURES = ["locked", "static_phase_error_ps", "lock_ns", "power_mw", "model_error_pct", "band", "icp_code",
                "vctrl_lock_v", "k_lock_per_v"]
LOW_FIGURES = ["model_error_pct", "band", "icp_code", "vctrl_lock_v", "k_lock_per_v"]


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


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in ("model", "loop", "loop_low"):
        print("usage: loop.py model | loop | loop_low", file=sys.stderr)
        return 2
    kind = arguments[0]
    sys.path.insert(0, str(ROOT))
    environment = os.environ
    folder = Path(environment["SIGNOFF_DIR"])
    bench = LoopBench(folder, environment["SIGNOFF_HEADER"], [environment["SIGNOFF_NETLIST"]],
                      environment["SIGNOFF_VDD"], log=lambda text: print(text, file=sys.stderr, flush=True),
                      level=0 if kind == "loop_low" else 10)
    print(f"bench {kind}, corner {environment.get('SIGNOFF_CORNER', '?')}, {environment.get('SIGNOFF_TEMP', '?')} C",
          file=sys.stderr, flush=True)
    watch = Stopwatch(bench)
    try:
        if kind == "model":
            figures, extra = model_bench(bench, environment, watch)
            if extra.get("coverage_only"):
                lines = checked_figures(figures, ["uncovered_levels"])
            else:
                shares = sorted(name for name in figures if name.startswith(("jitter_2g5_", "jitter_5g0_"))
                                and name not in MODEL_FIGURES)
                lines = checked_figures(figures, MODEL_FIGURES + shares, optional=("jitter_2g5_ps", "jitter_5g0_ps"))
                lines += checked_figures(extra, list(extra))
        else:
            figures = loop_bench(bench, environment, watch, judge_lock=kind == "loop")
            lines = checked_figures(figures, LOOP_FIGURES if kind == "loop" else LOW_FIGURES)
    except Exception as failure:  # noqa: BLE001
        print(f"{kind} bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1
    for name, value in lines:
        measure.figure(name, value)
    for name, seconds in watch.parts.items():
        measure.figure("cpu_" + re.sub(r"\W+", "_", name) + "_s", seconds)
    measure.figure("cpu_s", sum(bench.cpu.values()) + time.process_time())
    return 0


if __name__ == "__main__":
    sys.exit(main())
