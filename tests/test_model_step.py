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
from model.parameters import ParameterError, step_corner, validate  # noqa: E402

BAND = 5


def load():
    return json.loads((ROOT / "tests" / "cases" / "loop_tt.json").read_text())


def run_table(params, key, temp_c):
    """params as a loop bench writes them: the band table at the run's temperature alone, nothing the step skips."""
    params = copy.deepcopy(params)
    params["band_table"] = {f"{temp_c:g}": params["band_table"][key]}
    for name in ("preset_residual_v", "supply", "noise"):
        del params[name]
    del params["pump"]["settle_up_s"], params["pump"]["settle_down_s"]
    return params


def start(params, temp_c=0.0):
    table = validate(params).table(temp_c)
    vlock = table.lock(BAND, 5.0e9)
    code = min(7, max(0, round(math.log(7.2 / table.gain(BAND, vlock), 1.2))))
    return vlock, code


def test_step_on_the_run_table_matches_the_step_on_both_ends():
    params = load()
    vlock, code = start(params)
    whole = model.phase_step(params, 10, BAND, vlock, code, 100e-12, 30, 0.0)
    alone = packets.phase_step(step_corner(run_table(params, "0", 0.0), 0.0), 10, BAND, vlock, code, 100e-12, 30, 0.0)
    assert whole[0] == pytest.approx(100e-12, abs=0.1e-12)
    assert np.array_equal(whole, alone)


def test_step_reads_the_table_of_its_own_temperature():
    params = load()
    vlock, code = start(params, 105.0)
    hot = step_corner(run_table(params, "105", 25.0), 25.0)
    assert set(hot.tables) == {25.0}
    assert hot.table(25.0) is hot.tables[25.0]
    assert hot.table(25.0).gain(BAND, vlock) == pytest.approx(validate(params).tables[105.0].gain(BAND, vlock))
    # the same step as at 105 C, where the full dict holds that table, and not the blend at 25 C
    measured = packets.phase_step(hot, 10, BAND, vlock, code, 100e-12, 30, 25.0)
    assert np.array_equal(measured, model.phase_step(params, 10, BAND, vlock, code, 100e-12, 30, 105.0))
    assert not np.array_equal(measured, model.phase_step(params, 10, BAND, vlock, code, 100e-12, 30, 25.0))


def test_step_corner_takes_both_ends_without_a_run_table():
    params = load()
    corner = step_corner(params, 25.0)
    assert set(corner.tables) == {0.0, 105.0}


def test_validate_still_needs_both_ends_and_every_entry():
    with pytest.raises(ParameterError, match="105"):
        validate(run_table(load(), "0", 0.0))
    params = load()
    params["band_table"] = {"25": params["band_table"]["0"]}
    with pytest.raises(ParameterError):
        validate(params)


@pytest.mark.parametrize("path", [("pump", "up_a"), ("filter", "c1_f"), ("regulator", "h_im"), ("delays", "divider_s"),
                                  ("pfd_overlap_s",), ("vmid_v",), ("f_ref_hz",), ("band_table", "25")])
def test_step_corner_refuses_a_missing_entry(path):
    params = run_table(load(), "0", 25.0)
    node = params
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(ParameterError):
        step_corner(params, 25.0)


@pytest.mark.parametrize("path, value", [(("band_table", "25", "f_hz", "3"), [1e9] * 7),
                                         (("band_table", "25", "vctrl_v"), [0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55]),
                                         (("pump", "down_a"), [1e-5] * 7), (("filter", "r1_ohm"), math.nan)])
def test_step_corner_refuses_a_garbled_entry(path, value):
    params = run_table(load(), "0", 25.0)
    node = params
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value
    with pytest.raises(ParameterError):
        step_corner(params, 25.0)
