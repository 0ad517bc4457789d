import copy
import json
import math
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model.parameters import validate  # noqa: E402

FIGURES = {"bw_min_mhz", "bw_max_mhz", "pm_min_deg", "supply_jitter_pp_ps", "relock_ns", "uncovered_levels"}


def load(name="tt"):
    return json.loads((ROOT / "tests" / "cases" / f"loop_{name}.json").read_text())


def edit(params, path, value=None, delete=False):
    params = copy.deepcopy(params)
    node = params
    for key in path[:-1]:
        node = node[key]
    if delete:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return params


@pytest.mark.parametrize("path", [
    ("filter", "r1_ohm"), ("pump", "up_a"), ("pump", "settle_up_s"), ("band_table", "105"),
    ("band_table", "0", "f_hz", "7"), ("regulator", "h_im"), ("preset_residual_v",), ("delays", "divider_s"),
    ("pfd_overlap_s",), ("supply", "df_rel_per_v"), ("supply", "buffer_delay_s_per_v"),
    ("supply", "divider_delay_s_per_v"), ("vcal_low_v",), ("noise",), ("temp_c",),
])
def test_missing_entry_is_named(path):
    with pytest.raises(model.ParameterError, match=path[-1]):
        model.evaluate(edit(load(), path, delete=True))


@pytest.mark.parametrize("path, value", [
    (("filter", "c1_f"), math.nan),
    (("filter", "c1_f"), -20e-12),
    (("filter", "r1_ohm"), "4k"),
    (("vdd",), True),
    (("pump", "down_a"), [1e-5] * 7),
    (("pump", "up_a"), [1e-5] * 7 + [math.inf]),
    (("band_table", "0", "vctrl_v"), [0.2, 0.3, 0.25, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6]),
    (("band_table", "0", "f_hz", "2"), [1e9] * 9),
    (("regulator", "f_hz"), [1e3, 1e6, 1e7]),
    (("window_v",), [0.5, 0.2]),
    (("calibration_temp_c",), 25.0),
    (("supply", "buffer_delay_s_per_v"), math.nan),
    (("supply", "df_rel_per_v"), "-0.02"),
    (("supply", "divider_delay_s_per_v"), None),
    (("supply", "divider_delay_s_per_v"), math.inf),
])
def test_garbled_entry_is_refused(path, value):
    with pytest.raises(model.ParameterError):
        validate(edit(load(), path, value))


def test_garbled_noise_entry_is_refused():
    params = load("ss")
    with pytest.raises(model.ParameterError, match="ring_phase"):
        validate(edit(params, ("noise", "level10", "ring_phase"), params["noise"]["level10"]["ring_phase"][:-1]))
    with pytest.raises(model.ParameterError, match="f_hz"):
        validate(edit(params, ("noise", "f_hz"), [value * 10 for value in params["noise"]["f_hz"]]))
    with pytest.raises(model.ParameterError, match="band"):
        validate(edit(params, ("noise", "level0", "band"), 8))


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_evaluate_gives_every_figure_within_a_few_seconds(name):
    start = time.process_time()
    figures = model.evaluate(load(name))
    assert time.process_time() - start < 5.0
    assert FIGURES <= set(figures)
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["bw_min_mhz"] <= figures["bw_max_mhz"]
    assert ("jitter_5g0_ps" in figures) == (name == "ss")
    json.dumps(figures)


def test_table_no_band_covers_fails_every_row_it_touches():
    params = load()
    for key in ("0", "105"):
        rows = params["band_table"][key]["f_hz"]
        for band in rows:
            rows[band] = [value * 0.2 for value in rows[band]]
    figures = model.evaluate(params)
    assert figures["uncovered_levels"] == 11
    assert figures["relock_ns"] == math.inf
    assert math.isnan(figures["bw_min_mhz"]) and math.isnan(figures["pm_min_deg"])


def test_supply_jitter_takes_the_size_of_a_falling_sensitivity():
    quiet_delays = edit(edit(load(), ("supply", "buffer_delay_s_per_v"), 0.0), ("supply", "divider_delay_s_per_v"), 0.0)
    rising = model.evaluate(edit(quiet_delays, ("supply", "df_rel_per_v"), 0.03))["supply_jitter_pp_ps"]
    falling = model.evaluate(edit(quiet_delays, ("supply", "df_rel_per_v"), -0.03))["supply_jitter_pp_ps"]
    doubled = model.evaluate(edit(quiet_delays, ("supply", "df_rel_per_v"), -0.06))["supply_jitter_pp_ps"]
    assert rising > 0
    assert falling == pytest.approx(rising)
    assert doubled == pytest.approx(2 * rising, rel=0.05)


class Transfers:
    """Error and closed-loop transfers at 1 MHz of a loop given by its closed-loop value."""

    def __init__(self, closed):
        self.closed = closed

    def error(self, f_hz):
        assert f_hz == 1e6
        return 1 - self.closed

    def closed_loop(self, f_hz):
        assert f_hz == 1e6
        return self.closed


def hand_corner(df_rel_per_v, buffer_s_per_v, divider_s_per_v):
    from types import SimpleNamespace
    return SimpleNamespace(f_ref_hz=250e6, df_rel_per_v=df_rel_per_v, buffer_delay_s_per_v=buffer_s_per_v,
                           divider_delay_s_per_v=divider_s_per_v)


# E = 0.03 + 0.04j and H = 0.97 - 0.04j at 1 MHz, 10 mV of supply:
# loop 2 x 0.04/V x 10 mV x |E| 0.05 / (2 pi 1 MHz) = 6.3662 ps
# buffer 2 x 10 mV x s_b, divider 2 x 10 mV x Re(-s_d H), delays 2 x 10 mV x |s_b - s_d H|
@pytest.mark.parametrize("df_rel_per_v, buffer_s_per_v, divider_s_per_v, buffer, divider, delays", [
    (-0.04, -150e-12, -200e-12, -3.0, 3.88, 0.89443),
    (-0.04, -150e-12, 200e-12, -3.0, -3.88, 6.88186),
    (0.04, 150e-12, -100e-12, 3.0, 1.94, 4.94065),
    (0.04, -150e-12, 0.0, -3.0, 0.0, 3.0),
])
def test_supply_jitter_terms_by_hand(df_rel_per_v, buffer_s_per_v, divider_s_per_v, buffer, divider, delays):
    from types import SimpleNamespace
    from model import figures
    corner = hand_corner(df_rel_per_v, buffer_s_per_v, divider_s_per_v)
    condition = SimpleNamespace(level=10, loop=Transfers(0.97 - 0.04j))
    terms = figures.supply_jitter_terms_s(corner, condition)
    assert terms["loop"] == pytest.approx(6.3662e-12, rel=1e-4)
    assert terms["buffer"] == pytest.approx(buffer * 1e-12, rel=1e-9)
    assert terms["divider"] == pytest.approx(divider * 1e-12, rel=1e-9, abs=1e-24)
    assert terms["delays"] == pytest.approx(delays * 1e-12, rel=1e-5)
    assert figures.supply_jitter_s(corner, condition) == pytest.approx((6.3662 + delays) * 1e-12, rel=1e-4)
    # the output frequency cancels, since df/f is fractional
    assert figures.supply_jitter_s(corner, SimpleNamespace(level=0, loop=condition.loop)) == \
        pytest.approx((6.3662 + delays) * 1e-12, rel=1e-4)


def test_a_divider_followed_in_full_cancels_an_equal_buffer_change():
    from types import SimpleNamespace
    from model import figures
    condition = SimpleNamespace(level=10, loop=Transfers(1.0))
    terms = figures.supply_jitter_terms_s(hand_corner(0.0, -120e-12, -120e-12), condition)
    assert terms["buffer"] == pytest.approx(-2.4e-12)
    assert terms["divider"] == pytest.approx(2.4e-12)
    assert terms["delays"] == pytest.approx(0.0, abs=1e-20)
    assert terms["loop"] == 0.0


def test_evaluate_prints_each_supply_part():
    params = edit(edit(load(), ("supply", "buffer_delay_s_per_v"), -2e-10), ("supply", "divider_delay_s_per_v"), 0.0)
    found = model.evaluate(params)
    assert found["supply_jitter_buffer_pp_ps"] == pytest.approx(-4.0)
    assert found["supply_jitter_divider_pp_ps"] == 0.0
    assert found["supply_jitter_pp_ps"] == pytest.approx(found["supply_jitter_loop_pp_ps"] + 4.0)
    assert found["supply_jitter_loop_pp_ps"] > 0


def test_evaluate_takes_the_divider_through_the_closed_loop():
    # 1 MHz lies well inside the loop, so the closed-loop transfer there is close to one and the
    # divider's 200 ps/V all but cancels the buffer's
    params = edit(edit(load(), ("supply", "buffer_delay_s_per_v"), -2e-10), ("supply", "divider_delay_s_per_v"), -2e-10)
    found = model.evaluate(params)
    assert found["supply_jitter_buffer_pp_ps"] == pytest.approx(-4.0)
    assert found["supply_jitter_divider_pp_ps"] == pytest.approx(4.0, rel=0.1)
    delays = found["supply_jitter_pp_ps"] - found["supply_jitter_loop_pp_ps"]
    assert 0 < delays < 0.5
    flipped = model.evaluate(edit(params, ("supply", "divider_delay_s_per_v"), 2e-10))
    assert flipped["supply_jitter_divider_pp_ps"] == pytest.approx(-found["supply_jitter_divider_pp_ps"])
    assert flipped["supply_jitter_pp_ps"] - flipped["supply_jitter_loop_pp_ps"] == pytest.approx(8.0, rel=0.1)
