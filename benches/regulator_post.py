"""Regulator figures from the vctrl sweep and the step responses of the small-signal copies."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, load_wrdata

POINTS = [0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50]
LEAD = 6e-9
HOLD = 6e-9
WINDOW = 3e-9
LOADS = ["020", "035", "050"]
SUPPLY_STEP = 20e-9
CONTROL_STEP = 120e-9
LOOP_FREQUENCY = 11.4e6
NOISE_BAND = (100e3, 100e6)


def window_means(columns, names):
    """Mean of each named column over the last WINDOW of every vctrl step."""
    time = columns["time"]
    means = {name: [] for name in names}
    for index in range(len(POINTS)):
        stop = LEAD + (index + 1) * HOLD
        inside = (time >= stop - WINDOW) & (time <= stop)
        if np.count_nonzero(inside) < 20:
            raise MeasureError(f"too few samples in the step ending at {stop:g} s")
        for name in names:
            means[name].append(float(np.mean(columns[name][inside])))
    return {name: np.array(values) for name, values in means.items()}


def transfer(time, stimulus, response, start, stop, frequencies):
    """Transfer from stimulus to response at each frequency, from a step between start and stop.

    The derivatives of both waveforms are taken as impulse trains, so the transfer is the
    ratio of their Fourier sums. The response must have settled before stop.
    """
    after = (time >= start) & (time <= stop)
    t = time[after]
    dx = np.diff(stimulus[after])
    dy = np.diff(response[after])
    if abs(np.sum(dx)) < 1e-4:
        raise MeasureError("the stimulus step is missing")
    tail = response[after][-100:]
    if np.ptp(tail) > 0.02 * abs(np.sum(dy)) + 2e-6:
        raise MeasureError("the step response has not settled by the end of the run")
    mid = 0.5 * (t[1:] + t[:-1])
    phase = np.exp(-2j * np.pi * np.outer(frequencies, mid))
    return (phase @ dy) / (phase @ dx)


def bandwidth(frequencies, response):
    """First frequency at which the magnitude falls 3 dB below the lowest frequency's."""
    gain = 20 * np.log10(np.abs(response))
    below = np.nonzero(gain < gain[0] - 3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the closed-loop gain never falls 3 dB")
    upper = below[0]
    lower = upper - 1
    share = (gain[lower] - (gain[0] - 3.0)) / (gain[lower] - gain[upper])
    return 10 ** (np.log10(frequencies[lower]) + share * np.log10(frequencies[upper] / frequencies[lower]))


def peaking(response):
    """Largest closed-loop gain over that at the lowest frequency, in dB; 0 when nothing rises."""
    size = np.abs(np.asarray(response))
    if size.ndim != 1 or len(size) < 2 or not np.all(np.isfinite(size) & (size > 0)):
        raise MeasureError("the closed-loop response needs two or more finite, nonzero points")
    gain = 20 * np.log10(size)
    return float(max(0.0, np.max(gain) - gain[0]))


def noise_density(frequency, spectrum, band=NOISE_BAND):
    """RMS density of a one-sided noise spectrum (V/rtHz) over band, in V/rtHz.

    The power is integrated by the trapezoid rule and spread over the band, so the figure is
    the flat density that carries the same power.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    low, high = band
    if frequency.shape != spectrum.shape or frequency.ndim != 1 or len(frequency) < 10:
        raise MeasureError("a noise spectrum needs ten or more points, one density for each frequency")
    if not (np.all(np.isfinite(spectrum)) and np.all(spectrum >= 0)):
        raise MeasureError("the noise spectrum holds a negative or non-finite density")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise MeasureError(f"the noise spectrum spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                           f"not {low:.3g} to {high:.3g} Hz")
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    power = np.trapezoid(spectrum[inside] ** 2, frequency[inside])
    return float(np.sqrt(power / (frequency[inside][-1] - frequency[inside][0])))


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    sweep = load_wrdata(run / "sweep.txt")
    names = ["v(vctrl)", "v(vreg)", "vsd", "vdsat", "iring"]
    for name in names:
        if name not in sweep:
            raise MeasureError(f"sweep.txt has no column {name}")
    if sweep["time"][-1] < (LEAD + len(POINTS) * HOLD) * 0.999:
        raise MeasureError("the sweep stopped early")
    means = window_means(sweep, names)
    ctrl = means["v(vctrl)"]
    if np.max(np.abs(ctrl - np.array(POINTS))) > 1e-3:
        raise MeasureError(f"vctrl steps are not where expected: {ctrl}")
    gain = means["v(vreg)"] / ctrl
    margin = 1e3 * (means["vsd"] - means["vdsat"])

    steps = load_wrdata(run / "steps.txt")
    time = steps["time"]
    if time[-1] < CONTROL_STEP + 24e-9:
        raise MeasureError("the step run stopped early")
    frequencies = np.logspace(5, 10.3, 400)
    rejection_dc, rejection_1mhz, bandwidths, lags, peaks = [], [], [], [], []
    for load in LOADS:
        vdd, ctrl, vreg = (steps[f"v({node}{load})"] for node in ("vdd_step", "vctrl_step", "vreg_step"))
        supply = transfer(time, vdd, vreg, SUPPLY_STEP - 1e-9, CONTROL_STEP - 1e-9, np.array([1e3, 1e6]))
        rejection_dc.append(-20 * np.log10(abs(supply[0])))
        rejection_1mhz.append(-20 * np.log10(abs(supply[1])))
        closed = transfer(time, ctrl, vreg, CONTROL_STEP - 1e-9, time[-1], frequencies)
        bandwidths.append(bandwidth(frequencies, closed))
        peaks.append(peaking(closed))
        lag = transfer(time, ctrl, vreg, CONTROL_STEP - 1e-9, time[-1], np.array([1e3, LOOP_FREQUENCY]))
        lags.append(-np.degrees(np.angle(lag[1] / lag[0])))

    noise = load_wrdata(run / "noise.txt")
    if "frequency" not in noise or "onoise_spectrum" not in noise:
        raise MeasureError("noise.txt needs the columns frequency and onoise_spectrum")
    density = noise_density(noise["frequency"], noise["onoise_spectrum"])
    spot = np.interp([1e6, 10e6], noise["frequency"], noise["onoise_spectrum"])

    for point, vreg, ratio, pad, current in zip(POINTS, means["v(vreg)"], gain, margin, means["iring"]):
        print(f"vctrl {point:.2f} V: vreg {vreg:.4f} V, gain {ratio:.4f}, margin {pad:.1f} mV, ring {1e3 * current:.3f} mA")
    for load, bw, peak, dc, low, lag in zip(LOADS, bandwidths, peaks, rejection_dc, rejection_1mhz, lags):
        print(f"load at vctrl 0.{load[1:]} V: bandwidth {bw / 1e6:.1f} MHz, peaking {peak:.2f} dB, rejection {dc:.1f} dB "
              f"at dc and {low:.1f} dB at 1 MHz, lag {lag:.2f} deg at 11.4 MHz")
    print(f"gain_min = {np.min(gain):.4f}")
    print(f"gain_max = {np.max(gain):.4f}")
    print(f"sat_margin_mv = {np.min(margin):.1f}")
    print(f"vreg_max_v = {np.max(means['v(vreg)']):.4f}")
    print(f"ring_max_ma = {1e3 * np.max(means['iring']):.3f}")
    print(f"psrr_db_dc = {min(rejection_dc):.1f}")
    print(f"psrr_db_1mhz = {min(rejection_1mhz):.1f}")
    print(f"bw_mhz = {min(bandwidths) / 1e6:.1f}")
    print(f"peaking_db = {max(peaks):.2f}")
    print(f"lag_11mhz_deg = {max(lags):.2f}")
    print(f"vreg_noise_nv = {1e9 * density:.3f}")
    print(f"vreg_noise_1mhz_nv = {1e9 * spot[0]:.3f}")
    print(f"vreg_noise_10mhz_nv = {1e9 * spot[1]:.3f}")


if __name__ == "__main__":
    main()
