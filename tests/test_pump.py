import os
import re

import numpy as np
import pytest

import ngspice_cpu
import pump_post
from measure import MeasureError
from test_posts import ROOT, event_grid, grid, pulses, pwl, run_main, run_script, write_wrdata

SUPPLY = 0.7
MID_KEYS = [(code, "mid") for code in pump_post.CODES]
WINDOW_KEYS = [(0, 0.20), (0, 0.50), (7, 0.20), (7, 0.50)]
EN_RISE, EN_FALL, EN_RISE2 = 0.627e-9, 6.727e-9, 7.427e-9


# synthetic runs

def pump_currents(worst=(7, 0.2), up_worst=30e-6, down_worst=31.5e-6, errors=None):
    """Held currents in amperes, 8 uA x 1.2^code, up 0.5% strong and dn 0.5% weak, but for one worse pair."""
    errors = errors or {}
    up, down = {}, {}
    for code, point in MID_KEYS + WINDOW_KEYS:
        nominal = 8e-6 * 1.2 ** code * (1 + errors.get(code, 0.0)) * (1 + (0.02 if point == 0.50 else 0.0))
        up[code, point], down[code, point] = 1.005 * nominal, 0.995 * nominal
    up[worst], down[worst] = up_worst, down_worst
    return up, down


def held_run(path, up_current, down_current, stop=3.3e-9, swapped=False, en=SUPPLY):
    """ref edge at 0.33 ns holds up; div edges at 1.72 and 2.02 ns reset it and then hold dn."""
    time = grid(stop, 10e-12)
    up = pulses(time, [0.33e-9], [1.75e-9], SUPPLY)
    down = pulses(time, [1.72e-9, 2.02e-9], [1.75e-9], SUPPLY)
    if swapped:
        up, down = down, up
    current = up_current * up / SUPPLY - down_current * down / SUPPLY
    write_wrdata(path, {"time": time, "v(up)": up, "v(dn)": down, "v(en)": np.full_like(time, en),
                        "i(vhold)": current})


def settle_of(tau, width=pump_post.SMOOTH):
    """Settling time of 1 - exp(-t/tau) averaged over the trailing width, into a 5% band."""
    return tau * np.log(20 * tau / width * np.expm1(width / tau))


def rising(time, start, full, tau):
    """full x (1 - exp(-(t - start)/tau)) after start, zero before it."""
    late = np.maximum(time - start, 0.0)
    return full * (1 - np.exp(-late / tau)) if tau > 0 else full * (time >= start)


def settle_run(path, up_full, down_full, tau_up, tau_down, stop=13.6e-9, toggles=True, up_held=True):
    time = event_grid(stop, [EN_RISE, EN_FALL, EN_RISE2], 20e-12, 1e-12, 50e-12)
    if toggles:
        enable = pulses(time, [EN_RISE, EN_RISE2], [EN_FALL], SUPPLY)
    else:
        enable = pulses(time, [EN_RISE], [], SUPPLY)
    up = pulses(time, [0.33e-9], [6.93e-9], SUPPLY) if up_held else np.zeros_like(time)
    down = pulses(time, [6.88e-9, 7.18e-9], [6.93e-9], SUPPLY)
    current = np.where(time < EN_FALL, rising(time, EN_RISE, up_full, tau_up), 0.0)
    current -= rising(time, EN_RISE2, down_full, tau_down)
    write_wrdata(path, {"time": time, "v(up)": up, "v(dn)": down, "v(en)": enable, "i(vhold)": current})


def skew_run(path, skew, overlaps=(30e-12, 48e-12, 52e-12), leak=-12.5e-9, current=20e-6, stop=11.5e-9,
             pulsing=True, up_current=None):
    """Three reference cycles 4 ns apart into an ideal PFD whose reset follows the later edge by the overlap."""
    refs = np.array([1.03e-9, 5.03e-9, 9.03e-9])
    divs = refs + skew
    resets = np.maximum(refs, divs) + np.array(overlaps)
    time = event_grid(stop, np.concatenate((refs, refs + 1.98e-9, divs, divs + 0.6e-9, resets)), 50e-12, 1e-12,
                      30e-12)
    up = pulses(time, refs, resets, SUPPLY, edge=10e-12) if pulsing else np.zeros_like(time)
    down = pulses(time, divs, resets, SUPPLY, edge=10e-12) if pulsing else np.zeros_like(time)
    write_wrdata(path, {"time": time, "v(ref)": pulses(time, refs, refs + 1.98e-9, SUPPLY),
                        "v(div)": pulses(time, divs, divs + 0.6e-9, SUPPLY), "v(up)": up, "v(dn)": down,
                        "i(vhold)": ((up_current or current) * up - current * down) / SUPPLY + leak})


WINDOW_PERIOD = pump_post.WINDOW_PERIOD
WINDOW_SKEWS = pump_post.WINDOW_SKEWS
# the test pfd's window, midway between the fine steps: ref early to 15.25 ps and ref late to
# 12.75 ps at 0 C, 17.25 and 13.75 ps at 105 C
WINDOWS = {0: (15.25e-12, 12.75e-12), 105: (17.25e-12, 13.75e-12)}


def window_run(path, inside, skews=WINDOW_SKEWS, sense=0.30, undecided=None, vctrl=0.35):
    """ref at 1 ns and div at the given skews, with inwin set 100 ps after each ref edge to inside(skew)."""
    refs = 1e-9 + WINDOW_PERIOD * np.arange(len(skews))
    divs = refs + skews
    stop = refs[-1] + WINDOW_PERIOD
    time = event_grid(stop, np.concatenate((refs, divs, refs + 0.1e-9)), 20e-12, 0.5e-12, 30e-12)
    states = np.array([SUPPLY if inside(skew) else 0.0 for skew in skews])
    cycle = np.clip(np.searchsorted(refs + 0.1e-9, time) - 1, 0, len(skews) - 1)
    inwin = np.where(time < refs[0] + 0.1e-9, SUPPLY, states[cycle])
    if undecided is not None:
        inwin[cycle == undecided] = SUPPLY / 2
    write_wrdata(path, {"time": time, "v(ref)": pulses(time, refs, refs + WINDOW_PERIOD / 2, SUPPLY, edge=10e-12),
                        "v(div)": pulses(time, divs, divs + WINDOW_PERIOD / 2, SUPPLY, edge=10e-12),
                        "v(inwin)": inwin, "v(sense)": np.full_like(time, sense),
                        "v(vctrl)": np.linspace(vctrl, vctrl - 0.002, len(time))})


def inside_of(early, late):
    return lambda skew: -late < skew < early


def pump_run(folder, currents=None, taus=None, leak=-12.5e-9, leakage=(4.5e-12, -13.1e-12, 2e-12), cpu="42.5",
             windows=None):
    up, down = currents or pump_currents()
    taus = taus or {0: (0.2e-9, 0.05e-9), 7: (0.3e-9, 0.1e-9)}
    for run, key in pump_post.HELD.items():
        held_run(folder / f"held{run}.txt", up[key], down[key])
    for code in pump_post.SETTLE_CODES:
        settle_run(folder / f"settle{code}.txt", up[code, "mid"], down[code, "mid"], *taus[code])
    for step, skew in enumerate(pump_post.SKEWS):
        skew_run(folder / f"skew{step}.txt", skew, leak=leak)
    for temperature, (early, late) in (windows or WINDOWS).items():
        window_run(folder / f"window{temperature}.txt", inside_of(early, late), sense=0.32 - 0.00035 * temperature)
    sweep = [0.2, 0.35, 0.5][:len(leakage)]
    write_wrdata(folder / "off.txt", {"v-sweep": sweep, "v(vctrl)": sweep, "i(vhold)": leakage})
    if cpu is not None:
        (folder / "cpu.txt").write_text(cpu + "\n")


def expected_pump(currents=None, taus=None, leak=-12.5e-9, windows=None):
    up, down = currents or pump_currents()
    taus = taus or {0: (0.2e-9, 0.05e-9), 7: (0.3e-9, 0.1e-9)}
    icp = [(up[code, "mid"] + down[code, "mid"]) / 2 for code in pump_post.CODES]
    design = 1.2 ** np.arange(8)
    settle_up = settle_of(max(tau[0] for tau in taus.values()))
    settle_down = settle_of(max(tau[1] for tau in taus.values()))
    charge = {skew: 20e-6 * skew + leak * 4e-9 for skew in pump_post.SKEWS}
    figures = {"overlap_min_ps": 48.0, "overlap_max_ps": 52.0, "up_ua": 1e6 * up[3, "mid"],
               "dn_ua": 1e6 * down[3, "mid"],
               "mismatch_max_pct": max(100 * abs(up[key] - down[key]) / ((up[key] + down[key]) / 2) for key in up),
               "icp_min_ua": 1e6 * icp[0], "icp_max_ua": 1e6 * icp[7],
               "code_error_max_pct": 100 * max(abs(np.array(icp) / icp[0] - design) / design),
               "settle_up_ns": 1e9 * settle_up, "settle_dn_ns": 1e9 * settle_down,
               "settle_max_ns": 1e9 * max(settle_up, settle_down),
               "offset_ps": 1e12 * -leak * 4e-9 / 20e-6, "qnet_fc": 1e15 * charge[0.0],
               "dead_zone_ok": int(charge[5e-12] > 0 and charge[-5e-12] < 0), "leak_pa": 13.1, "cpu_s": 42.5}
    figures |= {f"icp{code}_ua": 1e6 * icp[code] for code in pump_post.CODES}
    windows = windows or WINDOWS
    for temperature, (early, late) in windows.items():
        figures[f"window_ref_early_t{temperature}_ps"] = 1e12 * early
        figures[f"window_ref_late_t{temperature}_ps"] = 1e12 * late
    widths = [width for pair in windows.values() for width in pair]
    figures |= {"window_min_ps": 1e12 * min(widths), "window_max_ps": 1e12 * max(widths), "window_step_max_ps": 0.5}
    return figures


def check_pump(found, expected):
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=2e-3, abs=2e-3), name


# settling

def test_settling_of_an_exponential():
    time = grid(10e-9, 2e-12)
    current = rising(time, 1e-9, 20e-6, 1e-9)
    # about ln(20) time constants, and 25 ps more for the trailing average
    assert settle_of(1e-9) == pytest.approx(np.log(20) * 1e-9 + 25e-12, rel=1e-3)
    assert pump_post.settling(time, current, 1e-9, 9e-9, 20e-6) == pytest.approx(settle_of(1e-9), rel=2e-3)
    # judged against twice the current, it never settles: the whole span is the answer
    assert pump_post.settling(time, current, 1e-9, 9e-9, 40e-6) == pytest.approx(8e-9)


def test_settling_from_above_and_already_settled():
    time = grid(10e-9, 2e-12)
    falling = 20e-6 * (1 + np.exp(-np.maximum(time - 1e-9, 0) / 0.5e-9))
    assert pump_post.settling(time, falling, 1e-9, 9e-9, 20e-6) == pytest.approx(settle_of(0.5e-9), rel=2e-3)
    flat = np.full_like(time, 20.5e-6)
    assert pump_post.settling(time, flat, 1e-9, 9e-9, 20e-6) == 0.0


def test_settling_ignores_point_to_point_ringing():
    # the trapezoidal rule can leave the source current alternating 7% about its mean
    time = grid(10e-9, 5e-12)
    ringing = 20e-6 * (1 + 0.07 * (-1) ** np.arange(len(time)))
    assert pump_post.settling(time, ringing, 1e-9, 9e-9, 20e-6) == 0.0
    assert pump_post.settling(time, ringing, 1e-9, 9e-9, 22e-6) == pytest.approx(8e-9)


def test_settling_rejects_bad_input():
    time = grid(10e-9, 2e-12)
    current = rising(time, 1e-9, 20e-6, 1e-9)
    with pytest.raises(MeasureError):
        pump_post.settling(time, current, 9.999e-9, 10e-9, 20e-6)
    with pytest.raises(MeasureError):
        pump_post.settling(time, current, 1e-9, 9e-9, -20e-6)


# code ratios

def test_code_error_of_exact_ratios_is_zero():
    assert pump_post.code_error(8e-6 * 1.2 ** np.arange(8)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [
    ({2: 0.04, 6: -0.02}, 4.0), ({2: -0.02, 6: 0.04}, 4.0), ({7: -0.03}, 3.0),
], ids=["code 2 worst", "code 6 worst", "top code low"])
def test_code_error_is_the_worst_code(errors, worst):
    currents = 8e-6 * 1.2 ** np.arange(8) * np.array([1 + errors.get(code, 0.0) for code in range(8)])
    assert pump_post.code_error(currents) == pytest.approx(worst, rel=1e-6)


def test_code_error_of_linear_codes_is_large():
    # the old rule, (code + 1) units: code 5 is 6x code 0 where 2.49x is wanted
    assert pump_post.code_error(5e-6 * (np.arange(8) + 1)) == pytest.approx(100 * (6 / 1.2 ** 5 - 1), rel=1e-6)


@pytest.mark.parametrize("currents", [np.ones(7), np.array([1, 1, 1, -1, 1, 1, 1, 1.0]),
                                      np.array([1, 1, np.nan, 1, 1, 1, 1, 1.0])], ids=["seven", "negative", "nan"])
def test_code_error_rejects_bad_currents(currents):
    with pytest.raises(MeasureError):
        pump_post.code_error(currents)


# lock window

def window_cycles_of(tmp_path, inside, **options):
    window_run(tmp_path / "window.txt", inside, **options)
    return pump_post.window_cycles(tmp_path / "window.txt")


def test_window_cycles_read_skew_and_inwin(tmp_path):
    skews, inside, sense = window_cycles_of(tmp_path, inside_of(15.25e-12, 12.75e-12), sense=0.31)
    assert skews == pytest.approx(WINDOW_SKEWS, abs=0.05e-12)
    assert list(inside) == [bool(-12.75e-12 < skew < 15.25e-12) for skew in WINDOW_SKEWS]
    assert sense == pytest.approx(0.31)


@pytest.mark.parametrize("early, late, gaps", [
    (15.25e-12, 12.75e-12, (0.5e-12, 0.5e-12)), (12.75e-12, 15.25e-12, (0.5e-12, 0.5e-12)),
    (13.75e-12, 13.75e-12, (0.5e-12, 0.5e-12)), (22e-12, 9e-12, (4e-12, 2e-12)), (11e-12, 19.75e-12, (2e-12, 0.5e-12)),
], ids=["ref early wider", "ref late wider", "equal", "far apart", "one edge on the approach"])
def test_window_edges_of_a_staircase(tmp_path, early, late, gaps):
    # fine edges lie midway between the 0.5 ps steps; beyond the fine band the bracket is wider
    skews, inside, _ = window_cycles_of(tmp_path, inside_of(early, late))
    assert pump_post.window_edges(skews, inside) == pytest.approx((early, late), abs=0.05e-12)
    brackets = pump_post.edge_brackets(skews, inside)
    assert [outside - inside_skew for inside_skew, outside in brackets] == pytest.approx(gaps, abs=0.05e-12)


def test_window_edges_swap_with_the_sign_of_the_skew():
    skews = np.arange(-20e-12, 21e-12, 2e-12)
    inside = np.array([-7e-12 < skew < 17e-12 for skew in skews])
    assert pump_post.window_edges(skews, inside) == pytest.approx((17e-12, 7e-12))
    assert pump_post.window_edges(-skews, inside) == pytest.approx((7e-12, 17e-12))
    # the order of the cycles does not matter
    assert pump_post.window_edges(skews[::-1], inside[::-1]) == pytest.approx((17e-12, 7e-12))


@pytest.mark.parametrize("widths, extremes", [((11e-12, 15e-12, 13e-12, 17e-12), (11e-12, 17e-12)),
                                              ((17e-12, 13e-12, 15e-12, 11e-12), (11e-12, 17e-12))],
                         ids=["rising", "falling"])
def test_window_extremes_in_both_orders(widths, extremes):
    assert pump_post.window_extremes(widths) == pytest.approx(extremes)


@pytest.mark.parametrize("windows", [{0: (15.25e-12, 12.75e-12), 105: (17.25e-12, 13.75e-12)},
                                     {0: (17.25e-12, 13.75e-12), 105: (12.75e-12, 15.25e-12)}],
                         ids=["hot wider", "cold wider"])
def test_window_figures_of_the_bench(tmp_path, monkeypatch, capsys, windows):
    pump_run(tmp_path, windows=windows)
    check_pump(run_main(pump_post, tmp_path, monkeypatch, capsys), expected_pump(windows=windows))


@pytest.mark.parametrize("skews, inside", [
    (np.arange(-10e-12, 11e-12, 2e-12), [abs(skew) > 1e-12 for skew in np.arange(-10e-12, 11e-12, 2e-12)]),
    (np.arange(-10e-12, 11e-12, 2e-12), [True] * 11),
    (np.arange(-10e-12, 11e-12, 2e-12), [skew < 5e-12 for skew in np.arange(-10e-12, 11e-12, 2e-12)]),
    (np.arange(-10e-12, 11e-12, 2e-12), [abs(skew) < 5e-12 or abs(skew - 8e-12) < 1e-12
                                          for skew in np.arange(-10e-12, 11e-12, 2e-12)]),
    (np.arange(-10e-12, 11e-12, 2e-12), [1] * 11),
    ([0.0, np.nan, 2e-12, 4e-12], [True, True, False, False]),
    ([0.0, 2e-12], [True, False]),
], ids=["low at zero", "never falls", "never falls ref late", "rises again", "not booleans", "nan skew", "too short"])
def test_window_edges_reject(skews, inside):
    with pytest.raises(MeasureError):
        pump_post.window_edges(np.asarray(skews), np.asarray(inside))


@pytest.mark.parametrize("widths", [(), (13e-12, np.nan), (13e-12, 0.0)], ids=["none", "nan", "zero"])
def test_window_extremes_reject(widths):
    with pytest.raises(MeasureError):
        pump_post.window_extremes(widths)


def test_window_cycles_reject_an_undecided_inwin(tmp_path):
    with pytest.raises(MeasureError):
        window_cycles_of(tmp_path, inside_of(15.25e-12, 12.75e-12), undecided=5)


@pytest.mark.parametrize("vctrl", [0.6, 0.15], ids=["high", "low"])
def test_window_cycles_reject_vctrl_off_the_window(tmp_path, vctrl):
    with pytest.raises(MeasureError, match="vctrl"):
        window_cycles_of(tmp_path, inside_of(15.25e-12, 12.75e-12), vctrl=vctrl)


@pytest.mark.parametrize("skews", [WINDOW_SKEWS[:-2], WINDOW_SKEWS + 1.5e-12, np.sort(WINDOW_SKEWS)],
                         ids=["short", "shifted", "reordered"])
def test_window_runs_reject_another_schedule(tmp_path, monkeypatch, capsys, skews):
    pump_run(tmp_path)
    window_run(tmp_path / "window0.txt", inside_of(15.25e-12, 12.75e-12), skews=skews, sense=0.32)
    with pytest.raises(MeasureError):
        run_main(pump_post, tmp_path, monkeypatch, capsys)


def test_window_needs_both_temperatures(tmp_path, monkeypatch, capsys):
    pump_run(tmp_path)
    window_run(tmp_path / "window105.txt", inside_of(15.25e-12, 12.75e-12), sense=0.315)
    with pytest.raises(MeasureError):
        run_main(pump_post, tmp_path, monkeypatch, capsys)
    (tmp_path / "window105.txt").unlink()
    with pytest.raises((MeasureError, OSError)):
        run_main(pump_post, tmp_path, monkeypatch, capsys)


# whole bench

@pytest.mark.parametrize("worst, up_worst, down_worst", [
    ((7, 0.2), 30e-6, 31.5e-6), ((7, 0.2), 31.5e-6, 30e-6), ((0, 0.5), 8.6e-6, 8.1e-6), ((4, "mid"), 16e-6, 17e-6),
], ids=["dn strong at code 7", "up strong at code 7", "up strong at code 0", "dn strong at code 4 mid-rail"])
def test_pump_mismatch_is_the_worst_pair(tmp_path, monkeypatch, capsys, worst, up_worst, down_worst):
    currents = pump_currents(worst, up_worst, down_worst)
    pump_run(tmp_path, currents)
    check_pump(run_main(pump_post, tmp_path, monkeypatch, capsys), expected_pump(currents))


@pytest.mark.parametrize("errors", [{2: 0.035, 5: -0.01}, {2: -0.01, 5: 0.035}], ids=["code 2", "code 5"])
def test_pump_code_error(tmp_path, monkeypatch, capsys, errors):
    currents = pump_currents(errors=errors)
    pump_run(tmp_path, currents)
    found = run_main(pump_post, tmp_path, monkeypatch, capsys)
    check_pump(found, expected_pump(currents))
    assert found["code_error_max_pct"] == pytest.approx(3.5, abs=0.05)


@pytest.mark.parametrize("taus", [
    {0: (1.0e-9, 0.05e-9), 7: (0.3e-9, 0.1e-9)}, {0: (0.3e-9, 0.05e-9), 7: (1.0e-9, 0.1e-9)},
    {0: (0.2e-9, 0.6e-9), 7: (0.3e-9, 0.1e-9)}, {0: (0.2e-9, 0.1e-9), 7: (0.3e-9, 0.6e-9)},
], ids=["up slow at code 0", "up slow at code 7", "dn slow at code 0", "dn slow at code 7"])
def test_pump_settling_is_the_worst(tmp_path, monkeypatch, capsys, taus):
    pump_run(tmp_path, taus=taus)
    check_pump(run_main(pump_post, tmp_path, monkeypatch, capsys), expected_pump(taus=taus))


def test_pump_settling_of_a_slow_up_current(tmp_path, monkeypatch, capsys):
    # an up current that needs 70 ns is still low when en falls, so the whole 6 ns span counts
    pump_run(tmp_path, taus={0: (25e-9, 0.05e-9), 7: (0.3e-9, 0.1e-9)})
    found = run_main(pump_post, tmp_path, monkeypatch, capsys)
    assert found["settle_up_ns"] == pytest.approx(1e9 * (EN_FALL - pump_post.GUARD - EN_RISE), abs=0.01)
    assert found["settle_max_ns"] > 5


@pytest.mark.parametrize("leak, offset, dead_zone_ok", [
    (-12.5e-9, 2.5, 1), (12.5e-9, -2.5, 1), (-0.5e-6, 100.0, 0), (0.25e-6, -50.0, 0),
], ids=["div late", "div early", "beyond the skews, late", "beyond the skews, early"])
def test_pump_offset_is_the_skew_of_zero_charge(tmp_path, monkeypatch, capsys, leak, offset, dead_zone_ok):
    pump_run(tmp_path, leak=leak)
    found = run_main(pump_post, tmp_path, monkeypatch, capsys)
    check_pump(found, expected_pump(leak=leak))
    assert found["offset_ps"] == pytest.approx(offset, abs=1e-3)
    assert found["dead_zone_ok"] == dead_zone_ok


def test_pump_leakage_is_the_largest_magnitude(tmp_path, monkeypatch, capsys):
    pump_run(tmp_path, leakage=(-13.1e-12, 4.5e-12, 2e-12))
    assert run_main(pump_post, tmp_path, monkeypatch, capsys)["leak_pa"] == pytest.approx(13.1)
    pump_run(tmp_path, leakage=(2e-12, 4.5e-12, 13.1e-12))
    assert run_main(pump_post, tmp_path, monkeypatch, capsys)["leak_pa"] == pytest.approx(13.1)


def test_pump_script(tmp_path):
    pump_run(tmp_path)
    code, found, _ = run_script("pump_post.py", tmp_path)
    assert code == 0
    check_pump(found, expected_pump())
    (tmp_path / "settle7.txt").unlink()
    assert run_script("pump_post.py", tmp_path)[0] != 0


def break_held_sign(folder):
    held_run(folder / "held3.txt", -14e-6, 14e-6)


def break_held_levels(folder):
    held_run(folder / "held5.txt", 20e-6, 20e-6, swapped=True)


def break_held_enable(folder):
    held_run(folder / "held9.txt", 8e-6, 8e-6, en=0.0)


def break_held_length(folder):
    held_run(folder / "held0.txt", 8e-6, 8e-6, stop=2.5e-9)


def break_settle_toggle(folder):
    settle_run(folder / "settle0.txt", 8e-6, 8e-6, 0.2e-9, 0.05e-9, toggles=False)


def break_settle_held(folder):
    settle_run(folder / "settle7.txt", 28e-6, 28e-6, 0.2e-9, 0.05e-9, up_held=False)


def break_skew(folder):
    skew_run(folder / "skew1.txt", 0.0, pulsing=False)


def break_cpu_missing(folder):
    (folder / "cpu.txt").unlink()


def break_cpu_garbled(folder):
    (folder / "cpu.txt").write_text("4x.1\n")


def break_column(folder):
    path = folder / "held4.txt"
    path.write_text(path.read_text().replace("i(vhold)", "i(vdd)   ", 1))


def break_number(folder):
    path = folder / "settle0.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [
    break_held_sign, break_held_levels, break_held_enable, break_held_length, break_settle_toggle,
    break_settle_held, break_skew, break_cpu_missing, break_cpu_garbled, break_column, break_number,
], ids=["held current negative", "dn held in the up window", "en low in a held run", "held run short",
        "en rises once", "up not held while settling", "no overlap", "no cpu.txt", "garbled cpu.txt",
        "no i(vhold)", "garbled number"])
def test_pump_rejects_bad_runs(tmp_path, monkeypatch, capsys, damage):
    pump_run(tmp_path)
    damage(tmp_path)
    with pytest.raises((MeasureError, KeyError)):
        run_main(pump_post, tmp_path, monkeypatch, capsys)


# CPU time of a deck

def test_cpu_seconds_reads_the_file(tmp_path):
    (tmp_path / "cpu.txt").write_text("12.34\n")
    assert ngspice_cpu.cpu_seconds(tmp_path / "cpu.txt") == pytest.approx(12.34)


@pytest.mark.parametrize("text", [None, "", "abc\n", "0\n", "-3\n", "nan\n"],
                         ids=["missing", "empty", "garbled", "zero", "negative", "nan"])
def test_cpu_seconds_rejects(tmp_path, text):
    if text is not None:
        (tmp_path / "cpu.txt").write_text(text)
    with pytest.raises(MeasureError):
        ngspice_cpu.cpu_seconds(tmp_path / "cpu.txt")


def test_ngspice_seconds_needs_an_ngspice_parent():
    with pytest.raises(RuntimeError):
        ngspice_cpu.ngspice_seconds(os.getpid())


# saved vectors of the deck

def deck_vectors(text):
    """Vectors that the deck's .save keeps, and those that its wrdata and let lines read."""
    saved, read = set(), set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        vectors = {word.lower() for word in re.findall(r"[vi]\([^)]*\)", line)}
        if words[0].lower() == ".save":
            saved |= vectors
        elif words[0].lower() in ("wrdata", "let"):
            read |= vectors
    return saved, read


def test_pump_deck_saves_every_vector_it_writes():
    saved, read = deck_vectors((ROOT / "benches" / "pump.sp").read_text())
    assert {"v(inwin)", "v(sense)", "i(vhold)", "v(vdd)"} <= read
    assert read <= saved


def test_deck_vectors_find_an_unsaved_vector():
    saved, read = deck_vectors(".save v(up) i(vhold)\nwrdata a.txt v(up) v(dn) i(vhold)\nlet x = v(vdd)\n")
    assert read - saved == {"v(dn)", "v(vdd)"}
