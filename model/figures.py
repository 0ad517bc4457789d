"""The model's figures at one corner."""

import math
from dataclasses import dataclass

import numpy as np

from . import noise, packets
from .coverage import calibrate, f_out_hz, uncovered_levels
from .loop import Loop
from .parameters import TEMPERATURES_C, ModelError, validate

PASSIVE_ENDS = (0.85, 1.15)
SUPPLY_AMPLITUDE_V = 0.010
SUPPLY_HZ = 1e6
SUPPLY_LEVEL = 10
NOISE_NAMES = {0: "2g5", 10: "5g0"}


@dataclass(frozen=True)
class Condition:
    level: int
    calibration_temp_c: float
    run_temp_c: float
    passive_end: float
    band: int
    code: int
    vlock_v: float
    gain_per_v: float
    loop: Loop
    crossover_hz: float
    phase_margin_deg: float


def passives(corner, end):
    """R1, C1, C2 and the pump's current factor with the passives at end times their nominal values.

    The pump's current is set by an on-cell resistor, so it follows 1/R.
    """
    return (corner.r1_ohm / corner.rscale * end, corner.c1_f / corner.cscale * end,
            corner.c2_f / corner.cscale * end, corner.rscale / end)


def conditions(corner):
    """Loop at every level, calibration history, run temperature, passive end and chosen code.

    A band that can't lock inside the window at the run temperature is left out here; it is
    counted by the coverage instead.
    """
    low, high = corner.window_v
    found = []
    for calibration_temp_c in TEMPERATURES_C:
        for item in calibrate(corner, calibration_temp_c):
            for band, code in item.choices:
                for run_temp_c in TEMPERATURES_C:
                    vlock = item.lock_v[band, run_temp_c]
                    if not (math.isfinite(vlock) and low <= vlock <= high):
                        continue
                    gain = corner.tables[run_temp_c].gain(band, vlock)
                    for end in PASSIVE_ENDS:
                        r1, c1, c2, current = passives(corner, end)
                        loop = Loop(icp_a=corner.icp_a(code) * current, gain_per_v=gain, f_ref_hz=corner.f_ref_hz,
                                    r1_ohm=r1, c1_f=c1, c2_f=c2,
                                    delay_s=corner.pfd_delay_s + corner.divider_delay_s, regulator=corner.regulator)
                        crossover = loop.crossover_hz()
                        found.append(Condition(item.level, calibration_temp_c, run_temp_c, end, band, code, vlock,
                                               gain, loop, crossover, loop.phase_margin_deg(crossover)))
    return found


def supply_jitter_terms_s(corner, condition):
    """Peak-to-peak clk_out time error for the 1 MHz supply sine through the loop, the buffer and the
    divider.

    The ring's frequency deviation, integrated to phase and high-passed by the error transfer, gives
    the loop's part, as a size. The buffer's delay change reaches clk_out directly, since the
    divider is not driven from clk_out. The divider's delay change moves div_clk, and the loop
    moves the ring to hold div_clk on the reference, so clk_out moves by that change with the
    opposite sign through the closed-loop transfer. The buffer's and divider's parts are signed
    against the supply (positive where clk_out comes later as vdd rises), the divider's as its
    part in phase with the supply. delays is the size of their complex sum.
    """
    f_out = f_out_hz(condition.level, corner.f_ref_hz)
    deviation_hz = abs(corner.df_rel_per_v) * f_out * SUPPLY_AMPLITUDE_V
    phase_rad = deviation_hz / SUPPLY_HZ * abs(complex(condition.loop.error(SUPPLY_HZ)))
    buffer = corner.buffer_delay_s_per_v
    divider = -corner.divider_delay_s_per_v * complex(condition.loop.closed_loop(SUPPLY_HZ))
    return {"loop": 2 * phase_rad / (2 * math.pi * f_out), "buffer": 2 * buffer * SUPPLY_AMPLITUDE_V,
            "divider": 2 * divider.real * SUPPLY_AMPLITUDE_V, "delays": 2 * abs(buffer + divider) * SUPPLY_AMPLITUDE_V}


def supply_jitter_s(corner, condition):
    """The loop's part and the delays' part added in size, which bounds the peak-to-peak sum at any
    phase between them."""
    terms = supply_jitter_terms_s(corner, condition)
    return terms["loop"] + terms["delays"]


def relock_worst_s(corner):
    """Worst relock over the histories and passive ends; infinite when a stored band can't lock."""
    times = []
    for end in (None, *PASSIVE_ENDS):
        choice = None if end is None else passives(corner, end)
        try:
            times.extend(packets.relock_histories(corner, choice).values())
        except ModelError:
            return math.inf
    return max(times)


def evaluate(params):
    """Figures of the model at the corner that params describe.

    Bandwidth is the open loop's unity-gain crossover and phase margin is 180 degrees plus its phase
    there. Jitter figures are given only when params holds the noise entries.
    """
    corner = validate(params)
    found = conditions(corner)
    figures = {"uncovered_levels": uncovered_levels(corner)}
    if found:
        figures["bw_min_mhz"] = min(item.crossover_hz for item in found) / 1e6
        figures["bw_max_mhz"] = max(item.crossover_hz for item in found) / 1e6
        figures["pm_min_deg"] = min(item.phase_margin_deg for item in found)
    else:
        figures |= {"bw_min_mhz": math.nan, "bw_max_mhz": math.nan, "pm_min_deg": math.nan}

    top = [item for item in found if item.level == SUPPLY_LEVEL]
    if top:
        slowest = min(top, key=lambda item: item.crossover_hz)
        terms = supply_jitter_terms_s(corner, slowest)
        figures["supply_jitter_pp_ps"] = supply_jitter_s(corner, slowest) * 1e12
        for name in ("loop", "buffer", "divider"):
            figures[f"supply_jitter_{name}_pp_ps"] = terms[name] * 1e12
    else:
        figures |= {f"supply_jitter_{name}pp_ps": math.nan for name in ("", "loop_", "buffer_", "divider_")}

    figures["relock_ns"] = relock_worst_s(corner) * 1e9

    if corner.noise is not None:
        for level, name in NOISE_NAMES.items():
            total, shares = noise.jitter(corner, level)
            figures[f"jitter_{name}_ps"] = total * 1e12
            for source, value in shares.items():
                figures[f"jitter_{name}_{source}_ps"] = value * 1e12
    return {name: value if isinstance(value, int) else float(value) for name, value in figures.items()}


def extremes(params):
    """The condition behind each bandwidth and margin extreme, for the bench's log."""
    found = conditions(validate(params))
    if not found:
        return {}
    picks = {"bw_min": min(found, key=lambda item: item.crossover_hz),
             "bw_max": max(found, key=lambda item: item.crossover_hz),
             "pm_min": min(found, key=lambda item: item.phase_margin_deg)}
    return {name: {"level": item.level, "calibration_temp_c": item.calibration_temp_c,
                   "run_temp_c": item.run_temp_c, "passive_end": item.passive_end, "band": item.band,
                   "code": item.code, "vlock_v": float(item.vlock_v), "k_per_v": float(item.gain_per_v),
                   "icp_k_ua_per_v": float(item.loop.icp_a * item.gain_per_v * 1e6),
                   "crossover_mhz": float(item.crossover_hz / 1e6),
                   "phase_margin_deg": float(item.phase_margin_deg)}
            for name, item in picks.items()}


def phase_step(params, level, band, vlock_v, icp_code, step_s, cycles, temp_c):
    """PFD phase errors (divider edge less reference edge, s) at the first cycles edges after a
    step of step_s at edge 0, the loop starting in lock at vlock_v."""
    corner = validate(params)
    if not 0 <= band < 8 or not 0 <= icp_code < 8 or int(cycles) < 1:
        raise ValueError(f"band {band}, icp_code {icp_code} or cycles {cycles} is out of range")
    return np.asarray(packets.phase_step(corner, level, band, float(vlock_v), icp_code, float(step_s), int(cycles),
                                         float(temp_c)))
