"""Cases of the controller testbench, each its own cocotb test."""

import dataclasses
import math

import cocotb
from cocotb.triggers import Timer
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


def finish(bench, shortest=10):
    bench.check_divider(shortest)
    bench.check_presets()
    bench.stop()
    bench.ledger.close()


@cocotb.test()
async def startup_every_level(dut):
    """Start-up at level 5, the search checked against the model, then every level entered and locked."""
    bench = Bench(dut, loop_on(plant.TT), Ledger("startup_every_level"))
    await start_and_lock(bench, 5)
    bench.check_counts(plant.TT)
    bench.check_choices()
    bench.check_applied(5)
    for level in list(range(11)) + [5]:
        await switch(bench, level)
    bench.ledger.check("no search after start-up", bench.sel_cal_rises == 8,
                       f"{bench.sel_cal_rises} rises of sel_cal")
    finish(bench)
