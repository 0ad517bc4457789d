"""The loop started from the switch-over's preset, by charge packets.

The ring runs on one band's curve, measured at the run's temperature. vctrl and C1 are held at the
preset level until the preset falls, with the pump off until it is enabled, and the PFD runs
throughout, as in the relock simulation.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import packets
from .parameters import BandTable, ModelError, Regulator, number, series


@dataclass(frozen=True)
class Start:
    """Edge times of the start, in seconds from the rise of the preset."""

    reference_s: float
    divider_s: float
    preset_v: float
    enable_s: float
    release_s: float


@dataclass(frozen=True)
class LoopValues:
    f_ref_hz: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    pfd_delay_s: float
    divider_delay_s: float
    pfd_overlap_s: float
    settle_up_s: float
    settle_down_s: float
    vdd: float
    vmid_v: float
    preset_residual_v: float
    up_a: np.ndarray
    down_a: np.ndarray
    regulator: Regulator


def loop_values(params, preset_v):
    """The entries the packet loop reads, checked, with the preset level in place of vmid."""
    frequency = series(params, ("regulator", "f_hz"), least=3, positive=True, rising=True)
    transfer = series(params, ("regulator", "h_re"), length=len(frequency)) \
        + 1j * series(params, ("regulator", "h_im"), length=len(frequency))
    if transfer[0].real <= 0:
        raise ModelError("regulator.h_re must be positive at the lowest frequency")
    return LoopValues(
        f_ref_hz=number(params, ("f_ref_hz",), positive=True),
        r1_ohm=number(params, ("filter", "r1_ohm"), positive=True),
        c1_f=number(params, ("filter", "c1_f"), positive=True),
        c2_f=number(params, ("filter", "c2_f"), 0.0),
        pfd_delay_s=number(params, ("delays", "pfd_s"), 0.0, 1e-9),
        divider_delay_s=number(params, ("delays", "divider_s"), 0.0, 2e-9),
        pfd_overlap_s=number(params, ("pfd_overlap_s",), 0.0, 1e-9),
        settle_up_s=number(params, ("pump", "settle_up_s"), 0.0, 1e-6),
        settle_down_s=number(params, ("pump", "settle_down_s"), 0.0, 1e-6),
        vdd=number(params, ("vdd",), positive=True),
        vmid_v=float(preset_v),
        preset_residual_v=number(params, ("preset_residual_v",), 0.0, 0.1),
        up_a=series(params, ("pump", "up_a"), length=8, positive=True),
        down_a=series(params, ("pump", "down_a"), length=8, positive=True),
        regulator=Regulator(number(params, ("regulator", "gain"), positive=True), frequency, transfer),
    )


def band_ring(params, table_key, band, vdd, scale=1.0):
    """packets.Ring on one band's measured curve, its frequency times scale."""
    vctrl = series(params, ("band_table", table_key, "vctrl_v"), least=3, rising=True)
    f_hz = series(params, ("band_table", table_key, "f_hz", str(band)), length=len(vctrl), positive=True,
                  rising=True)
    return packets.Ring(BandTable(vctrl, np.log(f_hz)[np.newaxis, :]), 0, vdd, scale)


def preset_start(params, table_key, band, code, ratio, start, stop_s, scale=1.0):
    """Divider edge times and PFD errors (divider less nearest reference, s) up to stop_s.

    The divider's phase at t = 0 is set so that its ring, held at the preset level, gives an edge
    at start.divider_s. Everything that acts on vctrl reaches the ring one regulator delay later.
    scale multiplies the band's curve, for a ring that runs at another rate in the loop than on
    its own bench.
    """
    if not 0 <= code <= 7 or ratio < 1:
        raise ModelError(f"code {code} or ratio {ratio} is out of range")
    if not 0.0 <= start.enable_s <= start.release_s or not stop_s > 0:
        raise ModelError(f"the pump must be enabled before the preset falls: {start}")
    if not (math.isfinite(scale) and 0.5 < scale < 2.0):
        raise ModelError(f"a curve scaled by {scale!r} is not the measured band")
    if not (math.isfinite(start.preset_v) and 0.0 < start.preset_v):
        raise ModelError(f"preset level {start.preset_v!r} is not a voltage")
    values = loop_values(params, start.preset_v)
    if values.vdd <= start.preset_v:
        raise ModelError(f"preset level {start.preset_v} V lies above the supply")
    ring = band_ring(params, table_key, band, values.vdd, scale)

    # cycles from t = 0 to the anchoring edge, folded into the first count
    cycles = float(ring(start.preset_v)) * (start.divider_s - values.divider_delay_s)
    if cycles <= 0:
        raise ModelError(f"the divider edge at {start.divider_s} s comes before its own delay")
    phase = ratio - math.fmod(cycles, ratio)
    loop = packets.packet_loop(values, ring, code, start.preset_v, ratio, phase)
    delay = loop.regulator_delay_s
    loop.enabled = False
    loop.preset_from = (0.0, start.preset_v, start.preset_v)
    loop.push(start.reference_s, "reference")
    loop.push(start.enable_s + delay, "enable", True)
    loop.push(start.release_s + delay, "preset", False)
    loop.run(stop_s)
    times = np.asarray(loop.divider_edges)
    return times, loop.errors()
