import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "logic"))
import plant  # noqa: E402

REF = plant.REF_PERIOD_FS


def test_band_table_known_values():
    table = plant.TT
    assert table.frequency(0, table.vmid) == pytest.approx(2.2e9)
    assert table.frequency(5, table.vmid) / table.frequency(4, table.vmid) == pytest.approx(1.16)
    assert table.frequency(3, table.vmid + 0.05) > table.frequency(3, table.vmid) > table.frequency(3, table.vmid - 0.05)


def test_gain_is_the_slope_of_ln_f():
    table = plant.TT
    for v in (0.25, table.vmid, 0.45):
        step = 1e-5
        slope = (math.log(table.frequency(2, v + step)) - math.log(table.frequency(2, v - step))) / (2 * step)
        assert slope == pytest.approx(table.gain(v), rel=1e-4)
    assert 2.0 <= table.gain(table.vmid) <= 6.0
    assert table.gain(0.5) < table.gain(table.vmid) < table.gain(0.25)


def test_lock_voltage_inverts_the_table():
    table = plant.FF_HOT
    v = table.lock_v(0, 2.5e9)
    assert table.frequency(0, v) == pytest.approx(2.5e9, rel=1e-9)
    assert v < table.vmid
    with pytest.raises(plant.PlantError):
        table.lock_v(0, 50e9)


@pytest.mark.parametrize("options", [{"base_hz": -1.0}, {"ratio": math.nan}, {"steep_per_v": -1.0}, {"shift": 0.9}])
def test_garbled_table_fails(options):
    with pytest.raises(plant.PlantError):
        plant.BandTable(**options)


def test_band_and_code_out_of_range_fail():
    with pytest.raises(plant.PlantError):
        plant.TT.frequency(8, 0.35)
    with pytest.raises(plant.PlantError):
        plant.Filter().current(8)


def test_divided_period_in_femtoseconds():
    assert plant.divided_period_fs(10e9, 10) == 1_000_000
    assert plant.divided_period_fs(10.7e9, 3) == 280_374
    with pytest.raises(plant.PlantError):
        plant.divided_period_fs(0.0, 10)


def run(loop, controls, codes, cycles, change=None):
    """Step the loop on reference edges, P and S from codes(k) at reference cycle k."""
    loop.set_controls(0, controls(0))
    for k in range(1, cycles):
        edge_time = k * REF
        p, s = codes(k)
        while True:
            edge = loop.next_div_fs()
            pump = loop.next_pump_fs()
            if pump is not None and pump < edge_time and (edge is None or pump < edge):
                loop.pump_edge(pump)
                continue
            if edge is None or edge >= edge_time:
                break
            if change and loop.level_high:
                p, s = change(k, p, s)
            loop.div_edge(edge, p, s)
        loop.ref_edge(edge_time, controls(k))


def open_loop(band=3):
    return lambda k: plant.Controls(band=band, bias_en=1, reg_en=1, preset=1)


def test_divider_period_is_n_ring_cycles():
    loop = plant.Loop(record_rises=True)
    run(loop, open_loop(), lambda k: (5, 1), 40)
    f = plant.TT.frequency(3, plant.TT.vmid)
    assert set(loop.record.periods_cycles[2:]) == {16.0}
    spacing = [later - earlier for earlier, later in zip(loop.record.rises_fs[2:], loop.record.rises_fs[3:])]
    assert all(abs(gap - 16 / f / 1e-15) <= 1 for gap in spacing)
    assert loop.record.races == 0


def test_ring_off_gives_no_edge():
    loop = plant.Loop()
    loop.set_controls(0, plant.Controls(band=3, bias_en=1, reg_en=0))
    assert loop.next_div_fs() is None


def test_code_change_between_loads_is_clean():
    loop = plant.Loop()
    run(loop, open_loop(), lambda k: (5, 1) if k < 20 else (6, 2), 60)
    periods = set(loop.record.periods_cycles[2:])
    assert periods == {16.0, 20.0}
    assert loop.record.races == 0


def test_code_change_during_the_load_pulse_is_caught():
    loop = plant.Loop()
    # 5, 1 to 6, 2 while div_clk is high loads the bits of each that count shortest: 4, 0
    run(loop, open_loop(), lambda k: (5, 1), 60, change=lambda k, p, s: (6, 2) if k > 20 else (p, s))
    assert loop.record.races >= 1
    assert min(loop.record.periods_cycles) == 12.0


def test_illegal_code_is_counted():
    loop = plant.Loop()
    run(loop, open_loop(), lambda k: (2, 3), 30)
    assert loop.record.invalid_codes > 0


def test_presets_follow_sel_cal_and_cal_side():
    loop = plant.Loop()
    vmid = plant.TT.vmid
    for sel_cal, cal_side, v in ((0, 0, vmid), (1, 0, vmid + 0.05), (1, 1, vmid - 0.05)):
        loop.set_controls(0, plant.Controls(band=2, bias_en=1, reg_en=1, preset=1, sel_cal=sel_cal, cal_side=cal_side))
        assert loop.vctrl() == pytest.approx(v)
        assert loop.frequency_hz == pytest.approx(plant.TT.frequency(2, v))


def test_preset_release_without_the_pump_is_recorded():
    loop = plant.Loop()
    loop.set_controls(0, plant.Controls(band=2, bias_en=1, reg_en=1, preset=1))
    loop.set_controls(8 * REF, plant.Controls(band=2, bias_en=1, reg_en=1, preset=0, cp_en=0))
    assert loop.record.preset_falls_without_pump == 1
    assert loop.record.preset_spans_fs == [8 * REF]


def test_pump_raises_vctrl_when_the_divider_lags():
    loop = plant.Loop()
    # band 0 at vmid runs 2.2 GHz, under level 5's 3.75 GHz, so the divider lags and up pulses win
    run(loop, lambda k: plant.Controls(band=0, icp=3, bias_en=1, reg_en=1, cp_en=1, preset=int(k < 4)),
        lambda k: (5, 0), 30)
    assert loop.v1 > plant.TT.vmid
    assert sum(error for _, error in loop.record.pfd_errors[-10:]) > 0


def test_closed_loop_locks_at_the_level():
    loop = plant.Loop()
    band, level_hz = 4, 16 * 250e6
    run(loop, lambda k: plant.Controls(band=band, icp=5, bias_en=1, reg_en=1, cp_en=1, preset=int(k < 4)),
        lambda k: (5, 1), 400)
    assert loop.v1 == pytest.approx(plant.TT.lock_v(band, level_hz), abs=1e-4)
    assert max(abs(error) for _, error in loop.record.pfd_errors[-20:]) < 1e-12


def test_ideal_divider_sits_at_its_offset():
    loop = plant.Loop(ideal_offset_fs=-5_000, record_rises=True)
    run(loop, lambda k: plant.Controls(band=3, icp=3, bias_en=1, reg_en=1, cp_en=1, preset=int(k < 4)),
        lambda k: (5, 1), 40)
    late = [rise % REF for rise in loop.record.rises_fs[-10:]]
    assert late == [REF - 5_000] * 10


def closed(band=4, icp=5, release=4):
    return lambda k: plant.Controls(band=band, icp=icp, bias_en=1, reg_en=1, cp_en=1, preset=int(k < release))


@pytest.mark.parametrize("share, inside", [(0.25, 1), (0.95, 1), (1.05, 0), (3.0, 0)])
def test_window_follows_the_pfd_error(share, inside):
    offset_fs = round(share * plant.WINDOW_S / plant.FS)
    loop = plant.Loop(ideal_offset_fs=offset_fs)
    run(loop, closed(band=3, icp=3), lambda k: (5, 1), 20)
    assert loop.record.pfd_errors[-1][1] == pytest.approx(offset_fs * 1e-15)
    assert loop.inwin == inside


@pytest.mark.parametrize("share, inside", [(-0.95, 1), (-1.05, 0), (0.95, 1), (1.05, 0), (0.0, 1)])
def test_window_is_the_same_for_either_sign(share, inside):
    loop = plant.Loop()
    loop._error(0, share * plant.WINDOW_S)
    assert loop.inwin == inside


def inwin_trace(loop, cycles=400):
    """inwin at every cycle of a closed loop at level 5, band 1."""
    seen = []
    controls = closed()

    def note(k):
        seen.append(loop.inwin)
        return controls(k)
    run(loop, note, lambda k: (5, 1), cycles)
    return seen


def test_window_opens_only_once_the_loop_settles():
    loop = plant.Loop()
    seen = inwin_trace(loop)
    assert seen[10] == 0
    assert seen[-20:] == [1] * 20


def test_railed_ring_ignores_vctrl_and_drifts_out_of_the_window():
    loop = plant.Loop()
    run(loop, closed(), lambda k: (5, 1), 400)
    assert loop.inwin == 1
    railed = 16 * 250e6 * 1.002
    loop.rail(loop.time_fs, railed)
    assert loop.frequency_hz == railed
    loop.v1 = 0.0
    loop.set_controls(loop.time_fs, closed()(400))
    assert loop.frequency_hz == railed
    start = loop.time_fs
    errors = len(loop.record.pfd_errors)
    for k in range(1, 30):
        edge_time = start + k * REF
        while (edge := loop.next_div_fs()) is not None and edge < edge_time:
            loop.div_edge(edge, 5, 1)
        loop.ref_edge(edge_time, closed()(400))
    drift = [error for _, error in loop.record.pfd_errors[errors:]]
    # 0.2% fast gains 8 ps on the reference every cycle
    assert drift[-1] - drift[-2] == pytest.approx(-8e-12, rel=0.01)
    assert loop.inwin == 0


def test_rail_gives_way_to_the_preset_and_to_its_release():
    loop = plant.Loop()
    loop.set_controls(0, plant.Controls(band=2, bias_en=1, reg_en=1, preset=1))
    loop.rail(0, 4e9)
    assert loop.frequency_hz == pytest.approx(plant.TT.frequency(2, plant.TT.vmid))
    loop.set_controls(REF, plant.Controls(band=2, bias_en=1, reg_en=1, cp_en=1, preset=0))
    assert loop.frequency_hz == 4e9
    loop.rail(2 * REF, None)
    assert loop.frequency_hz == pytest.approx(plant.TT.frequency(2, plant.TT.vmid))
    for bad in (0.0, -1e9, math.nan):
        with pytest.raises(plant.PlantError):
            loop.rail(2 * REF, bad)


def test_pump_change_reaches_vctrl_after_the_delay():
    loop = plant.Loop(delay_s=0.5e-9)
    loop.set_controls(0, plant.Controls(band=0, icp=3, bias_en=1, reg_en=1, cp_en=1, preset=0))
    loop.pump_edge(loop.next_pump_fs())
    loop.ref_edge(REF, loop.controls)
    assert loop.current == 0.0
    assert loop.next_pump_fs() == REF + 500_000
    loop.pump_edge(REF + 500_000)
    assert loop.current == pytest.approx(loop.filter.current(3))
    assert loop.next_pump_fs() is None


@pytest.mark.parametrize("delay_s", [-1e-12, 4e-9, math.nan])
def test_garbled_delay_fails(delay_s):
    with pytest.raises(plant.PlantError):
        plant.Loop(delay_s=delay_s)


def test_delayed_loop_still_locks_at_the_level():
    loop = plant.Loop(delay_s=plant.SS_LOOP_DELAY_S)
    band, level_hz = 4, 16 * 250e6
    run(loop, closed(band=band), lambda k: (5, 1), 600)
    assert loop.v1 == pytest.approx(plant.TT.lock_v(band, level_hz), abs=1e-4)
    assert max(abs(error) for _, error in loop.record.pfd_errors[-20:]) < 1e-12


def test_slow_corner_table_meets_its_measured_points():
    table = plant.slow_corner_table()
    assert table.vmid == pytest.approx(0.33782)
    assert table.frequency(0, table.vmid) == pytest.approx(1.84e9)
    assert table.frequency(7, table.vmid) == pytest.approx(5.37e9)
    assert table.gain(table.vmid) == pytest.approx(2.99)
    assert table.gain(0.364) == pytest.approx(2.58)
    # level 10 locks in band 6 near the measured 0.364 V
    assert table.lock_v(6, 5e9) == pytest.approx(0.364, abs=0.005)


def test_slow_corner_filter_and_delay():
    loop_filter = plant.slow_corner_filter()
    assert (loop_filter.r1_ohm, loop_filter.c1_f, loop_filter.c2_f) == pytest.approx((4600.0, 23e-12, 0.5175e-12))
    assert loop_filter.current(0) == pytest.approx(6.62e-6)
    assert loop_filter.current(7) == pytest.approx(6.62e-6 * 1.2 ** 7)
    assert plant.SS_LOOP_DELAY_S == pytest.approx(0.689e-9 + 99e-12, abs=1e-12)


def test_shut_window_never_opens():
    loop = plant.Loop()
    loop.window_s = 0.0
    loop._error(0, 0.0)
    assert loop.inwin == 0


@pytest.mark.parametrize("error_ps, offset_ps, inside", [
    (0.0, 6.9, 1), (7.0, 6.9, 1), (7.3, 6.9, 0), (-20.8, 6.9, 1), (-21.1, 6.9, 0),
    (0.0, 24.9, 0), (-12.0, 24.9, 1), (0.0, -24.9, 0), (12.0, -24.9, 1),
])
def test_window_judges_the_error_with_the_static_offset(error_ps, offset_ps, inside):
    # window 14.04 ps: with +6.9 ps the skew is inside for errors from -20.94 to +7.14 ps
    loop = plant.Loop(offset_s=offset_ps * 1e-12)
    loop._error(0, error_ps * 1e-12)
    assert loop.inwin == inside
    assert loop.record.pfd_errors[-1][1] == pytest.approx(error_ps * 1e-12)


def test_offsets_are_the_recorded_seeds():
    assert plant.PUMP_OFFSET_S == pytest.approx(9.03e-12)
    assert plant.WINDOW_S == pytest.approx(14.04e-12)
    assert plant.OUTSIDE_OFFSET_S == pytest.approx(24.9e-12)
    assert abs(plant.PUMP_OFFSET_S) < plant.WINDOW_S < abs(plant.OUTSIDE_OFFSET_S)


def test_locked_loop_with_offset_outside_the_window_never_opens_it():
    loop = plant.Loop(offset_s=plant.OUTSIDE_OFFSET_S)
    seen = inwin_trace(loop)
    assert max(abs(error) for _, error in loop.record.pfd_errors[-20:]) < 1e-12
    assert seen[-20:] == [0] * 20


@pytest.mark.parametrize("offset_s", [2.0e-9, -2.5e-9, math.nan, math.inf])
def test_garbled_offset_fails(offset_s):
    with pytest.raises(plant.PlantError):
        plant.Loop(offset_s=offset_s)


@pytest.mark.parametrize("first, second", [(5_000, -5_000), (0, -5_000)])
def test_ideal_divider_keeps_every_edge_when_its_offset_moves(first, second):
    loop = plant.Loop(ideal_offset_fs=first, record_rises=True)
    controls = lambda k: plant.Controls(band=3, icp=3, bias_en=1, reg_en=1, cp_en=1, preset=int(k < 4))
    run(loop, controls, lambda k: (5, 1), 20)
    before = len(loop.record.rises_fs)
    loop.ideal_offset_fs = second
    start = loop.time_fs
    for k in range(1, 11):
        edge_time = start + k * REF
        while (edge := loop.next_div_fs()) is not None and edge < edge_time:
            loop.div_edge(edge, 5, 1)
        loop.ref_edge(edge_time, controls(30))
    rises = loop.record.rises_fs[before - 2:]
    # one rise a reference cycle, no gap longer or shorter than the offset's step allows
    gaps = [later - earlier for earlier, later in zip(rises, rises[1:])]
    step = abs(second - first)
    assert REF - step <= min(gaps) < REF and max(gaps) <= REF + step
    assert [rise % REF for rise in rises[-5:]] == [second % REF] * 5
