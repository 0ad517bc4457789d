import numpy as np
import pytest

import loop
import spice
from test_posts import fake_loop, pulses

PERIOD = 4e-9
SUPPLY = 0.7


def held_run(lows=(), skews=None, count=24, level=0.0, step=10e-12):
    """count cycles 4 ns apart, the divider late by skews, inwin dropping to level after the edges named in lows."""
    references = 1e-9 + PERIOD * np.arange(count)
    dividers = references + (np.zeros(count) if skews is None else np.asarray(skews))
    time = np.arange(0.0, references[-1] + PERIOD / 2, step)
    dips = dividers[list(lows)]
    inwin = SUPPLY - (SUPPLY - level) * pulses(time, dips + 0.1e-9, dips + 3.1e-9, 1.0)
    return time, inwin, references, dividers


# loop: held cycles with inwin low

def test_no_low_cycle_in_a_clean_hold():
    time, inwin, references, dividers = held_run()
    assert loop.inwin_low_cycles(time, inwin, references, dividers, SUPPLY, PERIOD) == []


def test_low_cycles_are_counted_only_in_the_hold():
    # a dip before the last 16 cycles belongs to the acquisition and is not counted
    time, inwin, references, dividers = held_run(lows=(2, 10, 20, 23))
    low = loop.inwin_low_cycles(time, inwin, references, dividers, SUPPLY, PERIOD)
    assert len(low) == 3
    assert np.allclose(low, dividers[[10, 20, 23]] + PERIOD / 4)


@pytest.mark.parametrize("skew", [-15e-12, 15e-12], ids=["divider early", "divider late"])
def test_the_read_follows_the_later_edge(skew):
    time, inwin, references, dividers = held_run(lows=(23,), skews=np.full(24, skew))
    low = loop.inwin_low_cycles(time, inwin, references, dividers, SUPPLY, PERIOD)
    assert low == pytest.approx([max(references[23], dividers[23]) + PERIOD / 4])


def test_a_level_short_of_nine_tenths_counts_as_low():
    time, inwin, references, dividers = held_run(lows=(15, 18), level=0.8 * SUPPLY)
    assert len(loop.inwin_low_cycles(time, inwin, references, dividers, SUPPLY, PERIOD)) == 2
    time, inwin, references, dividers = held_run(lows=(15, 18), level=0.95 * SUPPLY)
    assert loop.inwin_low_cycles(time, inwin, references, dividers, SUPPLY, PERIOD) == []


def test_inwin_is_judged_on_bad_input():
    time, inwin, references, dividers = held_run()
    with pytest.raises(spice.BenchError, match="too few"):
        loop.inwin_low_cycles(time, inwin, references, dividers[:10], SUPPLY, PERIOD)
    with pytest.raises(spice.BenchError, match="ends"):
        loop.inwin_low_cycles(time[time < dividers[-1] + 0.5e-9], inwin[time < dividers[-1] + 0.5e-9], references,
                              dividers, SUPPLY, PERIOD)
    with pytest.raises(spice.BenchError, match="quarter"):
        loop.inwin_low_cycles(time, inwin, references, dividers + 1.5e-9, SUPPLY, PERIOD)
    broken = inwin.copy()
    broken[100] = np.nan
    with pytest.raises(spice.BenchError, match="finite"):
        loop.inwin_low_cycles(time, broken, references, dividers, SUPPLY, PERIOD)
    with pytest.raises(spice.BenchError):
        loop.inwin_low_cycles(time, inwin[:-1], references, dividers, SUPPLY, PERIOD)


def test_the_closed_loop_counts_its_low_cycles(tmp_path):
    clean = fake_loop(tmp_path / "clean").closed_loop(6, 3, 0.34, 3.0, stop=120e-9)
    assert clean["inwin_low_cycles"] == 0
    dipped = fake_loop(tmp_path / "dipped", inwin_low=(-2, -5, 3)).closed_loop(6, 3, 0.34, 3.0, stop=120e-9)
    assert dipped["inwin_low_cycles"] == 2 and dipped["locked"] == 1
