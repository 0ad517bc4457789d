import re

import numpy as np
import pytest

import noise
from spice import BenchError
from measure import MeasureError

PERIOD = 200e-12
AMPLITUDE = 3e13
OFFSET = 4e12


def sensitivity(phase):
    return AMPLITUDE * np.sin(2 * np.pi * phase) + OFFSET


def kicked_ring(charge, larger=2.0, bend=0.0, drift=2e-4, delays=(0.0, 2 / 3, 1 / 3)):
    """Three sine nodes whose phase steps by sensitivity x charge at each kick, with a slow drift.

    bend adds a quadratic term to the response, so that the larger kicks depart from the smaller.
    """
    centres, charges, stop = noise.kick_plan(PERIOD, PERIOD, charge)
    charges = np.where(np.abs(charges) > charge, larger * charges / 2, charges)
    step = PERIOD / 200
    time = np.arange(0, stop + 3 * PERIOD, step)
    phase = time / PERIOD + drift * (time / PERIOD / 100) ** 2
    jumps = np.zeros_like(time)
    for centre, size in zip(centres, charges):
        before = np.interp(centre, time, phase + jumps)
        shift = sensitivity(np.mod(before, 1.0)) * size * (1 + bend * abs(size) / charge)
        jumps[time >= centre] += shift / (2 * np.pi)
    total = phase + jumps
    waves = {node: 0.15 + 0.15 * np.sin(2 * np.pi * (total - delay))
             for node, delay in zip(noise.RING_NODES, delays)}
    return time, waves, centres, charges


# impulse sensitivity from kicks

def test_isf_from_synthetic_kicks_matches_the_known_sinusoid():
    charge = 2e-16
    time, waves, centres, charges = kicked_ring(charge)
    phases, shifts, residual, fitted = noise.kick_response(time, waves, centres, 3 * PERIOD / 200, PERIOD)
    isf_phase, found, departure = noise.isf_from_kicks(phases, shifts, charges)
    expected = sensitivity(isf_phase)
    assert np.sqrt(np.mean((found - expected) ** 2)) / np.sqrt(np.mean(expected ** 2)) < 0.03
    grid = np.arange(240) / 240
    assert np.mean(noise.periodic_interp(isf_phase, found, grid)) == pytest.approx(OFFSET, rel=0.03)
    assert departure < 0.03
    assert fitted == pytest.approx(PERIOD, rel=1e-3)
    assert residual < 20e-15


@pytest.mark.parametrize("wrong", [2.0, -1.0, 0.5])
def test_isf_check_catches_a_factor_or_a_sign(wrong):
    charge = 2e-16
    time, waves, centres, charges = kicked_ring(charge)
    phases, shifts, *_ = noise.kick_response(time, waves, centres, 3 * PERIOD / 200, PERIOD)
    isf_phase, found, _ = noise.isf_from_kicks(phases, wrong * shifts, charges)
    expected = sensitivity(isf_phase)
    assert np.sqrt(np.mean((found - expected) ** 2)) / np.sqrt(np.mean(expected ** 2)) > 0.4


def test_kick_phases_follow_the_first_node_and_not_the_plan():
    charge = 2e-16
    time, waves, centres, charges = kicked_ring(charge, delays=(0.25, 0.25 + 2 / 3, 0.25 + 1 / 3))
    phases, *_ = noise.kick_response(time, waves, centres, 3 * PERIOD / 200, PERIOD)
    planned = np.mod(np.round((centres - PERIOD) / PERIOD * 24) / 24, 1.0)
    assert np.allclose(np.mod(phases - planned - 0.75 + 0.5, 1.0) - 0.5, 0, atol=0.03)


def test_nonlinear_kicks_show_as_departure():
    time, waves, centres, charges = kicked_ring(2e-16, bend=0.3)
    phases, shifts, *_ = noise.kick_response(time, waves, centres, 3 * PERIOD / 200, PERIOD)
    _, _, departure = noise.isf_from_kicks(phases, shifts, charges)
    assert departure > 0.2


def test_isf_needs_the_larger_kicks_and_full_coverage():
    phases = np.arange(24) / 24
    with pytest.raises(BenchError, match="larger charge"):
        noise.isf_from_kicks(phases, np.ones(24), np.full(24, 1e-16))
    with pytest.raises(BenchError, match="unsampled"):
        noise.isf_from_kicks(np.concatenate([phases / 2, [0.1]]), np.ones(25),
                             np.concatenate([np.full(24, 1e-16), [2e-16]]))


def test_a_stopped_ring_fails():
    time = np.arange(0, 10e-9, 1e-12)
    waves = {node: np.full_like(time, 0.2) for node in noise.RING_NODES}
    with pytest.raises(BenchError, match="not running"):
        noise.kick_response(time, waves, [3e-9, 4e-9], 3e-12, PERIOD)


def test_kick_source_puts_the_planned_charge():
    centres, charges, stop = noise.kick_plan(1e-9, PERIOD, 5e-16)
    assert len(centres) == 30 and np.count_nonzero(np.abs(charges) == 1e-15) == 6
    assert charges.sum() == pytest.approx(0, abs=1e-18) and np.all(charges[::2] > 0) and np.all(charges[1::2] < 0)
    text, width = noise.kick_source("n1", centres, charges, PERIOD)
    numbers = [float(value) for value in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text)]
    time, current = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(time) >= 0) and stop > time[-1]
    for centre, charge in zip(centres, charges):
        inside = (time >= centre - width) & (time <= centre + width)
        assert np.trapezoid(current[inside], time[inside]) == pytest.approx(charge, rel=1e-6)
    assert text.startswith("ikick 0 n1 pwl(")


# phase noise from sensitivity and noise currents

def white_sources(level, phases=16, grid=None):
    grid = np.logspace(3, 11, 41) if grid is None else grid
    return grid, {("n1", "device", "rest"): np.full((phases, len(grid)), level)}


def test_white_noise_through_a_known_isf():
    level = 1e-24
    grid, sources = white_sources(level)
    isf_phase = np.arange(48) / 48
    offsets = np.array([1e5, 1e6, 1e7])
    total, flicker = noise.phase_noise(isf_phase, sensitivity(isf_phase), {"n1": 0.0}, np.arange(16) / 16,
                                       grid, sources, 5e9, offsets)
    expected = (OFFSET ** 2 + AMPLITUDE ** 2 / 2) * level / (2 * np.pi * offsets) ** 2
    assert total == pytest.approx(expected, rel=0.03)
    assert np.all(flicker == 0)


def test_a_delayed_node_sees_the_same_white_noise():
    level = 1e-24
    grid, sources = white_sources(level)
    sources = {("n2",) + key[1:]: value for key, value in sources.items()}
    isf_phase = np.arange(48) / 48
    total, _ = noise.phase_noise(isf_phase, sensitivity(isf_phase), {"n2": 0.3}, np.arange(16) / 16,
                                 grid, sources, 5e9, np.array([1e6]))
    assert total[0] == pytest.approx((OFFSET ** 2 + AMPLITUDE ** 2 / 2) * level / (2 * np.pi * 1e6) ** 2, rel=0.03)


def test_flicker_goes_through_the_dc_value_only():
    grid = np.logspace(3, 11, 81)
    corner = 1e-18
    sources = {("n1", "device", "flicker"): np.tile(corner / grid, (16, 1))}
    isf_phase = np.arange(48) / 48
    offsets = np.array([1e4, 1e5, 1e6])
    total, flicker = noise.phase_noise(isf_phase, sensitivity(isf_phase), {"n1": 0.0}, np.arange(16) / 16,
                                       grid, sources, 5e9, offsets)
    expected = OFFSET ** 2 * corner / offsets / (2 * np.pi * offsets) ** 2
    assert flicker == pytest.approx(expected, rel=0.03)
    assert total == pytest.approx(expected, rel=0.05)


def test_cyclostationary_noise_weights_the_isf():
    level = 1e-24
    frozen = np.arange(32) / 32
    grid = np.logspace(3, 11, 41)
    shape = 1 + np.cos(4 * np.pi * frozen)
    sources = {("n1", "device", "rest"): np.outer(level * shape, np.ones(len(grid)))}
    isf_phase = np.arange(64) / 64
    fine = np.arange(4096) / 4096
    expected = np.mean((AMPLITUDE * np.cos(2 * np.pi * fine)) ** 2 * level * (1 + np.cos(4 * np.pi * fine)))
    total, _ = noise.phase_noise(isf_phase, AMPLITUDE * np.cos(2 * np.pi * isf_phase), {"n1": 0.0}, frozen,
                                 grid, sources, 5e9, np.array([1e6]))
    assert total[0] * (2 * np.pi * 1e6) ** 2 == pytest.approx(expected, rel=0.05)
    assert expected != pytest.approx(AMPLITUDE ** 2 / 2 * level, rel=0.2)


def test_log_interp_refuses_to_extrapolate():
    grid = np.logspace(4, 8, 5)
    assert noise.log_interp(grid, 1 / grid, [3e5]) == pytest.approx([1 / 3e5])
    with pytest.raises(BenchError, match="outside"):
        noise.log_interp(grid, 1 / grid, [1e9])


def test_integrated_white_density():
    offsets = np.logspace(4, 8, 201)
    assert noise.integrated(offsets, np.full(201, 4e-18)) == pytest.approx(np.sqrt(4e-18 * (1e8 - 1e4)), rel=1e-3)


# pump noise through the up and dn window

def test_gated_white_noise_scales_with_the_on_fraction():
    grid = np.logspace(3, 12, 91)
    offsets = np.array([1e4, 1e6, 1e8])
    gated = noise.gated_noise(grid, np.full(len(grid), 1e-23), 0.0164, offsets)
    assert gated == pytest.approx(0.0164 * 1e-23, rel=0.02)


def test_gated_slow_noise_scales_with_the_square_of_the_fraction():
    grid = np.logspace(3, 12, 181)
    density = 1e-17 / grid
    offsets = np.array([1e4, 1e5, 1e6])
    gated = noise.gated_noise(grid, density, 0.0164, offsets)
    assert gated == pytest.approx(0.0164 ** 2 * 1e-17 / offsets, rel=0.05)


def test_gated_noise_needs_a_wide_enough_analysis():
    grid = np.logspace(3, 9, 61)
    with pytest.raises(BenchError, match="too few folds"):
        noise.gated_noise(grid, np.full(61, 1e-23), 0.0164, np.array([1e6]))
    with pytest.raises(BenchError, match="on fraction"):
        noise.gated_noise(np.logspace(3, 12, 91), np.full(91, 1e-23), 1.5, np.array([1e6]))


# pfd overlap

def test_joint_width_of_overlapping_pulses():
    time = np.arange(0, 10e-9, 1e-12)
    up = np.where((time > 5.0e-9) & (time < 5.40e-9), 0.665, 0.0)
    down = np.where((time > 5.35e-9) & (time < 5.41e-9), 0.665, 0.0)
    assert noise.joint_width(time, up, down, 0.3325, 5e-9) == pytest.approx(50e-12, abs=2e-12)
    assert noise.joint_width(time, down, up, 0.3325, 5e-9) == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(BenchError, match="never overlap"):
        noise.joint_width(time, up, np.zeros_like(time), 0.3325, 5e-9)


# ngspice output

RAW = """\
Title: frozen
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xring.nn1\tvoltage-density
\t3\tonoise_n.xring.nn1_1overf\tvoltage-density
Values:
 0\t1.0e+04
\t2.0e-12
\t2.0e-12
\t1.0e-12
 1\t1.0e+06
\t1.0e-12
\t1.0e-12
\t1.0e-13
"""


def test_read_raw(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert list(vectors["frequency"]) == [1e4, 1e6]
    assert vectors["onoise_n.xring.nn1_1overf"][1] == pytest.approx(1e-13)


@pytest.mark.parametrize("text, message", [
    (RAW.replace("\t1.0e-13\n", ""), "values where"),
    (RAW.replace("1.0e-13", "1.0e-1x"), "not a number"),
    (RAW.replace("Flags: real", "Flags: complex"), "flags"),
    (RAW.split("Values:")[0], "no Values"),
    (RAW.replace("1.0e-13", "nan"), "not finite"),
    (RAW.replace("No. Variables: 4", "No. Variables: 5"), "declared"),
])
def test_read_raw_rejects_garbled_files(tmp_path, text, message):
    path = tmp_path / "run.raw"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        noise.read_raw(path)


def test_read_raw_rejects_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        noise.read_raw(tmp_path / "absent.raw")


class Silent:
    """A bench whose simulator leaves nothing behind, or only what it is given."""

    def __init__(self, folder, files=None):
        self.folder = folder
        self.files = files or {}
        self.vdd = 0.665
        self.cpu = {}

    def simulate(self, name, body, control, parents=False):
        for file, text in self.files.items():
            (self.folder / file.format(name=name)).write_text(text)
        self.cpu[name] = 0.0
        return 0.0


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        noise.measure(Silent(tmp_path), 6, 0.33, 3, 5e9, np.logspace(4, 8, 5))


def test_spectrum_rejects_garbled_wrdata(tmp_path):
    bench = Silent(tmp_path, {"{name}.txt": "frequency onoise_spectrum\n1e4 2e-9\n1e5 junk\n"})
    with pytest.raises(MeasureError, match="not a number"):
        noise.pump_noise(bench, "pump", 0.33, 3, np.logspace(4, 5, 3))
    bench = Silent(tmp_path, {"{name}.txt": "frequency onoise_spectrum\n1e4 2e-9\n1e5\n"})
    with pytest.raises(MeasureError, match="fields"):
        noise.pump_noise(bench, "pump", 0.33, 3, np.logspace(4, 5, 3))
    bench = Silent(tmp_path, {"{name}.txt": "frequency onoise_spectrum\n1e4 2e-9\n1e5 0\n"})
    with pytest.raises(BenchError, match="not positive"):
        noise.pump_noise(bench, "pump", 0.33, 3, np.logspace(4, 5, 3))


def test_regulator_noise_needs_its_output_level(tmp_path):
    bench = Silent(tmp_path, {"{name}.txt": "frequency onoise_spectrum\n1e3 2e-8\n1e9 1e-8\n",
                              "{name}.log": "no level here\n"})
    with pytest.raises(BenchError, match="output level"):
        noise.regulator_noise(bench, "regulator", 0.33, 1000.0, np.logspace(4, 8, 5))
    bench.files["{name}.log"] = "regulator output 3.4e-01\n"
    density, level = noise.regulator_noise(bench, "regulator", 0.33, 1000.0, np.logspace(4, 8, 5))
    assert level == pytest.approx(0.34)
    assert density[0] == pytest.approx((2e-8 * (1e4 / 1e3) ** (np.log(0.5) / np.log(1e6))) ** 2, rel=1e-6)
