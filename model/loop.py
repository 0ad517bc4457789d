"""Small-signal loop: open-loop gain, closed-loop and error transfers, crossover and margin."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .parameters import ModelError

SCAN_POINTS = 481


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop at one lock point.

    G(s) = Icp K f_ref Z(s) Hreg(s) / s * exp(-s (T/2 + delay)), with Z the filter's impedance
    (R1 in series with C1, C2 in shunt), Hreg the regulator normalised to its DC gain, T the
    reference period and K = (1/f) df/dvctrl. The PFD's sampling is the exact delay of half a
    reference period.
    """

    icp_a: float
    gain_per_v: float
    f_ref_hz: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    delay_s: float = 0.0
    regulator: object = None
    sampling: bool = True

    @property
    def loop_delay_s(self):
        return self.delay_s + (0.5 / self.f_ref_hz if self.sampling else 0.0)

    def impedance(self, frequency_hz):
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        return (1 + s * self.r1_ohm * self.c1_f) / (s * (self.c1_f + self.c2_f) * (1 + s * self.r1_ohm * self.series_c))

    @property
    def series_c(self):
        return self.c1_f * self.c2_f / (self.c1_f + self.c2_f)

    def regulator_transfer(self, frequency_hz):
        if self.regulator is None:
            return np.ones_like(np.asarray(frequency_hz, dtype=float), dtype=complex)
        return self.regulator(frequency_hz)

    def open_loop(self, frequency_hz):
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        s = 2j * math.pi * frequency_hz
        forward = self.icp_a * self.gain_per_v * self.f_ref_hz * self.impedance(frequency_hz) / s
        return forward * self.regulator_transfer(frequency_hz) * np.exp(-s * self.loop_delay_s)

    def phase_deg(self, frequency_hz):
        """Open-loop phase, unwrapped as the sum of its terms."""
        omega = 2 * math.pi * np.asarray(frequency_hz, dtype=float)
        phase = (-math.pi + np.arctan(omega * self.r1_ohm * self.c1_f) - np.arctan(omega * self.r1_ohm * self.series_c)
                 - omega * self.loop_delay_s)
        if self.regulator is not None:
            phase = phase + self.regulator.phase_rad(frequency_hz)
        return np.degrees(phase)

    def closed_loop(self, frequency_hz):
        gain = self.open_loop(frequency_hz)
        return gain / (1 + gain)

    def error(self, frequency_hz):
        return 1 / (1 + self.open_loop(frequency_hz))

    def crossover_hz(self):
        """Lowest frequency at which |G| falls through one."""
        scan = np.logspace(3, math.log10(self.f_ref_hz / 2), SCAN_POINTS)
        magnitude = np.log(np.abs(self.open_loop(scan)))
        falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
        if magnitude[0] < 0 or not len(falls):
            raise ModelError("the open-loop gain does not cross one between 1 kHz and half the reference")
        low, high = scan[falls[0]], scan[falls[0] + 1]
        return float(brentq(lambda f: math.log(abs(complex(self.open_loop(f)))), low, high, xtol=1e-6 * low))

    def phase_margin_deg(self, crossover_hz=None):
        crossover_hz = self.crossover_hz() if crossover_hz is None else crossover_hz
        phase = float(self.phase_deg(crossover_hz))
        # the unwrapped sum must agree with the complex gain, which a sign error in G would break
        check = math.degrees(np.angle(complex(self.open_loop(crossover_hz))))
        if abs((phase - check + 180.0) % 360.0 - 180.0) > 1e-6:
            raise ModelError(f"open-loop phase {phase:.3f} deg disagrees with the gain's own angle {check:.3f} deg")
        return 180.0 + phase

    def step_error(self, times_s, span_hz=2e9, resolution_hz=25e3):
        """Phase error after a unit phase step at t = 0, e(t) = L^-1[1 / (s (1 + G))].

        The type-2 loop takes e(t) to zero, so the transform has no pole on the axis and e(t) is
        the cosine transform of its real part, summed on a uniform grid.
        """
        if self.regulator is not None:
            span_hz = min(span_hz, float(self.regulator.frequency_hz[-1]))
        frequency = np.arange(resolution_hz / 2, span_hz, resolution_hz)
        s = 2j * math.pi * frequency
        real = np.real(1 / (s * (1 + self.open_loop(frequency))))
        times_s = np.atleast_1d(np.asarray(times_s, dtype=float))
        weight = 2 * math.pi * resolution_hz * 2 / math.pi
        return np.array([weight * np.dot(real, np.cos(2 * math.pi * frequency * t)) for t in times_s])
