import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import drift
import regulator
from loop import BenchError
from measure import MeasureError, load_wrdata
from test_posts import ring_clock

ROOT = Path(__file__).resolve().parent.parent


# drift figures

def test_drift_of_known_frequencies():
    cold = [2.0e9, 3.0e9, 4.0e9]
    hot = [2.1e9, 2.85e9, 4.0e9]
    drifts, worst = drift.drift_figures(cold, hot)
    np.testing.assert_allclose(drifts, [5.0, -5.0, 0.0], atol=1e-9)
    assert worst == pytest.approx(5.0)


@pytest.mark.parametrize("order", [1, -1], ids=["as listed", "reversed"])
def test_drift_worst_is_the_largest_magnitude(order):
    cold = np.array([2.0e9, 3.0e9, 4.0e9])[::order]
    hot = np.array([2.16e9, 2.7e9, 4.08e9])[::order]
    drifts, worst = drift.drift_figures(cold, hot)
    assert worst == pytest.approx(10.0)
    assert min(drifts) == pytest.approx(-10.0)


def test_drift_sign_follows_the_hot_run():
    assert drift.drift_figures([2e9], [2.2e9])[0][0] == pytest.approx(10.0)
    assert drift.drift_figures([2.2e9], [2e9])[0][0] == pytest.approx(-100 / 11)


@pytest.mark.parametrize("cold, hot", [
    ([2e9, 3e9], [2e9]), ([], []), ([2e9, np.nan], [2e9, 3e9]), ([2e9, 3e9], [2e9, -3e9]), ([0.0], [1e9]),
], ids=["unequal", "empty", "not finite", "negative", "zero"])
def test_drift_rejects_garbled_frequencies(cold, hot):
    with pytest.raises(MeasureError):
        drift.drift_figures(cold, hot)


# runs as the bench leaves them

SENSOR = {0: 0.262, 105: 0.225}


def drift_run(folder, frequency=lambda temperature, band: 2e9 * 1.16 ** band * (1.05 if temperature else 1.0),
              sensor=SENSOR):
    for temperature in drift.TEMPERATURES:
        for band in drift.BANDS:
            path = folder / drift.file_name(temperature, band)
            ring_clock(path, frequency(temperature, band))
            lines = path.read_text().splitlines()
            lines[0] += f" {'v(sense)':<17}"
            lines[1:] = [line + f" {sensor[temperature]: .10e}" for line in lines[1:]]
            path.write_text("\n".join(lines) + "\n")


def test_drift_run_of_a_known_ring(tmp_path):
    drift_run(tmp_path)
    frequencies, drop = drift.measure_run(tmp_path, 0.7)
    np.testing.assert_allclose(frequencies[0], [2e9 * 1.16 ** band for band in range(8)], rtol=1e-6)
    np.testing.assert_allclose(frequencies[105], [2.1e9 * 1.16 ** band for band in range(8)], rtol=1e-6)
    assert drop == pytest.approx(0.037)


def test_drift_run_fails_if_the_temperature_did_not_change(tmp_path):
    drift_run(tmp_path, sensor={0: 0.262, 105: 0.261})
    with pytest.raises(MeasureError, match="sensor"):
        drift.measure_run(tmp_path, 0.7)


def test_drift_run_fails_on_a_missing_point(tmp_path):
    drift_run(tmp_path)
    (tmp_path / drift.file_name(105, 5)).unlink()
    with pytest.raises(MeasureError):
        drift.measure_run(tmp_path, 0.7)


def test_drift_bench_fails_without_ngspice_output(tmp_path):
    # a header that ngspice cannot read makes the run fail, and the bench must say so
    header = tmp_path / "header.spice"
    header.write_text(".include /no/such/file\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="0.7")
    done = subprocess.run([sys.executable, "benches/drift.py"], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode != 0
    assert "drift_max_pct" not in done.stdout


# regulator bench


def test_regulator_deck_splits_into_netlist_and_control():
    body, control = regulator.split_deck(regulator.DECK.read_text())
    assert "xreg vdd 0 ven ibias_ota vctrl vreg regulator" in body
    assert not any(line.lower().startswith((".options", ".control", ".end")) for line in body.splitlines())
    assert control[-1].startswith("echo ring dynamic resistance")
    with pytest.raises(BenchError):
        regulator.split_deck("title\nvdd vdd 0 0.7\n.end\n")


def test_ring_resistances_read_from_the_log():
    log = "noise\nring dynamic resistance 7.41e+03 1.052e+03 6.1e+02 ohm\nmore\n"
    assert regulator.ring_resistances(log) == pytest.approx([7410.0, 1052.0, 610.0])


@pytest.mark.parametrize("log", [
    "nothing here\n",
    "ring dynamic resistance 1e3 1e3 1e3 ohm\nring dynamic resistance 1e3 1e3 1e3 ohm\n",
    "ring dynamic resistance 1e3 nan 1e3 ohm\n",
    "ring dynamic resistance 1e3 -5 1e3 ohm\n",
    "ring dynamic resistance 1e3 1e3x 1e3 ohm\n",
], ids=["missing", "twice", "nan", "negative", "garbled"])
def test_ring_resistances_reject_a_bad_log(log):
    with pytest.raises(BenchError):
        regulator.ring_resistances(log)


def test_regulator_copy_takes_its_load_and_point():
    body, control = regulator.copy_deck("050", 610.0)
    assert "Rload_step050 vreg_step050 0 610" in body
    assert "vctrl_step050 vctrl_step050 0 ac 1 pwl(0 0.50 120n 0.50 120.02n 0.505)" in body
    assert body.rstrip().endswith(".options sparse")
    assert not any(line.startswith("noise") for line in control)
    assert not any(line.startswith("noise") for line in regulator.copy_deck("035", 1052.0)[1])


OPERATING_LOG = """Circuit: loop bench: copy035

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_step035                              0.665
vctrl_step035                             0.35
xreg_step035.fb                       0.349049
xreg_step035.n1#dnode                 0.201
vreg_step035                          0.410285
vdd_step035#branch                  -0.0015443

Reference value :  0.00000e+00
No. of Data Rows : 7251
"""


def test_operating_point_reads_the_transient_solution():
    point = regulator.operating_point(OPERATING_LOG)
    assert point == {"vdd_step035": 0.665, "vctrl_step035": 0.35, "xreg_step035.fb": 0.349049,
                     "vreg_step035": 0.410285}


@pytest.mark.parametrize("log", [
    "no table\n",
    OPERATING_LOG + OPERATING_LOG,
    OPERATING_LOG.replace("0.349049", "nan"),
    OPERATING_LOG.replace("0.349049", "0.34x"),
    OPERATING_LOG.replace("xreg_step035.fb                       0.349049", "xreg_step035.fb  0.349049  7"),
    "Initial Transient Solution\n\nNode Voltage\n----  ----\n\n",
], ids=["missing", "twice", "nan", "garbled", "extra field", "empty"])
def test_operating_point_rejects_a_bad_log(log):
    with pytest.raises(BenchError):
        regulator.operating_point(log)


def test_noise_deck_starts_from_the_copy_operating_point():
    body, control = regulator.noise_deck(1052.0, {"vreg_step035": 0.410285, "xreg_step035.fb": 0.349049})
    assert "Rload_step035 vreg_step035 0 1052" in body
    assert ".nodeset v(vreg_step035)=0.410285" in body.splitlines()
    assert ".nodeset v(xreg_step035.fb)=0.349049" in body.splitlines()
    assert control[0] == "noise v(vreg_step035) vctrl_step035 dec 20 100k 100meg"
    assert control[-1] == "wrdata noise.txt onoise_spectrum"
    assert not any(line.startswith("tran") for line in control)


def write_copy(folder, name, time):
    columns = {"time": time, f"v(vdd_step{name})": np.full_like(time, 0.7),
               f"v(vctrl_step{name})": np.full_like(time, int(name) / 100),
               f"v(vreg_step{name})": np.full_like(time, 1.1 * int(name) / 100)}
    lines = ["".join(f" {key:<20}" for key in columns)]
    lines += ["".join(f" {value: .10e}" for value in row) for row in np.column_stack(list(columns.values()))]
    (folder / f"steps{name}.txt").write_text("\n".join(lines) + "\n")


def test_regulator_copies_merge_on_one_time_axis(tmp_path):
    time = np.linspace(0, 145e-9, 7251)
    for name in ("020", "035", "050"):
        write_copy(tmp_path, name, time)
    regulator.merge_steps(tmp_path)
    merged = load_wrdata(tmp_path / "steps.txt")
    assert len(merged) == 10
    np.testing.assert_allclose(merged["v(vreg_step050)"], 0.55)
    np.testing.assert_allclose(merged["time"], time)


def test_regulator_copies_on_different_axes_fail(tmp_path):
    time = np.linspace(0, 145e-9, 7251)
    write_copy(tmp_path, "020", time)
    write_copy(tmp_path, "035", time)
    write_copy(tmp_path, "050", np.linspace(0, 145e-9, 7250))
    with pytest.raises(BenchError):
        regulator.merge_steps(tmp_path)
    (tmp_path / "steps050.txt").unlink()
    with pytest.raises(MeasureError):
        regulator.merge_steps(tmp_path)


def test_bench_scripts_import_without_running():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'benches'); import drift, regulator"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert (done.returncode, done.stdout, done.stderr) == (0, "", "")


def test_drift_body_holds_the_ring_deck_at_mid_rail(tmp_path, monkeypatch):
    body = drift.drift_body()
    assert "\nvctrl vctrl 0 {vdd/2}\n" in body and "vctrl vctrl 0 0.2" not in body
    assert "Nsense sense sense 0 0 nmos_lvt" in body
    assert "xring vreg 0 vdd_ring band2 band1 band0 n1 n2 n3 ring" in body
    moved = tmp_path / "ring.sp"
    moved.write_text(drift.RING_DECK.read_text().replace("vctrl vctrl 0 0.2", "vctrl vctrl 0 0.3"))
    monkeypatch.setattr(drift, "RING_DECK", moved)
    with pytest.raises(BenchError):
        drift.drift_body()
