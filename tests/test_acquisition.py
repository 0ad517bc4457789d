import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import acquisition  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.acquisition import Start, preset_start  # noqa: E402
from model.parameters import ModelError, ParameterError  # noqa: E402

PERIOD = 4e-9


def decaying(amplitude=200e-12, tau=50e-9, edges=150, offset=0.0):
    times = (np.arange(edges) + 1) * PERIOD
    return times, offset + amplitude * np.exp(-times / tau)


# settling time

def test_settling_of_a_known_decay():
    times, errors = decaying()
    # 200 ps e^(-t/50 ns) falls under 20 ps at 50 ns ln 10 = 115.1 ns, so the first edge under is at 116 ns
    assert acquisition.settling_time(times, errors) == pytest.approx(116e-9, abs=1e-12)


def test_settling_does_not_depend_on_the_sign():
    times, errors = decaying()
    assert acquisition.settling_time(times, -errors) == acquisition.settling_time(times, errors)


def test_settling_catches_a_doubled_error():
    times, errors = decaying()
    # twice the error needs 50 ns ln 2 longer
    assert acquisition.settling_time(times, 2 * errors) == pytest.approx(152e-9, abs=1e-12)


def test_settling_counts_from_the_start_given():
    times, errors = decaying()
    assert acquisition.settling_time(times, errors, start=16e-9) == pytest.approx(100e-9, abs=1e-12)


def test_late_excursion_moves_the_settling():
    times, errors = decaying()
    errors = errors.copy()
    errors[60] = -25e-12
    assert acquisition.settling_time(times, errors) == pytest.approx(times[61], abs=1e-12)


def test_unsettled_run_is_infinite():
    times, errors = decaying(offset=30e-12)
    assert acquisition.settling_time(times, errors) == math.inf
    times, errors = decaying()
    errors = errors.copy()
    errors[-5] = 40e-12
    assert acquisition.settling_time(times, errors) == math.inf


@pytest.mark.parametrize("times, errors", [
    ([], []),
    (np.arange(30) * PERIOD, np.zeros(29)),
    (np.arange(30) * PERIOD, np.full(30, np.nan)),
    (np.arange(30)[::-1] * PERIOD, np.zeros(30)),
])
def test_settling_refuses_garbled_traces(times, errors):
    with pytest.raises(MeasureError):
        acquisition.settling_time(times, errors)


# trace difference

def test_difference_of_a_known_offset():
    times, errors = decaying()
    other = errors.copy()
    other[40] += 7e-12
    other[90] -= 9e-12
    difference, compared = acquisition.trace_difference((times, errors), (times, other))
    assert difference == pytest.approx(9e-12, abs=1e-16)
    assert compared == 2 * len(times)


def test_difference_is_symmetric_and_doubles():
    times, errors = decaying()
    other = 0.5 * errors
    forward = acquisition.trace_difference((times, errors), (times, other))
    backward = acquisition.trace_difference((times, other), (times, errors))
    doubled = acquisition.trace_difference((times, 2 * errors), (times, other))
    assert forward == backward
    assert forward[0] == pytest.approx(0.5 * errors[0], rel=1e-9)
    assert doubled[0] == pytest.approx(1.5 * errors[0], rel=1e-9)


def test_difference_reads_between_edges():
    # a ramp of 1 ps a nanosecond against the same ramp sampled 2 ns later, 5 ps up
    times = np.arange(1, 60) * PERIOD
    ramp = (times, times * 1e-3)
    shifted = (times + 2e-9, (times + 2e-9) * 1e-3 + 5e-12)
    assert acquisition.trace_difference(ramp, shifted)[0] == pytest.approx(5e-12, abs=1e-16)
    assert acquisition.trace_difference(ramp, (shifted[0], shifted[1] - 10e-12))[0] == pytest.approx(5e-12, abs=1e-16)


def test_difference_wraps_a_slipped_cycle():
    times = np.arange(1, 41) * PERIOD
    errors = 1.90e-9 + 2e-12 * np.arange(40)
    slipped = errors.copy()
    slipped[errors >= PERIOD / 2] -= PERIOD
    # the second trace lies 30 ps behind in phase, across the slip of both
    later = slipped - 30e-12
    later[later < -PERIOD / 2] += PERIOD
    difference, _ = acquisition.trace_difference((times, slipped), (times, later))
    assert difference == pytest.approx(30e-12, abs=1e-15)


def test_difference_refuses_disjoint_or_garbled_traces():
    times, errors = decaying(edges=10)
    with pytest.raises(MeasureError):
        acquisition.trace_difference((times, errors), (times + 100 * PERIOD, errors))
    with pytest.raises(MeasureError):
        acquisition.trace_difference((times, errors[:-1]), (times, errors))
    with pytest.raises(MeasureError):
        acquisition.trace_difference((times, np.full(10, np.nan)), (times, errors))
    with pytest.raises(MeasureError):
        acquisition.trace_difference((times[::-1], errors), (times, errors))


# header

def test_header_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(acquisition.BenchError, match="PDK_ROOT"):
        acquisition.header_text("tt", 25.0)


# PFD start

class Supply:
    vdd = 0.7


def initial_conditions(body):
    lines = body.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".ic "))
    block = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        block.append(line)
    return dict(item.split("=") for line in block for item in line.split()[1:])


def test_pfd_starts_cleared_by_default():
    found = initial_conditions(acquisition.acquisition_body(Supply(), 5, 4, 0.35))
    assert found["v(x1.xpfd.uq)"] == "0" and found["v(x1.xpfd.dq)"] == "0"
    assert found["v(x1.vctrl)"] == "0.35" and found["v(x1.xfilter.nzero)"] == "0.35"


def test_pfd_starts_with_up_set():
    body = acquisition.acquisition_body(Supply(), 5, 4, 0.35, "up")
    found = initial_conditions(body)
    assert found["v(x1.xpfd.uq)"] == "0.7" and found["v(x1.xpfd.uqb)"] == "0"
    assert found["v(x1.xpfd.dq)"] == "0" and found["v(x1.xpfd.dqb)"] == "0.7"
    assert found["v(x1.xpfd.d1)"] == "0" and found["v(x1.xpfd.d2)"] == "0.7"
    assert found["v(x1.vctrl)"] == "0.35"
    # the latches' outputs are saved, so the run can confirm how the PFD started
    save = next(line for line in body.splitlines() if line.startswith(".save"))
    assert "v(x1.up)" in save.split() and "v(x1.dn)" in save.split()


def test_unknown_pfd_start_fails():
    with pytest.raises(acquisition.BenchError, match="down"):
        acquisition.acquisition_body(Supply(), 5, 4, 0.35, "down")


def test_first_fall_of_a_pulse():
    time = np.linspace(0, 10e-9, 1001)
    up = np.where(time < 3e-9, 0.7, 0.0)
    assert acquisition.first_fall(time, up, 0.35) == pytest.approx(3e-9, abs=10e-12)
    assert math.isnan(acquisition.first_fall(time, np.zeros_like(time), 0.35))


def test_headers_carry_the_corner(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "kit")
    tt = acquisition.header_text("tt", 25.0)
    ss = acquisition.header_text("ss-hot", 0.0)
    assert "7nm_TT.pm" in tt and ".temp 25" in tt and ".param vdd=0.7\n" in tt and ".param rscale=1\n" in tt
    assert "7nm_SS.pm" in ss and ".temp 0" in ss and ".param vdd=0.665" in ss and ".param cscale=1.15" in ss
    assert ".option seed=1" in ss and ".param wire=1" in ss
    assert ".include kit/asap7/models/ngspice/7nm_TT.pm" in tt


# model from the preset

def params():
    loaded = json.loads((ROOT / "tests" / "cases" / "loop_tt.json").read_text())
    vctrl = loaded["band_table"]["0"]["vctrl_v"]
    loaded["band_table"] = {"run": {"vctrl_v": vctrl, "f_hz": {"5": loaded["band_table"]["0"]["f_hz"]["5"]}}}
    return loaded


def start(parameters, reference_s=2.2e-9):
    # a point of the table, so that the held rate is known exactly
    return Start(reference_s=reference_s, divider_s=7e-9, preset_v=0.35, enable_s=8e-9, release_s=16e-9)


def test_model_acquires_from_the_preset():
    parameters = params()
    times, errors = preset_start(parameters, "run", 5, 3, 20, start(parameters), 1.5e-6)
    assert len(times) == len(errors) > 300
    assert np.max(np.abs(errors)) > 100e-12
    assert np.all(np.abs(errors[-20:]) < 5e-12)
    assert acquisition.settling_time(times, errors) < 1.5e-6


def test_model_holds_the_open_loop_rate_during_preset():
    parameters = params()
    preset = start(parameters)
    times, _ = preset_start(parameters, "run", 5, 3, 20, preset, 40e-9)
    curve = parameters["band_table"]["run"]
    rate = math.exp(np.interp(preset.preset_v, curve["vctrl_v"], np.log(curve["f_hz"]["5"])))
    held = times[times < preset.release_s]
    assert held[held < preset.divider_s + 1e-15][-1] == pytest.approx(preset.divider_s, abs=1e-13)
    assert np.diff(held) == pytest.approx(20 / rate, rel=2e-3)


def test_model_error_follows_the_reference():
    parameters = params()
    early = preset_start(parameters, "run", 5, 3, 20, start(parameters, 2.2e-9), 12e-9)
    late = preset_start(parameters, "run", 5, 3, 20, start(parameters, 2.3e-9), 12e-9)
    # a reference 100 ps later makes every open-loop error 100 ps smaller
    assert late[1] - early[1] == pytest.approx(np.full(len(early[1]), -100e-12), abs=1e-15)


def test_model_refuses_a_bad_start():
    parameters = params()
    late_enable = Start(reference_s=2e-9, divider_s=7e-9, preset_v=parameters["vmid_v"], enable_s=20e-9,
                        release_s=16e-9)
    with pytest.raises(ModelError):
        preset_start(parameters, "run", 5, 3, 20, late_enable, 100e-9)
    broken = copy.deepcopy(parameters)
    del broken["filter"]["r1_ohm"]
    with pytest.raises(ParameterError):
        preset_start(broken, "run", 5, 3, 20, start(parameters), 100e-9)
    with pytest.raises(ParameterError):
        preset_start(parameters, "run", 4, 3, 20, start(parameters), 100e-9)
