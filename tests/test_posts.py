import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import blocks
import loop
import preset_post
import prescaler_post
import regulator_post
import ring_post
import spice
from measure import MeasureError, load_wrdata
from wrdata_files import write_wrdata

ROOT = Path(__file__).resolve().parent.parent


# waveform files



def grid(stop, step):
    return np.linspace(0.0, stop, round(stop / step) + 1)


def event_grid(stop, events, coarse, fine, span):
    """Coarse time steps, with fine ones within span of each event."""
    parts = [grid(stop, coarse)]
    for moment in events:
        parts.append(np.round((moment + np.arange(-span, span + fine / 2, fine)) / fine) * fine)
    time = np.unique(np.concatenate(parts))
    return time[(time >= 0) & (time <= stop)]


def pwl(time, knots):
    """Piecewise-linear waveform through (time, value) knots, flat beyond them."""
    times, values = zip(*knots)
    return np.interp(time, times, values)


def pulses(time, rises, falls, high, edge=20e-12):
    """Levels 0 and high with linear edges centred on the given rise and fall times.

    The level before the first edge is low if that edge rises and high if it falls.
    """
    events = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    level = high if events and not events[0][1] else 0.0
    knots = [(min(time[0], events[0][0] if events else 0.0) - 1.0, level)]
    for moment, rising in events:
        knots.append((moment - edge / 2, level))
        level = high if rising else 0.0
        knots.append((moment + edge / 2, level))
    return pwl(time, knots)


def first_order(time, start, rise, tau):
    """Response of 1/(1 + s tau) to a unit input ramped from 0 to 1 between start and start + rise."""

    def ramp(moment):
        moment = np.maximum(moment, 0.0)
        if tau == 0:
            return moment
        return moment - tau * (1 - np.exp(-moment / tau))

    return (ramp(time - start) - ramp(time - start - rise)) / rise


def second_order(time, start, rise, frequency, quality):
    """Response of w0^2/(s^2 + s w0/Q + w0^2), Q above 0.5, to a unit input ramped from 0 to 1
    between start and start + rise."""
    omega = 2 * np.pi * frequency
    decay = omega / (2 * quality)
    ringing = omega * np.sqrt(1 - 1 / (4 * quality ** 2))

    def ramp(moment):
        moment = np.maximum(moment, 0.0)
        tail = np.exp(-decay * moment) * (2 * decay / omega ** 2 * np.cos(ringing * moment)
                                          + (decay ** 2 - ringing ** 2) / (omega ** 2 * ringing) * np.sin(ringing * moment))
        return moment - 2 * decay / omega ** 2 + tail

    return (ramp(time - start) - ramp(time - start - rise)) / rise


def figures_of(text):
    found = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def run_main(module, folder, monkeypatch, capsys, **environment):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    module.main()
    return figures_of(capsys.readouterr().out)


def run_script(name, folder, **environment):
    """A post script as signoff runs it: from the repository root, run folder in SIGNOFF_DIR."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    done = subprocess.run([sys.executable, f"benches/{name}"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=60)
    return done.returncode, figures_of(done.stdout), done.stderr


def test_post_scripts_import_without_running():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    modules = "preset_post, regulator_post, pump_post, ring_post, prescaler_post, divider, supply, loop, ngspice_cpu"
    done = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, 'benches'); import {modules}"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout, done.stderr) == (0, "", "")


# preset

PRESET_ASSERT = 2.01e-9
PRESET_VMID = 0.35
PRESET_VCAL = 0.402
PRESET_VCAL_LOW = 0.303


def preset_run(folder, errors=(3e-3, -4e-3), cal_errors=(-2e-3, 1e-3), low_errors=(1.5e-3, -0.5e-3), width=16e-9,
               stop=42e-9, start=0.1, inverted=False, extra_pulse=False, drop=None, cpu="17.25"):
    time = grid(stop, 10e-12)
    release = PRESET_ASSERT + width
    moment = release + preset_post.SETTLE
    preset = pulses(time, [PRESET_ASSERT] + ([30e-9] if extra_pulse else []),
                    [release] + ([31e-9] if extra_pulse else []), 0.7)
    if inverted:
        preset = 0.7 - preset

    def node(begin, target, error):
        return pwl(time, [(0.0, begin), (5e-9, target), (release, target), (moment, target + error)])

    # vmid and vcal are let go at release and wander off, so the targets are read before it
    columns = {
        "time": time,
        "v(vdd)": np.full_like(time, 0.7),
        "v(preset)": preset,
        "v(vctrl)": node(PRESET_VMID + start, PRESET_VMID, errors[0]),
        "nzero": node(PRESET_VMID + start, PRESET_VMID, errors[1]),
        "v(vmid)": pwl(time, [(release, PRESET_VMID), (release + 1e-9, 0.30)]),
        "v(vctrl_cal)": node(PRESET_VMID - 0.05, PRESET_VCAL, cal_errors[0]),
        "nzero_cal": node(PRESET_VMID - 0.05, PRESET_VCAL, cal_errors[1]),
        "v(vcal_cal)": pwl(time, [(release, PRESET_VCAL), (release + 1e-9, 0.30)]),
        "v(vctrl_low)": node(PRESET_VMID + 0.05, PRESET_VCAL_LOW, low_errors[0]),
        "nzero_low": node(PRESET_VMID + 0.05, PRESET_VCAL_LOW, low_errors[1]),
        "v(vmid_low)": pwl(time, [(release, PRESET_VMID + 0.001), (release + 1e-9, 0.60)]),
        "v(vcal_low)": pwl(time, [(release, PRESET_VCAL_LOW), (release + 1e-9, 0.60)]),
        "idd": pwl(time, [(PRESET_ASSERT - 10e-12, 1e-4), (PRESET_ASSERT + 10e-12, 2e-3),
                          (release - 10e-12, 2e-3), (release + 10e-12, 1e-4)]),
    }
    if drop:
        del columns[drop]
    write_wrdata(folder / "preset.txt", columns)
    if cpu is not None:
        (folder / "cpu.txt").write_text(cpu + "\n")


def test_preset_residual_reads_the_worst_node_at_the_settling_time():
    time = grid(40e-9, 10e-12)
    near = pwl(time, [(0.0, 0.5), (30e-9, 0.352)])
    far = pwl(time, [(0.0, 0.5), (30e-9, 0.347)])
    assert preset_post.residual(time, 10e-9, 0.35, [near, far]) == pytest.approx(3.0)
    assert preset_post.residual(time, 10e-9, 0.35, [far, near]) == pytest.approx(3.0)
    assert preset_post.residual(time, 10e-9, 0.35, [near]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        preset_post.residual(time, 25e-9, 0.35, [near])


@pytest.mark.parametrize("errors, cal_errors, low_errors, residual, residual_cal, residual_low", [
    ((3e-3, -4e-3), (-2e-3, 1e-3), (1.5e-3, -0.5e-3), 4.0, 2.0, 1.5),
    ((-4e-3, 3e-3), (1e-3, -2e-3), (-0.5e-3, 1.5e-3), 4.0, 2.0, 1.5),
    ((4.5e-3, 1e-3), (0.5e-3, 2.5e-3), (-3e-3, -3.5e-3), 4.5, 2.5, 3.5),
], ids=["nzero worst", "vctrl worst", "both on one side"])
def test_preset_figures(tmp_path, monkeypatch, capsys, errors, cal_errors, low_errors, residual, residual_cal,
                        residual_low):
    preset_run(tmp_path, errors, cal_errors, low_errors)
    found = run_main(preset_post, tmp_path, monkeypatch, capsys)
    assert found["residual_mv"] == pytest.approx(residual, abs=0.011)
    assert found["residual_cal_mv"] == pytest.approx(residual_cal, abs=0.011)
    assert found["residual_cal_low_mv"] == pytest.approx(residual_low, abs=0.011)
    assert found["vmid_v"] == pytest.approx(PRESET_VMID, abs=1e-4)
    assert found["vcal_step_mv"] == pytest.approx(1e3 * (PRESET_VCAL - PRESET_VMID), abs=0.1)
    # the low copy's step is taken from its own vmid, 1 mV above the first copy's
    assert found["vcal_low_step_mv"] == pytest.approx(1e3 * (PRESET_VCAL_LOW - PRESET_VMID - 0.001), abs=0.1)
    assert found["i_preset_ma"] == pytest.approx(2.0, abs=1e-3)
    assert found["cpu_s"] == pytest.approx(17.25)


def test_preset_script(tmp_path):
    preset_run(tmp_path)
    code, found, _ = run_script("preset_post.py", tmp_path)
    assert code == 0
    assert found == pytest.approx({"residual_mv": 4.0, "residual_cal_mv": 2.0, "vmid_v": 0.35,
                                   "vcal_step_mv": 52.0, "residual_cal_low_mv": 1.5, "vcal_low_step_mv": -48.0,
                                   "i_preset_ma": 2.0, "cpu_s": 17.25}, abs=0.011)
    (tmp_path / "preset.txt").unlink()
    assert run_script("preset_post.py", tmp_path)[0] != 0


@pytest.mark.parametrize("change", [
    {"inverted": True}, {"width": 8e-9}, {"extra_pulse": True}, {"stop": 30e-9}, {"start": 0.05},
    {"drop": "nzero_cal"}, {"drop": "idd"}, {"drop": "nzero_low"}, {"drop": "v(vcal_low)"}, {"cpu": None},
    {"cpu": "1.2.3"},
], ids=["preset inverted", "preset 8 ns", "two presets", "run too short", "start 50 mV off",
        "no nzero_cal", "no idd", "no nzero_low", "no vcal_low", "no cpu.txt", "garbled cpu.txt"])
def test_preset_rejects_bad_runs(tmp_path, monkeypatch, capsys, change):
    preset_run(tmp_path, **change)
    with pytest.raises((MeasureError, KeyError)):
        run_main(preset_post, tmp_path, monkeypatch, capsys)


def test_preset_rejects_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys):
    with pytest.raises(MeasureError):
        run_main(preset_post, tmp_path, monkeypatch, capsys)
    preset_run(tmp_path)
    path = tmp_path / "preset.txt"
    lines = path.read_text().splitlines()
    fields = lines[2000].split()
    fields[3] = "nan"
    lines[2000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        run_main(preset_post, tmp_path, monkeypatch, capsys)


# regulator

REGULATOR_GAINS = (1.05, 1.06, 1.10, 1.04, 1.08, 1.07, 1.09)
REGULATOR_MARGINS = (0.300, 0.250, 0.200, 0.150, 0.100, 0.050, 0.020)
REGULATOR_CURRENTS = (0.10e-3, 0.18e-3, 0.26e-3, 0.35e-3, 0.46e-3, 0.57e-3, 0.70e-3)
REGULATOR_BANDWIDTHS = (300e6, 150e6, 250e6)
# supply coupling of each copy: settled share, and the share of a 3 ns high-pass
REGULATOR_SUPPLY = ((0.002, 0.1), (0.004, 0.05), (0.001, 0.3))
SUPPLY_TAU = 3e-9


def regulator_sweep(folder, gains=REGULATOR_GAINS, margins=REGULATOR_MARGINS, currents=REGULATOR_CURRENTS,
                    points=regulator_post.POINTS, stop=48e-9, drop=None):
    time = grid(stop, 20e-12)
    knots = {name: [] for name in ("v(vctrl)", "v(vreg)", "vsd", "vdsat", "iring")}
    for index, point in enumerate(points):
        begin = 0.0 if index == 0 else 6.5e-9 + 6e-9 * index
        for moment in (begin, 12e-9 + 6e-9 * index):
            knots["v(vctrl)"].append((moment, point))
            knots["v(vreg)"].append((moment, gains[index] * point))
            knots["vdsat"].append((moment, 0.05 + 0.01 * index))
            knots["vsd"].append((moment, 0.05 + 0.01 * index + margins[index]))
            knots["iring"].append((moment, currents[index]))
    columns = {"time": time} | {name: pwl(time, values) for name, values in knots.items()}
    if drop:
        del columns[drop]
    write_wrdata(folder / "sweep.txt", columns)


def regulator_steps(folder, bandwidths=REGULATOR_BANDWIDTHS, supply=REGULATOR_SUPPLY,
                    stop=regulator_post.CONTROL_STEP + 25e-9,
                    control_step=5e-3, supply_step=0.01, qualities=(None, None, None)):
    """Supply and control steps of the three copies; a copy with a quality answers the control
    step as a second-order system at its bandwidth, the others as a single pole."""
    time = grid(stop, 20e-12)
    columns = {"time": time}
    for load, control, bandwidth, (settled, peak), quality in zip(regulator_post.LOADS, (0.20, 0.35, 0.50),
                                                                  bandwidths, supply, qualities):
        tau = 1 / (2 * np.pi * bandwidth)
        supply_at, control_at = regulator_post.SUPPLY_STEP, regulator_post.CONTROL_STEP
        ripple = supply_step * ((settled + peak) * first_order(time, supply_at, 20e-12, 0)
                                - peak * first_order(time, supply_at, 20e-12, SUPPLY_TAU))
        columns[f"v(vdd_step{load})"] = 0.7 + supply_step * first_order(time, supply_at, 20e-12, 0)
        columns[f"v(vctrl_step{load})"] = control + control_step * first_order(time, control_at, 20e-12, 0)
        if quality is None:
            closed = control + control_step * first_order(time, control_at, 20e-12, tau)
        else:
            closed = control + control_step * second_order(time, control_at, 20e-12, bandwidth, quality)
        columns[f"v(vreg_step{load})"] = 1.05 * closed + ripple
    write_wrdata(folder / "steps.txt", columns)


def regulator_noise(folder, flat=3e-9, corner=1e6, stop=100e6, drop=None):
    """Flat density with a 1/f rise below corner, written as the regulator bench writes it."""
    frequency = np.logspace(5, np.log10(stop), 61)
    columns = {"frequency": frequency, "onoise_spectrum": flat * np.sqrt(1 + corner / frequency)}
    if drop:
        del columns[drop]
    write_wrdata(folder / "noise.txt", columns)


def noise_expected(flat=3e-9, corner=1e6):
    # power of flat^2 (1 + corner/f) from 100 kHz to 100 MHz, spread over the band
    power = flat ** 2 * ((100e6 - 100e3) + corner * np.log(1000))
    return {"vreg_noise_nv": 1e9 * np.sqrt(power / (100e6 - 100e3)),
            "vreg_noise_1mhz_nv": 1e9 * flat * np.sqrt(2), "vreg_noise_10mhz_nv": 1e9 * flat * np.sqrt(1.1)}


def rejection_db(settled, peak, frequency):
    omega = 2 * np.pi * frequency * SUPPLY_TAU
    return -20 * np.log10(abs(settled + peak * 1j * omega / (1 + 1j * omega)))


def expected_regulator(gains=REGULATOR_GAINS, margins=REGULATOR_MARGINS, currents=REGULATOR_CURRENTS,
                       bandwidths=REGULATOR_BANDWIDTHS, supply=REGULATOR_SUPPLY):
    vreg = [gain * point for gain, point in zip(gains, regulator_post.POINTS)]
    # a single pole is 3 dB down at 0.9976 of its frequency
    return {"gain_min": min(gains), "gain_max": max(gains), "sat_margin_mv": 1e3 * min(margins),
            "vreg_max_v": max(vreg), "ring_max_ma": 1e3 * max(currents),
            "psrr_db_dc": min(-20 * np.log10(settled) for settled, _ in supply),
            "psrr_db_1mhz": min(rejection_db(settled, peak, 1e6) for settled, peak in supply),
            "bw_mhz": min(bandwidths) * np.sqrt(10 ** 0.3 - 1) / 1e6,
            "lag_11mhz_deg": max(np.degrees(np.arctan(11.4e6 / bandwidth)) for bandwidth in bandwidths),
            "peaking_db": 0.0} | noise_expected()


def check_regulator(found, expected):
    assert set(found) == set(expected)
    for name in ("gain_min", "gain_max", "vreg_max_v"):
        assert found[name] == pytest.approx(expected[name], abs=2e-4), name
    for name in ("sat_margin_mv", "psrr_db_dc", "psrr_db_1mhz", "lag_11mhz_deg", "peaking_db"):
        assert found[name] == pytest.approx(expected[name], abs=0.15), name
    assert found["ring_max_ma"] == pytest.approx(expected["ring_max_ma"], abs=2e-3)
    assert found["bw_mhz"] == pytest.approx(expected["bw_mhz"], rel=0.01)
    for name in ("vreg_noise_nv", "vreg_noise_1mhz_nv", "vreg_noise_10mhz_nv"):
        assert found[name] == pytest.approx(expected[name], rel=0.01), name


def test_regulator_bandwidth_of_a_single_pole():
    frequencies = np.logspace(5, 10.3, 400)
    response = 1.05 / (1 + 1j * frequencies / 200e6)
    assert regulator_post.bandwidth(frequencies, response) == pytest.approx(200e6 * 0.99763, rel=1e-3)
    with pytest.raises(MeasureError):
        regulator_post.bandwidth(frequencies, np.full(400, 1.05 + 0j))


def test_regulator_transfer_of_a_first_order_step():
    time = grid(30e-9, 20e-12)
    stimulus = 0.35 + 5e-3 * first_order(time, 5e-9, 20e-12, 0)
    response = 1.1 * (0.35 + 5e-3 * first_order(time, 5e-9, 20e-12, 1 / (2 * np.pi * 100e6)))
    frequencies = np.array([1e3, 10e6, 100e6])
    found = regulator_post.transfer(time, stimulus, response, 4e-9, 30e-9, frequencies)
    np.testing.assert_allclose(found, 1.1 / (1 + 1j * frequencies / 100e6), rtol=2e-3)


def test_regulator_peaking_of_known_responses():
    frequencies = np.logspace(5, 10.3, 400)
    ratio = 1j * frequencies / 300e6
    # a second-order peak is Q / sqrt(1 - 1/(4 Q^2)), 6.30 dB at Q = 2
    assert regulator_post.peaking(1.05 / (1 + ratio / 2 + ratio ** 2)) == pytest.approx(6.30, abs=0.02)
    assert regulator_post.peaking(1.05 / (1 + ratio)) == 0.0
    for garbled in (np.array([1.05]), np.array([1.05, np.nan, 1.0]), np.zeros(5)):
        with pytest.raises(MeasureError):
            regulator_post.peaking(garbled)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["as listed", "reversed"])
def test_regulator_peaking_is_that_of_the_worst_load(tmp_path, monkeypatch, capsys, order):
    qualities = (0.9, 2.0, 1.2)
    regulator_sweep(tmp_path)
    regulator_steps(tmp_path, bandwidths=REGULATOR_BANDWIDTHS[order], qualities=qualities[order])
    regulator_noise(tmp_path)
    found = run_main(regulator_post, tmp_path, monkeypatch, capsys)
    assert found["peaking_db"] == pytest.approx(20 * np.log10(2.0 / np.sqrt(1 - 1 / 16)), abs=0.15)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["as listed", "reversed"])
def test_regulator_figures(tmp_path, monkeypatch, capsys, order):
    values = {"gains": REGULATOR_GAINS[order], "margins": REGULATOR_MARGINS[order],
              "currents": REGULATOR_CURRENTS[order]}
    loads = {"bandwidths": REGULATOR_BANDWIDTHS[order], "supply": REGULATOR_SUPPLY[order]}
    regulator_sweep(tmp_path, **values)
    regulator_steps(tmp_path, **loads)
    regulator_noise(tmp_path)
    found = run_main(regulator_post, tmp_path, monkeypatch, capsys)
    check_regulator(found, expected_regulator(**values, **loads))


def test_regulator_script(tmp_path):
    regulator_sweep(tmp_path)
    regulator_steps(tmp_path)
    regulator_noise(tmp_path)
    code, found, _ = run_script("regulator_post.py", tmp_path)
    assert code == 0
    check_regulator(found, expected_regulator())
    (tmp_path / "steps.txt").unlink()
    assert run_script("regulator_post.py", tmp_path)[0] != 0


@pytest.mark.parametrize("sweep, steps", [
    ({"stop": 40e-9}, {}),
    ({"drop": "vdsat"}, {}),
    ({"points": (0.20, 0.25, 0.30, 0.36, 0.40, 0.45, 0.50)}, {}),
    ({}, {"stop": regulator_post.CONTROL_STEP + 15e-9}),
    ({}, {"control_step": 0.0}),
    ({}, {"supply_step": 0.0}),
    ({}, {"bandwidths": (300e6, 5e6, 250e6)}),
], ids=["sweep stops early", "no vdsat", "vctrl off its point", "steps stop early", "no control step",
        "no supply step", "response unsettled"])
def test_regulator_rejects_bad_runs(tmp_path, monkeypatch, capsys, sweep, steps):
    regulator_sweep(tmp_path, **sweep)
    regulator_steps(tmp_path, **steps)
    regulator_noise(tmp_path)
    with pytest.raises(MeasureError):
        run_main(regulator_post, tmp_path, monkeypatch, capsys)


def test_regulator_rejects_a_missing_sweep(tmp_path, monkeypatch, capsys):
    regulator_steps(tmp_path)
    regulator_noise(tmp_path)
    with pytest.raises(MeasureError):
        run_main(regulator_post, tmp_path, monkeypatch, capsys)


def test_regulator_noise_density_of_known_spectra():
    frequency = np.logspace(5, 8, 61)
    assert regulator_post.noise_density(frequency, np.full(61, 4e-9)) == pytest.approx(4e-9, rel=1e-9)
    # a 1/f^2 power spectrum, 10 nV/rtHz at 1 MHz, integrates to 1e-16 * 1e12 * (1/1e5 - 1/1e8)
    shaped = 10e-9 * 1e6 / frequency
    expected = np.sqrt(1e-16 * 1e12 * (1e-5 - 1e-8) / (1e8 - 1e5))
    assert regulator_post.noise_density(frequency, shaped) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("change", ["short", "negative", "nan", "few", "unequal"])
def test_regulator_noise_density_rejects_bad_spectra(change):
    frequency = np.logspace(5, 8, 61)
    spectrum = np.full(61, 4e-9)
    if change == "short":
        frequency = np.logspace(5, 7, 61)
    elif change == "negative":
        spectrum[30] = -1e-9
    elif change == "nan":
        spectrum[30] = np.nan
    elif change == "few":
        frequency, spectrum = frequency[::10], spectrum[::10]
    else:
        spectrum = spectrum[:-1]
    with pytest.raises(MeasureError):
        regulator_post.noise_density(frequency, spectrum)


@pytest.mark.parametrize("noise", [{"stop": 10e6}, {"drop": "onoise_spectrum"}, None],
                         ids=["spectrum stops at 10 MHz", "no spectrum column", "no noise file"])
def test_regulator_rejects_a_bad_noise_run(tmp_path, monkeypatch, capsys, noise):
    regulator_sweep(tmp_path)
    regulator_steps(tmp_path)
    if noise is not None:
        regulator_noise(tmp_path, **noise)
    with pytest.raises(MeasureError):
        run_main(regulator_post, tmp_path, monkeypatch, capsys)


# ring

RING_VCTRL = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)


def ring_clock(path, frequency, duty=0.5, current=0.4e-3, cycles=7, steps=60, drift=0.0, stop=None,
               glitch=False, start_up=False):
    """clk_out at the given frequency after the settling time of a run of its own.

    Before it, clk_out is low, or with start_up it runs 30% slow and its first period after the
    settling time is 30% long.
    """
    period = 1 / frequency
    periods = period * (1 + drift * np.arange(cycles) / cycles)
    if start_up:
        periods[0] *= 1.3
    rises = ring_post.SETTLE + 0.3 * period + np.concatenate(([0.0], np.cumsum(periods)))
    falls = rises[:-1] + duty * periods
    end = rises[-1] + 0.5 * period if stop is None else stop
    begin = 0.5e-9 if start_up else ring_post.SETTLE
    if start_up:
        early = np.arange(begin, ring_post.SETTLE - 0.5 * period, 1.3 * period)
        rises, falls = np.concatenate((early, rises)), np.concatenate((early + 0.65 * period, falls))
    time = np.concatenate((grid(begin, 100e-12), np.arange(begin, end, period / steps)[1:]))
    clock = pulses(time, rises, falls, 0.7, edge=period / 10)
    if glitch:
        # a runt low pulse in the middle of the second high phase
        middle = rises[2] + duty * periods[2] / 2
        clock = np.where(abs(time - middle) < period / 20, 0.0, clock)
    write_wrdata(path, {"time": time, "v(clk_out)": clock, "v(vreg)": np.full_like(time, 0.36),
                        "i(vsense_ring)": np.full_like(time, current),
                        "i(vsense_buffer)": np.full_like(time, 0.2e-3)})


def ring_column(path, holds, vdd=0.7, steps=60, settle=0.3e-9, periods=3.1):
    """A run of the bench: each hold is (frequency, duty, current, drift) and lasts a settling time
    and the given number of periods. Returns the (start, stop) window of each hold.

    Every hold starts low with a rising edge a fifth of a period in, so its settling time holds a
    phase jump and a runt.
    """
    times, clocks, currents, windows, start = [], [], [], [], 0.0
    for frequency, duty, current, drift in holds:
        period = 1 / frequency
        stop = start + settle + periods * period
        count = int(np.ceil((stop - start) / period)) + 1
        lengths = period * (1 + drift * np.arange(count) / count)
        rises = start + 0.2 * period + np.concatenate(([0.0], np.cumsum(lengths)))
        falls = rises[:-1] + duty * lengths
        time = np.arange(start, stop, period / steps)
        times.append(time)
        clocks.append(pulses(time, rises, falls, vdd, edge=period / 10))
        currents.append(np.full_like(time, current))
        windows.append((start + settle, stop))
        start = stop
    time = np.concatenate(times + [[start]])
    clock = np.concatenate(clocks + [[0.0]])
    current = np.concatenate(currents + [[currents[-1][-1]]])
    write_wrdata(path, {"time": time, "v(clk_out)": clock, "v(vreg)": np.full_like(time, 0.36),
                        "i(vsense_ring)": current, "i(vsense_buffer)": np.full_like(time, 0.2e-3)})
    return windows


def ring_model(band, vctrl):
    """2.1 GHz at mid-rail in band 0, bands 1.16 apart, K rising with the band."""
    return 2.1e9 * 1.16 ** band * np.exp(ring_gain(band) * (vctrl - 0.35))


def ring_gain(band):
    return 2.5 + 0.2 * band


def ring_current(band, index):
    return 1e-4 * (1 + band) + 1e-5 * index


def ring_run(folder, model=ring_model, duties=None, order=range(8), plan=None):
    """The bench's runs, one column of vctrl each, and its plan."""
    duties = duties or {}
    runs = []
    for index, vctrl in enumerate(RING_VCTRL):
        holds = [(model(band, vctrl), duties.get((band, index), 0.5), ring_current(band, index), 0.0)
                 for band in order]
        file = f"ring_c{index}_0.txt"
        windows = ring_column(Path(folder) / file, holds)
        runs.append({"file": file, "points": [{"band": band, "index": index, "start": start, "stop": stop}
                                              for band, (start, stop) in zip(order, windows)]})
    plan = {"vctrl": list(RING_VCTRL), "runs": runs} if plan is None else plan
    (Path(folder) / ring_post.PLAN).write_text(json.dumps(plan))
    return plan


def expected_ring(model=ring_model, duties=None):
    duties = duties or {}
    low, high = min(RING_VCTRL), max(RING_VCTRL)
    overlaps = []
    for band in range(7):
        narrower = min(model(band, high) - model(band, low), model(band + 1, high) - model(band + 1, low))
        overlaps.append(100 * (model(band, high) - model(band + 1, low)) / narrower)
    expected = {"f_low_ghz": model(0, low) / 1e9, "f_high_ghz": model(7, high) / 1e9,
                "overlap_min_pct": min(overlaps)}
    for band in range(8):
        # an exponential tuning curve sampled 50 mV apart
        step = ring_gain(band) * 0.05
        expected |= {f"f_mid_b{band}_ghz": model(band, 0.35) / 1e9,
                     f"k_low_b{band}": (np.exp(step) - 1) / 0.05,
                     f"k_mid_b{band}": (np.exp(step) - np.exp(-step)) / 0.1,
                     f"k_high_b{band}": (1 - np.exp(-step)) / 0.05}
    every_duty = [100 * duties.get((band, index), 0.5) for band in range(8) for index in range(7)]
    return expected | {"duty_min_pct": min(every_duty), "duty_max_pct": max(every_duty),
                       "i_ring_ma": 1e3 * ring_current(7, 3)}


def check_ring(found, expected):
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("start_up", [False, True], ids=["quiet start", "slow start"])
def test_ring_point_of_a_known_clock(tmp_path, start_up):
    ring_clock(tmp_path / "clock.txt", 4.2e9, duty=0.47, current=0.5e-3, start_up=start_up)
    frequency, duty, current = ring_post.point(tmp_path / "clock.txt", 0.7)
    assert frequency == pytest.approx(4.2e9, rel=1e-6)
    assert duty == pytest.approx(47.0, abs=1e-3)
    assert current == pytest.approx(0.5e-3, rel=1e-6)


@pytest.mark.parametrize("change", [
    {"steps": 40}, {"drift": 0.02}, {"stop": ring_post.SETTLE - 0.1e-9}, {"cycles": 3}, {"glitch": True},
], ids=["step over a 50th", "period drifting", "run ends in settling", "too few edges", "runt pulse"])
def test_ring_point_rejects_bad_runs(tmp_path, change):
    ring_clock(tmp_path / "clock.txt", 4.2e9, **change)
    with pytest.raises(MeasureError):
        ring_post.point(tmp_path / "clock.txt", 0.7)


def test_ring_windows_of_known_clocks(tmp_path):
    holds = [(1.3e9, 0.47, 0.4e-3, 0.0), (6.1e9, 0.53, 0.9e-3, 0.0), (2.2e9, 0.5, 0.6e-3, 0.0)]
    windows = ring_column(tmp_path / "run.txt", holds)
    data = load_wrdata(tmp_path / "run.txt")
    for (frequency, duty, current, _), (start, stop) in zip(holds, windows):
        found = ring_post.window_point(data, start, stop, 0.7, "run")
        assert found[0] == pytest.approx(frequency, rel=1e-6)
        assert found[1] == pytest.approx(100 * duty, abs=1e-3)
        assert found[2] == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("change", [
    {"steps": 40}, {"drift": 0.05}, {"periods": 1.9}, {"glitch": True}, {"cut": True},
], ids=["step over a 50th", "period drifting", "too few edges", "runt pulse", "run ends in the window"])
def test_ring_window_rejects_bad_runs(tmp_path, change):
    holds = [(2.2e9, 0.5, 0.6e-3, 0.0), (4.2e9, 0.5, 0.6e-3, change.get("drift", 0.0))]
    windows = ring_column(tmp_path / "run.txt", holds, steps=change.get("steps", 60),
                          periods=change.get("periods", 3.1))
    data = load_wrdata(tmp_path / "run.txt")
    start, stop = windows[1]
    if change.get("glitch"):
        # a runt low pulse in the middle of the window's second high phase
        middle = ring_post.rising_edges(data["time"], data["v(clk_out)"], 0.7, start, stop)[1] + 0.25 / 4.2e9
        data["v(clk_out)"] = np.where(abs(data["time"] - middle) < 0.1 / 4.2e9, 0.0, data["v(clk_out)"])
    if change.get("cut"):
        data = {name: values[data["time"] < stop - 0.2e-9] for name, values in data.items()}
    with pytest.raises(MeasureError):
        ring_post.window_point(data, start, stop, 0.7, "run")


@pytest.mark.parametrize("duties", [{(2, 5): 0.46, (6, 0): 0.54}, {(2, 5): 0.54, (6, 0): 0.46}],
                         ids=["low first", "high first"])
def test_ring_figures(tmp_path, monkeypatch, capsys, duties):
    ring_run(tmp_path, duties=duties)
    found = run_main(ring_post, tmp_path, monkeypatch, capsys, SIGNOFF_VDD="0.7")
    check_ring(found, expected_ring(duties=duties))


def test_ring_figures_do_not_hang_on_the_band_order(tmp_path, monkeypatch, capsys):
    ring_run(tmp_path, order=[5, 2, 7, 0, 3, 6, 1, 4])
    found = run_main(ring_post, tmp_path, monkeypatch, capsys, SIGNOFF_VDD="0.7")
    check_ring(found, expected_ring())


def narrow_pair(band, vctrl):
    """Band 5 sits 1.4 above band 4, so that pair overlaps least."""
    return ring_model(band, vctrl) * (1.4 / 1.16 if band >= 5 else 1.0)


def test_ring_overlap_is_the_worst_pair(tmp_path, monkeypatch, capsys):
    ring_run(tmp_path, narrow_pair)
    found = run_main(ring_post, tmp_path, monkeypatch, capsys, SIGNOFF_VDD="0.7")
    check_ring(found, expected_ring(narrow_pair))
    assert found["overlap_min_pct"] < expected_ring()["overlap_min_pct"] - 5


def test_ring_script(tmp_path):
    ring_run(tmp_path)
    code, found, _ = run_script("ring_post.py", tmp_path, SIGNOFF_VDD="0.7")
    assert code == 0
    check_ring(found, expected_ring())
    assert run_script("ring_post.py", tmp_path)[0] != 0
    (tmp_path / "ring_c5_0.txt").unlink()
    assert run_script("ring_post.py", tmp_path, SIGNOFF_VDD="0.7")[0] != 0


def drop_point(plan):
    plan["runs"][3]["points"].pop(2)


def repeat_point(plan):
    plan["runs"][3]["points"].append(dict(plan["runs"][2]["points"][0]))


def garble(plan):
    del plan["runs"][1]["file"]


@pytest.mark.parametrize("change", [drop_point, repeat_point, garble, None],
                         ids=["point missing", "point twice", "run without a file", "no plan"])
def test_ring_rejects_a_bad_plan(tmp_path, monkeypatch, capsys, change):
    plan = ring_run(tmp_path)
    if change is None:
        (tmp_path / ring_post.PLAN).unlink()
    else:
        change(plan)
        (tmp_path / ring_post.PLAN).write_text(json.dumps(plan))
    with pytest.raises(MeasureError):
        run_main(ring_post, tmp_path, monkeypatch, capsys, SIGNOFF_VDD="0.7")


def test_ring_rejects_an_unreadable_plan(tmp_path, monkeypatch, capsys):
    ring_run(tmp_path)
    (tmp_path / ring_post.PLAN).write_text('{"runs": [{"file": "ring_c0_0.txt", "points": [')
    with pytest.raises(MeasureError):
        run_main(ring_post, tmp_path, monkeypatch, capsys, SIGNOFF_VDD="0.7")


def falling_band(band, vctrl):
    return ring_model(band, 0.7 - vctrl if band == 3 else vctrl)


def test_ring_rejects_a_band_that_falls_with_vctrl(tmp_path, monkeypatch, capsys):
    ring_run(tmp_path, falling_band)
    with pytest.raises(MeasureError):
        run_main(ring_post, tmp_path, monkeypatch, capsys, SIGNOFF_VDD="0.7")


# prescaler

def prescaler_run(path, ratio, counts=None, mode_high=None, stop=None, supply=0.665, drop=None):
    """6.25 GHz clock; q rises 25 ps after the clock edge that ends each count."""
    mode_high = ratio == 4 if mode_high is None else mode_high
    stop = stop or (24e-9 if ratio == 4 else 18e-9)
    period = 160e-12
    clock_rises = 90e-12 + period * np.arange(int((stop - 90e-12) / period))
    if counts is None:
        counts = [ratio] * ((len(clock_rises) - 4) // ratio)
    marks = 2 + np.concatenate(([0], np.cumsum(counts)))
    q_rises = clock_rises[marks] + 25e-12
    time = grid(stop, 8e-12)
    mode = pwl(time, [(0.0, 0.0), (0.5e-9, supply if mode_high else 0.0)])
    columns = {"time": time, "v(clk)": pulses(time, clock_rises, clock_rises + period / 2, supply),
               "v(q)": pulses(time, q_rises, q_rises + period, supply), "v(mc)": mode,
               "v(vdd)": np.full_like(time, supply)}
    if drop:
        del columns[drop]
    write_wrdata(path, columns)
    return len(counts) - prescaler_post.STARTUP_EDGES


def test_prescaler_judge_counts_wrong_periods(tmp_path, capsys):
    path = tmp_path / "divide4.txt"
    periods = prescaler_run(path, 4)
    assert prescaler_post.judge(path, 4, mode_high=True) == (0, periods)
    counts = [4] * 30
    counts[10] = 5
    assert prescaler_run(path, 4, counts) == 27
    assert prescaler_post.judge(path, 4, mode_high=True) == (1, 27)
    counts[20] = 3
    prescaler_run(path, 4, counts)
    assert prescaler_post.judge(path, 4, mode_high=True) == (2, 27)


def test_prescaler_judge_skips_the_start_up_periods(tmp_path):
    path = tmp_path / "divide3.txt"
    counts = [5, 2, 4] + [3] * 30
    periods = prescaler_run(path, 3, counts)
    assert prescaler_post.judge(path, 3, mode_high=False) == (0, periods)


def test_prescaler_judge_fails_every_period_of_the_wrong_ratio(tmp_path):
    path = tmp_path / "divide4.txt"
    periods = prescaler_run(path, 4, [3] * 40)
    assert prescaler_post.judge(path, 4, mode_high=True) == (periods, periods)


@pytest.mark.parametrize("change", [
    {"mode_high": False}, {"stop": 4e-9}, {"supply": 0.0}, {"drop": "v(mc)"},
], ids=["mc low in divide-by-4", "run too short", "no supply", "no mc"])
def test_prescaler_judge_rejects_bad_runs(tmp_path, change):
    path = tmp_path / "divide4.txt"
    prescaler_run(path, 4, **change)
    with pytest.raises(MeasureError):
        prescaler_post.judge(path, 4, mode_high=True)


@pytest.mark.parametrize("wrong4, wrong3", [(1, 0), (0, 2)], ids=["divide-by-4 wrong", "divide-by-3 wrong"])
def test_prescaler_figures(tmp_path, monkeypatch, capsys, wrong4, wrong3):
    counts4, counts3 = [4] * 34, [3] * 35
    for index in range(wrong4):
        counts4[8 + 5 * index] = 5
    for index in range(wrong3):
        counts3[8 + 5 * index] = 2
    periods4 = prescaler_run(tmp_path / "divide4.txt", 4, counts4)
    periods3 = prescaler_run(tmp_path / "divide3.txt", 3, counts3)
    (tmp_path / "cpu.txt").write_text("12.5\n")
    found = run_main(prescaler_post, tmp_path, monkeypatch, capsys)
    assert found == {"errors": wrong3 + wrong4, "periods": periods3 + periods4, "errors_div3": wrong3,
                     "errors_div4": wrong4, "periods_div3": periods3, "periods_div4": periods4, "cpu_s": 12.5}


def test_prescaler_script(tmp_path):
    periods4 = prescaler_run(tmp_path / "divide4.txt", 4)
    periods3 = prescaler_run(tmp_path / "divide3.txt", 3)
    (tmp_path / "cpu.txt").write_text("12.5\n")
    code, found, _ = run_script("prescaler_post.py", tmp_path)
    assert code == 0
    assert found == {"errors": 0, "periods": periods3 + periods4, "errors_div3": 0, "errors_div4": 0,
                     "periods_div3": periods3, "periods_div4": periods4, "cpu_s": 12.5}
    (tmp_path / "cpu.txt").write_text("12,5\n")
    assert run_script("prescaler_post.py", tmp_path)[0] != 0
    (tmp_path / "cpu.txt").unlink()
    assert run_script("prescaler_post.py", tmp_path)[0] != 0
    (tmp_path / "cpu.txt").write_text("12.5\n")
    (tmp_path / "divide3.txt").unlink()
    assert run_script("prescaler_post.py", tmp_path)[0] != 0


# loop

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    if text[-1].lower() in SCALES:
        return float(text[:-1]) * SCALES[text[-1].lower()]
    return float(text)


def pulse_edges(source, stop):
    """Half-way times of the rising and falling edges of an ngspice PULSE source."""
    first, second, delay, rise, fall, width, period = (spice_number(field) for field in
                                                       source[source.index("(") + 1:source.index(")")].split())
    starts = delay + period * np.arange(int(stop / period) + 1)
    away, back = starts + rise / 2, starts + rise + width + fall / 2
    if second > first:
        return away, back
    return back, away


def geometric_ring(base=3.9e9, ratio=1.16, gain=3.0, bend=0.0):
    """Band 4 at base at mid-rail, bands ratio apart, K = gain at mid-rail falling by 2 bend a volt."""
    return lambda band, vctrl: base * ratio ** (band - 4) * np.exp(gain * (vctrl - 0.35) + bend * (vctrl - 0.35) ** 2)


class FakeLoop(loop.TransistorLoop):
    """TransistorLoop with ngspice replaced by a model of the loop that writes what each deck would.

    The divider's first edge and the driver delay are fixed; in the closed run the divider edges
    follow a reference that leads the first one by 100 ps, late by phase_errors (then static_error).
    """

    ring = staticmethod(geometric_ring())
    first_divider = 2.5e-9
    divider_high = False
    driver = 35e-12
    phase_errors = (100e-12, 50e-12, 25e-12, 13e-12)
    static_error = 2e-12
    wobble = 0.0
    start_shift = 0.0
    dn_at = None
    divider_edges_open = None
    short = 0.0
    open_slow = 1.0
    divider_delay = 80e-12
    inwin_low = ()

    def simulate(self, name, body, control, parents=False, temp=None):
        state = {"vband2": 0, "vband1": 0, "vband0": 0, "vctrl": self.vdd / 2}
        for line in control:
            words = line.split()
            if words[0] == "alter":
                state[words[1]] = float(words[-1])
            elif words[0] == "tran":
                stop = spice_number(words[2]) - self.short
            elif words[0] == "wrdata":
                if words[2] == "v(clk_out)":
                    band = sum(int(state[f"vband{bit}"] > self.vdd / 2) << bit for bit in range(3))
                    self.write_clock(words[1], self.ring(band, state["vctrl"]), stop)
                else:
                    source = next(line for line in body.splitlines() if line.startswith("vsource ref_source"))
                    self.write_loop(words[1], words[2:], source, stop, name == "closed")
        self.cpu[name] = 1.0
        return 1.0

    def write_clock(self, file, frequency, stop):
        # the ring starts 20% slow and is settled by RING_SETTLE
        period = 1 / frequency
        early = np.arange(0.5e-9, blocks.RING_SETTLE - 1.2 * period, 1.2 * period)
        rises = blocks.RING_SETTLE + period * np.arange(0.2, (stop - blocks.RING_SETTLE) / period - 0.5)
        time = np.concatenate((grid(0.4e-9, 100e-12), np.arange(0.4e-9, stop, period / 40)[1:], [stop]))
        falls = np.concatenate((early + 0.6 * period, rises + period / 2))
        clock = pulses(time, np.concatenate((early, rises)), falls, self.vdd, edge=period / 8)
        write_wrdata(self.folder / file, {"time": time, "v(clk_out)": clock})

    def write_loop(self, file, vectors, source, stop, closed):
        period = 1 / spice.REFERENCE_HZ
        ref_rises, ref_falls = pulse_edges(source, stop)
        ref_rises, ref_falls = ref_rises + self.driver, ref_falls + self.driver
        cycles = np.arange(int(stop / period) + 1)
        if closed:
            errors = np.full(len(cycles), self.static_error) + self.wobble * (-1.0) ** cycles
            errors[:len(self.phase_errors)] = self.phase_errors
            # started at the corrected vctrl, the divider runs at the reference rate from its scaled first edge
            first = self.first_divider / self.open_slow
            div_rises = first + self.start_shift - loop.PHASE_STEP + period * cycles + errors
        else:
            div_rises = self.first_divider + period * self.open_slow * cycles
            if self.divider_edges_open is not None:
                div_rises = div_rises[:self.divider_edges_open]
        div_falls = div_rises + period / 2
        # clk_div runs at 5 GHz with a rising edge divider_delay before each divider edge
        clock_rises = div_rises[0] - self.divider_delay + 200e-12 * np.arange(-int(div_rises[0] / 200e-12), int(stop / 200e-12))
        clock_rises = clock_rises[(clock_rises > 0) & (clock_rises < stop - 0.2e-9)]
        if self.divider_high:
            div_falls = np.concatenate(([div_rises[0] - period / 2], div_falls))
        events = [ref_rises, ref_falls, div_rises, div_falls, [stop - 41e-9]]
        if "v(x1.clk_div)" in vectors:
            events.append(clock_rises)
        time = event_grid(stop, np.concatenate(events), 200e-12, 2e-12, 20e-12)
        dn = np.zeros_like(time) if self.dn_at is None else pulses(time, [self.dn_at], [self.dn_at + 0.5e-9], self.vdd)
        # inwin falls 0.1 ns after each divider edge named by its index in inwin_low and rises 3 ns later
        dips = div_rises[list(self.inwin_low)] if closed else np.array([])
        inwin = self.vdd - pulses(time, dips + 0.1e-9, dips + 3.1e-9, self.vdd)
        waves = {"v(ref)": pulses(time, ref_rises, ref_falls, self.vdd),
                 "v(div_clk)": pulses(time, div_rises, div_falls, self.vdd),
                 "v(x1.vctrl)": np.full_like(time, 0.34), "v(x1.up)": np.zeros_like(time), "v(x1.dn)": dn,
                 "v(inwin)": inwin,
                 "v(x1.clk_div)": pulses(time, clock_rises, clock_rises + 100e-12, self.vdd) if "v(x1.clk_div)" in vectors else None,
                 "i(vdd)": pwl(time, [(stop - 41e-9 - 1e-12, -5e-3), (stop - 41e-9 + 1e-12, -1.2e-3)])}
        write_wrdata(self.folder / file, {"time": time} | {name: waves[name] for name in vectors})


def fake_loop(folder, **settings):
    kind = type("Loop", (FakeLoop,), {name: staticmethod(value) if name == "ring" else value
                                       for name, value in settings.items()})
    return kind(folder, folder / "header.sp", [], 0.7)


def nearest_band(ring):
    return min(range(8), key=lambda band: abs(np.log(ring(band, 0.35) / spice.TARGET_HZ)))


def lock_of(ring, band):
    """vctrl at which the band reaches the target, by bisection inside the window."""
    low, high = 0.2, 0.5
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ring(band, middle) < spice.TARGET_HZ else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("base, ratio, gain, bend", [
    (3.9e9, 1.16, 3.0, 0.0), (6e9, 1.05, 3.0, 0.0), (3.9e9, 1.05, 3.0, 0.0), (4.013e9, 1.16, 1.0, 0.0),
    (2.6e9, 1.3, 6.4, 0.0), (3.9116e9, 1.176, 3.0, 0.0), (3.9e9, 1.16, 3.0, -15.0), (4.043e9, 1.16, 3.0, -15.0),
], ids=["predicted", "walks down to band 0", "walks up to band 7", "lock beyond the sweep", "steep",
        "nearer in ratio above", "bent, lock near a sweep point", "bent, lock between sweep points"])
def test_loop_lock_point(tmp_path, base, ratio, gain, bend):
    ring = geometric_ring(base, ratio, gain, bend)
    band, vlock, found_gain = fake_loop(tmp_path, ring=ring).lock_point()
    assert band == nearest_band(ring)
    # The correction step takes the geometric mean of two points 10 mV either side of the
    # interpolated guess as the frequency at the guess, so a bent curve leaves an error of
    # about bend (10 mV)^2 / K; K itself is taken at the guess.
    exact = lock_of(ring, band)
    slope = gain + 2 * bend * (exact - 0.35)
    assert vlock == pytest.approx(exact, abs=1.2 * abs(bend) * 1e-4 / slope + 2e-5)
    assert found_gain == pytest.approx(slope, abs=1e-4 + 0.01 * abs(bend))


@pytest.mark.parametrize("settings", [
    {"ring": geometric_ring(gain=-3.0)}, {"ring": geometric_ring(2e9, 1.05, 0.5)}, {"short": 0.5e-9},
], ids=["falls with vctrl", "target out of reach", "run short"])
def test_loop_lock_point_rejects(tmp_path, settings):
    with pytest.raises(spice.BenchError):
        fake_loop(tmp_path, **settings).lock_point()


def test_loop_ring_frequencies(tmp_path):
    ring = geometric_ring()
    points = [(0, 0.2), (5, 0.35), (7, 0.5)]
    found = fake_loop(tmp_path, ring=ring).ring_frequencies("check", points)
    np.testing.assert_allclose(found, [ring(band, vctrl) for band, vctrl in points], rtol=1e-6)


@pytest.mark.parametrize("gain, code", [(3.0, 5), (6.42, 1), (1.0, 7), (20.0, 0), (4.0, 3), (7.2 / 1.2 ** 2.4, 2),
                                        (7.2 / 1.2 ** 2.6, 3), (7.2, 0), (7.2 / 1.2 ** 7, 7)])
def test_loop_pump_code_nearest_the_design_product(gain, code):
    assert blocks.choose_icp(gain) == code


@pytest.mark.parametrize("divider_high", [False, True], ids=["divider starts low", "divider starts high"])
def test_loop_closed_figures(tmp_path, divider_high):
    bench = fake_loop(tmp_path, divider_high=divider_high)
    figures = bench.closed_loop(6, 3, 0.34, 3.0, stop=120e-9)
    # the last edge outside 10 ps of the 2 ps mean is the fourth, 13 ps late
    fourth = 2.5e-9 - 100e-12 + 3 / spice.REFERENCE_HZ + 13e-12
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["lock_ns"] == pytest.approx(fourth * 1e9, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(0.7 * 1.2, rel=1e-6)
    # the reference starts at the divider's level, so the PFD sees no edge at t = 0
    assert (load_wrdata(tmp_path / "closed.txt")["v(ref)"][0] > 0.35) == divider_high


@pytest.mark.parametrize("slow", [1.004, 0.996], ids=["divider slow", "divider fast"])
def test_loop_start_corrected_for_divider_rate(tmp_path, slow):
    figures = fake_loop(tmp_path, open_slow=slow).closed_loop(6, 3, 0.34, 3.0, stop=120e-9)
    assert figures["vctrl_lock_v"] == pytest.approx(0.34 + np.log(slow) / 3.0, abs=1e-7)
    assert figures["locked"] == 1


@pytest.mark.parametrize("settings, error", [
    ({"static_error": 60e-12}, 60.0), ({"static_error": -60e-12}, 60.0), ({"wobble": 15e-12}, 2.0),
], ids=["60 ps late", "60 ps early", "wobbling"])
def test_loop_closed_unlocked(tmp_path, settings, error):
    figures = fake_loop(tmp_path, **settings).closed_loop(6, 3, 0.34, 3.0, stop=120e-9)
    assert figures["locked"] == 0
    assert figures["static_phase_error_ps"] == pytest.approx(error, abs=0.5)


@pytest.mark.parametrize("settings", [{"dn_at": 1e-9}, {"start_shift": 20e-12}, {"divider_edges_open": 1}],
                         ids=["pump busy before the first edges", "first edges 120 ps apart", "one open edge"])
def test_loop_closed_rejects(tmp_path, settings):
    with pytest.raises(spice.BenchError):
        fake_loop(tmp_path, **settings).closed_loop(6, 3, 0.34, 3.0, stop=120e-9)


def test_loop_run(tmp_path):
    bench = fake_loop(tmp_path)
    figures = loop.run(bench, stop=120e-9)
    assert figures["band"] == 6
    assert figures["vctrl_lock_v"] == pytest.approx(0.35 + np.log(5e9 / (3.9e9 * 1.16 ** 2)) / 3, abs=1e-5)
    assert figures["k_lock_per_v"] == pytest.approx(3.0, rel=1e-4)
    assert figures["icp_code"] == 5
    assert figures["locked"] == 1
    assert figures["bench_cpu_s"] == len(bench.cpu)
    assert bench.divider_s == pytest.approx(80e-12, abs=1e-12)


@pytest.mark.parametrize("log, code, fails", [
    ("Circuit: loop bench: check\nNo. of Data Rows : 3001\n", 0, False),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"x1.n2\"\n",
     0, True),
    ("Error: unknown subckt: x1 vdd 0 ref pll_core\n", 0, True),
    ("simulation(s) aborted\n", 0, True),
    ("Circuit: loop bench: check\n", 1, True),
], ids=["clean", "step too small", "unknown subckt", "aborted", "exit 1"])
def test_loop_simulate_reads_the_log(tmp_path, monkeypatch, log, code, fails):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}EOF\nexit {code}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    bench = spice.Runner(tmp_path / "run", tmp_path / "header.sp", [], 0.7)
    if fails:
        with pytest.raises(spice.BenchError):
            bench.simulate("check", "", [])
    else:
        bench.simulate("check", "", [])
    assert (tmp_path / "run" / "check.sp").read_text().startswith("loop bench: check\n")


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho run >> runs.txt\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return spice.Runner(tmp_path / "run", tmp_path / "header.sp", [], 0.7)


def test_loop_simulate_steps_the_sources_by_default(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, "echo 'Circuit: loop bench: check'\nexit 0\n")
    bench.simulate("check", "", [])
    assert ".options method=trap rshunt=1e9 gminsteps=0\n" in (tmp_path / "run" / "check.sp").read_text()


def test_loop_simulate_takes_the_callers_operating_point(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, "echo 'Circuit: loop bench: check'\nexit 0\n")
    bench.simulate("check", "", [], operating_point=spice.GMIN_STEPPING)
    assert ".options method=trap rshunt=1e9\n" in (tmp_path / "run" / "check.sp").read_text()


def test_loop_simulate_fails_a_failed_operating_point_once(tmp_path, monkeypatch):
    failure = "Error: The operating point could not be simulated successfully."
    bench = fake_ngspice(tmp_path, monkeypatch, f"echo '{failure}'\nexit 0\n")
    with pytest.raises(spice.BenchError, match="operating point could not be simulated"):
        bench.simulate("check", "", [])
    assert (tmp_path / "run" / "runs.txt").read_text().count("run") == 1
    assert failure in (tmp_path / "run" / "check.log").read_text()
    assert "gminsteps=0" in (tmp_path / "run" / "check.sp").read_text()


def test_loop_simulate_runs_other_failures_once(tmp_path, monkeypatch):
    bench = fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: x1'\nexit 0\n")
    with pytest.raises(spice.BenchError, match="unknown subckt"):
        bench.simulate("check", "", [])
    assert (tmp_path / "run" / "runs.txt").read_text().count("run") == 1


def test_loop_bench_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    bench = blocks.Blocks.from_environment(extra_netlists=[tmp_path / "divider.sp"], level=0)
    assert bench.folder == tmp_path / "run"
    assert bench.netlists == [tmp_path / "cells.spice", tmp_path / "divider.sp"]
    assert bench.vdd == pytest.approx(0.665)
    assert bench.target == pytest.approx(2.5e9)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(KeyError):
        blocks.Blocks.from_environment()


@pytest.mark.parametrize("outside, locked", [(26, 1), (27, 0)], ids=["held 16 cycles", "held 15 cycles"])
def test_loop_closed_holds_lock_for_its_count_of_cycles(tmp_path, outside, locked):
    # the default run ends AFTER_STEP past the first edge, which leaves 16 whole cycles after edge 26
    errors = (100e-12,) + (30e-12,) * outside
    figures = fake_loop(tmp_path, phase_errors=errors).closed_loop(6, 3, 0.34, 3.0)
    assert figures["locked"] == locked
    assert loop.HOLD_CYCLES == 16
    if locked:
        assert figures["lock_ns"] * 1e-9 >= loop.SLOWEST_LOCK + loop.LOCK_MARGIN_CYCLES / spice.REFERENCE_HZ
