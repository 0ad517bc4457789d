"""Divider on transistors: input cycles in every div_clk period for each (P, S) pair at 2.0 and 7.0 GHz
and, twice, at the ring's own top frequency at the corner and temperature."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from spice import STEPS_PER_CYCLE, BenchError, Runner as LoopBench, bits, kit_process  # noqa: E402
from supply import SupplyBench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PAIRS = [(3, 1), (3, 2), (4, 0), (4, 1), (4, 2), (5, 0), (5, 1), (5, 2), (6, 0), (6, 1), (6, 2)]
FIXED_HZ = [2e9, 5e9, 7e9]
TOP_BAND = 7
TOP_ROUNDS = 2
TOP_VCTRL = 0.50
TOP_MARGIN = 1.02
TOP_ROUNDING_HZ = 0.1e9
TOP_STEP_S = 2.5e-12
TOP_STOP_S = 3e-9
MAX_STEP_S = 10e-12
# At ff and 0 C a 10 ps step stopped ngspice on the clock driver in the 2.0 GHz run.
STEP_CAPS_S = {("ff", 0.0): 5e-12}
CHANGE_CYCLES = 6
# the forced start state needs about 200 ps to settle, so no clock edge comes before
FIRST_EDGE_S = 250e-12
TAIL_CYCLES = 2
EDGE_S = 20e-12

BODY = """\
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* Clock driver. A sine source sets no breakpoints, which would cut the step at every
* edge, and the two inverters square it up.
vclock clock_source 0 sin({vdd/2} {vdd/2} %(frequency)s %(delay)s 0 -90)
Nclock_n1 clock_mid clock_source 0 0 nmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
Nclock_p1 clock_mid clock_source vdrv vdrv pmos_lvt l=20n nfin=4 asej=4e-15 adej=4e-15 psej=2.86e-7 pdej=2.86e-7
* 8 fins give edges near those of the output buffer
Nclock_n2 clk clock_mid 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Nclock_p2 clk clock_mid vdrv vdrv pmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
Cw_clock_mid clock_mid 0 {1f*wire}

* division codes from the controller's register, through its output resistance
%(codes)s

xdivider vdd 0 clk p2 p1 p0 s1 s0 div_clk divider
Cw_clk clk 0 {1f*wire}
Cw_div_clk div_clk 0 {1f*wire}

* phase detector input as the load of div_clk
Ndiv_n div_clk_b div_clk 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Ndiv_p div_clk_b div_clk vdd vdd pmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
Cw_div_clk_b div_clk_b 0 {1f*wire}

* only what the judgement reads
.save v(clk) v(div_clk) v(vdd)

* Every run starts one prescaler cycle before a terminal count (program count 2, swallow count
* 0, prescaler state 00 with q low), so the first div_clk edge comes on the first input edge.
.ic v(xdivider.xprescaler.o1)={vdd} v(xdivider.xprescaler.o2)={vdd} v(xdivider.xprescaler.y1)={vdd}
+ v(xdivider.xprescaler.y2)={vdd} v(xdivider.xprescaler.q1)=0 v(xdivider.xprescaler.qn)={vdd} v(xdivider.q)=0
+ v(xdivider.xprogram.c2)=0 v(xdivider.xprogram.c1)={vdd} v(xdivider.xprogram.c0)=0 v(xdivider.xprogram.ld)=0
+ v(xdivider.xprogram.c2b)={vdd} v(xdivider.xprogram.c1b)=0 v(xdivider.xprogram.c0b)={vdd} v(xdivider.xprogram.ldb)={vdd}
+ v(xdivider.xprogram.f2_y)={vdd} v(xdivider.xprogram.f1_y)={vdd} v(xdivider.xprogram.f0_y)={vdd} v(xdivider.xprogram.fl_y)={vdd}
+ v(xdivider.load)=0 v(xdivider.xprogram.divb)={vdd} v(div_clk)=0
+ v(xdivider.xswallow.t1)=0 v(xdivider.xswallow.t0)=0 v(xdivider.xswallow.t1b)={vdd} v(xdivider.xswallow.t0b)={vdd}
+ v(xdivider.xswallow.f1_y)={vdd} v(xdivider.xswallow.f0_y)={vdd} v(xdivider.mc)=0
"""


def sequence(rounds):
    """Every pair once a round, the odd rounds in reverse, so each pair also follows a longer count."""
    return [pair for round_index in range(rounds) for pair in (PAIRS if round_index % 2 == 0 else PAIRS[::-1])]


def plan(top):
    """(label, frequency, rounds) of each divider run, with top the frequency run for the ring's top."""
    return [(f"{frequency / 1e9:g}", frequency, 1) for frequency in FIXED_HZ] + [("top", top, TOP_ROUNDS)]


def code_bits(pair):
    program, swallow = pair
    return dict(zip(["p2", "p1", "p0", "s1", "s0"], bits(program, 3) + bits(swallow, 2)))


def schedule(pairs, frequency):
    """Expected div_clk edges and the moments at which the codes change.

    The codes of pair k are applied CHANGE_CYCLES input cycles after boundary k - 1, well after
    that boundary's load and well before the next one, as the controller applies a new level.
    """
    period = 1 / frequency
    boundaries = [max(period / 2, FIRST_EDGE_S)]
    for program, swallow in pairs:
        boundaries.append(boundaries[-1] + (3 * program + swallow) * period)
    changes = [boundary + (CHANGE_CYCLES - 0.25) * period for boundary in boundaries[:len(pairs) - 1]]
    return boundaries, changes


def code_sources(pairs, changes, vdd):
    lines = []
    for name in ["p2", "p1", "p0", "s1", "s0"]:
        levels = [code_bits(pair)[name] for pair in pairs]
        knots = [(0.0, levels[0])]
        for moment, previous, level in zip(changes, levels[:-1], levels[1:]):
            if level != previous:
                knots += [(moment, previous), (moment + EDGE_S, level)]
        if len(knots) == 1:
            source = f"{vdd * levels[0]:.6g}"
        else:
            source = "pwl(" + " ".join(f"{moment:.6g} {vdd * level:.6g}" for moment, level in knots) + ")"
        lines += [f"vcode_{name} {name}_source 0 {source}", f"Rcode_{name} {name}_source {name} {{1k*rscale}}",
                  f"Cw_{name} {name} 0 {{1f*wire}}"]
    return "\n".join(lines)


def judge(clock_edges, output_edges, pairs):
    """Wrong and judged periods for each pair of the sequence, with the counts seen.

    Period k runs from output edge k to k + 1 and must hold exactly 3P + S input edges of pair k.
    A period that never came counts as wrong, and so does an output edge beyond the sequence.
    """
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    output_edges = np.sort(np.asarray(output_edges, dtype=float))
    if len(clock_edges) < 2:
        raise measure.MeasureError(f"{len(clock_edges)} input edges, the run did not clock")
    expected = [3 * program + swallow for program, swallow in pairs]
    counts = [int(np.count_nonzero((clock_edges > start) & (clock_edges <= end)))
              for start, end in zip(output_edges[:-1], output_edges[1:])]
    wrong = {pair: 0 for pair in pairs}
    judged = {pair: 0 for pair in pairs}
    for index, pair in enumerate(pairs):
        if index < len(counts):
            judged[pair] += 1
            if counts[index] != expected[index]:
                wrong[pair] += 1
        else:
            wrong[pair] += 1
    extra = max(0, len(counts) - len(pairs))
    return wrong, judged, counts, extra


def top_frequency(bench):
    """Band 7 at the top of the window, measured, with a small margin, rounded up."""
    found = SupplyBench(bench).staircase("top", [(TOP_BAND, TOP_VCTRL)], TOP_STEP_S, TOP_STOP_S)
    return found[0], math.ceil(found[0] * TOP_MARGIN / TOP_ROUNDING_HZ) * TOP_ROUNDING_HZ


def deck(pairs, frequency, vdd, longest_step=MAX_STEP_S):
    """Body, time step and stop time of one run through the sequence of pairs."""
    boundaries, changes = schedule(pairs, frequency)
    period = 1 / frequency
    stop = boundaries[-1] + TAIL_CYCLES * period
    step = min(longest_step, period / STEPS_PER_CYCLE)
    # the sine starts at its low peak and crosses mid-rail rising at the first boundary
    body = BODY % {"frequency": f"{frequency:.6g}", "delay": f"{boundaries[0] - period / 4:.6g}",
                   "codes": code_sources(pairs, changes, vdd)}
    return body, step, stop


def longest_step(process, temp):
    """Largest time step at a process and a temperature in C."""
    for (name, degrees), step in STEP_CAPS_S.items():
        if name == process and abs(degrees - float(temp)) < 0.5:
            return step
    return MAX_STEP_S


def run_divider(bench, frequency, rounds, name, longest=MAX_STEP_S):
    """One run through the pairs, judged."""
    pairs = sequence(rounds)
    body, step, stop = deck(pairs, frequency, bench.vdd, longest)
    bench.simulate(name, body, [f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic",
                                f"wrdata {name}.txt v(clk) v(div_clk) v(vdd)"])
    return judge_file(bench.folder / f"{name}.txt", pairs, stop)


def judge_file(path, pairs, stop):
    """judge() on a run's clk and div_clk, which must reach stop with the supply up."""
    data = measure.load_columns(path, ("v(clk)", "v(div_clk)", "v(vdd)"))
    if data["time"][-1] < stop * 0.999:
        raise measure.MeasureError(f"{path} ends at {data['time'][-1]:.4g} s, short of {stop:.4g} s")
    supply = measure.supply_level(data, path)
    clock_edges = measure.crossings(data["time"], data["v(clk)"], supply / 2)
    output_edges = measure.crossings(data["time"], data["v(div_clk)"], supply / 2)
    return judge(clock_edges, output_edges, pairs)


def figures_of(results):
    """Totals over every run: results maps (frequency, rounds) to a judge() answer."""
    errors = periods = top_periods = 0
    wrong_pairs = set()
    for (label, _), (wrong, judged, _, extra) in results.items():
        errors += sum(wrong.values()) + extra
        periods += sum(judged.values())
        if label == "top":
            top_periods += sum(judged.values())
        wrong_pairs |= {pair for pair, count in wrong.items() if count}
        if extra:
            wrong_pairs |= set(PAIRS)
    return {"divider_errors": errors, "divider_periods": periods, "top_periods": top_periods,
            "pairs_ok": len([pair for pair in PAIRS if pair not in wrong_pairs])}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = lambda text: print(text, file=sys.stderr, flush=True)  # noqa: E731
    bench = LoopBench(folder, os.environ["SIGNOFF_HEADER"],
                      [os.environ["SIGNOFF_NETLIST"], ROOT / "circuits" / "divider.sp"],
                      os.environ["SIGNOFF_VDD"], log=log)
    log(f"corner {os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C")
    try:
        longest = longest_step(kit_process(bench.header), os.environ["SIGNOFF_TEMP"])
        ring_top, top = top_frequency(bench)
        log(f"band {TOP_BAND} at vctrl {TOP_VCTRL} V runs at {ring_top / 1e9:.3f} GHz; divider run at {top / 1e9:.1f} GHz")
        results = {}
        for label, frequency, rounds in plan(top):
            name = f"divide_{label.replace('.', 'g')}"
            answer = run_divider(bench, frequency, rounds, name, longest)
            results[(label, frequency)] = answer
            log(f"{frequency / 1e9:.1f} GHz: counts {answer[2]}, expected "
                f"{[3 * p + s for p, s in sequence(rounds)]}, {sum(answer[0].values()) + answer[3]} wrong")
    except (BenchError, measure.MeasureError) as failure:
        log(f"divider bench failed: {failure}")
        return 1
    figures = figures_of(results)
    figures["ring_top_ghz"] = ring_top / 1e9
    figures["top_ghz"] = top / 1e9
    figures["cpu_s"] = sum(bench.cpu.values())
    for name, value in figures.items():
        measure.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
