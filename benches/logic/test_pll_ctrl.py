"""Cases of the controller testbench, each its own cocotb test."""

import dataclasses
import math

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

import logic_measure
import plant
from harness import RESET_VALUES, Bench, Ledger, value
from model import search

START_NS = 250_000
LOCK_NS = 3_000
RELOCK_LIMIT_S = 600e-9
SETTLE_ERROR_S = 20e-12


def loop_on(table, **options):
    return lambda start_fs: plant.Loop(table, start_fs=start_fs, **options)


async def start_and_lock(bench, level, label="start-up"):
    await bench.start(level)
    locked = await bench.wait_for("locked", 1, START_NS, step_ns=40)
    bench.ledger.check(f"{label} locks at level {level}", locked, "locked never rose")
    bench.check_outputs_known()
    return locked


async def switch(bench, level, label=None):
    answered = await bench.request(level)
    bench.ledger.check(f"request for level {level} answered", answered, "ready never rose and fell")
    locked = await bench.wait_for("locked", 1, LOCK_NS, step_ns=8)
    bench.ledger.check(label or f"locked at level {level}", locked, "locked never rose")
    bench.check_applied(level)
    return locked


class Rises:
    """Rising edges of one output, in ns, from now until stopped."""

    def __init__(self, handle):
        self.times_ns = []
        self.task = cocotb.start_soon(self._watch(handle))

    async def _watch(self, handle):
        while True:
            await RisingEdge(handle)
            self.times_ns.append(get_sim_time("ns"))

    def stop(self):
        self.task.cancel()


def finish(bench, shortest=10):
    bench.check_divider(shortest)
    bench.check_presets()
    bench.stop()
    bench.ledger.close()


@cocotb.test()
async def startup_every_level(dut):
    """Start-up at level 5 with the pump's static offset, then every level entered and locked."""
    bench = Bench(dut, loop_on(plant.TT, offset_s=plant.PUMP_OFFSET_S), Ledger("startup_every_level"))
    started = get_sim_time("ns")
    await start_and_lock(bench, 5)
    cocotb.log.info("start-up: locked %.1f us after reset", (get_sim_time("ns") - started) / 1e3)
    bench.check_counts(plant.TT)
    bench.check_choices()
    bench.check_applied(5)
    for level in list(range(11)) + [5]:
        await switch(bench, level)
    bench.ledger.check("no search after start-up", bench.sel_cal_rises == 8,
                       f"{bench.sel_cal_rises} rises of sel_cal")
    finish(bench)


@cocotb.test()
async def uncovered_level(dut):
    """A ring too slow for the top levels: those are refused with cal_error, the others still work."""
    table = plant.BandTable(base_hz=1.3e9)
    bench = Bench(dut, loop_on(table), Ledger("uncovered_level"))
    await start_and_lock(bench, 5)
    bench.check_counts(table)
    choices = bench.check_choices()
    refused = [choice.level for choice in choices or [] if not choice.accepted]
    bench.ledger.check("the model leaves level 10 uncovered", 10 in refused, f"uncovered {refused}")
    before = {name: value(getattr(dut, name)) for name in ("p", "s", "band", "icp")}
    answered = await bench.request(10)
    bench.ledger.check("request for level 10 answered", answered, "ready never rose and fell")
    bench.ledger.check("cal_error set for level 10", value(dut.cal_error) == 1, "cal_error low")
    await bench.cycles(200)
    after = {name: value(getattr(dut, name)) for name in ("p", "s", "band", "icp")}
    bench.ledger.check("level 10 not entered", after == before, f"{after} against {before}")
    bench.ledger.check("still locked at level 5", value(dut.locked) == 1, "locked fell")
    await switch(bench, 4)
    bench.ledger.check("cal_error cleared by a covered level", value(dut.cal_error) == 0, "cal_error high")
    finish(bench)


@cocotb.test()
async def switch_16_20(dut):
    """N from 16 to 20 and back: no short divider period, settled within 600 ns, no search."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("switch_16_20"))
    await start_and_lock(bench, 6)
    rises = bench.sel_cal_rises
    for level, other in ((10, 6), (6, 10)):
        first = len(bench.loop.record.periods_cycles)
        start = get_sim_time("fs")
        await switch(bench, level)
        locked_s = (get_sim_time("fs") - start) * 1e-15
        record = bench.loop.record
        if record.preset_rises_fs and record.preset_rises_fs[-1] > start:
            cocotb.log.info("level %d to %d: preset from %.0f to %.0f ns after the request", other, level,
                            (record.preset_rises_fs[-1] - start) * 1e-6,
                            (record.preset_rises_fs[-1] + record.preset_spans_fs[-1] - start) * 1e-6)
        await bench.cycles(64)
        stop = get_sim_time("fs")
        settle = logic_measure.settle_time_s(bench.loop.record.pfd_errors, start, SETTLE_ERROR_S, stop)
        bench.ledger.check(f"level {other} to {level} settles within 600 ns",
                           settle is not None and settle <= RELOCK_LIMIT_S, f"settled after {settle} s")
        cocotb.log.info("level %d to %d: settled to 20 ps after %.0f ns, locked after %.0f ns", other, level,
                        settle * 1e9 if settle is not None else math.nan, locked_s * 1e9)
        periods = bench.loop.record.periods_cycles[first:]
        short = logic_measure.short_periods(periods, min(10 + level, 10 + other))
        bench.ledger.check(f"level {other} to {level}: no period under {min(level, other) + 10} ring cycles",
                           short == 0, f"{short} periods")
        odd = sorted({round(period) for period in periods} - {10 + level, 10 + other})
        bench.ledger.check(f"level {other} to {level}: every period N old or N new", not odd, f"periods {odd}")
    bench.ledger.check("no search during the switch-overs", bench.sel_cal_rises == rises,
                       f"{bench.sel_cal_rises - rises} rises of sel_cal")
    finish(bench)


def entry(n, p, s, band, icp):
    return n << 11 | p << 8 | s << 6 | band << 3 | icp


async def write(bench, address, data):
    dut = bench.dut
    await Timer(2, "ns")
    dut.cfg_addr.value = address
    dut.cfg_wdata.value = data
    dut.cfg_we.value = 1
    await Timer(4, "ns")
    dut.cfg_we.value = 0
    await Timer(6, "ns")


@cocotb.test()
async def illegal_writes(dut):
    """Every illegal register write refused; a legal one taken and entered at the next switch-over."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("illegal_writes"))
    await start_and_lock(bench, 5)
    searched = bench.register(3)
    legal = entry(13, 4, 1, searched["band"], min(searched["icp"] + 1, 7))
    await write(bench, 3, legal)
    bench.ledger.check("legal write taken", bench.words() >> 48 & 0xFFFF == legal,
                       f"{bench.register(3)}")
    illegal = [(3, 0, 0, 0, "all zero"), (3, 8, 2, 2, "P 2, N 8"), (3, 14, 4, 1, "N not 3P + S"),
               (3, 21, 7, 0, "P 7, N 21"), (3, 12, 3, 3, "S 3"), (3, 9, 3, 0, "N 9"),
               (3, 24, 7, 3, "P 7, S 3, N 24"), (3, 31, 6, 2, "N 31"), (11, 13, 4, 1, "address 11"),
               (15, 10, 3, 1, "address 15")]
    for address, n, p, s, reason in illegal:
        before = bench.words()
        await write(bench, address, entry(n, p, s, (searched["band"] + 3) % 8, 0))
        bench.ledger.check(f"write refused: {reason}", bench.words() == before, "a register changed")
    await switch(bench, 3)
    applied = {name: value(getattr(dut, name)) for name in ("p", "s", "band", "icp")}
    wanted = {"p": 4, "s": 1, "band": searched["band"], "icp": min(searched["icp"] + 1, 7)}
    bench.ledger.check("level 3 entered with the legal entry", applied == wanted, f"{applied} against {wanted}")
    finish(bench)


async def fast_request(bench, level, period_fs=270_270, timeout_cycles=40_000):
    """Request from a 3.7 GHz clock unrelated to ref_clk, ready read through two of its own flops."""
    dut = bench.dut
    await Timer(period_fs - get_sim_time("fs") % period_fs + 13_579, "fs")
    dut.level.value = level
    await Timer(period_fs, "fs")
    dut.level_req.value = 1
    first = second = 0
    answered = False
    for _ in range(timeout_cycles):
        await Timer(period_fs, "fs")
        first, second = value(dut.ready), first
        if dut.level_req.value == 1 and second == 1:
            dut.level_req.value = 0
            answered = True
        elif answered and second == 0:
            return True
    return False


@cocotb.test()
async def fast_clock_request(dut):
    """level_req raised and dropped on a 3.7 GHz clock of the tile's own, each request served once."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("fast_clock_request"))
    await start_and_lock(bench, 6)
    for level in (10, 0, 3):
        answered = await fast_request(bench, level)
        bench.ledger.check(f"fast request for level {level} answered", answered, "no four-phase answer")
        locked = await bench.wait_for("locked", 1, LOCK_NS, step_ns=8)
        bench.ledger.check(f"locked at level {level}", locked, "locked never rose")
        bench.check_applied(level)
    finish(bench)


async def window_counts(bench, windows, cycles=64):
    """div_clk edges read into the reference domain over successive windows, read mid-cycle."""
    dut = bench.dut
    counts = []
    now = int(get_sim_time("fs"))
    await Timer(plant.REF_PERIOD_FS - now % plant.REF_PERIOD_FS + plant.REF_PERIOD_FS // 2, "fs")
    last = value(dut.count_now)
    while len(counts) < windows:
        await bench.cycles(cycles)
        now = value(dut.count_now)
        counts.append((now - last) % (1 << 14))
        last = now
    return counts


@cocotb.test()
async def exact_reference_edges(dut):
    """div_clk exactly at f_ref with its edges 0 and 5 ps either side of ref_clk, counted 64 every window."""
    loop = plant.Loop(plant.TT, ideal_offset_fs=0)
    bench = Bench(dut, lambda start_fs: loop, Ledger("exact_reference_edges"))
    await start_and_lock(bench, 5)
    bench.check_counts(plant.TT)
    for offset in (0, 5_000, -5_000, 0):
        loop.ideal_offset_fs = offset
        counts = await window_counts(bench, 8)
        bench.ledger.check(f"edges {offset / 1000:+.0f} ps from ref_clk: every window 64",
                           counts[1:] == [64] * 7, f"{counts}")
        bench.ledger.check(f"edges {offset / 1000:+.0f} ps from ref_clk: stays locked", value(dut.locked) == 1,
                           "locked fell")
    finish(bench)


def table_reaching(f_top_hz, shape=plant.FF_HOT):
    """The shape's table scaled so that band 7 at vcal above runs at f_top_hz."""
    top = shape.frequency(7, shape.vmid + plant.CAL_STEP_V)
    return dataclasses.replace(shape, base_hz=shape.base_hz * f_top_hz / top)


@cocotb.test()
async def highest_rate(dut):
    """Band 7 at 10.7 GHz while counted, div_clk near 1.07 GHz with 280 ps pulses, every count exact."""
    table = table_reaching(10.7e9)
    bench = Bench(dut, loop_on(table), Ledger("highest_rate"))
    await start_and_lock(bench, 10)
    bench.check_counts(table)
    choices = bench.check_choices()
    top = bench.counts()[1][7]
    cocotb.log.info("band 7 at vcal above: %d edges in 1024 reference cycles", top)
    bench.ledger.check("fastest count near 1.07 GHz", 4370 <= top <= 4390, f"{top}")
    lowest = min((choice.level for choice in choices or [] if choice.accepted), default=10)
    await switch(bench, lowest)
    finish(bench)


@cocotb.test()
async def table_shifted_down_1pct(dut):
    await shifted_table(dut, -0.01, "table_shifted_down_1pct")


@cocotb.test()
async def table_shifted_up_2pct(dut):
    await shifted_table(dut, 0.02, "table_shifted_up_2pct")


async def shifted_table(dut, shift, case):
    table = dataclasses.replace(plant.TT, shift=shift)
    bench = Bench(dut, loop_on(table), Ledger(case))
    await start_and_lock(bench, 0)
    bench.check_counts(table)
    choices = bench.check_choices()
    uncovered = [choice.level for choice in choices or [] if not choice.accepted]
    bench.ledger.check("every level covered", not uncovered, f"uncovered {uncovered}")
    await switch(bench, 10)
    finish(bench)


@cocotb.test()
async def level0_fast_hot(dut):
    """Level 0 at ff and 105 C locks below vmid, and its pump code comes from the slope there, steeper than either secant."""
    table = plant.FF_HOT
    bench = Bench(dut, loop_on(table), Ledger("level0_fast_hot"))
    await start_and_lock(bench, 0)
    bench.check_counts(table)
    choices = bench.check_choices()
    middle, high, low = bench.counts()
    if choices:
        choice = choices[0]
        band = choice.band
        bench.ledger.check("level 0 predicted below vmid", choice.offset_q < 0, f"{choice.offset_mv} mV")
        slope = search.lock_slope(choice.offset_q, middle[band], high[band], low[band])
        below = search.ln_q(middle[band], low[band])
        bench.ledger.check("code from the slope at the lock point", bench.register(0)["icp"] == search.pump_code(slope),
                           f"{bench.register(0)['icp']}, slope {slope}")
        bench.ledger.check("slope at the lock point steeper than the secant below", slope > below,
                           f"{slope} against {below}")
        v_lock = table.lock_v(band, 2.5e9)
        ratio = 1.2 ** bench.register(0)["icp"] * table.gain(v_lock) / search.K_TOP_PER_V
        cocotb.log.info("level 0: band %d, lock at %.3f V, K %.2f per volt, Icp K at %.2f of its design value",
                        band, v_lock, table.gain(v_lock), ratio)
    bench.ledger.check("loop holds vctrl below vmid", bench.loop.v1 < table.vmid,
                       f"{bench.loop.v1:.3f} V against vmid {table.vmid:.3f} V")
    finish(bench)


RANDOM_TABLES_SEED = 20261222


@cocotb.test()
async def seeded_tables(dut):
    """Four band tables drawn from a fixed seed: every level's band, code and coverage as the model gives them."""
    import random
    draw = random.Random(RANDOM_TABLES_SEED)
    ledger = Ledger("seeded_tables")
    for index in range(4):
        table = plant.BandTable(base_hz=draw.uniform(1.6e9, 3.4e9), ratio=draw.uniform(1.12, 1.2),
                                floor_per_v=draw.uniform(1.2, 4.0), steep_per_v=draw.uniform(0.0, 20.0),
                                scale_v=draw.uniform(0.04, 0.09))
        bench = Bench(dut, loop_on(table), ledger)
        counts = [[search.count(table.frequency(band, table.vmid + offset)) for band in range(8)]
                  for offset in (0.0, plant.CAL_STEP_V, -plant.CAL_STEP_V)]
        accepted = [choice.level for choice in search.search(*counts) if choice.accepted]
        level = min(accepted, key=lambda item: abs(item - 5)) if accepted else 5
        await start_and_lock(bench, level, label=f"table {index} start-up")
        bench.check_counts(table, label=f"table {index}")
        bench.check_choices(label=f"table {index}")
        if index < 3:
            bench.stop()
    finish(bench)


@cocotb.test()
async def pump_code_worst_error(dut):
    """K of 3.80 per volt, on the edge between codes 3 and 4: Icp K within 15% even with the worst count error."""
    gain = 3.80
    table = plant.BandTable(floor_per_v=gain, steep_per_v=0.0)
    bench = Bench(dut, loop_on(table), Ledger("pump_code_worst_error"))
    await start_and_lock(bench, 5)
    bench.check_counts(table)
    choices = bench.check_choices()
    middle, high, low = bench.counts()
    for choice in choices or []:
        if not choice.accepted:
            continue
        codes = set()
        for errors in ((a, b, c) for a in (-1, 0, 1) for b in (-1, 0, 1) for c in (-1, 0, 1)):
            shifted = search.choose_level(choice.level, [count + errors[0] for count in middle],
                                          [count + errors[1] for count in high], [count + errors[2] for count in low])
            codes.add(shifted.code)
        worst = max(abs(1.2 ** code * gain / search.K_TOP_PER_V - 1) for code in codes)
        bench.ledger.check(f"level {choice.level}: Icp K within 15% for every count error",
                           worst <= 0.15, f"codes {sorted(codes)}, worst {worst:.3f}")
    finish(bench)


@cocotb.test()
async def loss_of_lock(dut):
    """The ring drops 35% while locked: locked falls, the level is searched again and locks anew."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("loss_of_lock"))
    await start_and_lock(bench, 5)
    others = {level: bench.register(level) for level in range(11) if level != 5}
    rises = bench.sel_cal_rises
    slow = dataclasses.replace(plant.TT, shift=-0.35)
    bench.loop.table = slow
    bench.loop.set_controls(get_sim_time("fs"), bench.loop.controls)
    fell = await bench.wait_for("locked", 0, 2_000, step_ns=4)
    bench.ledger.check("locked falls", fell, "locked stayed high")
    again = await bench.wait_for("locked", 1, START_NS, step_ns=40)
    bench.ledger.check("locked again after a new search", again, "locked never rose")
    bench.ledger.check("the bands were counted again", bench.sel_cal_rises == rises + 8,
                       f"{bench.sel_cal_rises - rises} rises of sel_cal")
    bench.check_counts(slow, "new search")
    bench.check_choices(levels=[5], label="new search")
    bench.check_applied(5)
    changed = [level for level, old in others.items() if bench.register(level) != old]
    bench.ledger.check("other levels left as they were", not changed, f"changed {changed}")
    finish(bench)


@cocotb.test()
async def reset_mid_switch(dut):
    """Reset during the preset of a switch-over: reset values at once, then a clean start-up."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("reset_mid_switch"))
    await start_and_lock(bench, 6)
    bench.check_divider()
    dut.level.value = 10
    await Timer(1, "ns")
    dut.level_req.value = 1
    inside = await bench.wait_for("preset", 1, 400, step_ns=1)
    bench.ledger.check("switch-over reached its preset", inside, "preset never rose")
    await Timer(1, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    wrong = {name: value(getattr(dut, name)) for name, want in RESET_VALUES.items()
             if not getattr(dut, name).value.is_resolvable or value(getattr(dut, name)) != want}
    bench.ledger.check("reset values at once", not wrong, f"{wrong}")
    await bench.cycles(10)
    bench.loop.record = plant.Record()
    dut.rst_n.value = 1
    answered = await bench.wait_for("ready", 1, START_NS, step_ns=40)
    bench.ledger.check("request held through reset answered", answered, "ready never rose")
    dut.level_req.value = 0
    locked = await bench.wait_for("locked", 1, LOCK_NS, step_ns=8)
    bench.ledger.check("locked at level 10 after reset", locked, "locked never rose")
    bench.check_counts(plant.TT)
    bench.check_choices()
    bench.check_applied(10)
    finish(bench)


@cocotb.test()
async def stuck_band_decode(dut):
    """Every band at one rate, as with a stuck band decoder: a tie goes to the lower band, as in the model."""
    table = plant.BandTable(base_hz=3.5e9, ratio=1.0)
    bench = Bench(dut, loop_on(table), Ledger("stuck_band_decode"))
    await start_and_lock(bench, 5)
    bench.check_counts(table)
    choices = bench.check_choices()
    triples = list(zip(*bench.counts()))
    ties = 0
    for choice in choices or []:
        if not choice.accepted:
            continue
        entry = bench.register(choice.level)["band"]
        lower = [band for band in range(entry) if triples[band] == triples[entry]]
        bench.ledger.check(f"level {choice.level}: no lower band with the same counts", not lower,
                           f"band {entry}, equal below {lower}")
        ties += any(triples[band] == triples[entry] for band in range(entry + 1, 8))
    bench.ledger.check("a tie was met", ties > 0, "every kept band had counts of its own")
    bench.check_applied(5)
    finish(bench)


async def rail_and_lose(bench, offset, limit_ns, level=5, stuck=False):
    """Pin the ring offset from its locked rate: locked falls within limit_ns and the level is searched.

    With stuck set, inwin is held high from the rail until the search starts. The search finds the
    band already in use, so the level is held with cal_error until the tile asks for it again.
    """
    dut = bench.dut
    loop = bench.loop
    rises = bench.sel_cal_rises
    locked_hz = loop.loaded_n * plant.F_REF_HZ
    started = get_sim_time("ns")
    if stuck:
        loop.window_s = math.inf
    loop.rail(int(get_sim_time("fs")), locked_hz * (1 + offset))
    label = f"railed {offset * 100:+.2f}%{' with inwin stuck high' if stuck else ''}"
    fell = await bench.wait_for("locked", 0, limit_ns, step_ns=4)
    fell_ns = get_sim_time("ns") - started
    bench.ledger.check(f"{label}: locked falls within {limit_ns / 1000:g} us", fell, "locked stayed high")
    searched = await bench.wait_for("sel_cal", 1, 8_000, step_ns=4)
    loop.rail(int(get_sim_time("fs")), None)
    loop.window_s = plant.WINDOW_S
    bench.ledger.check(f"{label}: the search starts", searched and bench.sel_cal_rises > rises,
                       f"{bench.sel_cal_rises - rises} rises of sel_cal")
    cocotb.log.info("%s: locked fell %.0f ns later", label, fell_ns)
    await held_on_same_band(bench, label)
    await switch(bench, level, f"{label}: locked again on request")
    bench.ledger.check(f"{label}: cal_error cleared by the request", value(dut.cal_error) == 0, "cal_error high")
    bench.check_applied(level, f"{label}: level {level} codes applied again")
    return fell_ns


async def held_on_same_band(bench, label, quiet_cycles=2_500):
    """After a repeated search that finds the band in use: cal_error, no lock and no further search."""
    dut = bench.dut
    rises = Rises(dut.locked)
    refused = await bench.wait_for("cal_error", 1, START_NS, step_ns=40)
    bench.ledger.check(f"{label}: cal_error once the search finds the band in use", refused, "cal_error stayed low")
    searches = bench.sel_cal_rises
    await bench.cycles(quiet_cycles)
    rises.stop()
    bench.ledger.check(f"{label}: no lock on the same band", not rises.times_ns and value(dut.locked) == 0,
                       f"locked rose at {rises.times_ns} ns")
    bench.ledger.check(f"{label}: no further search", bench.sel_cal_rises == searches,
                       f"{bench.sel_cal_rises - searches} rises of sel_cal")


@cocotb.test()
async def railed_off_0_2pct(dut):
    """The ring pinned 0.2% fast and then 0.2% slow after lock, no vctrl able to pull it back."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("railed_off_0_2pct"))
    await start_and_lock(bench, 5)
    for offset in (0.002, -0.002):
        await rail_and_lose(bench, offset, 10_000)
    finish(bench)


@cocotb.test()
async def railed_off_1_5pct(dut):
    """The ring pinned 1.5% fast and then 1.5% slow after lock, below the old 64-cycle window's reach."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("railed_off_1_5pct"))
    await start_and_lock(bench, 5)
    for offset in (0.015, -0.015):
        await rail_and_lose(bench, offset, 2_000)
    finish(bench)


def slow_corner_loop(start_fs):
    return plant.Loop(plant.slow_corner_table(), loop_filter=plant.slow_corner_filter(), start_fs=start_fs,
                      delay_s=plant.SS_LOOP_DELAY_S, offset_s=plant.PUMP_OFFSET_S)


async def relock(dut, case, first, second):
    """Start-up at one level on the slow corner's loop with the pump's offset, then a switch-over with its stored band."""
    bench = Bench(dut, slow_corner_loop, Ledger(case))
    await start_and_lock(bench, first)
    bench.check_counts(plant.slow_corner_table())
    bench.check_choices()
    rises = bench.sel_cal_rises
    rise = {}

    async def watch():
        await RisingEdge(dut.locked)
        rise["fs"] = get_sim_time("fs")

    watcher = cocotb.start_soon(watch())
    dut.level.value = second
    await Timer(1, "ns")
    start = get_sim_time("fs")
    dut.level_req.value = 1
    answered = await bench.wait_for("ready", 1, 2_000, step_ns=2)
    dut.level_req.value = 0
    released = await bench.wait_for("ready", 0, 200, step_ns=2)
    bench.ledger.check(f"request for level {second} answered", answered and released, "no four-phase answer")
    await First(watcher.complete, Timer(LOCK_NS, "ns"))
    locked = "fs" in rise
    if not locked:
        watcher.cancel()
    bench.ledger.check(f"locked at level {second}", locked, "locked never rose")
    bench.check_applied(second)
    if locked:
        locked_ns = (rise["fs"] - start) * 1e-6
        cocotb.log.info("relock %d to %d: locked_after_switch_ns %.1f", 10 + first, 10 + second, locked_ns)
        bench.ledger.check(f"level {first} to {second}: locked within 600 ns", locked_ns <= RELOCK_LIMIT_S * 1e9,
                           f"{locked_ns:.1f} ns")
        await bench.cycles(64)
        errors = [abs(error) for time, error in bench.loop.record.pfd_errors if time >= rise["fs"]]
        worst = max(errors, default=None)
        bench.ledger.check(f"level {first} to {second}: PFD error within 20 ps once locked",
                           worst is not None and worst <= SETTLE_ERROR_S, f"worst {worst} s")
    bench.ledger.check("no search during the switch-over", bench.sel_cal_rises == rises,
                       f"{bench.sel_cal_rises - rises} rises of sel_cal")
    finish(bench)


@cocotb.test()
async def relock_16_20(dut):
    """Slow corner's loop: N from 16 to 20 with the stored band, locked within 600 ns of level_req."""
    await relock(dut, "relock_16_20", 6, 10)


@cocotb.test()
async def relock_20_16(dut):
    """Slow corner's loop: N from 20 to 16 with the stored band, locked within 600 ns of level_req."""
    await relock(dut, "relock_20_16", 10, 6)


async def read(bench, address):
    """cfg_rdata two reference cycles after cfg_addr is set, since it is registered on ref_clk."""
    bench.dut.cfg_addr.value = address
    await bench.cycles(2)
    return value(bench.dut.cfg_rdata)


def predicted(table):
    counts = [[search.count(table.frequency(band, table.vmid + offset)) for band in range(8)]
              for offset in (0.0, plant.CAL_STEP_V, -plant.CAL_STEP_V)]
    return {choice.level: choice for choice in search.search(*counts)}


@cocotb.test()
async def register_port(dut):
    """cfg_rdata and cfg_error: read-back of every register, refused and legal writes, writes around a search."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("register_port"))
    choices = predicted(plant.TT)
    early = choices[8]
    during = choices[7]
    early_word = entry(18, 6, 0, early.band, (early.code + 1) % 8)
    during_word = entry(17, 5, 2, during.band, (during.code + 7) % 8)

    await bench.start(5)
    await bench.cycles(20)
    bench.ledger.check("cfg_error low after reset", value(dut.cfg_error) == 0, "cfg_error high")
    await write(bench, 8, early_word)
    searching = await bench.wait_for("sel_cal", 1, 20_000, step_ns=20)
    bench.ledger.check("the start-up search began", searching, "sel_cal never rose")
    await write(bench, 7, during_word)
    locked = await bench.wait_for("locked", 1, START_NS, step_ns=40)
    bench.ledger.check("start-up locks at level 5", locked, "locked never rose")
    bench.check_outputs_known()
    bench.check_choices(levels=[level for level in range(11) if level not in (7, 8)])
    bench.ledger.check("write before the search kept", bench.register(8) == decode(early_word),
                       f"{bench.register(8)}")
    bench.ledger.check("write during the search kept", bench.register(7) == decode(during_word),
                       f"{bench.register(7)}")

    # read-back of every address after the search
    words = bench.words()
    for address in range(16):
        want = words >> (16 * address) & 0xFFFF if address <= 10 else 0
        got = await read(bench, address)
        bench.ledger.check(f"address {address} reads back", got == want, f"{got:#06x} against {want:#06x}")
        if address <= 10 and address not in (7, 8):
            choice = choices[address]
            bench.ledger.check(f"address {address} holds the searched band and code",
                               (got >> 3 & 7, got & 7) == (choice.band, choice.code),
                               f"{got >> 3 & 7}, {got & 7} against {choice.band}, {choice.code}")

    # refused writes set cfg_error and change nothing, a legal one clears it
    searched = bench.register(3)
    legal = entry(13, 4, 1, searched["band"], (searched["icp"] + 1) % 8)
    for address, word, reason in ((3, entry(14, 4, 1, 0, 0), "N not 3P + S"), (12, legal, "address 12")):
        before = bench.words()
        await write(bench, address, word)
        bench.ledger.check(f"{reason}: cfg_error set", value(dut.cfg_error) == 1, "cfg_error low")
        bench.ledger.check(f"{reason}: no register changed", bench.words() == before, "a register changed")
    await write(bench, 3, legal)
    bench.ledger.check("legal write clears cfg_error", value(dut.cfg_error) == 0, "cfg_error high")
    got = await read(bench, 3)
    bench.ledger.check("write then read", got == legal, f"{got:#06x} against {legal:#06x}")
    await write(bench, 3, entry(9, 3, 0, 0, 0))
    bench.ledger.check("refused write after a legal one sets cfg_error", value(dut.cfg_error) == 1, "cfg_error low")
    got = await read(bench, 3)
    bench.ledger.check("refused write leaves the read-back", got == legal, f"{got:#06x} against {legal:#06x}")
    await write(bench, 3, legal)
    bench.ledger.check("legal write clears cfg_error again", value(dut.cfg_error) == 0, "cfg_error high")

    # the written levels are entered as written
    await switch(bench, 7)
    await switch(bench, 3)
    finish(bench)


def decode(word):
    return {"n": word >> 11, "p": word >> 8 & 7, "s": word >> 6 & 3, "band": word >> 3 & 7, "icp": word & 7}


@cocotb.test()
async def window_never_opens(dut):
    """inwin held low after the start-up search: no lock, one more search at the time-out, then cal_error."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("window_never_opens"))
    await bench.start(5)
    bench.loop.window_s = 0.0
    closed = await bench.wait_for("cp_en", 1, START_NS, step_ns=40)
    bench.ledger.check("the loop is closed after the start-up search", closed, "cp_en never rose")
    released = await bench.wait_for("preset", 0, 400, step_ns=4)
    started = get_sim_time("ns")
    rises = bench.sel_cal_rises
    rise = {}

    async def watch():
        await RisingEdge(dut.locked)
        rise["ns"] = get_sim_time("ns")

    watcher = cocotb.start_soon(watch())
    again = await bench.wait_for("cp_en", 0, 10_000, step_ns=8)
    waited = get_sim_time("ns") - started
    bench.ledger.check("preset released", released, "preset stayed high")
    bench.ledger.check("the search starts again after the time-out", again and 8_000 <= waited <= 8_400,
                       f"cp_en fell {waited} ns after the preset")
    bench.ledger.check("locked never rose with the window shut", "ns" not in rise, f"rose at {rise}")
    watcher.cancel()
    cocotb.log.info("window shut: the search started again %.0f ns after the preset fell", waited)
    await held_on_same_band(bench, "window shut")
    bench.ledger.check("the bands were counted once more", bench.sel_cal_rises == rises + 8,
                       f"{bench.sel_cal_rises - rises} rises of sel_cal")
    bench.loop.window_s = plant.WINDOW_S
    await switch(bench, 5, "locked on request once the window works")
    finish(bench)


@cocotb.test()
async def offset_outside_window(dut):
    """The pump's static offset outside the window: never locked, one more search, then cal_error and no other."""
    bench = Bench(dut, loop_on(plant.TT, offset_s=plant.OUTSIDE_OFFSET_S), Ledger("offset_outside_window"))
    started = get_sim_time("ns")
    await bench.start(5)
    rises = Rises(dut.locked)
    refused = await bench.wait_for("cal_error", 1, 3 * START_NS, step_ns=40)
    bench.ledger.check("cal_error rises", refused, "cal_error stayed low")
    cocotb.log.info("static offset %+.1f ps: cal_error %.1f us after reset", plant.OUTSIDE_OFFSET_S * 1e12,
                    (get_sim_time("ns") - started) / 1e3)
    bench.ledger.check("two searches, start-up and one after the time-out", bench.sel_cal_rises == 16,
                       f"{bench.sel_cal_rises} rises of sel_cal")
    searches = bench.sel_cal_rises
    await bench.cycles(10_000)
    rises.stop()
    bench.ledger.check("locked never rose", not rises.times_ns, f"rose at {rises.times_ns} ns")
    bench.ledger.check("no further search", bench.sel_cal_rises == searches,
                       f"{bench.sel_cal_rises - searches} rises of sel_cal")
    bench.ledger.check("cal_error held", value(dut.cal_error) == 1, "cal_error fell")
    bench.check_outputs_known()
    finish(bench)


@cocotb.test()
async def window_stuck_high(dut):
    """inwin stuck high: a ring railed 0.2% fast loses lock by the count and is not locked again on
    the same band, and a switch-over with the window never falling is refused as a PFD fault."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("window_stuck_high"))
    await start_and_lock(bench, 5)
    # 0.2% fast drifts 8 ps a cycle, so the div_clk edge reaches the read on the falling edge after 250 cycles
    slip_ns = 4 / 0.002
    fell_ns = await rail_and_lose(bench, 0.002, slip_ns, stuck=True)
    bench.ledger.check("railed +0.20% with inwin stuck high: locked fell by the count, after half a slip",
                       fell_ns >= 0.45 * slip_ns, f"{fell_ns:.0f} ns")

    bench.loop.window_s = math.inf
    searches = bench.sel_cal_rises
    rises = Rises(dut.locked)
    answered = await bench.request(6)
    bench.ledger.check("request for level 6 answered", answered, "ready never rose and fell")
    await bench.cycles(LOCK_NS // 4)
    rises.stop()
    bench.ledger.check("window never fell: no lock", not rises.times_ns, f"locked rose at {rises.times_ns} ns")
    bench.ledger.check("window never fell: cal_error", value(dut.cal_error) == 1, "cal_error low")
    bench.ledger.check("window never fell: no search", bench.sel_cal_rises == searches,
                       f"{bench.sel_cal_rises - searches} rises of sel_cal")
    bench.ledger.check("window never fell: loop left closed", value(dut.preset) == 0 and value(dut.cp_en) == 1,
                       f"preset {value(dut.preset)}, cp_en {value(dut.cp_en)}")

    bench.loop.window_s = plant.WINDOW_S
    await switch(bench, 6, "locked on request once the window works")
    bench.ledger.check("cal_error cleared", value(dut.cal_error) == 0, "cal_error high")
    finish(bench)


async def slow_drift(dut, case, offset):
    """A ring railed slightly fast: locked falls before the first slip, by the window and by the count alone."""
    bench = Bench(dut, loop_on(plant.TT), Ledger(case))
    await start_and_lock(bench, 5)
    slip_ns = 4 / offset
    await rail_and_lose(bench, offset, slip_ns)
    fell_ns = await rail_and_lose(bench, offset, slip_ns, stuck=True)
    bench.ledger.check(f"railed {offset * 100:+.2f}% with inwin stuck high: locked fell by the count",
                       fell_ns >= 0.45 * slip_ns, f"{fell_ns:.0f} ns")
    finish(bench)


@cocotb.test()
async def railed_off_0_04pct(dut):
    """The ring pinned 0.04% fast after lock, a slip every 10 us."""
    await slow_drift(dut, "railed_off_0_04pct", 0.0004)


@cocotb.test()
async def railed_off_0_01pct(dut):
    """The ring pinned 0.01% fast after lock, a slip every 40 us."""
    await slow_drift(dut, "railed_off_0_01pct", 0.0001)
