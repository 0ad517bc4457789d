import os
from pathlib import Path
import re
import shutil
import subprocess

import numpy as np
import pytest

import mismatch
import mismatch_netlist
from measure import MeasureError
from mismatch_netlist import NetlistError, draw, expand, read_cells
from wrdata_files import write_wrdata

CELLS = """\
.subckt flop vdd vss d clk q
* master
Nm1 m d vdd vdd pmos_lvt l=20n nfin=2
Nm2 m d vss vss nmos_lvt l=20n
+ nfin=2 ; continued
Cw_m m vss {0.15f*wire}
.ends
.SUBCKT pair vdd vss a b
xone vdd vss a b mid flop
xtwo vdd vss mid b out flop
.ENDS
"""

BODY = """\
vdd vdd 0 {vdd}
xa vdd 0 d1 clk q1 flop
xb vdd 0 d2 clk q2 flop
xc vdd 0 d3 clk q3 flop
xd vdd 0 d4 clk q4 flop
xp vdd 0 q1 clk pair
Ndrv clk src 0 0 nmos_lvt l=20n nfin=4
.ic v(xa.m)=0
"""


def offsets_of(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


# seed expansion

def test_every_device_gets_its_own_offset():
    text, offsets = expand(BODY, CELLS, seed=3)
    # four flops, a pair of two more and the driver
    assert len(offsets) == 4 * 2 + 2 * 2 + 1
    assert len(offsets_of(text)) == len(offsets)
    assert len(set(offsets.values())) == len(offsets)
    for device in ("xa.nm1", "xb.nm1", "xc.nm1", "xd.nm1", "xp.xone.nm1", "xp.xtwo.nm1", "ndrv"):
        assert device in offsets
    flops = [(offsets[f"{name}.nm1"], offsets[f"{name}.nm2"]) for name in ("xa", "xb", "xc", "xd")]
    assert len(set(flops)) == 4


def test_every_instance_calls_its_own_copy():
    text, offsets = expand(BODY, CELLS, seed=3)
    calls = re.findall(r"^x\w+ .* (\S+)$", text, re.M)
    assert len(calls) == len(set(calls)) == 7
    assert "flop__xp__xone" in text and "flop__xp__xtwo" in text
    assert re.search(r"^xa vdd 0 d1 clk q1 flop__xa$", text, re.M)
    assert ".ic v(xa.m)=0" in text
    assert "{0.15f*wire}" in text
    copy = text[text.index(".subckt flop__xb "):]
    copy = copy[:copy.index(".ends")]
    assert f"delvtrand={offsets['xb.nm2']:.6e}" in copy and "nfin=2" in copy


def test_same_seed_repeats_and_another_differs():
    first, offsets = expand(BODY, CELLS, seed=7)
    again, _ = expand(BODY, CELLS, seed=7)
    other, others = expand(BODY, CELLS, seed=8)
    assert first == again
    assert all(offsets[key] != others[key] for key in offsets)
    assert draw(7, "xa.nm1") == offsets["xa.nm1"]
    assert draw(7, "XA.NM1") == offsets["xa.nm1"]


def test_a_group_keeps_its_draws_and_the_rest_are_zero():
    _, everything = expand(BODY, CELLS, seed=5)
    text, offsets = expand(BODY, CELLS, seed=5, within=["xp.", "XB."])
    for path, value in offsets.items():
        if path.startswith(("xp.", "xb.")):
            assert value == everything[path] != 0.0
        else:
            assert value == 0.0
    assert len(offsets_of(text)) == len(everything)


def test_draws_have_the_stated_sigma():
    values = np.array([draw(seed, f"x{index}.n1") for seed in (1, 2) for index in range(2000)])
    assert abs(np.mean(values)) < 0.0008
    assert 0.0093 < np.std(values) < 0.0107
    scaled = np.array([draw(1, f"x{index}.n1", sigma=0.02) for index in range(50)])
    assert np.allclose(scaled, 2 * values[:50])


UNITS = """\
.subckt leg vdd vss g out
Nsrc_u1 out g vss vss nmos_lvt l=20n nfin=2
Nsrc_u2 out g vss vss nmos_lvt l=20n nfin=2
Nsrc_u3 out g vss vss nmos_lvt l=20n nfin=2
Nother out g mid vss nmos_lvt l=20n nfin=2
Nlow mid g vss vss nmos_lvt l=20n nfin=2
.ends
"""

UNITS_BODY = """\
xleft vdd 0 g a leg
xright vdd 0 g b leg
Nbias_u1 g g 0 0 nmos_lvt l=20n nfin=1
Nbias_u2 g g 0 0 nmos_lvt l=20n nfin=1
"""


def test_the_units_of_one_device_share_its_draw():
    text, offsets = expand(UNITS_BODY, UNITS, seed=4)
    for side in ("xleft", "xright"):
        units = {offsets[f"{side}.nsrc_u{unit}"] for unit in (1, 2, 3)}
        assert units == {draw(4, f"{side}.nsrc")}
    assert offsets["xleft.nsrc_u1"] != offsets["xright.nsrc_u1"]
    assert offsets["nbias_u1"] == offsets["nbias_u2"] == draw(4, "nbias")
    assert len({offsets["xleft.nsrc_u1"], offsets["xleft.nother"], offsets["xleft.nlow"], offsets["nbias_u1"]}) == 4
    # every instance still carries its value
    assert len(offsets_of(text)) == 2 * 5 + 2
    _, group = expand(UNITS_BODY, UNITS, seed=4, within=["xleft.nsrc"])
    assert group["xleft.nsrc_u2"] == offsets["xleft.nsrc_u2"] and group["xright.nsrc_u2"] == 0.0


@pytest.mark.parametrize("cells, body, words", [
    (UNITS.replace("Nsrc_u2 out g vss", "Nsrc_u2 out g vdd"), UNITS_BODY, "not a copy"),
    (UNITS.replace("Nsrc_u3 out g vss vss nmos_lvt l=20n nfin=2", "Nsrc_u3 out g vss vss nmos_lvt l=20n nfin=3"),
     UNITS_BODY, "not a copy"),
    (UNITS.replace("Nsrc_u3", "Nsrc_u4"), UNITS_BODY, "numbered"),
    (UNITS.replace("Nsrc_u2 out g vss vss nmos_lvt l=20n nfin=2\nNsrc_u3 out g vss vss nmos_lvt l=20n nfin=2\n", ""),
     UNITS_BODY, "numbered"),
    (UNITS.replace("Nsrc_u3", "Nsrc"), UNITS_BODY, "both a device"),
    (UNITS.replace("Nsrc_u3", "Nspare"), UNITS_BODY, "in parallel"),
    (UNITS, UNITS_BODY.replace("Nbias_u2", "Nbias2"), "in parallel"),
    (UNITS.replace("Nlow mid g vss vss nmos_lvt l=20n nfin=2", "Nlow mid g vss"), UNITS_BODY, "four terminals"),
])
def test_badly_drawn_units_fail(cells, body, words):
    with pytest.raises(NetlistError, match=words):
        expand(body, cells, seed=1)


@pytest.mark.parametrize("cells, body, words", [
    (CELLS, BODY.replace("flop\n", "latch\n", 1), "does not define"),
    (CELLS.replace(".ends\n", "", 1), BODY, "not closed"),
    (CELLS + ".ends\n", BODY, "no subcircuit open"),
    (CELLS + CELLS, BODY, "defined twice"),
    (CELLS.replace("Nm1 m d vdd vdd pmos_lvt l=20n nfin=2", "Nm1 m d vdd vdd pmos_lvt l=20n nfin=2 delvtrand=0.01"),
     BODY, "already carries"),
    (CELLS.replace(".subckt flop vdd vss d clk q", ".subckt flop vdd vss d clk q params: w=1"), BODY, "parameters"),
    (CELLS + ".subckt loop a\nxself a loop\n.ends\n", BODY + "xl n loop\n", "contains itself"),
    (CELLS, "vdd vdd 0 1\n", "no device"),
    (CELLS, "+ nfin=2\n" + BODY, "continuation"),
    (CELLS, BODY + ".subckt more a\n.ends\n", "in a body"),
])
def test_garbled_netlists_fail(cells, body, words):
    with pytest.raises(NetlistError, match=words):
        expand(body, cells, seed=1)


def test_cells_are_read_with_their_ports():
    cells = read_cells(CELLS)
    assert set(cells) == {"flop", "pair"}
    assert cells["flop"][0] == ["vdd", "vss", "d", "clk", "q"]
    assert cells["flop"][1][1] == "Nm2 m d vss vss nmos_lvt l=20n nfin=2"


def test_ngspice_holds_each_instances_draw(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to show that the draws reach the devices"
    cells = ".subckt inv vdd vss a y\nNp y a vdd vdd pmos_lvt l=20n nfin=1\nNn y a vss vss nmos_lvt l=20n nfin=1\n.ends\n"
    body = "vdd vdd 0 0.7\nva a 0 0.35\nx1 vdd 0 a y1 inv\nx2 vdd 0 a y2 inv\n"
    text, offsets = expand(body, cells, seed=11)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    probes = ["x1.nn", "x2.nn", "x1.np", "x2.np"]
    deck = tmp_path / "probe.sp"
    deck.write_text("delvtrand probe\n" f".include {pdk}/asap7/models/ngspice/7nm_TT.pm\n" + text +
                    ".control\nop\n" + "".join(f"print @n.{probe}[delvtrand]\n" for probe in probes) +
                    ".endc\n.end\n")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    environment["HOME"] = str(tmp_path)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=environment, timeout=60)
    log = done.stdout + done.stderr
    (tmp_path / "probe.log").write_text(log)
    mismatch.check_probes(tmp_path / "probe.log", probes, offsets)
    printed = {probe: float(re.search(rf"@n\.{re.escape(probe)}\[delvtrand\] = (\S+)", log).group(1))
               for probe in probes}
    assert printed["x1.nn"] != printed["x2.nn"] and printed["x1.np"] != printed["x2.np"]
    assert all(abs(value) > 0 for value in printed.values())


def test_probes_catch_a_wrong_or_missing_value(tmp_path):
    offsets = {"xa.nm1": 1.234567e-3, "xb.nm1": -5e-3}
    log = tmp_path / "run.log"
    log.write_text("@n.xa.nm1[delvtrand] = 1.234567e-03\n@n.xb.nm1[delvtrand] = -5.00000e-03\n")
    mismatch.check_probes(log, ["xa.nm1", "xb.nm1"], offsets)
    log.write_text("@n.xa.nm1[delvtrand] = -1.234567e-03\n@n.xb.nm1[delvtrand] = -5.00000e-03\n")
    with pytest.raises(mismatch.MismatchError, match="the draw was"):
        mismatch.check_probes(log, ["xa.nm1", "xb.nm1"], offsets)
    log.write_text("@n.xa.nm1[delvtrand] = 1.234567e-03\n")
    with pytest.raises(mismatch.MismatchError, match="no delvtrand"):
        mismatch.check_probes(log, ["xa.nm1", "xb.nm1"], offsets)
    with pytest.raises(mismatch.MismatchError, match="not a device"):
        mismatch.check_probes(log, ["xc.nm1"], offsets)


# prescaler periods

PERIOD = 160e-12


def clock_edges(stop):
    return 80e-12 + PERIOD * np.arange(int(stop / PERIOD))


def output_edges(clock, counts, first=3):
    """Output rises 30 ps after the clock rise that ends each count."""
    marks = first + np.concatenate(([0], np.cumsum(counts)))
    marks = marks[marks < len(clock)]
    return clock[marks] + 30e-12


@pytest.mark.parametrize("ratio", [3, 4])
def test_a_right_division_has_no_error(ratio):
    clock = clock_edges(12e-9)
    errors, expected, counts = mismatch.prescaler_errors(clock, output_edges(clock, [ratio] * 30), ratio, 2e-9, 10e-9)
    assert errors == 0
    assert expected == int(np.count_nonzero((clock > 2e-9) & (clock <= 10e-9))) // ratio - 1
    assert set(counts) == {ratio}


def test_the_other_mode_is_all_wrong():
    clock = clock_edges(12e-9)
    errors, expected, _ = mismatch.prescaler_errors(clock, output_edges(clock, [3] * 40), 4, 2e-9, 10e-9)
    assert errors >= expected
    errors, expected, _ = mismatch.prescaler_errors(clock, output_edges(clock, [4] * 40), 3, 2e-9, 10e-9)
    assert errors >= expected - 1 and errors > 0


def test_one_long_period_counts():
    clock = clock_edges(12e-9)
    counts = [4] * 6 + [5] + [3] + [4] * 20
    errors, _, found = mismatch.prescaler_errors(clock, output_edges(clock, counts), 4, 2e-9, 10e-9)
    assert errors == 2
    assert 5 in found and 3 in found


def test_a_stopped_prescaler_misses_every_period():
    clock = clock_edges(12e-9)
    errors, expected, counts = mismatch.prescaler_errors(clock, np.array([]), 4, 2e-9, 10e-9)
    assert counts == [] and errors == expected > 10
    half = output_edges(clock, [4] * 30)
    errors, expected, _ = mismatch.prescaler_errors(clock, half[half < 6e-9], 4, 2e-9, 10e-9)
    assert expected // 2 - 1 <= errors <= expected // 2 + 1


def test_an_empty_window_fails():
    clock = clock_edges(12e-9)
    with pytest.raises(MeasureError):
        mismatch.prescaler_errors(clock, output_edges(clock, [4] * 30), 4, 5e-9, 5e-9)
    with pytest.raises(MeasureError):
        mismatch.prescaler_errors(clock, output_edges(clock, [4] * 30), 4, 5e-9, 5.5e-9)




def square(time, rises, width, high, edge=20e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise + edge / 2) / edge, 0, 1) - np.clip((time - rise - width + edge / 2) / edge, 0, 1)
    return high * value


def prescaler_run(path, ratio, mode_high, counts=None, supply=0.665):
    stop = mismatch.mode_stop(ratio)
    time = np.arange(0.0, stop + 10e-12, 2e-12)
    clock = clock_edges(stop + PERIOD)
    output = output_edges(clock, counts or [ratio] * 40)
    write_wrdata(path, {"time": time, "v(clk)": square(time, clock, PERIOD / 2, supply),
                        "v(q)": square(time, output, 2 * PERIOD, supply),
                        "v(mc)": np.full_like(time, supply if mode_high else 0.0),
                        "v(vdd)": np.full_like(time, supply)})


def test_a_written_run_is_judged(tmp_path):
    prescaler_run(tmp_path / "div4.txt", 4, True)
    prescaler_run(tmp_path / "div3.txt", 3, False)
    wrong4, judged4, _ = mismatch.judge_mode(tmp_path / "div4.txt", 4, True, mismatch.mode_stop(4))
    wrong3, judged3, _ = mismatch.judge_mode(tmp_path / "div3.txt", 3, False, mismatch.mode_stop(3))
    assert (wrong4, wrong3) == (0, 0)
    assert judged4 == judged3 == mismatch.JUDGED_PERIODS
    prescaler_run(tmp_path / "bad.txt", 4, True, counts=[4] * 8 + [5, 3] + [4] * 30)
    assert mismatch.judge_mode(tmp_path / "bad.txt", 4, True, mismatch.mode_stop(4))[0] == 2


def test_a_run_with_the_wrong_mode_or_short_or_missing_fails(tmp_path):
    prescaler_run(tmp_path / "div4.txt", 4, False)
    with pytest.raises(MeasureError, match="not held"):
        mismatch.judge_mode(tmp_path / "div4.txt", 4, True, mismatch.mode_stop(4))
    prescaler_run(tmp_path / "div3.txt", 3, False)
    with pytest.raises(MeasureError, match="short of"):
        mismatch.judge_mode(tmp_path / "div3.txt", 3, False, mismatch.mode_stop(4))
    with pytest.raises(MeasureError):
        mismatch.judge_mode(tmp_path / "none.txt", 3, False, mismatch.mode_stop(3))
    (tmp_path / "garbled.txt").write_text(" time v(clk) v(q)\n 0 0 x\n")
    with pytest.raises(MeasureError):
        mismatch.judge_mode(tmp_path / "garbled.txt", 3, False, mismatch.mode_stop(3))


# pump and PFD

REFERENCE = 4e-9
UP_A = 12e-6
DOWN_A = 10e-6
OVERLAP = 60e-12


def pump_current(skews, step=0.5e-12, first=0.5e-9):
    """Up for the overlap plus any lead of ref, down for the overlap plus any lead of div."""
    stop = first + (len(skews) + 0.5) * REFERENCE
    time = np.arange(0.0, stop, step)
    current = np.zeros_like(time)
    reference, divider = [], []
    for index, skew in enumerate(skews):
        edge = first + index * REFERENCE
        start_up, start_down = edge, edge + skew
        reset = max(start_up, start_down) + OVERLAP
        current += UP_A * ((time >= start_up) & (time < reset))
        current -= DOWN_A * ((time >= start_down) & (time < reset))
        reference.append(edge)
        divider.append(edge + skew)
    return time, current, np.array(reference), np.array(divider)


def expected_charge(skew):
    return UP_A * (OVERLAP + max(skew, 0.0)) - DOWN_A * (OVERLAP + max(-skew, 0.0))


def test_cycle_charges_have_the_known_answer():
    skews = [0.0, -15e-12, 0.0, 15e-12]
    time, current, reference, divider = pump_current(skews)
    found_skews, charges = mismatch.cycle_charges(time, current, reference[1:], divider, REFERENCE)
    assert np.allclose(found_skews, skews[1:], atol=1e-15)
    assert np.allclose(charges, [expected_charge(skew) for skew in skews[1:]], rtol=0.02)
    assert charges[2] > charges[1] > charges[0]


def test_cycle_charges_skip_cut_cycles_and_fail_without_a_divider_edge():
    time, current, reference, divider = pump_current([0.0, 0.0, 5e-12, 0.0])
    cut = time < 13e-9
    _, charges = mismatch.cycle_charges(time[cut], current[cut], reference, divider, REFERENCE)
    assert len(charges) == 2
    assert charges[1] - charges[0] == pytest.approx(UP_A * 5e-12, rel=0.05)
    with pytest.raises(MeasureError, match="quarter period"):
        mismatch.cycle_charges(time, current, reference, divider + REFERENCE / 2, REFERENCE)
    with pytest.raises(MeasureError):
        mismatch.cycle_charges(time, current, reference, [], REFERENCE)


def test_zero_charge_skew_of_a_kinked_line():
    # up 12 uA, down 10 uA, 60 ps overlap: the pump balances when ref leads by 12 ps
    balance = -(UP_A - DOWN_A) * OVERLAP / DOWN_A
    skews = np.array([-15e-12, 0.0, 15e-12])
    charges = [expected_charge(skew) for skew in skews]
    assert mismatch.zero_charge_skew(skews, charges) == pytest.approx(balance, abs=1e-16)
    assert mismatch.zero_charge_skew(skews[::-1], charges[::-1]) == pytest.approx(balance, abs=1e-16)


@pytest.mark.parametrize("offset", [-40e-12, -3e-12, 4e-12, 35e-12])
def test_zero_charge_skew_inside_and_beyond_the_skews_run(offset):
    skews = np.array([-15e-12, 0.0, 15e-12])
    charges = 10e-6 * (skews - offset)
    assert mismatch.zero_charge_skew(skews, charges) == pytest.approx(offset, abs=1e-16)


def test_zero_charge_skew_fails_on_a_swapped_sign_or_garbled_input():
    skews = np.array([-15e-12, 0.0, 15e-12])
    with pytest.raises(MeasureError, match="does not rise"):
        mismatch.zero_charge_skew(skews, -10e-6 * (skews - 2e-12))
    with pytest.raises(MeasureError):
        mismatch.zero_charge_skew(skews, [1e-16, np.nan, 2e-16])
    with pytest.raises(MeasureError):
        mismatch.zero_charge_skew([0.0], [1e-16])
    with pytest.raises(MeasureError):
        mismatch.zero_charge_skew([0.0, 0.0, 1e-12], [1e-16, 2e-16, 3e-16])
    with pytest.raises(MeasureError):
        mismatch.zero_charge_skew(skews, [1e-16, 2e-16])


def test_the_divider_source_shifts_each_edge_by_its_skew():
    text = mismatch.divider_source((-15e-12, 0.0, 15e-12), 0.7)
    knots = np.array([float(value) for value in text[4:-1].split()]).reshape(-1, 2)
    rises = knots[1:][::4][:, 0]
    assert np.allclose(rises - (mismatch.FIRST_EDGE + REFERENCE * np.arange(4)), [0.0, -15e-12, 0.0, 15e-12],
                       atol=1e-18)
    assert np.all(np.diff(knots[:, 0]) >= 0)
    assert set(knots[:, 1]) == {0.0, 0.7}


@pytest.mark.parametrize("values, seed", [
    ({1: 3e-12, 2: -8e-12, 3: 5e-12}, 2),
    ({3: 5e-12, 2: -8e-12, 1: 3e-12}, 2),
    ({1: 9e-12, 2: -8e-12}, 1),
    ({2: -8e-12, 1: 9e-12}, 1),
])
def test_the_worst_seed_is_the_largest_magnitude_in_either_order(values, seed):
    assert mismatch.worst(values) == (seed, values[seed])


def test_no_seed_fails():
    with pytest.raises(MeasureError):
        mismatch.worst({})


def test_seed_lists():
    assert mismatch.parse_seeds("1-3,7") == [1, 2, 3, 7]
    assert mismatch.parse_seeds("9") == [9]
    for text in ("3-1", "1,1", "a", "1-", ""):
        with pytest.raises(ValueError):
            mismatch.parse_seeds(text)


def test_the_signoff_seeds_are_fixed_and_distinct():
    for seeds in (mismatch.PRESCALER_SEEDS, mismatch.PUMP_SEEDS):
        assert len(seeds) == len(set(seeds)) >= 5
    assert mismatch_netlist.SIGMA_V == 0.010


# inwin at the zero-charge skew

def window_run(skews, inside, step=5e-12, supply=0.7, level=None):
    """ref every 4 ns from 0.5 ns, div late by skews, inwin set 0.2 ns after each ref edge to the cycle's state."""
    time = np.arange(0.0, mismatch.FIRST_EDGE + (len(skews) + 0.8) * REFERENCE, step)
    references = mismatch.FIRST_EDGE + REFERENCE * np.arange(len(skews))
    inwin = np.full_like(time, supply)
    for edge, state in zip(references, inside):
        inwin[time >= edge + 0.2e-9] = supply if state else (0.0 if level is None else level)
    return time, inwin, references, references + np.asarray(skews)


def test_window_states_have_the_known_answer():
    time, inwin, references, dividers = window_run([0.0, 14e-12, -14e-12], [True, False, True])
    skews, states = mismatch.window_states(time, inwin, references, dividers, REFERENCE, 0.7)
    assert np.allclose(skews, [0.0, 14e-12, -14e-12], atol=1e-16)
    assert states.tolist() == [True, False, True]


def test_window_states_leave_out_a_cycle_read_past_the_end_and_count_a_weak_high_as_low():
    time, inwin, references, dividers = window_run([0.0, 3e-12], [True, True])
    cut = time < references[1] + 2e-9
    _, states = mismatch.window_states(time[cut], inwin[cut], references, dividers, REFERENCE, 0.7)
    assert states.tolist() == [True]
    time, inwin, references, dividers = window_run([0.0, 3e-12], [True, False], level=0.6)
    assert mismatch.window_states(time, inwin, references, dividers, REFERENCE, 0.7)[1].tolist() == [True, False]


def test_window_states_fail_on_garbled_input():
    time, inwin, references, dividers = window_run([0.0, 3e-12], [True, True])
    with pytest.raises(MeasureError):
        mismatch.window_states(time, inwin[:-1], references, dividers, REFERENCE, 0.7)
    broken = inwin.copy()
    broken[3] = np.inf
    with pytest.raises(MeasureError):
        mismatch.window_states(time, broken, references, dividers, REFERENCE, 0.7)
    with pytest.raises(MeasureError, match="quarter period"):
        mismatch.window_states(time, inwin, references, dividers + 1.5e-9, REFERENCE, 0.7)
    with pytest.raises(MeasureError):
        mismatch.window_states(time, inwin, references, [], REFERENCE, 0.7)


@pytest.mark.parametrize("states, low", [
    ({1: [True, True], 2: [True, False], 3: [False, False]}, [2, 3]),
    ({3: [False, False], 2: [True, False], 1: [True, True]}, [2, 3]),
    ({(4, None, 0.36): [True], (4, 105.0, 0.36): [False], (5, None, 0.36): [True], (5, 105.0, 0.36): [True]}, [4]),
    ({(5, 105.0, 0.36): [True], (4, 105.0, 0.36): [False], (4, None, 0.36): [False]}, [4]),
    ({1: [True], 2: [True]}, []),
], ids=["by seed", "other order", "hot only", "both temperatures, one seed", "none"])
def test_low_seeds_in_either_order(states, low):
    assert mismatch.low_seeds(states) == low


@pytest.mark.parametrize("states", [{}, {1: []}, {1: [1, 0]}, {1: ["high"]}])
def test_low_seeds_fail_without_states(states):
    with pytest.raises(MeasureError):
        mismatch.low_seeds(states)


@pytest.mark.parametrize("target", [-40e-12, -17e-12, 0.0, 24e-12, 40e-12])
def test_the_source_skew_undoes_the_drivers(target):
    # the drivers add 0.5 ps at -25 ps, 1.0 ps at 0 and 1.5 ps at +25 ps
    set_skews = np.array(mismatch.SKEWS)
    measured = set_skews + 1e-12 + set_skews / 50
    found = mismatch.source_skew(measured, target)
    assert found + 1e-12 + found / 50 == pytest.approx(target, abs=1e-17)
    assert mismatch.source_skew(measured[::-1], target, set_skews[::-1]) == pytest.approx(found, abs=1e-18)


def test_the_source_skew_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        mismatch.source_skew([1e-12, 0.0, -1e-12], 0.0)
    with pytest.raises(MeasureError):
        mismatch.source_skew([1e-12, np.nan, 2e-12], 0.0)
    with pytest.raises(MeasureError):
        mismatch.source_skew([1e-12, 2e-12], 0.0)


def test_every_device_of_the_window_sampler_takes_a_draw():
    root = Path(__file__).resolve().parent.parent
    netlist = "\n".join((root / "circuits" / f"{cell}.sp").read_text() for cell in mismatch.CELLS)
    _, offsets = expand(mismatch.pump_body(0.7, 0.36, (5e-12,) * mismatch.WINDOW_CYCLES), netlist, seed=3)
    sampler = [path for path in offsets if path.startswith("xpfd.nw")]
    assert len(sampler) >= 40
    assert all(offsets[path] != 0.0 for path in sampler)
    assert any(path.startswith("xpfd.nw") for path in mismatch.PROBES["pump"])


def test_a_header_outside_signoff_follows_the_locked_corner():
    header, vdd = mismatch.corner_header("ss", 0.0, 2.0)
    assert vdd == pytest.approx(0.665)
    assert header.splitlines()[0] == "* ss temp=0"
    for line in ("7nm_SS.pm", ".temp 0\n", ".param vdd=0.665\n", ".param rscale=1.15\n", ".param wire=2\n"):
        assert line in header
    with pytest.raises(mismatch.MismatchError):
        mismatch.corner_header("sf", 25.0, 1.0)


def test_the_window_source_moves_by_the_mean_miss():
    # landed 0.3 and 0.6 ps past a +13 ps target: the source comes back by 0.45 ps
    moved = mismatch.corrected_source(12.8e-12, [13.3e-12, 13.6e-12], 13.0e-12)
    assert moved == pytest.approx(12.35e-12, abs=1e-16)
    # short of a negative target, the source goes further out
    assert mismatch.corrected_source(-10e-12, [-9e-12, -9.2e-12], -10e-12) == pytest.approx(-10.9e-12, abs=1e-16)


def test_the_window_source_fails_on_garbled_input():
    with pytest.raises(mismatch.MeasureError):
        mismatch.corrected_source(0.0, [], 1e-12)
    with pytest.raises(mismatch.MeasureError):
        mismatch.corrected_source(0.0, [np.nan], 1e-12)
    with pytest.raises(mismatch.MeasureError):
        mismatch.corrected_source(0.0, [1e-12], np.inf)


@pytest.mark.parametrize("body, written", [
    (mismatch.PRESCALER_BODY, {"v(clk)", "v(q)", "v(mc)", "v(vdd)"}),
    (mismatch.pump_body(0.7, 0.36), {"v(ref)", "v(div)", "v(inwin)", "i(vhold)"})])
def test_bodies_save_what_the_runs_write_out(body, written):
    saved = [set(line.split()[1:]) for line in body.splitlines() if line.startswith(".save")]
    assert saved == [written]
