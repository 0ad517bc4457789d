"""Block measurements on transistors at a loop level, and the loop's parameter dict."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import (DRIVER, EDGE, MAX_STEP, REFERENCE_HZ, STEPS_PER_CYCLE, WINDOW_V, BenchError, Runner,  # noqa: E402
                   bits, kit_process, pwl, staircase_knots)

PROGRAM, SWALLOW = 6, 2
DIVIDER_CODES = {0: (3, 1), 10: (6, 2)}
BAND_RATIO = 1.16
TEMPERATURES_C = (0.0, 105.0)
PUMP_DESIGN_RATIO = 1.2
K_TOP_PER_V = 7.2

RING_SETTLE = 2.5e-9
RING_STOP = 4.5e-9

# band table staircases
# A 50 mV step of vctrl rings in the regulator for about 2 ns, by about 0.7 % of frequency
# after 1.2 ns. Read after 1.0 ns the table lies up to 0.8 % lower again near mid-rail and up to
# 1.7 % lower next to the window's bottom, where K is highest (ss), a lock vctrl at most about
# 3 mV lower. Both together stay inside the search's 10 mV guard, so the table holds each point
# only 1.0 ns before its window.
TABLE_FIRST_SETTLE = 1.8e-9
TABLE_SETTLE = 1.0e-9
TABLE_PERIODS = 2.0
TABLE_MAX_STEP = 8e-12
# At ff and 0 C an 8 ps step stopped ngspice on a band curve just after a vctrl step once vreg
# carried a bleed ('trouble with node xbias.enb'); 4 ps ran through.
TABLE_STEP_CAPS = {("ff", 0.0): 4e-12}
TABLE_STEPS_PER_CYCLE = 25
TABLE_TRIES = 3

# lock point and regulator load
LOCK_DELTA = 0.005
OPERATING_SETTLE = 3.5e-9
OPERATING_WINDOW = 1.0e-9

# pump
CODE_HOLD = 2.5e-9
CODE_WINDOW = 0.5e-9
ENABLE_AT = 2e-9
SETTLE_STOP = 8e-9
SETTLE_SHARE = 0.95
SETTLE_MEAN = 50e-12

# preset
PRESET_START = 2e-9
PRESET_WIDTH = 16e-9
PRESET_AFTER = 20e-9
PRESET_OFFSET = 0.1
PRESET_LEVELS = 6e-9


def choose_icp(gain):
    """Pump code whose current, 1.2 a step, holds Icp K nearest its design value."""
    if not gain > 0:
        raise BenchError(f"no pump code for a gain of {gain}")
    return min(7, max(0, math.floor(math.log(K_TOP_PER_V / gain) / math.log(PUMP_DESIGN_RATIO) + 0.5)))


def table_max_step(process, temp):
    """Largest step of a band curve at a process and a temperature in C."""
    for (name, degrees), step in TABLE_STEP_CAPS.items():
        if name == process and abs(degrees - temp) < 0.5:
            return step
    return TABLE_MAX_STEP


class Blocks(Runner):
    """Block runs at one loop level, whose rate, P and S set the lock point and the divider run.

    tag ends the names of the runs that depend on the level, so that two levels can share a folder.
    """

    def __init__(self, folder, header, netlists, vdd, log=None, level=10, tag=""):
        super().__init__(folder, header, netlists, vdd, log)
        self.set_level(level, tag)

    def set_level(self, level, tag=""):
        self.level = level
        self.tag = tag
        self.target = (10 + level) * REFERENCE_HZ
        self.program, self.swallow = DIVIDER_CODES.get(level, (PROGRAM, SWALLOW))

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

    def table_step(self, temp):
        """Largest step of a band curve at the corner's process and a temperature in C, the
        corner's own where temp is None."""
        if temp is None:
            temp = os.environ.get("SIGNOFF_TEMP")
        if temp is None or not any(abs(degrees - float(temp)) < 0.5 for _, degrees in TABLE_STEP_CAPS):
            return TABLE_MAX_STEP
        return table_max_step(kit_process(self.header), float(temp))

    def band_curve(self, name, band, points, periods, temp, shortest=None):
        """One band's frequency at each point, held in one staircase, run again with longer holds
        where a point saw no whole period or a shorter step where the ring ran too fast for it.

        periods bounds each point's period from above, shortest the shortest one from below. A
        failed simulation is never run again.
        """
        periods = np.array(periods, dtype=float)
        shortest = periods.min() / 1.35 if shortest is None else shortest
        for attempt in range(TABLE_TRIES):
            settles = [TABLE_FIRST_SETTLE] + [TABLE_SETTLE] * (len(points) - 1)
            holds = [settle + TABLE_PERIODS * period for settle, period in zip(settles, periods)]
            step = min(self.table_step(temp), shortest / TABLE_STEPS_PER_CYCLE)
            found = self.staircase(f"{name}_{attempt}", band, points, holds, settles, step, temp)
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
        name = f"regulator{self.tag}"
        self.simulate(name, body, ["op", "print v(vreg)", "ac dec 10 1e3 1e10", "let hr = real(v(vreg))",
                                   "let hi = imag(v(vreg))", f"wrdata {name}.txt hr hi"])
        data = measure.load_columns(self.folder / f"{name}.txt", ["frequency", "hr", "hi"])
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

    def pump(self, vctrl, codes=range(8), settle_code=None, overlap=True):
        """Up and down current of each code held at vctrl, the PFD's delay, its up/dn overlap unless
        told, and the settling of the settle_code's currents after en rises."""
        codes = list(codes)
        stop = CODE_HOLD * len(codes)
        ends = CODE_HOLD * np.arange(1, len(codes) + 1)
        found, delays = {}, []
        for name, reference in (("up", True), ("dn", False)):
            run = f"pump_{name}{self.tag}"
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

        found["pfd_s"] = float(np.mean(delays))
        if overlap:
            body = self.pump_body(3, vctrl, reference=True, divider=True, period=4e-9, pulses=3)
            # a 10 ps step cap stopped ngspice on a too-small step at ff after the window sampler joined the PFD
            self.simulate("pump_overlap", body, ["tran 2p 10n 0 5p", "wrdata pump_overlap.txt v(up) v(dn)"])
            data = self.waveform("pump_overlap.txt", 10e-9)
            overlaps = measure.overlaps(data["time"], data["v(up)"], data["v(dn)"], self.vdd / 2)
            found["overlap_s"] = float(np.mean(overlaps))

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
                 + " ".join(f"{value * 1e6:.2f}" for value in down) + f" uA, PFD {found['pfd_s'] * 1e12:.1f} ps"
                 + (f", overlap {found['overlap_s'] * 1e12:.1f} ps" if overlap else "")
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
        name = f"divider{self.tag}"
        self.simulate(name, body, [f"tran 1p {stop:.6e} 0 {step:.6e} uic", f"wrdata {name}.txt v(clk_div) v(div_clk)"],
                      parents=True)
        data = self.waveform(f"{name}.txt", stop)
        delay = measure.divider_delay(data["time"], data["v(clk_div)"], data["v(div_clk)"], vdd / 2)
        self.log(f"divider: {delay * 1e12:.1f} ps from clk_div to div_clk")
        return delay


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
                     "supply.buffer_delay_s_per_v", "supply.divider_delay_s_per_v", "noise"]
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


def json_text(params):
    import json
    return json.dumps(params, indent=1)


def measure_parameters(bench, params, watch, level, table, points, bias, lock_v, divider=True, operating=None,
                       settle=True, shared=None):
    """Pump, filter, regulator, delays and overlap at level's lock point, into params.

    Without settle the pump's settling is not run. shared may hold the filter and the PFD overlap
    from another level's runs in the same bench, since neither depends on the level, and they are
    then not run again.
    """
    shared = shared or {}
    choice = choose(table, points, bias, level)
    if operating is None:
        operating = watch("operating point", bench.operating_point, choice.band, lock_v)
    pump = watch("pump", bench.pump, operating["vctrl_v"], settle_code=choice.code if settle else None,
                 overlap="pfd_overlap_s" not in shared)
    params["pump"] = {"up_a": pump["up_a"], "down_a": pump["down_a"]}
    if settle:
        params["pump"] |= {"settle_up_s": pump["settle_up_s"], "settle_down_s": pump["settle_down_s"]}
    params["filter"] = shared["filter"] if "filter" in shared else watch("filter", bench.filter_values)
    params["regulator"] = watch("regulator", bench.regulator_transfer, operating["vctrl_v"], operating["load_ohm"])
    params["delays"] = {"pfd_s": pump["pfd_s"], "divider_s": watch("divider", bench.divider_delay) if divider else None}
    params["pfd_overlap_s"] = shared.get("pfd_overlap_s", pump.get("overlap_s"))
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

