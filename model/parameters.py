"""Checked loop parameters, built from the dict that the model bench measures at one corner."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BANDS = 8
CODES = 8
TEMPERATURES_C = (0.0, 105.0)
NOISE_LEVELS = {"level0": 0, "level10": 10}
NOISE_SPAN_HZ = (10e3, 100e6)


class ParameterError(ValueError):
    """An entry of the parameter dict that is missing, not finite or of the wrong shape."""


class ModelError(RuntimeError):
    """A figure that the model can't give from the parameters it was handed."""


def entry(params, path):
    node = params
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"missing parameter {'.'.join(path)}")
        node = node[key]
    return node


def number(params, path, low=-math.inf, high=math.inf, positive=False):
    name = ".".join(path)
    value = entry(params, path)
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive, not {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value!r} lies outside {low} to {high}")
    return value


def whole(params, path, low, high):
    name = ".".join(path)
    value = entry(params, path)
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ParameterError(f"{name} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ParameterError(f"{name} = {value!r} lies outside {low} to {high}")
    return int(value)


def series(params, path, length=None, least=2, positive=False, nonnegative=False, rising=False):
    name = ".".join(path)
    value = entry(params, path)
    if not isinstance(value, (list, tuple, np.ndarray)):
        raise ParameterError(f"{name} must be a list of numbers, not {type(value).__name__}")
    if any(isinstance(item, bool) or not isinstance(item, (int, float, np.integer, np.floating)) for item in value):
        raise ParameterError(f"{name} holds an entry that is not a number")
    array = np.asarray(value, dtype=float)
    if array.ndim != 1:
        raise ParameterError(f"{name} must be a flat list")
    if length is not None and len(array) != length:
        raise ParameterError(f"{name} holds {len(array)} values, not {length}")
    if len(array) < least:
        raise ParameterError(f"{name} holds {len(array)} values, fewer than {least}")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{name} holds a value that is not finite")
    if positive and np.any(array <= 0):
        raise ParameterError(f"{name} holds a value that is not positive")
    if nonnegative and np.any(array < 0):
        raise ParameterError(f"{name} holds a negative value")
    if rising and np.any(np.diff(array) <= 0):
        raise ParameterError(f"{name} does not rise")
    return array


class BandTable:
    """clk_out frequency of each band against vctrl at one temperature, interpolated in log frequency.

    Between the measured points ln f is a monotone cubic, so K = d ln f / dvctrl is continuous.
    Outside them ln f runs on with the slope at the end.
    """

    def __init__(self, vctrl, log_frequency):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.log_frequency = np.asarray(log_frequency, dtype=float)
        self.curves = [PchipInterpolator(self.vctrl, row, extrapolate=False) for row in self.log_frequency]
        self.slopes = [curve.derivative() for curve in self.curves]

    def log_f(self, band, vctrl):
        vctrl = np.asarray(vctrl, dtype=float)
        low, high = self.vctrl[0], self.vctrl[-1]
        inside = np.clip(vctrl, low, high)
        value = self.curves[band](inside)
        slope = self.slopes[band]
        value = value + np.where(vctrl < low, (vctrl - low) * slope(low), 0.0)
        value = value + np.where(vctrl > high, (vctrl - high) * slope(high), 0.0)
        return value

    def frequency(self, band, vctrl):
        return np.exp(self.log_f(band, vctrl))

    def gain(self, band, vctrl):
        """K = (1/f) df/dvctrl, per volt."""
        return float(self.slopes[band](np.clip(vctrl, self.vctrl[0], self.vctrl[-1])))

    def lock(self, band, frequency_hz):
        """vctrl at which the band gives frequency_hz, or nan when the measured span doesn't reach it."""
        target = math.log(frequency_hz)
        low, high = self.vctrl[0], self.vctrl[-1]
        below = float(self.curves[band](low)) - target
        above = float(self.curves[band](high)) - target
        if below > 0 or above < 0:
            return math.nan
        if below == 0:
            return float(low)
        return float(brentq(lambda v: float(self.curves[band](v)) - target, low, high, xtol=1e-7))

    def blend(self, other, weight):
        """Table at a temperature between this one (weight 0) and other (weight 1), linear in ln f."""
        if not np.array_equal(self.vctrl, other.vctrl):
            grid = self.vctrl
            other_log = np.array([other.log_f(band, grid) for band in range(BANDS)])
        else:
            grid, other_log = self.vctrl, other.log_frequency
        return BandTable(grid, (1 - weight) * self.log_frequency + weight * other_log)


class Regulator:
    """vreg/vctrl normalised to its value at the lowest measured frequency.

    Magnitude and unwrapped phase are interpolated in log frequency. Below the measured span the
    transfer is taken as flat. Above it the model refuses, since no loop figure may rest on an
    extrapolated regulator.
    """

    def __init__(self, gain, frequency_hz, transfer):
        self.gain = gain
        self.frequency_hz = frequency_hz
        normalised = transfer / transfer[0]
        self.log_magnitude = np.log(np.abs(normalised))
        self.phase = np.unwrap(np.angle(normalised))
        self.log_frequency = np.log(frequency_hz)

    def __call__(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if np.any(frequency_hz > self.frequency_hz[-1] * (1 + 1e-9)):
            raise ModelError(f"the regulator's transfer is measured to {self.frequency_hz[-1]:.4g} Hz, "
                             f"short of {float(np.max(frequency_hz)):.4g} Hz")
        point = np.log(np.maximum(frequency_hz, self.frequency_hz[0]))
        magnitude = np.exp(np.interp(point, self.log_frequency, self.log_magnitude))
        return magnitude * np.exp(1j * np.interp(point, self.log_frequency, self.phase))

    def phase_rad(self, frequency_hz):
        point = np.log(np.maximum(np.asarray(frequency_hz, dtype=float), self.frequency_hz[0]))
        return np.interp(point, self.log_frequency, self.phase)

    def delay_s(self, frequency_hz=10e6):
        """Group delay seen by the loop, from the phase lag at frequency_hz."""
        return float(-self.phase_rad(frequency_hz) / (2 * math.pi * frequency_hz))


@dataclass(frozen=True)
class NoiseLevel:
    level: int
    f_out_hz: float
    band: int
    vctrl_v: float
    icp_code: int
    ring_phase: np.ndarray
    vreg_v: np.ndarray
    pump_i: np.ndarray
    isf_rms: float


@dataclass(frozen=True)
class Corner:
    name: str
    temp_c: float
    vdd: float
    rscale: float
    cscale: float
    f_ref_hz: float
    window_v: tuple
    vmid_v: float
    vcal_high_v: float
    vcal_low_v: float
    tables: dict
    up_a: np.ndarray
    down_a: np.ndarray
    settle_up_s: float
    settle_down_s: float
    design_ratio: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    preset_residual_v: float
    regulator: Regulator
    df_rel_per_v: float
    buffer_delay_s_per_v: float
    divider_delay_s_per_v: float
    pfd_delay_s: float
    divider_delay_s: float
    pfd_overlap_s: float
    noise_f_hz: np.ndarray | None
    noise: dict | None
    calibration_temp_c: float | None

    def table(self, temp_c):
        """Band table at temp_c: measured there, or blended in ln f between the two measured ends."""
        if temp_c in self.tables:
            return self.tables[temp_c]
        cold, hot = TEMPERATURES_C
        if not cold <= temp_c <= hot:
            raise ModelError(f"no band table reaches {temp_c} C")
        if temp_c == cold:
            return self.tables[cold]
        if temp_c == hot:
            return self.tables[hot]
        return self.tables[cold].blend(self.tables[hot], (temp_c - cold) / (hot - cold))

    def icp_a(self, code):
        return 0.5 * (self.up_a[code] + self.down_a[code])


def band_table(params, key):
    vctrl = series(params, ("band_table", key, "vctrl_v"), least=7, rising=True)
    rows = []
    for band in range(BANDS):
        row = series(params, ("band_table", key, "f_hz", str(band)), length=len(vctrl), positive=True, rising=True)
        rows.append(np.log(row))
    window = entry(params, ("window_v",))
    if vctrl[0] > window[0] or vctrl[-1] < window[1]:
        raise ParameterError(f"band_table.{key}.vctrl_v spans {vctrl[0]} to {vctrl[-1]} V, short of the window")
    return BandTable(vctrl, np.array(rows))


def noise_level(params, key, length):
    path = ("noise", key)
    return NoiseLevel(
        level=NOISE_LEVELS[key],
        f_out_hz=number(params, (*path, "f_out_hz"), positive=True),
        band=whole(params, (*path, "band"), 0, BANDS - 1),
        vctrl_v=number(params, (*path, "vctrl_v"), positive=True),
        icp_code=whole(params, (*path, "icp_code"), 0, CODES - 1),
        ring_phase=series(params, (*path, "ring_phase"), length=length, nonnegative=True),
        vreg_v=series(params, (*path, "vreg_v"), length=length, nonnegative=True),
        pump_i=series(params, (*path, "pump_i"), length=length, nonnegative=True),
        isf_rms=number(params, (*path, "isf_rms"), positive=True),
    )


def checked_bias(params):
    """Window, supply and the bias levels, with vcal below, vmid and vcal above rising."""
    if not isinstance(params, dict):
        raise ParameterError("the parameters must be a dict")
    corner = entry(params, ("corner",))
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"corner must be a name, not {corner!r}")

    window = series(params, ("window_v",), length=2, positive=True, rising=True)
    vdd = number(params, ("vdd",), positive=True)
    vmid = number(params, ("vmid_v",), window[0], window[1])
    vcal_high = number(params, ("vcal_high_v",), vmid, vdd)
    vcal_low = number(params, ("vcal_low_v",), 0.0, vmid)
    if not vcal_low < vmid < vcal_high:
        raise ParameterError("vcal_low_v, vmid_v and vcal_high_v must rise")
    return {"name": corner, "vdd": vdd, "window_v": (float(window[0]), float(window[1])), "vmid_v": vmid,
            "vcal_high_v": vcal_high, "vcal_low_v": vcal_low}


def checked_loop(params):
    """Pump currents, filter, regulator and delays, which every loop figure reads."""
    regulator_gain = number(params, ("regulator", "gain"), positive=True)
    regulator_f = series(params, ("regulator", "f_hz"), least=3, positive=True, rising=True)
    real = series(params, ("regulator", "h_re"), length=len(regulator_f))
    imaginary = series(params, ("regulator", "h_im"), length=len(regulator_f))
    transfer = real + 1j * imaginary
    if transfer[0].real <= 0 or np.any(np.abs(transfer) == 0):
        raise ParameterError("regulator.h_re must be positive at the lowest frequency and h nonzero")
    f_ref = number(params, ("f_ref_hz",), positive=True)
    if regulator_f[-1] < max(NOISE_SPAN_HZ[1], f_ref / 2):
        raise ParameterError(f"regulator.f_hz ends at {regulator_f[-1]:.4g} Hz, short of half the reference")
    return {
        "temp_c": number(params, ("temp_c",), -55.0, 150.0),
        "rscale": number(params, ("rscale",), positive=True),
        "cscale": number(params, ("cscale",), positive=True),
        "f_ref_hz": f_ref,
        "up_a": series(params, ("pump", "up_a"), length=CODES, positive=True),
        "down_a": series(params, ("pump", "down_a"), length=CODES, positive=True),
        "design_ratio": number(params, ("pump_design_ratio",), 1.0, 2.0),
        "r1_ohm": number(params, ("filter", "r1_ohm"), positive=True),
        "c1_f": number(params, ("filter", "c1_f"), positive=True),
        "c2_f": number(params, ("filter", "c2_f"), 0.0),
        "regulator": Regulator(regulator_gain, regulator_f, transfer),
        "pfd_delay_s": number(params, ("delays", "pfd_s"), 0.0, 1e-9),
        "divider_delay_s": number(params, ("delays", "divider_s"), 0.0, 2e-9),
        "pfd_overlap_s": number(params, ("pfd_overlap_s",), 0.0, 1e-9),
    }


def validate(params):
    """Corner built from params, or ParameterError naming the first bad entry."""
    bias = checked_bias(params)
    tables = {temp: band_table(params, key) for temp, key in zip(TEMPERATURES_C, ("0", "105"))}
    loop = checked_loop(params)

    noise = entry(params, ("noise",))
    noise_f = None
    levels = None
    if noise is not None:
        noise_f = series(params, ("noise", "f_hz"), least=10, positive=True, rising=True)
        if noise_f[0] > NOISE_SPAN_HZ[0] * 1.0001 or noise_f[-1] < NOISE_SPAN_HZ[1] * 0.9999:
            raise ParameterError(f"noise.f_hz spans {noise_f[0]:.4g} to {noise_f[-1]:.4g} Hz, "
                                 "not 10 kHz to 100 MHz")
        levels = {NOISE_LEVELS[key]: noise_level(params, key, len(noise_f)) for key in NOISE_LEVELS}

    calibration = params.get("calibration_temp_c")
    if calibration is not None:
        calibration = number(params, ("calibration_temp_c",))
        if calibration not in TEMPERATURES_C:
            raise ParameterError(f"calibration_temp_c must be 0 or 105, not {calibration}")

    return Corner(
        **bias,
        **loop,
        tables=tables,
        settle_up_s=number(params, ("pump", "settle_up_s"), 0.0, 1e-6),
        settle_down_s=number(params, ("pump", "settle_down_s"), 0.0, 1e-6),
        preset_residual_v=number(params, ("preset_residual_v",), 0.0, 0.1),
        df_rel_per_v=number(params, ("supply", "df_rel_per_v")),
        buffer_delay_s_per_v=number(params, ("supply", "buffer_delay_s_per_v")),
        divider_delay_s_per_v=number(params, ("supply", "divider_delay_s_per_v")),
        noise_f_hz=noise_f,
        noise=levels,
        calibration_temp_c=calibration,
    )


def step_corner(params, temp_c):
    """Corner for a phase step at temp_c, from the entries that a loop started in lock reads.

    The band table may be the one measured at temp_c alone, keyed by that temperature, or the two
    ends. Pump settling, the preset residual, the supply and the noise are not read and may be
    missing.
    """
    bias = checked_bias(params)
    temp_c = float(temp_c)
    key = f"{temp_c:g}"
    if key in entry(params, ("band_table",)):
        tables = {temp_c: band_table(params, key)}
    else:
        tables = {temp: band_table(params, name) for temp, name in zip(TEMPERATURES_C, ("0", "105"))}
    # The pump of a loop started in lock has been enabled since long before, so settling never
    # scales its current, and zero settling times give exactly the same steps.
    return Corner(**bias, **checked_loop(params), tables=tables, settle_up_s=0.0, settle_down_s=0.0,
                  preset_residual_v=None, df_rel_per_v=None, buffer_delay_s_per_v=None,
                  divider_delay_s_per_v=None, noise_f_hz=None, noise=None, calibration_temp_c=None)
