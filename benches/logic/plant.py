"""Loop around pll_ctrl in the controller testbench: ring, presets, pump and filter, divider.

Times cross the interface in whole femtoseconds. The ring phase is kept in ring cycles.
"""

import math
from dataclasses import dataclass, field

FS = 1e-15
REF_PERIOD_FS = 4_000_000
F_REF_HZ = 250e6
CAL_STEP_V = 0.05
PULSE_CYCLES = 3
IDEAL_PULSE_FS = 600_000
# The window and the offset are the pair of one wire setting that leaves the least margin: the
# narrowest window of bench pump over run pll-w2's corners (14.04 ps) and the worst static phase
# error of its mismatch seeds 1 to 8 (+9.03 ps, seed at tt), clean-clone CI at commit ee1b732,
# schematic. The offset is positive when div lags ref. Run pll-w1 leaves 5.2 ps (12.04 and 6.82 ps).
# Seeds 9 to 40 reach +12.61 ps at ss and 105 C, with which relock takes longer than 600 ns
# (design failures, Lock window).
WINDOW_S = 14.04e-12
PUMP_OFFSET_S = 9.03e-12
# single-leg pump, seed 3 at tt, +24.9 ps (schematic, mismatch document, Single legs), outside the window
OUTSIDE_OFFSET_S = 24.9e-12


def divided_period_fs(f_hz, cycles):
    """A number of ring cycles in whole femtoseconds."""
    if not math.isfinite(f_hz) or f_hz <= 0:
        raise PlantError(f"ring frequency must be positive, not {f_hz!r}")
    return round(cycles / f_hz / FS)


class PlantError(ValueError):
    """A plant set-up or control word that the loop cannot run from."""


@dataclass(frozen=True)
class BandTable:
    """Ring frequency of each band against vctrl, exponential with a gain that rises toward 0.2 V.

    K(v) = floor + steep * exp(-(v - knee) / scale) per volt, so ln f is its integral.
    """

    base_hz: float = 2.2e9
    ratio: float = 1.16
    vdd: float = 0.70
    floor_per_v: float = 2.0
    steep_per_v: float = 15.5
    knee_v: float = 0.20
    scale_v: float = 0.065
    shift: float = 0.0

    def __post_init__(self):
        for name in ("base_hz", "ratio", "vdd", "floor_per_v", "scale_v"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise PlantError(f"{name} must be positive, not {value!r}")
        if self.steep_per_v < 0 or not -0.5 < self.shift < 0.5:
            raise PlantError("steep_per_v must not be negative and shift must lie within 50%")

    @property
    def vmid(self):
        return 0.508 * self.vdd

    def _ln(self, v):
        return self.floor_per_v * v - self.steep_per_v * self.scale_v * math.exp(-(v - self.knee_v) / self.scale_v)

    def frequency(self, band, v):
        if band not in range(8):
            raise PlantError(f"band {band!r} is outside 0 to 7")
        v = min(max(v, 0.05), self.vdd)
        return (self.base_hz * (1 + self.shift) * self.ratio ** band
                * math.exp(self._ln(v) - self._ln(self.vmid)))

    def gain(self, v):
        """K = (1/f) df/dv per volt."""
        return self.floor_per_v + self.steep_per_v * math.exp(-(v - self.knee_v) / self.scale_v)

    def lock_v(self, band, f_hz):
        """vctrl at which a band runs at f_hz, by bisection over 0.05 V to vdd."""
        low, high = 0.05, self.vdd
        if not self.frequency(band, low) <= f_hz <= self.frequency(band, high):
            raise PlantError(f"band {band} does not reach {f_hz:.4g} Hz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < f_hz:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


TT = BandTable()
# fast and hot, after the drift correction: band 0 at 3.1 GHz, gain flatter above mid-rail
FF_HOT = BandTable(base_hz=3.1e9, ratio=1.16, vdd=0.735, floor_per_v=1.4, steep_per_v=15.0)

# slow corner's loop at 105 C with every wire load doubled, from run pll-w2 at commit 6307d77
# (schematic block benches, as the datasheet's measured tables give them)
SS_VDD_V = 0.665
SS_BAND0_MID_HZ = 1.84e9            # bench ring, band 0 at mid-rail
SS_BAND7_MID_HZ = 5.37e9            # bench ring, band 7 at mid-rail
SS_K_MID_PER_V = 2.99               # bench ring, band 6 at mid-rail
SS_K_LOCK_PER_V = 2.58              # bench loop, level 10's lock point in band 6
SS_LOCK_V = 0.364                   # bench loop, level 10's lock vctrl
SS_ICP0_A = 6.62e-6                 # bench pump, code 0
SS_R1_OHM = 4000.0 * 1.15           # datasheet's R1, C1 and C2 at the corner's rscale and cscale
SS_C1_F = 20e-12 * 1.15
SS_C2_F = 0.45e-12 * 1.15
SS_REGULATOR_HZ = 231e6             # bench regulator, vctrl to vreg bandwidth
SS_DIVIDER_DELAY_S = 99e-12         # benches prescaler and divider, clk to div_clk at ss, 105 C
# the regulator taken as one pole at its bandwidth, so its group delay is 1/(2 pi f)
SS_LOOP_DELAY_S = 1 / (2 * math.pi * SS_REGULATOR_HZ) + SS_DIVIDER_DELAY_S


def slow_corner_table():
    """Band table through the ss ring's mid-rail rates, its gain fitted to K at mid-rail and at the lock point."""
    vmid = 0.508 * SS_VDD_V
    scale = 0.065
    decay = math.exp(-(SS_LOCK_V - vmid) / scale)
    floor = (SS_K_LOCK_PER_V - SS_K_MID_PER_V * decay) / (1 - decay)
    steep = (SS_K_MID_PER_V - floor) * math.exp((vmid - 0.20) / scale)
    return BandTable(base_hz=SS_BAND0_MID_HZ, ratio=(SS_BAND7_MID_HZ / SS_BAND0_MID_HZ) ** (1 / 7),
                     vdd=SS_VDD_V, floor_per_v=floor, steep_per_v=steep, knee_v=0.20, scale_v=scale)


@dataclass
class Controls:
    band: int = 0
    icp: int = 0
    bias_en: int = 0
    reg_en: int = 0
    cp_en: int = 0
    preset: int = 1
    sel_cal: int = 0
    cal_side: int = 0


@dataclass
class Filter:
    """Series R1-C1 with the pump code's current, designed for Icp K near 60 uA/V at 9.5 MHz."""

    r1_ohm: float = 3980.0
    c1_f: float = 20e-12
    c2_f: float = 0.44e-12
    icp0_a: float = 60e-6 / 7.2
    code_ratio: float = 1.2

    def current(self, code):
        if code not in range(8):
            raise PlantError(f"pump code {code!r} is outside 0 to 7")
        return self.icp0_a * self.code_ratio ** code


def slow_corner_filter():
    return Filter(r1_ohm=SS_R1_OHM, c1_f=SS_C1_F, c2_f=SS_C2_F, icp0_a=SS_ICP0_A)


@dataclass
class Record:
    rises_fs: list = field(default_factory=list)
    periods_cycles: list = field(default_factory=list)
    races: int = 0
    invalid_codes: int = 0
    pfd_errors: list = field(default_factory=list)        # (time fs, div minus ref in s)
    preset_falls_without_pump: int = 0
    preset_spans_fs: list = field(default_factory=list)
    preset_rises_fs: list = field(default_factory=list)


class Loop:
    """Ring, preset, pump and filter, and divider, stepped at reference and divider edges."""

    def __init__(self, table=TT, loop_filter=None, start_fs=0, record_rises=False, ideal_offset_fs=None,
                 delay_s=0.0, offset_s=0.0):
        if not math.isfinite(delay_s) or not 0 <= delay_s < REF_PERIOD_FS * FS:
            raise PlantError(f"loop delay must lie within one reference period, not {delay_s!r}")
        if not math.isfinite(offset_s) or abs(offset_s) >= REF_PERIOD_FS * FS / 2:
            raise PlantError(f"static phase offset must lie within half a reference period, not {offset_s!r}")
        self.table = table
        self.filter = loop_filter or Filter()
        self.time_fs = start_fs
        self.phase = 0.0
        self.controls = Controls()
        self.v1 = table.vmid
        self.current = 0.0
        self.frequency_hz = 0.0
        self.record = Record()
        self.record_rises = record_rises
        self.level_high = False
        self.next_rise = 10.0
        self.next_fall = None
        self.last_rise = None
        self.loaded_n = 10
        self.rise_code = (3, 1)
        self.up_since = None
        self.down_since = None
        self.preset_since = start_fs
        self.ideal_offset_fs = ideal_offset_fs
        self.last_ref_fs = start_fs
        self.last_rise_fs = None
        self.delay_fs = round(delay_s / FS)
        self.pending = []
        self.inwin = 0
        self.window_s = WINDOW_S
        self.offset_s = offset_s
        self.railed_hz = None

    def ideal(self):
        """With ideal_offset_fs set, a closed loop gives div_clk exactly at f_ref, offset from ref_clk."""
        return self.ideal_offset_fs is not None and not self.controls.preset and bool(self.controls.cp_en)

    # vctrl
    def preset_v(self):
        step = CAL_STEP_V * (-1 if self.controls.cal_side else 1) if self.controls.sel_cal else 0.0
        return self.table.vmid + step

    def vctrl(self):
        if self.controls.preset:
            return self.preset_v()
        return self.v1 + self.current * self.filter.r1_ohm

    def _update_frequency(self):
        on = self.controls.bias_en and self.controls.reg_en
        if on and self.railed_hz is not None and not self.controls.preset:
            self.frequency_hz = self.railed_hz
        else:
            self.frequency_hz = self.table.frequency(self.controls.band, self.vctrl()) if on else 0.0

    def rail(self, time_fs, f_hz):
        """Pin the ring at f_hz, whatever vctrl, while the loop is closed; None releases it."""
        if f_hz is not None and (not math.isfinite(f_hz) or f_hz <= 0):
            raise PlantError(f"railed frequency must be positive, not {f_hz!r}")
        self._advance(time_fs)
        self.railed_hz = f_hz
        self._update_frequency()

    def _set_pump(self, time_fs):
        if self.delay_fs:
            self.pending.append((time_fs + self.delay_fs, self._pump()))
        else:
            self.current = self._pump()

    def next_pump_fs(self):
        """Time at which a delayed pump change reaches vctrl, or None."""
        return self.pending[0][0] if self.pending else None

    def pump_edge(self, time_fs):
        self._advance(time_fs)
        while self.pending and self.pending[0][0] <= time_fs:
            self.current = self.pending.pop(0)[1]
        self._update_frequency()

    def _error(self, time_fs, error_s):
        # the pump's error is recorded; the window judges the skew, which carries the static offset too
        self.record.pfd_errors.append((time_fs, error_s))
        self.inwin = int(abs(error_s + self.offset_s) < self.window_s)

    def _advance(self, time_fs):
        if time_fs < self.time_fs:
            raise PlantError(f"time runs back from {self.time_fs} to {time_fs} fs")
        span = (time_fs - self.time_fs) * FS
        self.phase += self.frequency_hz * span
        if not self.controls.preset:
            self.v1 += self.current * span / (self.filter.c1_f + self.filter.c2_f)
            self.v1 = min(max(self.v1, 0.0), self.table.vdd)
        self.time_fs = time_fs

    def _pump(self):
        if not self.controls.cp_en:
            return 0.0
        unit = self.filter.current(self.controls.icp)
        if self.up_since is not None:
            return unit
        if self.down_since is not None:
            return -unit
        return 0.0

    # events
    def next_div_fs(self):
        """Time of the next divider edge at the present frequency, or None while the ring is off."""
        if self.ideal():
            if self.level_high:
                return max(self.last_rise_fs + IDEAL_PULSE_FS, self.time_fs)
            # An edge that fell due less than half a period ago, as when the offset has just moved
            # from late to early, is given now rather than dropped.
            candidate = self.last_ref_fs + self.ideal_offset_fs
            while candidate < self.time_fs - REF_PERIOD_FS // 2 or (
                    self.last_rise_fs is not None and candidate <= self.last_rise_fs + REF_PERIOD_FS // 2):
                candidate += REF_PERIOD_FS
            return max(candidate, self.time_fs)
        if self.frequency_hz <= 0:
            return None
        target = self.next_fall if self.level_high else self.next_rise
        ahead = max(target - self.phase, 0.0)
        return self.time_fs + max(0, round(ahead / self.frequency_hz / FS))

    def div_edge(self, time_fs, p, s):
        """Divider edge at time_fs with the P and S driven at that instant; returns div_clk."""
        self._advance(time_fs)
        if self.ideal():
            self.level_high = not self.level_high
            if self.level_high:
                self._rise(time_fs)
            return int(self.level_high)
        if not self.level_high:
            self.phase = self.next_rise
            self._rise(time_fs)
            if self.last_rise is not None:
                self.record.periods_cycles.append(self.next_rise - self.last_rise)
            self.last_rise = self.next_rise
            self.next_fall = self.next_rise + PULSE_CYCLES
            self.rise_code = (p, s)
            self.level_high = True
        else:
            self.phase = self.next_fall
            self.level_high = False
            self.loaded_n = self._load(p, s)
            self.next_rise = self.last_rise + self.loaded_n
        self._set_pump(time_fs)
        self._update_frequency()
        return int(self.level_high)

    def _rise(self, time_fs):
        self.last_rise_fs = time_fs
        if self.record_rises:
            self.record.rises_fs.append(time_fs)
        if self.up_since is not None:
            self._error(time_fs, (time_fs - self.up_since) * FS)
            self.up_since = None
        elif self.down_since is None:
            self.down_since = time_fs

    def steady(self):
        """Open loop, pump off, the divider's code loaded and legal: nothing moves until a control does."""
        p, s = self.rise_code
        return (bool(self.controls.preset) and not self.controls.cp_en and self.frequency_hz > 0
                and not self.pending and not self.ideal() and 3 * p + s == self.loaded_n and 3 <= p <= 6 and s <= 2)

    def resume(self, time_fs, periods, into_fs, high):
        """Take the divider back after `periods` whole periods and into_fs more of a steady clock."""
        self.record.periods_cycles.extend([float(self.loaded_n)] * periods)
        self.last_rise += periods * self.loaded_n
        self.last_rise_fs = time_fs - into_fs
        self.time_fs = time_fs
        self.phase = self.last_rise + into_fs * FS * self.frequency_hz
        self.level_high = high
        self.next_fall = self.last_rise + PULSE_CYCLES
        self.next_rise = self.last_rise + self.loaded_n
        self.up_since = self.down_since = None

    def _load(self, p, s):
        # a code that moves during the load pulse loads, bit by bit, whichever value counts shortest
        old_p, old_s = self.rise_code
        if (p, s) != (old_p, old_s):
            self.record.races += 1
            p, s = p & old_p, s & old_s
        if not (3 <= p <= 6 and s <= 2):
            self.record.invalid_codes += 1
        return max(3 * p + s, PULSE_CYCLES + 1)

    def ref_edge(self, time_fs, controls):
        """Reference edge at time_fs, with the controller's outputs as they stand."""
        self._advance(time_fs)
        self.last_ref_fs = time_fs
        if self.down_since is not None:
            self._error(time_fs, -(time_fs - self.down_since) * FS)
            self.down_since = None
        elif self.up_since is None:
            self.up_since = time_fs
        self.set_controls(time_fs, controls)

    def set_controls(self, time_fs, controls):
        was_ideal = self.ideal()
        if controls.preset and not self.controls.preset:
            self.preset_since = time_fs
            self.record.preset_rises_fs.append(time_fs)
        if self.controls.preset and not controls.preset:
            if not controls.cp_en:
                self.record.preset_falls_without_pump += 1
            self.record.preset_spans_fs.append(time_fs - self.preset_since)
        self.controls = controls
        if was_ideal and not self.ideal():
            # back on the ring: the pulse under way ends now
            if self.level_high:
                self.next_fall = self.phase
            else:
                self.next_rise = self.phase + 1.0
            self.last_rise = self.phase - (PULSE_CYCLES if self.level_high else 1.0)
        if controls.preset:
            self.v1 = self.preset_v()
        self._set_pump(time_fs)
        self._update_frequency()

