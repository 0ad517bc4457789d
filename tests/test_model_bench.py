import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

import blocks
import loop
import measure
import model_bench
import spice
from measure import MeasureError


def square(time, frequency, low=0.0, high=0.35, phase=0.0):
    """Square-ish wave with finite edges: a clipped sine."""
    return low + (high - low) * np.clip(0.5 + 2 * np.sin(2 * np.pi * frequency * time + phase), 0, 1)


# ring windows

def test_window_levels_of_a_known_clock():
    time = np.arange(0, 6e-9, 2e-12)
    frequency = np.where(time < 3e-9, 2e9, 4e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 2e-12
    node = 0.35 * np.clip(0.5 + 2 * np.sin(phase), 0, 1)
    supply = np.where(time < 3e-9, 0.30, 0.36)
    current = np.where(time < 3e-9, 200e-6, 320e-6)
    found = measure.window_levels(time, node, supply, current, [(1e-9, 2.9e-9), (4e-9, 6e-9)])
    assert found[0]["f_hz"] == pytest.approx(2e9, rel=2e-3)
    assert found[1]["f_hz"] == pytest.approx(4e9, rel=2e-3)
    assert found[0]["vreg_v"] == pytest.approx(0.30)
    assert found[1]["i_a"] == pytest.approx(320e-6)


def test_window_levels_marks_a_window_without_a_period():
    time = np.arange(0, 6e-9, 2e-12)
    node = square(time, 0.4e9)
    found = measure.window_levels(time, node, node, node, [(0.5e-9, 1.5e-9), (0.0, 6e-9)])
    assert found[0] is None
    assert found[1]["f_hz"] == pytest.approx(0.4e9, rel=1e-3)


def test_window_levels_rejects_a_window_outside_the_run():
    time = np.arange(0, 2e-9, 2e-12)
    node = square(time, 3e9)
    with pytest.raises(MeasureError):
        measure.window_levels(time, node, node, node, [(1e-9, 3e-9)])
    with pytest.raises(MeasureError):
        measure.window_levels(time, node[:-1], node, node, [(0, 1e-9)])


def test_staircase_knots_hold_each_level():
    knots = spice.staircase_knots([0.2, 0.3, 0.4], [1e-9, 2e-9, 1e-9], edge=20e-12)
    expected = [(0.0, 0.2), (1e-9, 0.2), (1.02e-9, 0.3), (3e-9, 0.3), (3.02e-9, 0.4)]
    assert np.allclose(knots, expected, rtol=1e-9, atol=0)


def test_table_points_rise_and_keep_the_bias_levels():
    bias = {"vmid_v": 0.355, "vcal_high_v": 0.405, "vcal_low_v": 0.305}
    assert blocks.table_points(bias) == pytest.approx([0.20, 0.2525, 0.305, 0.355, 0.405, 0.4525, 0.50])
    high = blocks.table_points({"vmid_v": 0.392, "vcal_high_v": 0.442, "vcal_low_v": 0.342})
    assert high == pytest.approx([0.20, 0.271, 0.342, 0.392, 0.442, 0.471, 0.50])


def test_table_points_refuse_levels_out_of_order():
    with pytest.raises(spice.BenchError):
        blocks.table_points({"vmid_v": 0.355, "vcal_high_v": 0.355, "vcal_low_v": 0.305})
    with pytest.raises(spice.BenchError):
        blocks.table_points({"vmid_v": 0.45, "vcal_high_v": 0.51, "vcal_low_v": 0.40})


# operating point

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "given falling"])
def test_dynamic_resistance(order):
    if order == 1:
        assert measure.dynamic_resistance(0.35, 0.36, 300e-6, 320e-6) == pytest.approx(500.0)
    else:
        with pytest.raises(MeasureError):
            measure.dynamic_resistance(0.36, 0.35, 320e-6, 300e-6)


def test_dynamic_resistance_rejects_a_current_of_the_wrong_sign():
    with pytest.raises(MeasureError):
        measure.dynamic_resistance(0.35, 0.36, -300e-6, -320e-6)
    with pytest.raises(MeasureError):
        measure.dynamic_resistance(0.35, math.nan, 300e-6, 320e-6)


# preset

def test_preset_residual_picks_the_node_furthest_off_with_its_sign():
    time = np.linspace(0, 40e-9, 401)
    near = np.full_like(time, 0.351)
    far = np.full_like(time, 0.346)
    assert measure.preset_residual(time, [near, far], 0.350, 38e-9) == pytest.approx(-0.004)
    assert measure.preset_residual(time, [far, near], 0.350, 38e-9) == pytest.approx(-0.004)
    assert measure.preset_residual(time, [near + 0.01, far], 0.350, 38e-9) == pytest.approx(0.011)


def test_preset_residual_rejects_a_moment_outside_the_run():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        measure.preset_residual(time, [time], 0.35, 41e-9)
    with pytest.raises(MeasureError):
        measure.preset_residual(time, [], 0.35, 10e-9)


def test_value_before():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, 0.3, 0.7)
    assert measure.value_before(time, value, 4.9e-9) == pytest.approx(0.3)
    with pytest.raises(MeasureError):
        measure.value_before(time[:2], value[:2], 20e-9)


# filter

def admittance(frequency, r1, c1, c2):
    s = 2j * np.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def test_filter_fit_of_a_known_filter():
    frequency = np.logspace(4, 10, 121)
    found = measure.filter_fit(frequency, admittance(frequency, 4e3, 20e-12, 0.45e-12))
    assert found["r1_ohm"] == pytest.approx(4e3, rel=1e-3)
    assert found["c1_f"] == pytest.approx(20e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(0.45e-12, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    frequency = np.logspace(4, 10, 121)
    found = measure.filter_fit(frequency, admittance(frequency, 2e3, 10e-12, 1e-12))
    assert (found["r1_ohm"], found["c1_f"], found["c2_f"]) == pytest.approx((2e3, 10e-12, 1e-12), rel=1e-3)


def test_filter_fit_rejects_what_is_not_the_filter():
    frequency = np.logspace(4, 10, 61)
    with pytest.raises(MeasureError):
        measure.filter_fit(frequency, 1 / np.full(len(frequency), 1e3, dtype=complex))
    with pytest.raises(MeasureError):
        measure.filter_fit(frequency[:2], admittance(frequency[:2], 4e3, 20e-12, 0.45e-12))
    broken = admittance(frequency, 4e3, 20e-12, 0.45e-12)
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        measure.filter_fit(frequency, broken)


# pump

def test_held_current_and_its_levels():
    time = np.linspace(0, 2e-9, 201)
    high = np.full_like(time, 0.7)
    low = np.zeros_like(time)
    current = np.full_like(time, 20e-6)
    assert measure.held_current(time, high, low, current, (1.2e-9, 2e-9)) == pytest.approx(20e-6)
    with pytest.raises(MeasureError):
        measure.held_current(time, low, high, current, (1.2e-9, 2e-9))
    with pytest.raises(MeasureError):
        measure.held_current(time, high, low, current, (1.2e-9, 3e-9))


def test_edge_delay_and_its_order():
    time = np.linspace(0, 2e-9, 2001)
    cause = np.clip((time - 0.3e-9) / 20e-12, 0, 1) * 0.7
    effect = np.clip((time - 0.355e-9) / 20e-12, 0, 1) * 0.7
    assert measure.edge_delay(time, cause, effect, 0.35) == pytest.approx(55e-12, abs=1e-13)
    with pytest.raises(MeasureError):
        measure.edge_delay(time, effect, cause, 0.35)


def test_overlaps_of_two_pulses():
    time = np.linspace(0, 10e-9, 10001)
    first = np.where(((time > 1e-9) & (time < 1.30e-9)) | ((time > 5e-9) & (time < 5.06e-9)), 0.7, 0.0)
    second = np.where(((time > 1.25e-9) & (time < 1.30e-9)) | ((time > 5.01e-9) & (time < 5.06e-9)), 0.7, 0.0)
    assert measure.overlaps(time, first, second, 0.35) == pytest.approx([50e-12, 50e-12], abs=2e-12)
    with pytest.raises(MeasureError):
        measure.overlaps(time, first, np.zeros_like(time), 0.35)


@pytest.mark.parametrize("tau, expected", [(2e-9, 2e-9 * math.log(20)), (20e-9, 20e-9 * math.log(20))])
def test_settling_time_of_a_first_order_rise(tau, expected):
    time = np.linspace(0, 200e-9, 20001)
    value = np.where(time < 2e-9, 0.0, 20e-6 * (1 - np.exp(-(time - 2e-9) / tau)))
    assert measure.settling_time(time, value, 2e-9, 20e-6) == pytest.approx(expected, rel=5e-3)


def test_settling_time_judges_the_last_entry():
    time = np.linspace(0, 100e-9, 10001)
    value = np.full_like(time, 20e-6)
    value[(time > 30e-9) & (time < 40e-9)] = 10e-6
    assert measure.settling_time(time, value, 2e-9, 20e-6) == pytest.approx(38e-9, abs=0.02e-9)


def test_settling_time_rejects_an_unsettled_or_negative_current():
    time = np.linspace(0, 100e-9, 10001)
    with pytest.raises(MeasureError):
        measure.settling_time(time, 20e-6 * np.ones_like(time), 2e-9, -20e-6)
    rising = 18e-6 * time / time[-1]
    with pytest.raises(MeasureError):
        measure.settling_time(time, rising, 2e-9, 20e-6)


# divider

def test_divider_delay_is_taken_from_the_latest_clock_edge():
    time = np.linspace(0, 10e-9, 100001)
    period = 200e-12
    clock = square(time, 1 / period, high=0.7, phase=-np.pi / 2)
    output = np.zeros_like(time)
    clock_edges = measure.crossings(time, clock, 0.35)
    for edge in clock_edges[[10, 30]]:
        output[(time > edge + 77e-12) & (time < edge + 400e-12)] = 0.7
    assert measure.divider_delay(time, clock, output, 0.35) == pytest.approx(77e-12, abs=0.3e-12)
    with pytest.raises(MeasureError):
        measure.divider_delay(time, clock, np.zeros_like(time), 0.35)


# comparison

def test_model_error_is_the_largest_difference_in_either_direction():
    transistor = 100e-12 * np.exp(-np.arange(30) / 8)
    above = transistor.copy()
    above[6] += 7e-12
    below = transistor.copy()
    below[12] -= 9e-12
    assert measure.model_error_pct(above, transistor, 100e-12, 30) == pytest.approx(7.0)
    assert measure.model_error_pct(below, transistor, 100e-12, 30) == pytest.approx(9.0)
    assert measure.model_error_pct(transistor, below, 100e-12, 30) == pytest.approx(9.0)


def test_model_error_looks_at_the_first_cycles_only():
    transistor = np.zeros(40)
    transistor[0] = 100e-12
    model = transistor.copy()
    model[35] = 50e-12
    assert measure.model_error_pct(model, transistor, 100e-12, 30) == 0.0
    assert measure.model_error_pct(model, transistor, 100e-12, 40) == pytest.approx(50.0)


@pytest.mark.parametrize("change", ["short", "sign", "nan", "step"])
def test_model_error_rejects_bad_sequences(change):
    transistor = 100e-12 * np.exp(-np.arange(30) / 8)
    model = transistor.copy()
    if change == "short":
        model = model[:20]
    elif change == "sign":
        model = -model
    elif change == "nan":
        model[4] = np.nan
    with pytest.raises(MeasureError):
        measure.model_error_pct(model, transistor, -100e-12 if change == "step" else 100e-12, 30)


# parameters

def parameters():
    points = [0.20, 0.255, 0.305, 0.355, 0.405, 0.455, 0.50]
    table = {"vctrl_v": points, "f_hz": {str(band): [1e9 * (band + 1) * (1 + index) for index in range(7)]
                                         for band in range(8)}}
    return {"corner": "tt", "temp_c": 25.0, "vdd": 0.7, "rscale": 1.0, "cscale": 1.0, "wire": 1.0,
            "f_ref_hz": 250e6, "window_v": [0.2, 0.5], "vmid_v": 0.355, "vcal_high_v": 0.405, "vcal_low_v": 0.305,
            "band_table": {"0": table, "105": copy.deepcopy(table)},
            "pump": {"up_a": [5e-6] * 8, "down_a": [5e-6] * 8, "settle_up_s": 1e-9, "settle_down_s": 1e-9},
            "pump_design_ratio": 1.2, "filter": {"r1_ohm": 4e3, "c1_f": 20e-12, "c2_f": 0.45e-12},
            "preset_residual_v": 1e-3,
            "regulator": {"gain": 1.01, "f_hz": [1e3, 1e6, 1e9], "h_re": [1.01, 1.0, 0.1], "h_im": [0.0, -0.1, -0.5]},
            "supply": {"df_rel_per_v": 0.03, "buffer_delay_s_per_v": -1.5e-10, "divider_delay_s_per_v": -1.7e-10},
            "delays": {"pfd_s": 50e-12, "divider_s": 80e-12}, "pfd_overlap_s": 50e-12, "noise": None}


def test_check_parameters_accepts_a_whole_dict():
    assert blocks.check_parameters(parameters()) is not None


@pytest.mark.parametrize("path, value", [
    (("pump", "up_a"), [5e-6] * 7), (("filter", "c1_f"), math.nan), (("vmid_v",), None),
    (("regulator", "h_re"), []), (("delays", "pfd_s"), "50p"), (("supply", "df_rel_per_v"), math.inf),
    (("pump", "settle_up_s"), True), (("supply", "buffer_delay_s_per_v"), math.nan),
    (("supply", "buffer_delay_s_per_v"), None), (("supply", "divider_delay_s_per_v"), math.nan),
    (("supply", "divider_delay_s_per_v"), None),
], ids=["seven codes", "nan", "none", "empty", "text", "infinite", "bool", "buffer nan", "buffer none", "divider nan",
        "divider none"])
def test_check_parameters_rejects_a_bad_entry(path, value):
    params = parameters()
    node = params
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(spice.BenchError):
        blocks.check_parameters(params)


@pytest.mark.parametrize("path", [("preset_residual_v",), ("pump", "settle_down_s"), ("delays", "divider_s"),
                                  ("band_table", "105"), ("noise",), ("supply", "buffer_delay_s_per_v"),
                                  ("supply", "df_rel_per_v"), ("supply", "divider_delay_s_per_v")])
def test_check_parameters_rejects_a_missing_entry(path):
    params = parameters()
    node = params
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(spice.BenchError):
        blocks.check_parameters(params)


def test_check_parameters_rejects_a_band_that_falls():
    params = parameters()
    params["band_table"]["0"]["f_hz"]["3"][4] = 1e8
    with pytest.raises(spice.BenchError):
        blocks.check_parameters(params)


def test_check_parameters_for_the_loop_needs_less():
    params = parameters()
    for name in ("preset_residual_v", "supply", "noise"):
        del params[name]
    params["band_table"] = {"25": params["band_table"]["0"]}
    del params["pump"]["settle_up_s"], params["pump"]["settle_down_s"]
    assert blocks.check_parameters(params, full=False) is not None
    with pytest.raises(spice.BenchError):
        blocks.check_parameters(params)


@pytest.mark.parametrize("gain, code", [(7.2, 0), (6.0, 1), (3.5, 4), (2.0, 7), (1.0, 7), (9.0, 0)])
def test_choose_icp_steps_by_1_2(gain, code):
    assert blocks.choose_icp(gain) == code


def test_predicted_lock_interpolates_in_log_frequency():
    points = [0.2, 0.3, 0.4]
    rows = {2: [2e9, 4e9, 8e9]}
    assert blocks.predicted_lock(rows, points, 2, 4e9 * math.sqrt(2)) == pytest.approx(0.35)
    with pytest.raises(spice.BenchError):
        blocks.predicted_lock(rows, points, 2, 9e9)


def test_checked_figures_refuse_a_missing_or_odd_figure():
    assert spice.checked_figures({"a": 1.5, "b": 2}, ["a", "b"]) == [("a", 1.5), ("b", 2.0)]
    with pytest.raises(spice.BenchError):
        spice.checked_figures({"a": 1.5}, ["a", "b"])
    with pytest.raises(spice.BenchError):
        spice.checked_figures({"a": math.nan}, ["a"])
    with pytest.raises(spice.BenchError):
        spice.checked_figures({"a": "1.5"}, ["a"])
    assert spice.checked_figures({"a": 1.5}, ["a", "b"], optional=["b"]) == [("a", 1.5)]


def test_main_refuses_an_argument():
    assert loop.main(["loop_low"]) == 2
    assert model_bench.main(["model"]) == 2


def bench_environment(monkeypatch, folder):
    for name, value in {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": folder / "header.sp",
                        "SIGNOFF_NETLIST": folder / "cells.spice", "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1.0", "SIGNOFF_CSCALE": "1.0"}.items():
        monkeypatch.setenv(name, str(value))


def test_main_prints_the_loop_figures_in_order(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    figures = {name: 1.0 for name in loop.LOOP_FIGURES + list(loop.LOW_FIGURES.values())}

    def fake(bench, environment, watch):
        watch("closed loop", lambda: None)
        watch.labelled("low")("closed loop", lambda: None)
        return figures | {"model_error_pct": 7.5, "model_error_low_pct": 4.5, "extra": 3.0}

    monkeypatch.setattr(loop, "loop_bench", fake)
    assert loop.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names == loop.LOOP_FIGURES + list(loop.LOW_FIGURES.values()) + ["cpu_closed_loop_s", "cpu_low_closed_loop_s",
                                                                            "cpu_s"]
    assert "model_error_pct = 7.5" in lines
    assert "model_error_low_pct = 4.5" in lines


@pytest.mark.parametrize("damage", ["missing", "nan", "raises"])
def test_main_prints_nothing_when_a_figure_fails(tmp_path, monkeypatch, capsys, damage):
    bench_environment(monkeypatch, tmp_path)

    def fake(bench, environment, watch):
        figures = {name: 1.0 for name in loop.LOOP_FIGURES + list(loop.LOW_FIGURES.values())}
        if damage == "missing":
            del figures["model_error_low_pct"]
        elif damage == "nan":
            figures["model_error_low_pct"] = math.nan
        else:
            raise spice.BenchError("no lock")
        return figures

    monkeypatch.setattr(loop, "loop_bench", fake)
    assert loop.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_main_prints_coverage_alone_in_a_coverage_run(tmp_path, monkeypatch, capsys):
    bench_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(model_bench, "model_bench",
                        lambda bench, environment, watch: ({"uncovered_levels": 2}, {"coverage_only": 1}))
    assert model_bench.main([]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["uncovered_levels", "cpu_s"]


@pytest.mark.parametrize("title, corner, temp, expected", [
    ("* tt", "tt", "25", False), ("* tt temp=0", "tt", "0", True), ("* ss temp=105", "ss", "105", True),
    ("* ss", "ss", "105", False), ("* ff", "ff", "105", True),
])
def test_coverage_run_is_told_by_the_title_or_the_temperature(tmp_path, title, corner, temp, expected):
    header = tmp_path / "header.spice"
    header.write_text(title + "\n.temp " + temp + "\n")
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp}
    assert spice.coverage_run(environment) == expected


def test_coverage_run_refuses_an_unknown_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* xx\n")
    with pytest.raises(spice.BenchError):
        spice.coverage_run({"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "xx", "SIGNOFF_TEMP": "25"})


def test_trailing_mean_removes_point_to_point_ringing():
    time = np.arange(0, 10e-9, 5e-12)
    value = 20e-6 + 1.4e-6 * (-1.0) ** np.arange(len(time))
    smooth = measure.trailing_mean(time, value, 50e-12)
    assert np.all(np.abs(smooth[20:] - 20e-6) < 0.15e-6)
    ramp = measure.trailing_mean(time, time, 50e-12)
    assert ramp[100] == pytest.approx(time[100] - 25e-12)
    with pytest.raises(MeasureError):
        measure.trailing_mean(time, value[:-1], 50e-12)


class StairBench(blocks.Blocks):
    """Blocks runner whose staircase answers from a ring model, failing as told."""

    def __init__(self, folder, failures=()):
        super().__init__(folder, folder / "header.sp", [], 0.7)
        self.failures = list(failures)
        self.steps = []

    def staircase(self, name, band, levels, holds, settles, step, temp=None):
        self.steps.append(step)
        if self.failures:
            raise spice.BenchError(self.failures.pop(0))
        found = []
        for level, hold, settle in zip(levels, holds, settles):
            frequency = 1e9 * (1 + band) * math.exp(3 * (level - 0.2))
            window = hold - settle
            found.append({"f_hz": frequency, "vreg_v": level, "i_a": 1e-4} if window * frequency >= 2 else None)
        return found


@pytest.mark.parametrize("message", ["closed: ngspice exit 0: ['doAnalyses: TRAN:  Timestep too small; time = 1e-8']",
                                     "unknown subckt"])
def test_band_curve_fails_on_a_stall_without_another_run(tmp_path, message):
    bench = StairBench(tmp_path, [message])
    with pytest.raises(spice.BenchError) as raised:
        bench.band_curve("b", 2, [0.2, 0.3, 0.4], [1e-9] * 3, 0.0)
    assert str(raised.value) == message
    assert len(bench.steps) == 1


def test_band_curve_steps_at_most_its_cap(tmp_path):
    bench = StairBench(tmp_path)
    bench.band_curve("b", 0, [0.2, 0.3], [1.2e-9, 1.2e-9], 0.0, shortest=1e-9)
    assert bench.steps == pytest.approx([blocks.TABLE_MAX_STEP])
    bench.band_curve("c", 7, [0.2, 0.3], [0.2e-9, 0.2e-9], 0.0, shortest=0.1e-9)
    assert bench.steps[1] == pytest.approx(0.1e-9 / blocks.TABLE_STEPS_PER_CYCLE)


def test_band_curve_lengthens_a_hold_without_a_period(tmp_path):
    bench = StairBench(tmp_path)
    found = bench.band_curve("b", 0, [0.2, 0.3], [0.8e-9, 0.8e-9], 0.0)
    assert found == pytest.approx([1e9, 1e9 * math.exp(0.3)])
    assert len(bench.steps) == 2


def ring_rate(band, vctrl, temp, scale=1.0, heat=0.3, lift=0.0):
    """A ring that runs 1.16 a band apart at K = 3 per volt, faster hot by lift and by heat at the window's bottom."""
    hot = 1 + temp / 105 * (lift + heat * (0.5 - vctrl) / 0.3)
    return scale * 3.9e9 * 1.16 ** (band - 4) * math.exp(3.0 * (vctrl - 0.355)) * hot


BIAS = {"vmid_v": 0.355, "vcal_high_v": 0.405, "vcal_low_v": 0.305}
POINTS = [0.20, 0.2525, 0.305, 0.355, 0.405, 0.4525, 0.50]


def coverage_params(calibration=0.0):
    return {"window_v": [0.2, 0.5], **BIAS, "f_ref_hz": 250e6, "calibration_temp_c": calibration}


def full_tables(**ring):
    """Both temperature ends as the model reads them, all bands at all seven points."""
    from model.parameters import BandTable
    return {temp: BandTable(POINTS, np.log([[ring_rate(band, point, temp, **ring) for point in POINTS]
                                            for band in range(8)]))
            for temp in blocks.TEMPERATURES_C}


def full_curves(scale=1.0):
    tables = {temp: model_bench.MeasuredCurves(spice.WINDOW_V) for temp in blocks.TEMPERATURES_C}
    for temp, curves in tables.items():
        for band in range(8):
            curves.add(band, POINTS, [ring_rate(band, point, temp, scale) for point in POINTS])
    return tables


class RingBench(blocks.Blocks):
    """Blocks runner whose bias and staircases answer from ring_rate, noting each staircase."""

    def __init__(self, folder, **ring):
        super().__init__(folder, folder / "header.sp", [], 0.7)
        self.ring = ring
        self.runs = []

    def preset(self, residual=True):
        return dict(BIAS)

    def staircase(self, name, band, levels, holds, settles, step, temp=None):
        self.runs.append((name, band, temp, tuple(levels)))
        return [{"f_hz": ring_rate(band, level, temp, **self.ring), "vreg_v": level, "i_a": 1e-4} for level in levels]


def coverage_environment(temp):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": "0.7", "SIGNOFF_RSCALE": "1",
            "SIGNOFF_CSCALE": "1"}


def model_coverage(calibration, **ring):
    """The model's own coverage on both full tables, as the bench judged it before it measured less."""
    import types
    from model import coverage
    corner = types.SimpleNamespace(tables=full_tables(**ring), window_v=(0.2, 0.5), f_ref_hz=250e6,
                                   calibration_temp_c=calibration, **BIAS)
    return coverage.uncovered_levels(corner), [item for item in coverage.calibrate(corner, calibration)
                                               if not item.covered]


def test_coverage_figures_on_a_table_that_covers_every_level():
    corner = model_bench.coverage_corner(coverage_params(), full_curves())
    assert model_bench.coverage_figures(corner) == {"uncovered_levels": 0}


def test_coverage_figures_count_the_levels_out_of_reach(capsys):
    # the whole table 40% slow leaves the top levels beyond band 7
    corner = model_bench.coverage_corner(coverage_params(), full_curves(0.6))
    assert model_bench.coverage_figures(corner)["uncovered_levels"] >= 1
    assert "uncovered" in capsys.readouterr().err


def test_coverage_corner_refuses_a_missing_level_or_end():
    params = coverage_params()
    del params["vcal_low_v"]
    with pytest.raises(spice.BenchError):
        model_bench.coverage_corner(params, full_curves())
    curves = full_curves()
    del curves[105.0]
    with pytest.raises(spice.BenchError):
        model_bench.coverage_corner(coverage_params(), curves)


COVERAGE_CASES = {
    "covered cold": (0.0, {}, 0), "covered hot": (105.0, {}, 0), "slow ring": (0.0, {"scale": 0.75}, 0),
    "bottom levels refused": (105.0, {"scale": 1.3, "heat": 0.5}, 2), "top levels beyond band 7": (0.0, {"scale": 0.6}, 1),
    "hot ring below the window": (0.0, {"heat": 0.7}, 6), "cold ring above the window": (105.0, {"lift": 0.45}, 9),
}


@pytest.mark.parametrize("temp, ring, uncovered", COVERAGE_CASES.values(), ids=COVERAGE_CASES.keys())
def test_coverage_bench_judges_as_the_model_on_full_tables(tmp_path, capsys, temp, ring, uncovered):
    expected, missed = model_coverage(temp, **ring)
    assert expected == uncovered
    bench = RingBench(tmp_path, **ring)
    figures = model_bench.coverage_bench(bench, coverage_environment(temp), spice.Stopwatch(bench))
    assert figures == {"uncovered_levels": expected}
    printed = [line for line in capsys.readouterr().err.splitlines() if "uncovered" in line]
    assert printed == [f"level {item.level} uncovered, bands {item.bands}: {item.reason}" for item in missed]
    # fewer points than the two full tables
    assert sum(len(levels) for _, _, _, levels in bench.runs) < 2 * 8 * 7


def test_coverage_bench_reaches_a_window_end_only_where_a_level_needs_it(tmp_path):
    bench = RingBench(tmp_path, heat=0.7)
    model_bench.coverage_bench(bench, coverage_environment(0.0), spice.Stopwatch(bench))
    names = [name for name, _, _, _ in bench.runs]
    assert any(name.startswith("bottom_105c") for name in names)
    assert not any(name.startswith("top_") for name in names)
    assert any(name.startswith("middle_105c") for name in names)
    bench = RingBench(tmp_path, lift=0.45)
    model_bench.coverage_bench(bench, coverage_environment(105.0), spice.Stopwatch(bench))
    assert any(name.startswith("top_0c") for name, _, _, _ in bench.runs)


def test_coverage_bench_counts_at_the_nearest_end(tmp_path):
    bench = RingBench(tmp_path)
    model_bench.coverage_bench(bench, coverage_environment(105.0), spice.Stopwatch(bench))
    counted = [(temp, levels) for name, _, temp, levels in bench.runs if name.startswith("table_")]
    assert len(counted) == 8
    assert all(temp == 105.0 and levels == tuple(POINTS[2:5]) for temp, levels in counted)


def test_measured_curves_lock_as_the_full_table_near_each_end():
    from model.parameters import BandTable
    rates = [ring_rate(3, point, 0.0) for point in POINTS]
    full = BandTable(POINTS, np.log([rates]))
    curves = model_bench.MeasuredCurves(spice.WINDOW_V)
    curves.add(3, POINTS[:5], rates[:5])
    low = float(np.exp(full.log_f(0, 0.21)))
    for target in (low * 0.999, low * 1.001):
        assert curves.lock(3, target) == pytest.approx(full.lock(0, target), abs=1e-9)
    # nothing is measured above vcal, so a level beyond it can't be judged
    with pytest.raises(spice.BenchError):
        curves.lock(3, rates[4] * 1.01)
    with pytest.raises(spice.BenchError):
        curves.frequency(3, 0.45)


def test_measured_curves_refuse_a_falling_band():
    curves = model_bench.MeasuredCurves(spice.WINDOW_V)
    curves.add(2, POINTS[2:5], [3e9, 2.9e9, 3.2e9])
    with pytest.raises(spice.BenchError):
        curves.lock(2, 3e9)


def fake_pump():
    return {"up_a": [10e-6 * 1.2 ** code for code in range(8)], "down_a": [10e-6 * 1.2 ** code for code in range(8)],
            "pfd_s": 50e-12}


class LoopFake(RingBench):
    """RingBench that also answers the loop bench's block runs, and closes the loop with the model on the
    table at 25 C, so that the bench's own phase step must agree with it exactly."""

    def __init__(self, folder, level=10, closed_temp=25.0, **ring):
        super().__init__(folder, **ring)
        self.level = level
        self.target = (10 + level) * spice.REFERENCE_HZ
        self.closed_temp = closed_temp
        self.asked = {}
        cases = Path(__file__).resolve().parent / "cases" / "loop_tt.json"
        self.regulator = json.loads(cases.read_text())["regulator"]

    def preset(self, residual=True):
        self.asked["residual"] = residual
        return dict(BIAS)

    def lock(self, band, guess, tries=3, tolerance=0.002):
        return {"vctrl_v": guess, "k_per_v": 3.0, "load_ohm": 400.0, "vreg_v": guess}

    def pump(self, vctrl, codes=range(8), settle_code=None, overlap=True):
        self.asked["settle_code"] = settle_code
        self.asked.setdefault("overlap", []).append(overlap)
        return fake_pump() | ({"overlap_s": 50e-12} if overlap else {})

    def filter_values(self):
        self.asked["filters"] = self.asked.get("filters", 0) + 1
        return {"r1_ohm": 4e3, "c1_f": 20e-12, "c2_f": 0.45e-12}

    def regulator_transfer(self, vctrl, load_ohm):
        return self.regulator

    def closed_loop(self, band, icp_code, vlock, gain, stop=None, judge_lock=True, cycles=None):
        from model import packets
        from model.parameters import step_corner
        self.asked.setdefault("closed", []).append((self.level, self.tag, judge_lock, cycles))
        self.divider_s = 80e-12
        table = {"vctrl_v": POINTS, "f_hz": {str(item): [ring_rate(item, point, self.closed_temp, **self.ring)
                                                         for point in POINTS]
                                              for item in range(8)}}
        params = {"corner": "tt", "temp_c": 25.0, "vdd": 0.7, "rscale": 1.0, "cscale": 1.0, "f_ref_hz": 250e6,
                  "window_v": [0.2, 0.5], **BIAS, "band_table": {"25": table}, "pump": fake_pump(),
                  "pump_design_ratio": 1.2, "filter": {"r1_ohm": 4e3, "c1_f": 20e-12, "c2_f": 0.45e-12}, "regulator": self.regulator,
                  "delays": {"pfd_s": 50e-12, "divider_s": 80e-12}, "pfd_overlap_s": 50e-12}
        params["pump"] = {key: params["pump"][key] for key in ("up_a", "down_a")}
        errors = packets.phase_step(step_corner(params, 25.0), self.level, band, vlock, icp_code, loop.PHASE_STEP,
                                    loop.COMPARE_CYCLES, 25.0)
        return {"vctrl_lock_v": vlock, "errors": errors, "locked": True, "static_phase_error_ps": 1.0,
                "lock_ns": 60.0, "power_mw": 1.0, "inwin_low_cycles": 0}


def test_loop_bench_measures_at_its_own_temperature_only(tmp_path):
    bench = LoopFake(tmp_path)
    watch = spice.Stopwatch(bench)
    figures = loop.loop_bench(bench, coverage_environment(25.0), watch)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert {temp for _, _, temp, _ in bench.runs} == {25.0}
    assert all(levels == tuple(POINTS) for _, _, _, levels in bench.runs)
    assert bench.asked["residual"] is False and bench.asked["settle_code"] is None
    for name in ("parameters.json", "parameters_low.json"):
        written = json.loads((tmp_path / name).read_text())
        assert set(written["band_table"]) == {"25"}
        assert "supply" not in written and "settle_up_s" not in written["pump"]
    assert "band counts" not in watch.parts


def test_loop_bench_runs_both_levels_on_one_table(tmp_path):
    bench = LoopFake(tmp_path)
    watch = spice.Stopwatch(bench)
    figures = loop.loop_bench(bench, coverage_environment(25.0), watch)
    assert len(bench.runs) == 8
    assert bench.asked["closed"] == [(10, "", True, None), (0, "_low", False, loop.COMPARE_CYCLES - 0.5)]
    # the filter and the PFD overlap are taken once, at level 10
    assert bench.asked["overlap"] == [True, False] and bench.asked["filters"] == 1
    assert figures["model_error_low_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["band_low"] != figures["band"]
    assert "locked_low" not in figures and figures["locked"] is True
    low = json.loads((tmp_path / "parameters_low.json").read_text())
    high = json.loads((tmp_path / "parameters.json").read_text())
    assert low["filter"] == high["filter"] and low["pfd_overlap_s"] == high["pfd_overlap_s"]
    assert {"low closed loop", "closed loop", "low operating point"} <= set(watch.parts)
    assert bench.level == 10


def test_loop_bench_tells_a_step_on_another_table(tmp_path):
    # a ring that runs much faster hot has another slope at 0 C than at 25 C
    bench = LoopFake(tmp_path, closed_temp=0.0, heat=0.9)
    figures = loop.loop_bench(bench, coverage_environment(25.0), spice.Stopwatch(bench))
    assert figures["model_error_pct"] > 1.0
    assert figures["model_error_low_pct"] > 1.0


# supply sensitivities

def warm_rate(band, vctrl, temp):
    """A ring at K = 3 per volt, 1.16 a band apart, 10% faster in ln f at 105 C than at 0 C."""
    return 2.2e9 * 1.16 ** band * math.exp(3.0 * (vctrl - 0.355) + 0.1 * temp / 105)


def warm_table():
    return {temp: {band: [warm_rate(band, point, temp) for point in POINTS] for band in range(8)}
            for temp in blocks.TEMPERATURES_C}


@pytest.mark.parametrize("temp", [25.0, 105.0])
def test_supply_points_are_level_0_level_10_and_the_top_of_the_search(temp):
    table = warm_table()
    spots = model_bench.supply_points(table, POINTS, BIAS, temp, 6, 0.3601)
    nearest = 0.0 if temp < 52.5 else 105.0
    low = blocks.choose(table[nearest], POINTS, BIAS, 0).band
    assert spots["2g5"]["band"] == low
    lock = 0.355 + (math.log(2.5e9 / (2.2e9 * 1.16 ** low)) - 0.1 * temp / 105) / 3.0
    assert spots["2g5"]["vctrl_v"] == pytest.approx(lock, abs=1e-9)
    assert spots["2g5"]["f_hz"] == 2.5e9
    assert spots["5g0"] == {"band": 6, "vctrl_v": 0.3601, "f_hz": 5.0e9}
    assert spots["top"]["band"] == 6
    assert spots["top"]["vctrl_v"] == pytest.approx(0.455)
    assert spots["top"]["f_hz"] == pytest.approx(warm_rate(6, 0.455, temp), rel=1e-9)


SENSITIVITIES = {"2g5": (2.5e9, -0.006, -197e-12, -260e-12), "5g0": (5.0e9, 0.0006, -145e-12, -150e-12),
                 "top": (6.0e9, -0.0155, -137e-12, -35e-12)}


def fake_sensitivity(values):
    def sensitivity(self, label, band, vctrl, expected_hz):
        rate, df, delay, divider = values[label]
        return {"rate": rate, "df_rel_per_v": df, "buffer_delay_s_per_v": delay, "divider_delay_s_per_v": divider}
    return sensitivity


@pytest.mark.parametrize("order", [1, -1])
def test_supply_parameters_take_each_worst_over_the_points(tmp_path, monkeypatch, order):
    # the buffer is largest at 2g5 and the divider too, but the two differ most at top
    import supply
    monkeypatch.setattr(supply.SupplyBench, "sensitivity", fake_sensitivity(SENSITIVITIES))
    spots = {label: {"band": 6, "vctrl_v": 0.35, "f_hz": rate} for label, (rate, *_) in SENSITIVITIES.items()}
    spots = dict(list(spots.items())[::order])
    found = model_bench.supply_parameters(blocks.Blocks(tmp_path, tmp_path / "header.sp", [], 0.665), spots)
    assert found == {"df_rel_per_v": -0.0155, "buffer_delay_s_per_v": -137e-12, "divider_delay_s_per_v": -35e-12}


def test_supply_parameters_refuse_a_point_off_its_frequency(tmp_path, monkeypatch):
    import supply
    values = dict(SENSITIVITIES, top=(6.3e9, -0.0155, -137e-12, -35e-12))
    monkeypatch.setattr(supply.SupplyBench, "sensitivity", fake_sensitivity(values))
    spots = {label: {"band": 6, "vctrl_v": 0.35, "f_hz": rate} for label, (rate, *_) in SENSITIVITIES.items()}
    with pytest.raises(spice.BenchError, match="top"):
        model_bench.supply_parameters(blocks.Blocks(tmp_path, tmp_path / "header.sp", [], 0.665), spots)


class ModelFake(LoopFake):
    """LoopFake that also answers the model bench's own block runs."""

    def preset(self, residual=True):
        return dict(BIAS, preset_residual_v=1e-3)

    def operating_point(self, band, vlock, temp=None):
        return {"vctrl_v": vlock, "k_per_v": 3.0, "load_ohm": 400.0, "vreg_v": vlock}

    def pump(self, vctrl, codes=range(8), settle_code=None, overlap=True):
        return super().pump(vctrl, codes, settle_code, overlap) | {"settle_up_s": 1e-9, "settle_down_s": 1e-9}

    def divider_delay(self):
        return 80e-12


@pytest.mark.parametrize("damage", [None, "missing", "nan", "no divider"])
def test_model_bench_prints_nothing_without_every_supply_part(tmp_path, monkeypatch, capsys, damage):
    import supply
    bench_environment(monkeypatch, tmp_path)
    (tmp_path / "header.sp").write_text("* tt\n")
    monkeypatch.setattr(model_bench, "Blocks", lambda folder, *arguments, **keywords: ModelFake(Path(folder)))

    def sensitivity(self, label, band, vctrl, expected_hz):
        found = {"rate": expected_hz, "df_rel_per_v": -0.01, "buffer_delay_s_per_v": -150e-12,
                 "divider_delay_s_per_v": -100e-12}
        if damage == "missing" and label == "top":
            del found["buffer_delay_s_per_v"]
        elif damage == "no divider" and label == "5g0":
            del found["divider_delay_s_per_v"]
        elif damage == "nan" and label == "2g5":
            found["df_rel_per_v"] = math.nan
        return found

    monkeypatch.setattr(supply.SupplyBench, "sensitivity", sensitivity)
    result = model_bench.main([])
    captured = capsys.readouterr()
    if damage is None:
        assert result == 0
        assert "buffer_delay_ps_per_v = -150" in captured.out
        assert "divider_delay_ps_per_v = -100" in captured.out
        assert "supply_jitter_buffer_pp_ps = -3" in captured.out
        assert "supply_jitter_divider_pp_ps = 2" in captured.out
    else:
        assert result == 1
        assert " = " not in captured.out
        assert "model bench failed" in captured.err
