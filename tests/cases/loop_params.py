"""Writes loop_tt.json, loop_ss.json and loop_ff.json: synthetic parameter dicts for the model's tests.

The numbers are written by the project from the first loop's figures (run pll-w1) and the revised
plan, not measured: Icp·K 60 uA/V, R1 4 kohm, C1 20 pF and C2 0.45 pF at tt scaled by the corner,
K of 2.3 to 4.9 per volt near mid-rail, bands 1.16 apart, a 235 MHz regulator and PFD overlap of
40 to 65 ps. The tuning curve is the fitted K = 2 + 15.5 exp(-(v - 0.20 V) / 65 mV) per volt cold
and a flatter one hot, and each band drifts by a few percent from 0 to 105 C as the ring is meant to.
"""

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

HERE = Path(__file__).resolve().parent

CORNERS = {
    # name: temp_c, vdd, scale, band 0 at mid-rail cold (Hz), hot drift, regulator corner (Hz), overlap (s)
    "tt": (25.0, 0.700, 1.00, 2.20e9, 0.05, 235e6, 50e-12),
    "ss": (105.0, 0.665, 1.15, 2.02e9, 0.07, 210e6, 65e-12),
    "ff": (0.0, 0.735, 0.85, 2.42e9, 0.04, 270e6, 40e-12),
}

VCTRL = [0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55]
BAND_RATIO = 1.16
ICP0 = 60e-6 / 7.2
SOURCE = "synthetic, written by the project from the first loop's figures (tests/cases/loop_params.py)"


def log_tuning(vctrl, hot):
    amplitude, decay = (11.0, 0.075) if hot else (15.5, 0.065)
    return 2.0 * vctrl - amplitude * decay * math.exp(-(vctrl - 0.20) / decay)


def band_table(vmid, base_hz, hot):
    rows = {}
    for band in range(8):
        centre = math.log(base_hz * BAND_RATIO ** band)
        rows[str(band)] = [math.exp(centre + log_tuning(v, hot) - log_tuning(vmid, hot)) for v in VCTRL]
    return {"vctrl_v": VCTRL, "f_hz": rows}


def regulator(corner_hz, gain):
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    transfer = gain / (1 + s / (2 * np.pi * corner_hz)) / (1 + s / (2 * np.pi * 4 * corner_hz))
    return {"gain": gain, "f_hz": frequency.tolist(), "h_re": transfer.real.tolist(), "h_im": transfer.imag.tolist()}


def lock_point(f_out_hz, vmid, base_hz, hot):
    """Band whose lock vctrl lies nearest vmid + 20 mV, that vctrl, and the code for its K."""
    def solve(band):
        target = math.log(f_out_hz / (base_hz * BAND_RATIO ** band)) + log_tuning(vmid, hot)
        return brentq(lambda v: log_tuning(v, hot) - target, 0.0, 1.0)
    band = min(range(8), key=lambda band: abs(solve(band) - vmid - 0.02))
    vctrl = solve(band)
    gain = 2.0 + (11.0 * math.exp(-(vctrl - 0.20) / 0.075) if hot else 15.5 * math.exp(-(vctrl - 0.20) / 0.065))
    return band, vctrl, min(7, max(0, round(math.log(7.2 / gain, 1.2))))


def noise(f_out_hz, band, vctrl, code, frequency):
    # free-running ring at -86 dBc/Hz at 1 MHz for 5 GHz with a 1 MHz flicker corner, the regulator at
    # 4 nV/rtHz with a 100 kHz corner, and the pump's average noise at 1.5e-12 A/rtHz
    ring_floor = 2 * 10 ** (-8.6) * 1e12 * (f_out_hz / 5e9) ** 2
    return {
        "f_out_hz": f_out_hz, "band": band, "vctrl_v": vctrl, "icp_code": code,
        "ring_phase": (ring_floor / frequency ** 2 * (1 + 1e6 / frequency)).tolist(),
        "vreg_v": ((4e-9) ** 2 * (1 + 1e5 / frequency)).tolist(),
        "pump_i": ((1.5e-12) ** 2 * (1 + 1e6 / frequency)).tolist(),
        "isf_rms": 0.22,
    }


def corner(name):
    temp_c, vdd, scale, base_hz, drift, regulator_hz, overlap = CORNERS[name]
    vmid = 0.508 * vdd
    up = [ICP0 / scale * 1.2 ** code * 1.01 for code in range(8)]
    down = [ICP0 / scale * 1.2 ** code * 0.99 for code in range(8)]
    params = {
        "source": SOURCE,
        "corner": name, "temp_c": temp_c, "vdd": vdd, "rscale": scale, "cscale": scale, "wire": 1.0,
        "f_ref_hz": 250e6,
        "window_v": [0.20, 0.50],
        "vmid_v": vmid, "vcal_high_v": vmid + 0.05, "vcal_low_v": vmid - 0.05,
        "band_table": {"0": band_table(vmid, base_hz, False), "105": band_table(vmid, base_hz * (1 + drift), True)},
        "pump": {"up_a": up, "down_a": down, "settle_up_s": 3e-9, "settle_down_s": 1e-9},
        "pump_design_ratio": 1.2,
        "filter": {"r1_ohm": 4e3 * scale, "c1_f": 20e-12 * scale, "c2_f": 0.45e-12 * scale},
        "preset_residual_v": 1.0e-3,
        "regulator": regulator(regulator_hz, 1.03),
        "supply": {"df_rel_per_v": 0.03, "buffer_delay_s_per_v": 1.0e-10, "divider_delay_s_per_v": 1.5e-10},
        "delays": {"pfd_s": 30e-12, "divider_s": 60e-12},
        "pfd_overlap_s": overlap,
        "noise": None,
    }
    if name == "ss":
        frequency = np.logspace(4, 8, 81)
        params["noise"] = {
            "f_hz": frequency.tolist(),
            "level0": noise(2.5e9, *lock_point(2.5e9, vmid, base_hz * (1 + drift), True), frequency),
            "level10": noise(5.0e9, *lock_point(5.0e9, vmid, base_hz * (1 + drift), True), frequency),
        }
    return params


def main():
    for name in CORNERS:
        (HERE / f"loop_{name}.json").write_text(json.dumps(corner(name), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
