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
from model import packets  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import validate  # noqa: E402

PERIOD = 4e-9
BAND = 5


def load(name="tt"):
    return json.loads((ROOT / "tests" / "cases" / f"loop_{name}.json").read_text())


def matched(params):
    params = copy.deepcopy(params)
    params["pump"]["down_a"] = list(params["pump"]["up_a"])
    return params


def lock(params, level=10, band=BAND):
    corner = validate(params)
    table = corner.table(corner.temp_c)
    vlock = table.lock(band, (10 + level) * 250e6)
    code = min(7, max(0, round(math.log(7.2 / table.gain(band, vlock), 1.2))))
    return corner, vlock, code, table.gain(band, vlock)


def test_first_error_is_the_step_with_the_loop_bench_sign():
    params = load()
    corner, vlock, code, _ = lock(params)
    late = model.phase_step(params, 10, BAND, vlock, code, 100e-12, 10, corner.temp_c)
    early = model.phase_step(params, 10, BAND, vlock, code, -100e-12, 10, corner.temp_c)
    assert late[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert early[0] == pytest.approx(-100e-12, abs=0.1e-12)
    assert 0 < late[3] < late[0]
    assert early[0] < early[3] < 0


def test_small_step_follows_the_linear_loop():
    # Each packet is delivered at its edge rather than spread over the period, so the error at edge k
    # is the continuous loop's (without the sampling term) half a period later.
    params = matched(load())
    corner, vlock, code, gain = lock(params)
    step = 10e-12
    errors = model.phase_step(params, 10, BAND, vlock, code, step, 100, corner.temp_c)
    loop = Loop(icp_a=corner.icp_a(code), gain_per_v=gain, f_ref_hz=250e6, r1_ohm=corner.r1_ohm,
                c1_f=corner.c1_f, c2_f=corner.c2_f, delay_s=corner.pfd_delay_s + corner.divider_delay_s,
                regulator=corner.regulator, sampling=False)
    times = (np.arange(1, 100) + 0.5) * PERIOD
    linear = loop.step_error(times) * step
    assert np.max(np.abs(errors[1:] - linear)) < 0.03 * step
    doubled = Loop(icp_a=2 * corner.icp_a(code), gain_per_v=gain, f_ref_hz=250e6, r1_ohm=corner.r1_ohm,
                   c1_f=corner.c1_f, c2_f=corner.c2_f, delay_s=corner.pfd_delay_s + corner.divider_delay_s,
                   regulator=corner.regulator, sampling=False)
    assert np.max(np.abs(errors[1:] - doubled.step_error(times) * step)) > 0.1 * step


def test_step_response_scales_with_the_step():
    params = matched(load())
    corner, vlock, code, _ = lock(params)
    small = model.phase_step(params, 10, BAND, vlock, code, 5e-12, 40, corner.temp_c)
    large = model.phase_step(params, 10, BAND, vlock, code, 10e-12, 40, corner.temp_c)
    assert np.allclose(large, 2 * small, atol=0.02e-12)


def test_pump_mismatch_gives_its_static_error():
    # up 2 % above down: the divider settles early by overlap x (up/down - 1)
    params = load()
    corner, vlock, code, _ = lock(params)
    errors = model.phase_step(params, 10, BAND, vlock, code, 0.0, 400, corner.temp_c)
    expected = -corner.pfd_overlap_s * (corner.up_a[code] / corner.down_a[code] - 1)
    assert errors[-1] == pytest.approx(expected, rel=0.05)


def test_relock_is_the_same_for_every_history_when_the_band_does_not_drift():
    params = load()
    params["band_table"]["105"] = copy.deepcopy(params["band_table"]["0"])
    times = packets.relock_histories(validate(params))
    values = list(times.values())
    assert 50e-9 < values[0] < 600e-9
    assert all(value == pytest.approx(values[0], abs=1e-12) for value in values)


def test_relock_grows_with_the_preset_error():
    params = load()
    corner = validate(params)
    near = packets.relock_histories(corner)[0.0, 0.0]
    # the same hot band is stored, but the ring now runs 12 % fast at 105 C
    drifted = copy.deepcopy(params)
    for band, row in drifted["band_table"]["105"]["f_hz"].items():
        drifted["band_table"]["105"]["f_hz"][band] = [value * 1.12 for value in row]
    far = packets.relock_histories(validate(drifted))[0.0, 105.0]
    assert far > near


def test_worst_relock_is_taken_in_both_orders():
    params = load()
    swapped = copy.deepcopy(params)
    swapped["band_table"]["0"], swapped["band_table"]["105"] = params["band_table"]["105"], params["band_table"]["0"]
    forward = packets.relock_histories(validate(params))
    backward = packets.relock_histories(validate(swapped))
    assert forward[0.0, 105.0] == pytest.approx(backward[105.0, 0.0], abs=1e-12)
    assert max(forward.values()) == pytest.approx(max(backward.values()), abs=1e-12)
    assert len(set(round(value * 1e12) for value in forward.values())) > 1


def test_step_beyond_half_a_period_is_refused():
    params = load()
    corner, vlock, code, _ = lock(params)
    with pytest.raises(model.ModelError):
        model.phase_step(params, 10, BAND, vlock, code, 2.5e-9, 10, corner.temp_c)
