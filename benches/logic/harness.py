"""Glue between pll_ctrl in the simulator and the plant: clocks, driver, requests and the check ledger."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, First, ReadWrite, Timer
from cocotb.utils import get_sim_time

import logic_measure
import plant
from model import search

WINDOW_S = search.WINDOW_CYCLES * plant.REF_PERIOD_FS * 1e-15
OUTPUTS = ("band", "p", "s", "icp", "bias_en", "reg_en", "cp_en", "preset", "sel_cal", "cal_side",
           "locked", "cal_error", "cfg_error", "cfg_rdata", "ready")
RESET_VALUES = {"band": 0, "p": 3, "s": 1, "icp": 0, "bias_en": 0, "reg_en": 0, "cp_en": 0, "preset": 1,
                "sel_cal": 0, "cal_side": 0, "locked": 0, "cal_error": 0, "cfg_error": 0, "cfg_rdata": 0,
                "ready": 0}


class Ledger:
    """Checks of one case, appended to the file named by LOGIC_LEDGER as they are made."""

    def __init__(self, case):
        self.case = case
        self.failed = []
        self.path = os.environ.get("LOGIC_LEDGER")

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        if not ok:
            self.failed.append(f"{name}: {detail}")
            cocotb.log.error("%s: check %s failed: %s", self.case, name, detail)
        if self.path:
            with open(self.path, "a") as ledger:
                ledger.write(json.dumps({"case": self.case, "check": name, "ok": ok, "detail": str(detail)}) + "\n")
        return ok

    def close(self):
        if self.failed:
            raise AssertionError(f"{len(self.failed)} checks failed: " + "; ".join(self.failed))


def value(handle):
    return int(handle.value)


CONTROLS = ("band", "icp", "bias_en", "reg_en", "cp_en", "preset", "sel_cal", "cal_side")


def read_controls(dut):
    return plant.Controls(**{name: value(getattr(dut, name)) for name in CONTROLS})


class Bench:
    """One case: the DUT held in reset, then run on the reference with the loop closed around it."""

    def __init__(self, dut, loop_factory, ledger):
        self.dut = dut
        self.loop_factory = loop_factory
        self.ledger = ledger
        self.loop = None
        self.task = None
        self.sel_cal_rises = 0
        self.sel_cal = 0
        self.inwin = 0
        self.watchers = []
        self.band_counts = [[0] * 8 for _ in range(3)]
        self.halt = Event()
        self.in_steady = False

    async def start(self, level, hold_cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.level.value = level
        dut.level_req.value = 0
        dut.cfg_we.value = 0
        dut.cfg_addr.value = 0
        dut.cfg_wdata.value = 0
        dut.div_clk.value = 0
        dut.inwin.value = 0
        dut.ref_clk.value = 0
        now = int(get_sim_time("fs"))
        aligned = -(-now // plant.REF_PERIOD_FS) * plant.REF_PERIOD_FS + plant.REF_PERIOD_FS
        await Timer(aligned - now, "fs")
        Clock(dut.ref_clk, plant.REF_PERIOD_FS, unit="fs", impl="gpi").start(start_high=True)
        self.loop = self.loop_factory(aligned)
        self.next_ref = aligned
        self.halt = Event()
        self.in_steady = False
        self.task = cocotb.start_soon(self.drive(self.halt))
        self.band_counts = [[0] * 8 for _ in range(3)]
        self.watchers = [cocotb.start_soon(self.watch_counts(name)) for name in ("sel_cal", "cal_side")]
        await self.cycles(hold_cycles)
        dut.rst_n.value = 1

    def stop(self):
        # A task cancelled inside First does not end cleanly in cocotb 2.1, so a drive waiting on the
        # steady clock is told to return instead.
        if self.task is not None:
            if self.in_steady:
                self.halt.set()
            else:
                self.task.cancel()
            self.task = None
        for watcher in self.watchers:
            watcher.cancel()
        self.watchers = []

    async def watch_counts(self, name):
        """Each band count as the controller takes it.

        pll_ctrl keeps only the band in hand, so the counts are read as each window ends. That edge
        raises sel_cal after the count at vmid (held in mid), raises cal_side after the count at
        vcal above and drops sel_cal after the count at vcal below (both held in window_start).
        """
        dut = self.dut
        handle = getattr(dut, name)
        while True:
            await handle.value_change
            await ReadWrite()
            if not (handle.value.is_resolvable and dut.rst_n.value.is_resolvable and value(dut.rst_n)):
                continue
            rose = value(handle) == 1
            if name == "cal_side" and not rose:
                continue
            point = 1 if name == "cal_side" else (0 if rose else 2)
            count = value(dut.mid if point == 0 else dut.window_start)
            self.band_counts[point][value(dut.cal_band)] = count

    async def drive(self, halt):
        dut = self.dut
        p, s = dut.p, dut.s
        while True:
            now = get_sim_time("fs")
            edge = self.loop.next_div_fs()
            pump = self.loop.next_pump_fs()
            if pump is not None and pump < self.next_ref and (edge is None or pump < edge):
                if pump > now:
                    await Timer(pump - now, "fs")
                self.loop.pump_edge(pump)
            elif edge is not None and edge < self.next_ref:
                if edge > now:
                    await Timer(edge - now, "fs")
                level = self.loop.div_edge(edge, value(p), value(s))
                dut.div_clk.value = level
                self.sample_window()
                if level and self.steady():
                    await self.run_steady(edge, halt)
                    if halt.is_set():
                        return
            else:
                if self.next_ref > now:
                    await Timer(self.next_ref - now, "fs")
                self.loop.ref_edge(self.next_ref, self.take_controls(read_controls(dut)))
                self.sample_window()
                self.next_ref += plant.REF_PERIOD_FS

    def sample_window(self):
        if self.loop.inwin != self.inwin:
            self.inwin = self.loop.inwin
            self.dut.inwin.value = self.inwin

    def take_controls(self, controls):
        self.sel_cal_rises += controls.sel_cal and not self.sel_cal
        self.sel_cal = controls.sel_cal
        return controls

    def steady(self):
        return self.loop.steady()

    async def run_steady(self, rise_fs, halt):
        """Hand div_clk to a simulator clock at the divided rate until a control, P or S moves.

        The plant keeps its phase, so the Python edges resume where the clock stopped.
        """
        dut = self.dut
        loop = self.loop
        # controls read on a reference edge can predate that edge; a change since then would never wake the clock
        controls = self.take_controls(read_controls(dut))
        if controls != loop.controls:
            loop.set_controls(int(rise_fs), controls)
            if not loop.steady():
                return
        period_fs = plant.divided_period_fs(loop.frequency_hz, loop.loaded_n)
        high_fs = plant.divided_period_fs(loop.frequency_hz, plant.PULSE_CYCLES)
        clock = Clock(dut.div_clk, period_fs, unit="fs", period_high=high_fs, impl="gpi")
        clock.start(start_high=True)
        watched = [getattr(dut, name).value_change for name in CONTROLS + ("p", "s")]
        self.in_steady = True
        await First(*watched, halt.wait())
        self.in_steady = False
        if halt.is_set():
            clock.stop()
            return
        # outputs that move on the same edge settle before they are read
        await ReadWrite()
        clock.stop()

        now = int(get_sim_time("fs"))
        periods, into = divmod(now - int(rise_fs), period_fs)
        high = into < high_fs
        loop.resume(now, periods, into, high)
        dut.div_clk.value = int(high)
        self.next_ref = (now // plant.REF_PERIOD_FS + 1) * plant.REF_PERIOD_FS
        loop.set_controls(now, self.take_controls(read_controls(dut)))

    async def cycles(self, count):
        await Timer(count * plant.REF_PERIOD_FS, "fs")

    async def wait_for(self, name, want, timeout_ns, step_ns=4):
        """Poll an output each step until it reads want; False at the time-out."""
        handle = getattr(self.dut, name)
        waited = 0
        while waited <= timeout_ns:
            if handle.value.is_resolvable and int(handle.value) == want:
                return True
            await Timer(step_ns, "ns")
            waited += step_ns
        return False

    async def request(self, level, timeout_ns=20000):
        """Four-phase level request: level, then level_req, held until ready; True when answered."""
        dut = self.dut
        dut.level.value = level
        await Timer(1, "ns")
        dut.level_req.value = 1
        answered = await self.wait_for("ready", 1, timeout_ns, step_ns=2)
        dut.level_req.value = 0
        released = await self.wait_for("ready", 0, 200, step_ns=2)
        return answered and released

    def counts(self):
        return tuple(list(counts) for counts in self.band_counts)

    def words(self):
        """The eleven level registers as one 176-bit word, level 0 lowest, in the cfg port's layout.

        pll_ctrl stores N as the index N - 10 beside band and icp, and P and S follow from N = 3P + S.
        """
        index, band, icp = (value(getattr(self.dut, name)) for name in ("level_index", "level_band", "level_icp"))
        words = 0
        for level in range(11):
            n = 10 + (index >> 4 * level & 0xF)
            p, s = divmod(n, 3)
            word = n << 11 | p << 8 | s << 6 | (band >> 3 * level & 7) << 3 | icp >> 3 * level & 7
            words |= word << (16 * level)
        return words

    def register(self, level):
        word = self.words() >> (16 * level) & 0xFFFF
        return {"n": word >> 11, "p": word >> 8 & 7, "s": word >> 6 & 3, "band": word >> 3 & 7, "icp": word & 7}

    def covered(self):
        mask = value(self.dut.covered)
        return [bool(mask >> level & 1) for level in range(11)]

    # checks shared by the cases
    def check_counts(self, table, label="search"):
        """Every band count equals f_div times the window, to the edge, for the table that was counted."""
        names = ("vmid", "vcal above", "vcal below")
        offsets = (0.0, plant.CAL_STEP_V, -plant.CAL_STEP_V)
        wrong = []
        for name, offset, counts in zip(names, offsets, self.counts()):
            for band, count in enumerate(counts):
                f_div = 1 / (plant.divided_period_fs(table.frequency(band, table.vmid + offset), search.N_CAL) * 1e-15)
                if not logic_measure.count_exact(count, f_div, WINDOW_S):
                    wrong.append(f"band {band} at {name}: {count} against {f_div * WINDOW_S:.3f}")
        self.ledger.check(f"{label} counts exact", not wrong, "; ".join(wrong))

    def check_choices(self, levels=range(11), label="search"):
        """Band, pump code and coverage of each level as the band search model gives them on the same counts."""
        middle, high, low = self.counts()
        try:
            choices = search.search(middle, high, low)
        except search.SearchError as error:
            self.ledger.check(f"{label} counts usable", False, str(error))
            return None
        covered = self.covered()
        for choice in choices:
            if choice.level not in levels:
                continue
            entry = self.register(choice.level)
            self.ledger.check(f"{label} level {choice.level} covered", covered[choice.level] == choice.accepted,
                              f"pll_ctrl {covered[choice.level]}, model {choice.accepted}")
            if choice.accepted:
                self.ledger.check(f"{label} level {choice.level} band and code",
                                  (entry["band"], entry["icp"]) == (choice.band, choice.code),
                                  f"pll_ctrl {entry['band']}, {entry['icp']}, model {choice.band}, {choice.code}")
        return choices

    def check_applied(self, level, label=None):
        entry = self.register(level)
        applied = {name: value(getattr(self.dut, name)) for name in ("p", "s", "band", "icp")}
        wanted = {name: entry[name] for name in ("p", "s", "band", "icp")}
        self.ledger.check(label or f"level {level} codes applied", applied == wanted, f"{applied} against {wanted}")

    def check_divider(self, shortest=10):
        record = self.loop.record
        self.ledger.check("no load while P or S move", record.races == 0, f"{record.races} loads")
        self.ledger.check("P and S legal at every load", record.invalid_codes == 0, f"{record.invalid_codes} loads")
        short = logic_measure.short_periods(record.periods_cycles, shortest)
        self.ledger.check(f"no div_clk period under {shortest} ring cycles", short == 0, f"{short} periods")

    def check_presets(self):
        record = self.loop.record
        self.ledger.check("pump on before every preset release", record.preset_falls_without_pump == 0,
                          f"{record.preset_falls_without_pump} releases")
        shortest = min(record.preset_spans_fs, default=None)
        self.ledger.check("every preset at least 16 ns", shortest is not None and shortest >= 16_000_000,
                          f"shortest {shortest} fs")

    def check_outputs_known(self):
        unknown = [name for name in OUTPUTS if not getattr(self.dut, name).value.is_resolvable]
        self.ledger.check("outputs known", not unknown, ", ".join(unknown))
