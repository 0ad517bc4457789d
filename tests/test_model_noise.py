import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import noise  # noqa: E402
from model.parameters import validate  # noqa: E402

SPAN = (10e3, 100e6)


def load():
    return json.loads((ROOT / "tests" / "cases" / "loop_ss.json").read_text())


def quiet(params, **sources):
    """The ss dict with every measured source silent except those given, and a loop too slow to act."""
    params = copy.deepcopy(params)
    params["pump"]["up_a"] = [1e-15] * 8
    params["pump"]["down_a"] = [1e-15] * 8
    length = len(params["noise"]["f_hz"])
    for key in ("level0", "level10"):
        for name in ("ring_phase", "vreg_v", "pump_i"):
            params["noise"][key][name] = [sources.get(name, 0.0)] * length
    return params


def test_flat_psd_integrates_to_its_span():
    frequency = np.logspace(4, 8, 41)
    assert noise.integrate(frequency, np.full(41, 3e-12)) == pytest.approx(3e-12 * (SPAN[1] - SPAN[0]), rel=1e-3)


def test_power_law_integrates_exactly():
    frequency = np.logspace(4, 8, 9)
    expected = 2.0 * (1 / SPAN[0] - 1 / SPAN[1])
    assert noise.integrate(frequency, 2.0 / frequency ** 2) == pytest.approx(expected, rel=1e-3)


def test_ring_alone_outside_the_loop_gives_its_own_jitter():
    level = 10
    corner = validate(quiet(load(), ring_phase=1e-13))
    total, shares = noise.jitter(corner, level)
    expected = math.sqrt(1e-13 * (SPAN[1] - SPAN[0])) / (2 * math.pi * 5e9)
    assert shares["ring"] == pytest.approx(expected, rel=0.01)
    assert total == pytest.approx(math.hypot(shares["ring"], shares["r1"]), rel=1e-9)


def test_regulator_noise_goes_through_the_ring_gain():
    level = 10
    corner = validate(quiet(load(), vreg_v=1e-17))
    _, shares = noise.jitter(corner, level)
    entry = corner.noise[level]
    gain_hz = corner.table(corner.temp_c).gain(entry.band, entry.vctrl_v) * entry.f_out_hz / corner.regulator.gain
    frequency = np.logspace(4, 8, 2001)
    # the regulator's own roll-off matters little below 100 MHz
    psd = 1e-17 * gain_hz ** 2 / frequency ** 2 * np.abs(corner.regulator(frequency)) ** 0
    expected = math.sqrt(np.trapezoid(psd, frequency)) / (2 * math.pi * entry.f_out_hz)
    assert shares["vreg"] == pytest.approx(expected, rel=0.01)


def test_loop_suppresses_ring_noise_inside_its_bandwidth():
    params = load()
    corner = validate(params)
    frequency, spectra = noise.output_spectra(corner, 10)
    free = noise.resample(corner.noise_f_hz, corner.noise[10].ring_phase, frequency)
    low = frequency < 100e3
    assert np.all(spectra["ring"][low] < 0.01 * free[low])
    assert spectra["ring"][-1] == pytest.approx(free[-1], rel=0.1)


def test_r1_source_is_its_thermal_noise_at_the_corner_temperature():
    corner = validate(load())
    frequency, spectra = noise.output_spectra(corner, 10)
    loop = noise.noise_loop(corner, corner.noise[10])
    transfer = noise.source_transfers(loop, corner, 5e9, frequency)["r1"]
    thermal = 4 * 1.380649e-23 * (105 + 273.15) * 4.6e3
    assert np.allclose(spectra["r1"] / transfer, thermal, rtol=1e-9)


def test_r1_reaches_vctrl_through_the_capacitive_divider():
    corner = validate(load())
    loop = noise.noise_loop(corner, corner.noise[10])
    frequency = np.array([1e3, 1e9])
    gain_hz = loop.gain_per_v * 5e9
    flat = (2 * math.pi * gain_hz / (2 * math.pi * frequency)) ** 2
    # at 1 kHz the loop has E -> 0; compare the open path by dividing E out
    transfer = noise.source_transfers(loop, corner, 5e9, frequency)["r1"] / np.abs(loop.error(frequency)) ** 2
    divider = corner.c1_f / (corner.c1_f + corner.c2_f)
    assert transfer[0] / flat[0] == pytest.approx(divider ** 2, rel=1e-3)
    assert transfer[1] / flat[1] < 0.01


def test_jitter_figures_come_only_with_the_noise_entries():
    params = load()
    figures = model.evaluate(params)
    for name in ("2g5", "5g0"):
        assert figures[f"jitter_{name}_ps"] == pytest.approx(
            math.sqrt(sum(figures[f"jitter_{name}_{source}_ps"] ** 2 for source in noise.SOURCES)), rel=1e-9)
    params["noise"] = None
    assert not any(name.startswith("jitter") for name in model.evaluate(params))


def test_phase_noise_plot_is_written(tmp_path):
    path = noise.plot_phase_noise(validate(load()), 10, tmp_path / "phase_noise.png")
    assert path.stat().st_size > 10000
