"""Bench loop: the transistor loop at levels 10 and 0 on one set of block runs, beside the model's phase step."""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from blocks import (Blocks, check_parameters, choose, choose_icp, common_parameters, json_text,  # noqa: E402
                    measure_parameters, plain)
from spice import (DRIVER, MAX_STEP, REFERENCE_HZ, ROOT, STEPS_PER_CYCLE, BenchError, Stopwatch, bits,  # noqa: E402
                   checked_figures)

PHASE_STEP = 100e-12
STEP_TOLERANCE = 5e-12
OPEN_STOP = 10e-9
COMPARE_CYCLES = 30
POWER_CYCLES = 10
RING_START_OFFSET = 0.012

# The slowest lock seen came 84 ns into the run (ff). The run leaves five reference cycles of
# margin past it, and lock must then hold for 16 cycles, the count of the controller's own lock
# detector. The hold is judged on the 16 periods after the last edge outside the band, one edge more.
# Keep the end fixed: the error still settles through the filter's zero at the end, so an earlier
# end moves the static phase error, and at ff the lock time, even where lock holds.
SLOWEST_LOCK = 84e-9
LOCK_MARGIN_CYCLES = 5
HOLD_CYCLES = 16
AFTER_STEP = SLOWEST_LOCK + (LOCK_MARGIN_CYCLES + HOLD_CYCLES + 1.5) / REFERENCE_HZ

# inwin is read a quarter period after the later edge of each held cycle, well past the sampler's
# delay chain and before the run ends
INWIN_READ = 0.25

LOOP_FIGURES = ["locked", "static_phase_error_ps", "lock_ns", "power_mw", "model_error_pct", "band", "icp_code",
                "vctrl_lock_v", "k_lock_per_v", "inwin_low_cycles"]
LOW_FIGURES = {"model_error_pct": "model_error_low_pct", "band": "band_low", "icp_code": "icp_code_low",
               "vctrl_lock_v": "vctrl_lock_low_v", "k_lock_per_v": "k_lock_low_per_v"}


class TransistorLoop(Blocks):
    """The whole core on transistors at the bench's level, opened and then closed on a phase step."""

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
.save v(ref) v(div_clk) v(x1.clk_div) v(x1.vctrl) v(x1.up) v(x1.dn) v(inwin) i(vdd)
"""

    def time_step(self):
        return min(MAX_STEP, 1 / (STEPS_PER_CYCLE * self.target))

    def first_edges(self, band, icp_code, vlock):
        """Divider's first rising edge, its level at t = 0, the reference driver's delay and the
        divider's own rate against the reference, pump off."""
        trial_delay = 1e-9
        body = self.loop_body(band, icp_code, vlock, False, trial_delay)
        name = f"open{self.tag}"
        self.simulate(name, body, [f"tran 1p {OPEN_STOP:.6g} 0 {self.time_step():.6g}",
                                   f"wrdata {name}.txt v(ref) v(div_clk) v(x1.clk_div) v(x1.up) v(x1.dn)"], parents=True)
        data = self.waveform(f"{name}.txt", OPEN_STOP)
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
        name = f"closed{self.tag}"
        seconds = self.simulate(name, body, [f"tran 1p {stop:.6g} 0 {self.time_step():.6g}",
                                             f"wrdata {name}.txt v(ref) v(div_clk) v(x1.vctrl) v(x1.up) v(x1.dn) v(inwin) "
                                             "i(vdd)"],
                                parents=True)
        data = self.waveform(f"{name}.txt", stop)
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
            locked, mean, lock_time = measure.lock_decision(div_edges, errors, np.diff(div_edges), 1 / REFERENCE_HZ,
                                                            cycles=HOLD_CYCLES)
            end = time[-1]
            power = measure.average_power(time, -data["i(vdd)"], self.vdd, end - POWER_CYCLES / REFERENCE_HZ, end)
            figures |= {"locked": locked, "static_phase_error_ps": mean * 1e12, "lock_ns": lock_time * 1e9,
                        "power_mw": power * 1e3}
            if "v(inwin)" not in data:
                raise BenchError(f"{name}.txt: no column v(inwin)")
            low = inwin_low_cycles(time, data["v(inwin)"], ref_edges, div_edges, self.vdd, 1 / REFERENCE_HZ)
            if low:
                self.log(f"inwin low in held cycles at {np.round(np.asarray(low) * 1e9, 2)} ns")
            figures["inwin_low_cycles"] = len(low)
        return figures


def inwin_low_cycles(time, inwin, reference_edges, divider_edges, supply, period, cycles=HOLD_CYCLES,
                     read=INWIN_READ):
    """Read moments of the held cycles (the last cycles divider edges) at which inwin is not high.

    Each divider edge is paired with the nearest reference edge, and inwin is read read periods
    after the later of the two. A level short of nine tenths of the supply counts as low, since the
    controller's flop would not take it as high.
    """
    time = np.asarray(time, dtype=float)
    inwin = np.asarray(inwin, dtype=float)
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    divider_edges = np.sort(np.asarray(divider_edges, dtype=float))
    if time.ndim != 1 or inwin.shape != time.shape or len(time) < 2:
        raise BenchError("inwin needs one value for each time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(inwin))):
        raise BenchError("inwin or its time holds a value that is not finite")
    if not supply > 0 or not period > 0:
        raise BenchError("the supply and the period must be positive")
    if len(divider_edges) < cycles or len(reference_edges) < 1:
        raise BenchError(f"{len(divider_edges)} divider edges are too few to judge inwin over {cycles} cycles")
    low = []
    for edge in divider_edges[-cycles:]:
        nearest = reference_edges[np.argmin(np.abs(reference_edges - edge))]
        if abs(nearest - edge) > period / 4:
            raise BenchError(f"no reference edge within a quarter period of the divider edge at {edge:.4g} s")
        moment = max(edge, nearest) + read * period
        if moment > time[-1]:
            raise BenchError(f"the run ends at {time[-1]:.4g} s, before inwin is read at {moment:.4g} s")
        if np.interp(moment, time, inwin) < 0.9 * supply:
            low.append(float(moment))
    return low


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


def level_figures(bench, params, watch, rows, points, bias, temp, judge_lock, shared=None):
    """The closed loop at the bench's level and the model's phase step beside it.

    Band and pump code come from the search rule on the band table, and the phase step runs on it.
    The parameter dict holds what a loop started in lock reads, with the divider's delay from the
    open-loop run. Returns the figures and the parameter dict.
    """
    from model import packets, parameters
    level = bench.level
    choice = choose(rows, points, bias, level)
    operating = watch("operating point", bench.lock, choice.band, bias["vmid_v"] + choice.offset_mv * 1e-3)
    measure_parameters(bench, params, watch, level, rows, points, bias, operating["vctrl_v"], divider=False,
                       operating=operating, settle=False, shared=shared)
    band, code = choice.band, choice.code
    cycles = None if judge_lock else COMPARE_CYCLES - 0.5
    figures = watch("closed loop", bench.closed_loop, band, code, operating["vctrl_v"], operating["k_per_v"],
                    cycles=cycles, judge_lock=judge_lock)
    params["delays"]["divider_s"] = bench.divider_s
    params = check_parameters(plain(params), full=False)
    (bench.folder / f"parameters{bench.tag}.json").write_text(json_text(params))
    predicted = watch("model", lambda: packets.phase_step(parameters.step_corner(params, temp), level, band,
                                                          figures["vctrl_lock_v"], code, PHASE_STEP, COMPARE_CYCLES,
                                                          temp))
    bench.log(f"level {level}: model phase errors {np.round(np.asarray(predicted[:8]) * 1e12, 1)} ps")
    error = measure.model_error_pct(predicted, figures["errors"], PHASE_STEP, COMPARE_CYCLES)
    result = {"model_error_pct": error, "band": band, "icp_code": code, "vctrl_lock_v": figures["vctrl_lock_v"],
              "k_lock_per_v": operating["k_per_v"]}
    if judge_lock:
        result |= {name: figures[name] for name in ("locked", "static_phase_error_ps", "lock_ns", "power_mw",
                                                    "inwin_low_cycles")}
    return result, params


def loop_bench(bench, environment, watch):
    """Level 10 judged for lock and against the model, then level 0 against the model, on one band table.

    The band table is measured at the run's own temperature alone. Level 0 takes the filter and the
    PFD's overlap from level 10's runs and measures its own lock point, pump currents and regulator.
    """
    temp = float(environment["SIGNOFF_TEMP"])
    params, bias, points, table = common_parameters(bench, environment, watch, residual=False, temps=[temp])
    rows = table[temp]
    bench.set_level(10)
    high, used = level_figures(bench, dict(params), watch, rows, points, bias, temp, judge_lock=True)
    shared = {"filter": used["filter"], "pfd_overlap_s": used["pfd_overlap_s"]}
    bench.set_level(0, "_low")
    low, _ = level_figures(bench, dict(params), watch.labelled("low"), rows, points, bias, temp, judge_lock=False,
                           shared=shared)
    bench.set_level(10)
    return high | {LOW_FIGURES[name]: value for name, value in low.items()}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        print("usage: loop.py", file=sys.stderr)
        return 2
    sys.path.insert(0, str(ROOT))
    environment = os.environ
    bench = TransistorLoop(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"],
                           [environment["SIGNOFF_NETLIST"]], environment["SIGNOFF_VDD"],
                           log=lambda text: print(text, file=sys.stderr, flush=True))
    print(f"bench loop, corner {environment.get('SIGNOFF_CORNER', '?')}, {environment.get('SIGNOFF_TEMP', '?')} C",
          file=sys.stderr, flush=True)
    watch = Stopwatch(bench)
    try:
        figures = loop_bench(bench, environment, watch)
        lines = checked_figures(figures, LOOP_FIGURES + list(LOW_FIGURES.values()))
    except Exception as failure:  # noqa: BLE001
        print(f"loop bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1
    for name, value in lines:
        measure.figure(name, value)
    for name, seconds in watch.parts.items():
        measure.figure("cpu_" + re.sub(r"\W+", "_", name) + "_s", seconds)
    measure.figure("cpu_s", sum(bench.cpu.values()) + time.process_time())
    return 0


if __name__ == "__main__":
    sys.exit(main())
