import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.loop import Loop  # noqa: E402
from model.parameters import validate  # noqa: E402

ICP = 20e-6
GAIN = 3.0
REFERENCE = 250e6
R1 = 4e3
C1 = 20e-12


def textbook(icp=ICP, r1=R1, c1=C1):
    """Natural frequency, damping, crossover and margin of the type-2 loop with R and C1 only."""
    natural = math.sqrt(icp * GAIN * REFERENCE / c1)
    damping = r1 * c1 * natural / 2
    ratio = 2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1)
    crossover = natural * math.sqrt(ratio)
    margin = math.degrees(math.atan(2 * damping * math.sqrt(ratio)))
    return natural, damping, crossover / (2 * math.pi), margin


def second_order(icp=ICP, r1=R1):
    return Loop(icp_a=icp, gain_per_v=GAIN, f_ref_hz=REFERENCE, r1_ohm=r1, c1_f=C1, c2_f=0.0, sampling=False)


def test_crossover_and_margin_of_a_second_order_loop():
    _, _, crossover, margin = textbook()
    loop = second_order()
    assert loop.crossover_hz() == pytest.approx(crossover, rel=0.01)
    assert loop.phase_margin_deg() == pytest.approx(margin, rel=0.01)


def test_a_doubled_current_moves_the_figures_outside_the_tolerance():
    _, _, crossover, margin = textbook()
    loop = second_order(2 * ICP)
    assert loop.crossover_hz() != pytest.approx(crossover, rel=0.01)
    assert loop.phase_margin_deg() != pytest.approx(margin, rel=0.01)


def test_closed_loop_and_error_match_the_textbook():
    natural, damping, _, _ = textbook()
    frequency = np.array([1e5, 1e6, 3e6, 1e7, 3e7])
    s = 2j * math.pi * frequency
    expected = (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    loop = second_order()
    assert np.allclose(loop.closed_loop(frequency), expected, rtol=0.01)
    assert np.allclose(loop.error(frequency), 1 - expected, rtol=0.01, atol=1e-6)


def test_a_sign_flip_in_the_zero_fails_the_comparison():
    natural, damping, _, _ = textbook()
    frequency = np.array([3e6, 1e7])
    s = 2j * math.pi * frequency
    flipped = (-2 * damping * natural * s + natural ** 2) / (s ** 2 - 2 * damping * natural * s + natural ** 2)
    assert not np.allclose(second_order().closed_loop(frequency), flipped, rtol=0.01)


def test_step_error_of_a_second_order_loop():
    # a smaller R1 than the design's, so that the loop rings (damping 0.55)
    natural, damping, _, _ = textbook(r1=2e3)
    assert damping < 1
    times = np.linspace(20e-9, 600e-9, 30)
    damped = natural * math.sqrt(1 - damping ** 2)
    expected = np.exp(-damping * natural * times) * (np.cos(damped * times)
                                                     - damping * natural / damped * np.sin(damped * times))
    assert np.allclose(second_order(r1=2e3).step_error(times), expected, atol=0.01)
    assert not np.allclose(second_order(2 * ICP, r1=2e3).step_error(times), expected, atol=0.01)


def test_sampling_and_delays_cost_their_phase():
    loop = second_order()
    crossover = loop.crossover_hz()
    delayed = Loop(icp_a=ICP, gain_per_v=GAIN, f_ref_hz=REFERENCE, r1_ohm=R1, c1_f=C1, c2_f=0.0, delay_s=100e-12)
    lost = 360 * crossover * (0.5 / REFERENCE + 100e-12)
    assert delayed.phase_margin_deg(crossover) == pytest.approx(loop.phase_margin_deg(crossover) - lost, abs=1e-6)


def test_regulator_lag_enters_the_margin():
    params = json.loads((ROOT / "tests" / "cases" / "loop_tt.json").read_text())
    corner = validate(params)
    bare = Loop(icp_a=ICP, gain_per_v=GAIN, f_ref_hz=REFERENCE, r1_ohm=R1, c1_f=C1, c2_f=0.45e-12)
    regulated = Loop(icp_a=ICP, gain_per_v=GAIN, f_ref_hz=REFERENCE, r1_ohm=R1, c1_f=C1, c2_f=0.45e-12,
                     regulator=corner.regulator)
    crossover = bare.crossover_hz()
    # two poles at 235 and 940 MHz
    lag = math.degrees(math.atan(crossover / 235e6) + math.atan(crossover / 940e6))
    assert regulated.phase_margin_deg(crossover) == pytest.approx(bare.phase_margin_deg(crossover) - lag, abs=0.05)
