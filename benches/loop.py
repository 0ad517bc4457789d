"""Closed loop on transistors at level 10, started at the measured lock point with a 100 ps phase step."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARENTS = [ROOT / "circuits" / "divider.sp", ROOT / "circuits" / "pll_core.sp"]

REFERENCE_HZ = 250e6
TARGET_HZ = 5.0e9
PROGRAM, SWALLOW = 6, 2
ICP_K_TOP = 7.2
ICP_RATIO = 1.2
PHASE_STEP = 100e-12
STEP_TOLERANCE = 5e-12
WINDOW_V = (0.20, 0.50)
BAND_RATIO = 1.16

RING_SETTLE = 2.5e-9
RING_STOP = 4.5e-9
OPEN_STOP = 10e-9
CLOSED_STOP = 300e-9
POWER_CYCLES = 10
STEPS_PER_CYCLE = 50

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


class LoopBench:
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

    def simulate(self, name, body, control, parents=False):
        """Write NAME.sp, run it in the folder and return ngspice's CPU seconds."""
        includes = [self.header, *self.netlists, *(PARENTS if parents else [])]
        # rshunt gives the TSPC and bank nodes that float at DC a path, without which the
        # operating point does not converge; 1 Gohm on vctrl moves the phase by 0.2 ps at most
        lines = [f"loop bench: {name}", *(f'.include "{path}"' for path in includes), "", body.strip(), "",
                 ".options method=trap rshunt=1e9", ".control", "set wr_singlescale", "set wr_vecnames",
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

    def ring_frequencies(self, name, points):
        """Output frequency for each (band, vctrl) in points, one short transient each."""
        vdd = self.vdd
        body = f"""\
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vdd / 2:.6g}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
* stands in for the pump's bias diode
Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
xregulator vdd 0 vdd ibias_ota vctrl vreg regulator
xring vreg 0 vdd band2 band1 band0 n1 n2 n3 ring
xbuffer vdd 0 vreg n1 n2 clk_out clk_div output_buffer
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
.save v(clk_out)
"""
        control = []
        for index, (band, vctrl) in enumerate(points):
            control += [f"alter vband{2 - bit} dc = {vdd * value:.6g}" for bit, value in enumerate(bits(band, 3))]
            control += [f"alter vctrl dc = {vctrl:.6g}", f"tran 1p {RING_STOP:.6g} 0 2p",
                        f"wrdata {name}_{index}.txt v(clk_out)", "destroy all"]
        self.simulate(name, body, control)
        found = []
        for index, (band, vctrl) in enumerate(points):
            data = self.waveform(f"{name}_{index}.txt", RING_STOP)
            edges = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2)
            edges = edges[edges > RING_SETTLE]
            found.append(measure.frequency(edges))
            self.log(f"band {band} vctrl {vctrl:.4f} V: {found[-1] / 1e9:.4f} GHz")
        return found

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
            return min(found, key=lambda band: abs(np.log(found[band] / TARGET_HZ)))

        # bands lie about 1.16 apart, so one run predicts the rest
        visit([4])
        guess = min(7, max(0, 4 + int(round(np.log(TARGET_HZ / found[4]) / np.log(BAND_RATIO)))))
        visit([guess])
        while True:
            band = nearest()
            toward = band + (1 if found[band] < TARGET_HZ else -1)
            if not 0 <= toward <= 7 or toward in found:
                break
            visit([toward])

        low, high = WINDOW_V
        sweep = [middle - 0.05, middle, middle + 0.05]
        swept = self.ring_frequencies("sweep", [(band, sweep[0]), (band, sweep[2])])
        swept.insert(1, found[band])
        if not swept[0] <= TARGET_HZ <= swept[-1]:
            ends = self.ring_frequencies("ends", [(band, low), (band, high)])
            sweep, swept = [low, *sweep, high], [ends[0], *swept, ends[1]]
        swept = np.array(swept)
        if np.any(np.diff(swept) <= 0):
            raise BenchError(f"band {band} does not rise with vctrl: {swept}")
        if not swept[0] <= TARGET_HZ <= swept[-1]:
            raise BenchError(f"band {band} spans {swept[0]:.4g} to {swept[-1]:.4g} Hz, not the target")
        guess = float(np.interp(np.log(TARGET_HZ), np.log(swept), sweep))

        delta = 0.01
        near = [guess - delta, guess + delta]
        fine = np.array(self.ring_frequencies("lock", [(band, vctrl) for vctrl in near]))
        if not fine[1] > fine[0]:
            raise BenchError(f"band {band} does not rise with vctrl near {guess:.4f} V: {fine}")
        gain = float(np.log(fine[1] / fine[0]) / (2 * delta))
        vlock = guess + float(np.log(TARGET_HZ / np.sqrt(fine[0] * fine[1]))) / gain
        if not low <= vlock <= high:
            raise BenchError(f"lock at {vlock:.4f} V is outside the window")
        return band, vlock, gain

    # whole loop

    def loop_body(self, band, icp_code, vlock, pump_on, reference_delay, start_high=False):
        vdd = self.vdd
        level = dict(zip(["b2", "b1", "b0"], bits(band, 3))) | dict(zip(["i2", "i1", "i0"], bits(icp_code, 3)))
        level |= dict(zip(["p2", "p1", "p0"], bits(PROGRAM, 3))) | dict(zip(["s1", "s0"], bits(SWALLOW, 2)))
        tie = {name: "vdd" if value else "0" for name, value in level.items()}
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
+ clk_out div_clk pll_core
Cload clk_out 0 {{20f*cscale}}
Cw_clk_out clk_out 0 {{1f*wire}}
{DRIVER}
* The PFD's reset loop gives its operating point a mid-level solution that can
* resolve with dn held high, which would pump from t = 0 with en_cp tied high.
* Its two state latches (uq, dq) are therefore started low, and the reference
* starts at the divider's own level, so that neither input shows an edge at t = 0.
.ic v(x1.vctrl)={vlock:.6g} v(x1.xfilter.nzero)={vlock:.6g} v(x1.n1)=0
+ v(x1.xpfd.uq)=0 v(x1.xpfd.dq)=0
.save v(ref) v(div_clk) v(x1.vctrl) v(x1.up) v(x1.dn) i(vdd)
"""

    def first_edges(self, band, icp_code, vlock):
        """Divider's first rising edge, its level at t = 0 and the reference driver's delay, pump off."""
        trial_delay = 1e-9
        body = self.loop_body(band, icp_code, vlock, False, trial_delay)
        step = 1 / (STEPS_PER_CYCLE * TARGET_HZ)
        self.simulate("open", body, [f"tran 1p {OPEN_STOP:.6g} 0 {step:.6g}",
                                     "wrdata open.txt v(ref) v(div_clk) v(x1.up) v(x1.dn)"], parents=True)
        data = self.waveform("open.txt", OPEN_STOP)
        time, half = data["time"], self.vdd / 2
        ref_edges = measure.crossings(time, data["v(ref)"], half)
        div_edges = measure.crossings(time, data["v(div_clk)"], half)
        if len(ref_edges) < 1 or len(div_edges) < 2:
            raise BenchError(f"open loop gave {len(ref_edges)} reference and {len(div_edges)} divider edges")
        driver = ref_edges[0] - trial_delay
        start_high = bool(data["v(div_clk)"][0] > half)
        slow = np.diff(div_edges).mean() * REFERENCE_HZ
        self.log(f"open loop: divider edges {div_edges[:3] * 1e9} ns, starting {'high' if start_high else 'low'}, "
                 f"driver delay {driver * 1e12:.1f} ps, divider period {np.diff(div_edges).mean() * 1e9:.4f} ns")
        return div_edges[0], start_high, driver, slow

    def closed_loop(self, band, icp_code, vlock, gain, stop=CLOSED_STOP):
        """Returns the figures and the lock vctrl that the loop was started from."""
        first_divider, start_high, driver, slow = self.first_edges(band, icp_code, vlock)

        # The ring bench runs 0.1 to 0.4 % faster than the whole loop at one vctrl, so the start is
        # moved by the divider's own frequency error, and its first edge scaled to match.
        vlock += float(np.log(slow)) / gain
        first_divider /= slow
        self.log(f"lock vctrl moved to {vlock:.5f} V for a divider {100 * (slow - 1):.3f} % slow")
        delay = first_divider - PHASE_STEP - driver
        if delay < 0:
            raise BenchError(f"the divider's first edge at {first_divider:.4g} s leaves no room for the reference")
        body = self.loop_body(band, icp_code, vlock, True, delay, start_high)
        step = 1 / (STEPS_PER_CYCLE * TARGET_HZ)
        seconds = self.simulate("closed", body, [f"tran 1p {stop:.6g} 0 {step:.6g}",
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
        locked, mean, lock_time = measure.lock_decision(div_edges, errors, np.diff(div_edges), 1 / REFERENCE_HZ)
        end = time[-1]
        power = measure.average_power(time, -data["i(vdd)"], self.vdd, end - POWER_CYCLES / REFERENCE_HZ, end)
        return {"locked": locked, "static_phase_error_ps": mean * 1e12, "lock_ns": lock_time * 1e9,
                "power_mw": power * 1e3, "cpu_s": seconds, "vctrl_lock_v": vlock}


def choose_icp(gain):
    return int(np.clip(np.floor(np.log(ICP_K_TOP / gain) / np.log(ICP_RATIO) + 0.5), 0, 7))


def run(bench, stop=CLOSED_STOP):
    band, vlock, gain = bench.lock_point()
    icp_code = choose_icp(gain)
    figures = bench.closed_loop(band, icp_code, vlock, gain, stop)
    figures |= {"band": band, "icp_code": icp_code, "k_lock_per_v": gain}
    figures["bench_cpu_s"] = sum(bench.cpu.values())
    return figures


ORDER = ["locked", "static_phase_error_ps", "lock_ns", "power_mw", "cpu_s", "band", "icp_code",
         "vctrl_lock_v", "k_lock_per_v", "bench_cpu_s"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    bench = LoopBench(folder, os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]],
                      os.environ["SIGNOFF_VDD"], log=lambda text: print(text, file=sys.stderr, flush=True))
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr, flush=True)
    try:
        figures = run(bench)
    except (BenchError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1
    for name in ORDER:
        measure.figure(name, figures[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
