"""Output phase noise of each source through the loop, and the integrated jitter.

This is an estimate: the sources are device noise at their operating points (.noise) and the
ring's phase noise from its simulated impulse sensitivity, combined through the small-signal loop.
The reference is taken as noiseless.
"""

import math

import numpy as np

from .loop import Loop
from .parameters import NOISE_SPAN_HZ

BOLTZMANN = 1.380649e-23
INTEGRATION_POINTS = 4001
SOURCES = ("ring", "vreg", "r1", "pump")


def resample(frequency_hz, psd, grid_hz):
    """A one-sided PSD on a finer grid, interpolated as a power law between its points."""
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(grid_hz), np.log(frequency_hz), np.log(np.maximum(psd, floor))))


def integrate(frequency_hz, psd, span_hz=NOISE_SPAN_HZ):
    """Variance of a one-sided PSD over span_hz, the PSD read as a power law between its points."""
    grid = np.logspace(math.log10(span_hz[0]), math.log10(span_hz[1]), INTEGRATION_POINTS)
    return float(np.trapezoid(resample(frequency_hz, psd, grid), grid))


def source_transfers(loop, corner, f_out_hz, frequency_hz):
    """|transfer|^2 to output phase (rad^2/Hz) for each source's own PSD unit.

    ring: free-running phase through E. vreg: volts at vreg through K f_out / G and E. r1: the
    resistor's own voltage through the filter to vctrl, then the ring and E. pump: current into
    vctrl through Z, the ring and E.
    """
    s = 2j * math.pi * frequency_hz
    error = loop.error(frequency_hz)
    regulator = loop.regulator_transfer(frequency_hz)
    gain_hz = loop.gain_per_v * f_out_hz
    integrator = 2 * math.pi * gain_hz / s
    series_c = loop.c1_f + loop.c2_f + s * loop.r1_ohm * loop.c1_f * loop.c2_f
    return {
        "ring": np.abs(error) ** 2,
        "vreg": np.abs(integrator / corner.regulator.gain * error) ** 2,
        "r1": np.abs(loop.c1_f / series_c * regulator * integrator * error) ** 2,
        "pump": np.abs(loop.impedance(frequency_hz) * regulator * integrator * error) ** 2,
    }


def noise_loop(corner, entry):
    table = corner.table(corner.temp_c)
    return Loop(icp_a=corner.icp_a(entry.icp_code), gain_per_v=table.gain(entry.band, entry.vctrl_v),
                f_ref_hz=corner.f_ref_hz, r1_ohm=corner.r1_ohm, c1_f=corner.c1_f, c2_f=corner.c2_f,
                delay_s=corner.pfd_delay_s + corner.divider_delay_s, regulator=corner.regulator)


def output_spectra(corner, level, frequency_hz=None):
    """Output phase PSD of each source (rad^2/Hz, one-sided) on frequency_hz for a noise level."""
    entry = corner.noise[level]
    measured = corner.noise_f_hz
    if frequency_hz is None:
        frequency_hz = np.logspace(math.log10(NOISE_SPAN_HZ[0]), math.log10(NOISE_SPAN_HZ[1]), INTEGRATION_POINTS)
    loop = noise_loop(corner, entry)
    transfers = source_transfers(loop, corner, entry.f_out_hz, frequency_hz)
    thermal = 4 * BOLTZMANN * (corner.temp_c + 273.15) * corner.r1_ohm
    sources = {
        "ring": resample(measured, entry.ring_phase, frequency_hz),
        "vreg": resample(measured, entry.vreg_v, frequency_hz),
        "r1": np.full_like(frequency_hz, thermal),
        "pump": resample(measured, entry.pump_i, frequency_hz),
    }
    return frequency_hz, {name: sources[name] * transfers[name] for name in SOURCES}


def jitter(corner, level):
    """rms jitter (s) from 10 kHz to 100 MHz, in all and for each source."""
    frequency, spectra = output_spectra(corner, level)
    f_out = corner.noise[level].f_out_hz
    shares = {name: math.sqrt(float(np.trapezoid(psd, frequency))) / (2 * math.pi * f_out)
              for name, psd in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return total, shares


def plot_phase_noise(corner, level, path, note=None):
    """Phase noise L(f) = S_phi/2 of each source and the total, as a PNG; note names the run in the title."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency, spectra = output_spectra(corner, level)
    total = sum(spectra.values())
    entry = corner.noise[level]
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    labels = {"ring": "ring", "vreg": "regulator (vreg)", "r1": "R1 thermal", "pump": "charge pump"}
    for name in SOURCES:
        axes.semilogx(frequency, 10 * np.log10(spectra[name] / 2), label=labels[name])
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.semilogx(frequency, 10 * np.log10(resample(corner.noise_f_hz, entry.ring_phase, frequency) / 2), "k:",
                  label="ring, free-running")
    seconds, _ = jitter(corner, level)
    title = (f"{entry.f_out_hz / 1e9:.2f} GHz at {corner.name}, {corner.temp_c:g} C: "
             f"{seconds * 1e12:.2f} ps rms (model estimate)")
    axes.set_title(title if note is None else f"{title}\n{note}", fontsize=9)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -200))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path
