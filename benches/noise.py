"""Device-noise estimate at one lock point, for the random-jitter estimate of the model bench.

Every figure here is an estimate from device noise (.noise at frozen or static operating points)
and simulated sensitivities (charge kicks on the running ring), not a measured jitter.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, frequency, load_columns  # noqa: E402
from blocks import Blocks, choose_icp  # noqa: E402
from spice import REFERENCE_HZ, BenchError, bits, pfd_drivers  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "pfd", "charge_pump", "loop_filter", "regulator", "ring", "output_buffer", "prescaler",
         "swallow_counter", "program_counter"]

RING_NODES = ["n1", "n2", "n3"]
SETTLE_S = 7e-9
SETTLE_STEPS_PER_CYCLE = 50
SETTLE_KEPT_CYCLES = 8
STEPS_PER_CYCLE = 200
LEAD_CYCLES = 5
KICK_PHASES = 24
CHECK_EVERY = 4
KICK_SPACING = 3
KICK_FRACTION = 0.02
RECOVER_CYCLES = 1.0
DRIFT_DEGREE = 4
FROZEN_POINTS = 16
HARMONICS = 10
GRID = 240
NOISE_POINTS_PER_DECADE = 10
LINEARITY_LIMIT = 0.25
PFD_STOP = 9e-9
PUMP_TOP_HZ = 200e9
DIVIDER_PULSE = 0.6e-9

WIRES = """\
Cw_ibias_cp ibias_cp 0 {1f*wire}
Cw_ibias_ota ibias_ota 0 {1f*wire}
Cw_vmid vmid 0 {1f*wire}
Cw_vcal vcal 0 {1f*wire}
"""


# raw files and spectra

def read_raw(path):
    """Vectors of an ascii ngspice raw file with real values, as a dict of arrays by name.

    A name that appears twice keeps its first vector.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    try:
        head, body = text.split("\nValues:\n", 1)
    except ValueError:
        raise BenchError(f"{path}: no Values section") from None
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", head, re.M))
    if fields.get("Flags", "").strip() != "real":
        raise BenchError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count") from None
    listing = head.split("\nVariables:\n", 1)
    names = re.findall(r"^\s*\d+\s+(\S+)", listing[1], re.M) if len(listing) == 2 else []
    if len(names) != count or points < 1:
        raise BenchError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if numbers.size != points * (count + 1):
        raise BenchError(f"{path}: {numbers.size} values where {points} points of {count} variables need "
                         f"{points * (count + 1)}")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: holds a value that is not finite")
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def log_interp(grid, values, wanted):
    """Interpolation in log frequency and log density; values must be positive."""
    grid, values, wanted = (np.asarray(array, dtype=float) for array in (grid, values, wanted))
    if np.any(wanted < grid[0] * 0.999) or np.any(wanted > grid[-1] * 1.001):
        raise BenchError(f"frequencies {wanted.min():.3g} to {wanted.max():.3g} Hz lie outside the "
                         f"analysis, {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    logs = np.log(np.maximum(values, 1e-300))
    if values.ndim == 1:
        return np.exp(np.interp(np.log(wanted), np.log(grid), logs))
    return np.exp(np.stack([np.interp(np.log(wanted), np.log(grid), column) for column in logs.T], axis=1))


def noise_sweep(offsets, top=None):
    """ngspice noise sweep covering the offsets and, if given, up to top."""
    low = offsets.min() / 1.5
    high = max(offsets.max(), top or 0) * 1.5
    return f"dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g}"


def spectrum(bench, file):
    """Frequency and one-sided PSD (unit squared per Hz) from a wrdata file of onoise_spectrum."""
    data = load_columns(bench.folder / file, ["onoise_spectrum"])
    scale = next(name for name in data if name != "onoise_spectrum")
    density = data["onoise_spectrum"]
    if np.any(density <= 0):
        raise BenchError(f"{file}: a noise density is not positive")
    return data[scale], density ** 2


# ring: settled state, frozen operating points and kicks

def chain_body(vdd, band, vctrl, extra="", initial=".ic v(n1)=0"):
    """Bias, regulator, ring, output buffer and prescaler at a held vctrl, as the ring bench runs them."""
    tie = {2 - bit: vdd * value for bit, value in enumerate(bits(band, 3))}
    return f"""\
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {vctrl:.6g}
vband2 band2 0 {tie[2]:.6g}
vband1 band1 0 {tie[1]:.6g}
vband0 band0 0 {tie[0]:.6g}
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
* stands in for the pump's bias diode
Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
xregulator vdd 0 vdd ibias_ota vctrl vreg regulator
vload vreg vring 0
xring vring 0 vdd band2 band1 band0 n1 n2 n3 ring
xbuffer vdd 0 vring n1 n2 clk_out clk_div output_buffer
xprescaler vdd 0 clk_div vdd prescaled prescaler
Cload clk_out 0 {{20f*cscale}}
{WIRES}Cw_vreg vreg 0 {{1f*wire}}
Cw_n1 n1 0 {{1f*wire}}
Cw_n2 n2 0 {{1f*wire}}
Cw_n3 n3 0 {{1f*wire}}
Cw_clk_out clk_out 0 {{1f*wire}}
Cw_clk_div clk_div 0 {{1f*wire}}
Cw_prescaled prescaled 0 {{1f*wire}}
{extra}
{initial}
"""


HELD = {"vdd", "vctrl", "band0", "band1", "band2"}


def settle(bench, name, band, vctrl, f_out):
    """Runs the ring from rest and returns its last cycles, its period and its state at the end."""
    period = 1 / f_out
    step = period / SETTLE_STEPS_PER_CYCLE
    keep = SETTLE_S - SETTLE_KEPT_CYCLES * period
    bench.simulate(name, chain_body(bench.vdd, band, vctrl),
                   [f"tran {step:.6g} {SETTLE_S:.6g} {keep:.6g} {step:.6g}", "set filetype=ascii",
                    f"write {name}.raw"])
    vectors = read_raw(bench.folder / f"{name}.raw")
    for wanted in ["time", "v(vring)", "i(vload)", *(f"v({node})" for node in RING_NODES)]:
        if wanted not in vectors:
            raise BenchError(f"{name}.raw has no vector {wanted}")
    time = vectors["time"]
    if time[-1] < SETTLE_S * 0.999:
        raise BenchError(f"{name} ends at {time[-1]:.4g} s, short of {SETTLE_S:.4g} s")
    waves = {node: vectors[f"v({node})"] for node in RING_NODES}
    levels = {}
    for node, value in waves.items():
        if value.max() - value.min() < 0.05:
            raise BenchError(f"{node} swings only {value.max() - value.min():.3g} V: the ring is not running")
        levels[node] = (value.max() + value.min()) / 2
    rises = crossings(time, waves["n1"], levels["n1"], "rise")
    measured = 1 / frequency(rises)
    initial = []
    for key, value in vectors.items():
        node = re.fullmatch(r"v\(([^()#]+)\)", key)
        if node and node.group(1) not in HELD:
            initial.append(f"v({node.group(1)})={value[-1]:.9g}")
    lines = [".ic " + " ".join(initial[index:index + 6]) if index == 0 else "+ " + " ".join(initial[index:index + 6])
             for index in range(0, len(initial), 6)]
    return {"time": time, "waves": waves, "levels": levels, "rises": rises, "period": measured,
            "initial": "\n".join(lines), "vring": vectors["v(vring)"], "current": vectors["i(vload)"]}


def frozen_points(state, count=FROZEN_POINTS):
    """Phases and node voltages over the last whole cycle before the settled run ends."""
    period, rises = state["period"], state["rises"]
    if len(rises) < 2:
        raise BenchError("fewer than two rising crossings of n1 in the settled cycles")
    start = rises[-2]
    phases = np.arange(count) / count
    times = start + phases * period
    voltages = {node: np.interp(times, state["time"], wave) for node, wave in state["waves"].items()}
    voltages["vring"] = np.interp(times, state["time"], state["vring"])
    return phases, voltages


def frozen_noise(bench, name, band, voltages, offsets, f_out):
    """.noise of the ring with every node held at each frozen point, vreg held too (noiseless).

    Returns the frequency grid, a dict {(node, device, "flicker" or "rest"): array [point, frequency]}
    of one-sided noise current into each ring node (A^2/Hz), and the capacitance of n1 at each point
    from a 1 GHz ac run.
    """
    vdd = bench.vdd
    tie = {2 - bit: vdd * value for bit, value in enumerate(bits(band, 3))}
    count = len(voltages["n1"])
    body = f"""\
vdd vdd 0 {{vdd}}
vband2 band2 0 {tie[2]:.6g}
vband1 band1 0 {tie[1]:.6g}
vband0 band0 0 {tie[0]:.6g}
vsupply vring 0 {voltages["vring"][0]:.6g}
vf1 n1 0 dc {voltages["n1"][0]:.6g} ac 1
vf2 n2 0 dc {voltages["n2"][0]:.6g}
vf3 n3 0 dc {voltages["n3"][0]:.6g}
xring vring 0 vdd band2 band1 band0 n1 n2 n3 ring
hsense1 o1 0 vf1 1
hsense2 o2 0 vf2 1
hsense3 o3 0 vf3 1
.options sparse
"""
    sweep = noise_sweep(offsets, (HARMONICS + 0.5) * f_out)
    control = ["set filetype=ascii"]
    for point in range(count):
        control += [f"alter vsupply dc = {voltages['vring'][point]:.6g}",
                    *(f"alter vf{index + 1} dc = {voltages[node][point]:.6g}" for index, node in enumerate(RING_NODES))]
        for index in range(len(RING_NODES)):
            control += [f"noise v(o{index + 1}) vf1 {sweep} 1", "setplot noise1",
                        f"write {name}_{point}_{index}.raw", "destroy all"]
        control += ["ac lin 1 1e9 1e9", "let capacitance = abs(imag(i(vf1))) / (2 * pi * 1e9)",
                    f'echo "frozen point {point} capacitance $&capacitance"', "destroy all"]
    bench.simulate(name, body, control)

    log = (bench.folder / f"{name}.log").read_text(errors="replace")
    found = re.findall(r"^frozen point (\d+) capacitance (\S+)", log, re.M)
    if [int(point) for point, _ in found] != list(range(count)):
        raise BenchError(f"{name}.log gives {len(found)} capacitances for {count} frozen points")
    capacitance = np.array([float(value) for _, value in found])
    if not np.all(np.isfinite(capacitance) & (capacitance > 0)):
        raise BenchError(f"{name}: node capacitance {capacitance}")

    grid, sources = None, {}
    for point in range(count):
        for index, node in enumerate(RING_NODES):
            path = bench.folder / f"{name}_{point}_{index}.raw"
            vectors = read_raw(path)
            path.unlink()
            frequency = vectors.get("frequency")
            if frequency is None or "onoise_spectrum" not in vectors:
                raise BenchError(f"{name}_{point}_{index}.raw holds no noise spectrum")
            if grid is None:
                grid = frequency
            elif len(frequency) != len(grid) or not np.allclose(frequency, grid):
                raise BenchError(f"{name}_{point}_{index}.raw has another frequency grid")
            devices = [key[len("onoise_"):] for key in vectors
                       if key.startswith("onoise_") and f"{key}_1overf" in vectors]
            if not devices:
                raise BenchError(f"{name}_{point}_{index}.raw names no device contributions")
            total = np.zeros_like(grid)
            for device in devices:
                whole = vectors[f"onoise_{device}"] ** 2
                flicker = vectors[f"onoise_{device}_1overf"] ** 2
                total += whole
                for part, value in (("flicker", flicker), ("rest", np.maximum(whole - flicker, 0.0))):
                    sources.setdefault((node, device, part), np.zeros((count, len(grid))))[point] = value
            if not np.allclose(total, vectors["onoise_spectrum"] ** 2, rtol=0.05, atol=1e-40):
                raise BenchError(f"{name}_{point}_{index}.raw: device contributions do not add up to the total")
    return grid, sources, capacitance


def kick_plan(start, period, charge, phases=KICK_PHASES, check_every=CHECK_EVERY, spacing=KICK_SPACING,
              lead=LEAD_CYCLES):
    """Centre times and charges of the kicks: one at each of phases steps of the cycle, and twice the
    charge right after every check_every-th one for the linearity check. start is a rising crossing
    of n1.

    The charges alternate in sign, so that the even part of the response, which a kick of one sign
    would add to every sample, cancels in the sensitivity's DC value.
    """
    steps = []
    for index in range(phases):
        steps.append((index / phases, charge))
        if index % check_every == 0:
            steps.append((index / phases, 2 * charge))
    centres = np.array([start + (lead + spacing * number + phase) * period for number, (phase, _) in enumerate(steps)])
    charges = np.array([size * (-1) ** number for number, (_, size) in enumerate(steps)])
    return centres, charges, centres[-1] + (spacing + 1) * period


def kick_source(node, centres, charges, period):
    """A current source putting each charge onto node as a trapezoid of three steps."""
    edge = period / STEPS_PER_CYCLE
    width = 3 * edge
    points = [(0.0, 0.0)]
    for centre, charge in zip(centres, charges):
        current = charge / (2 * edge)
        start = centre - edge * 1.5
        points += [(start, 0.0), (start + edge, current), (start + 2 * edge, current), (start + width, 0.0)]
    chunks = [" ".join(f"{time:.9e} {value:.6e}" for time, value in points[index:index + 4])
              for index in range(0, len(points), 4)]
    lines = [f"ikick 0 {node} pwl({chunks[0]}"] + [f"+ {chunk}" for chunk in chunks[1:]]
    return "\n".join(lines) + ")", width


def node_crossings(time, waves, start, stop):
    """Rising and falling crossings of each ring node at its own mid level."""
    series = {}
    window = (time >= start) & (time <= stop)
    for node, value in waves.items():
        low, high = value[window].min(), value[window].max()
        if high - low < 0.05:
            raise BenchError(f"{node} swings only {high - low:.3g} V before the kicks: the ring is not running")
        for edge in ("rise", "fall"):
            series[(node, edge)] = crossings(time, value, (low + high) / 2, edge)
    return series


def kick_response(time, waves, centres, width, period, recover=RECOVER_CYCLES, degree=DRIFT_DEGREE):
    """Phase that each kick leaves on the ring, from one kicked transient.

    Every crossing of every node is fitted as an offset for its series, a period, a smooth drift
    (a polynomial in the cycle count for what is left of the settling) and a step for each kick.
    Crossings within recover periods after a kick are left out, since the ring is still settling
    there. Returns the kick phases in cycles after the preceding rising crossing of the first node,
    the phase shifts in radians (positive is earlier), the rms residual of the fit in seconds and
    the fitted period.
    """
    centres = np.asarray(centres, dtype=float)
    begin = centres[0] - 3 * period
    if begin < time[0] or centres[-1] + 2 * period > time[-1]:
        raise BenchError("the transient does not cover three periods before the first kick and two after the last")
    series = node_crossings(time, waves, begin, centres[0] - width)
    names = list(series)
    rows, targets = [], []
    for number, name in enumerate(names):
        crossings = series[name]
        crossings = crossings[crossings >= begin]
        for count, moment in enumerate(crossings):
            after = moment - (centres - width / 2)
            if np.any((after > 0) & (after < width + recover * period)):
                continue
            offset = np.zeros(len(names))
            offset[number] = 1.0
            rows.append(np.concatenate([offset, [count], (after > 0).astype(float)]))
            targets.append(moment)
    rows, targets = np.array(rows), np.array(targets)
    unknowns = len(names) + 1 + len(centres) + degree - 1
    if len(targets) < 2 * unknowns:
        raise BenchError(f"{len(targets)} crossings are too few to fit {len(centres)} kicks")
    counts = rows[:, len(names)]
    drift = [(counts / counts.max()) ** power for power in range(2, degree + 1)]
    design = np.column_stack([rows, *drift])
    solution, *_ = np.linalg.lstsq(design, targets, rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - targets) ** 2)))
    fitted = float(solution[len(names)])
    if not 0.9 * period < fitted < 1.1 * period:
        raise BenchError(f"fitted period {fitted:.4g} s is far from {period:.4g} s")
    delays = solution[len(names) + 1:len(names) + 1 + len(centres)]
    shifts = -2 * np.pi * delays / fitted

    reference = series[names[0]]
    previous = []
    for centre in centres:
        earlier = reference[reference < centre - width / 2]
        if not len(earlier):
            raise BenchError("a kick comes before the first rising crossing")
        previous.append(earlier[-1])
    phases = np.mod((centres - np.array(previous)) / fitted, 1.0)
    return phases, shifts, residual, fitted


def periodic_interp(phases, values, wanted):
    """Linear interpolation of samples over one cycle, wrapping at both ends."""
    order = np.argsort(phases)
    phases, values = np.asarray(phases, dtype=float)[order], np.asarray(values, dtype=float)[order]
    return np.interp(np.mod(wanted, 1.0), phases, values, period=1.0)


def isf_from_kicks(phases, shifts, charges):
    """Impulse sensitivity from the kicks, as phase shift per unit charge (rad/C) at each phase.

    The kicks of the smallest magnitude give the sensitivity; the larger ones are compared with it at
    their own phases. Returns the sorted phases, the sensitivity, and the rms departure of the larger
    kicks' sensitivity from it, relative to its rms (0 for a linear response).
    """
    phases, shifts, charges = (np.asarray(array, dtype=float) for array in (phases, shifts, charges))
    if not (len(phases) == len(shifts) == len(charges)) or np.any(charges == 0):
        raise BenchError("every kick needs a phase, a shift and a charge")
    smallest = np.isclose(np.abs(charges), np.abs(charges).min(), rtol=1e-6, atol=0)
    if np.count_nonzero(smallest) < 8:
        raise BenchError(f"{np.count_nonzero(smallest)} kicks of the smallest charge are too few for a sensitivity")
    order = np.argsort(phases[smallest])
    sensitivity_phase = phases[smallest][order]
    sensitivity = (shifts / charges)[smallest][order]
    gaps = np.diff(np.concatenate([sensitivity_phase, [sensitivity_phase[0] + 1]]))
    if gaps.max() > 3 / np.count_nonzero(smallest):
        raise BenchError(f"the kicks leave {gaps.max():.3f} of a cycle unsampled")
    scale = float(np.sqrt(np.mean(sensitivity ** 2)))
    if scale == 0:
        raise BenchError("the kicks moved the phase by nothing")
    larger = ~smallest
    if not np.any(larger):
        raise BenchError("no kick of larger charge to check linearity")
    expected = periodic_interp(sensitivity_phase, sensitivity, phases[larger])
    departure = float(np.sqrt(np.mean(((shifts / charges)[larger] - expected) ** 2)) / scale)
    return sensitivity_phase, sensitivity, departure


# phase noise

def node_delays(state):
    """Delay of each node's waveform behind n1's, in cycles, from the settled cycles."""
    period = state["period"]
    delays = {}
    reference = state["rises"][-2]
    for node in RING_NODES:
        rises = crossings(state["time"], state["waves"][node], state["levels"][node], "rise")
        rises = rises[rises >= reference - 1e-15]
        if not len(rises):
            raise BenchError(f"{node} has no rising crossing in the last settled cycle")
        delays[node] = float(np.mod((rises[0] - reference) / period, 1.0))
    return delays


def phase_noise(isf_phase, sensitivity, delays, frozen_phase, grid, sources, f0, offsets,
                harmonics=HARMONICS):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) at the offsets, an estimate from the
    cyclostationary effective sensitivity (Hajimiri and Lee).

    sensitivity is in rad/C at isf_phase for the node n1, and the node j is taken to have the same
    sensitivity delayed by delays[j] cycles. sources maps (node, ...) to the noise current density
    into that node (A^2/Hz) at each frozen phase and each grid frequency. Each source contributes
    |mean(g)|^2 S at the offset itself (flicker upconverts through the sensitivity's DC value) and
    2 |G_n|^2 at each harmonic n f0, where g = sensitivity x sqrt(S(x)), and what lies above the
    last harmonic is taken at the last one's level. Returns the total and the flicker part.
    """
    offsets = np.asarray(offsets, dtype=float)
    x = np.arange(GRID) / GRID
    tops = np.arange(1, harmonics + 1) * f0
    wanted = np.concatenate([offsets, tops])
    total = np.zeros(len(offsets))
    flicker = np.zeros(len(offsets))
    for key, density in sources.items():
        node = key[0]
        shape = periodic_interp(isf_phase, sensitivity, x - delays[node])
        amplitude = np.sqrt(log_interp(grid, density.T, wanted))
        amplitude = np.stack([periodic_interp(frozen_phase, row, x) for row in amplitude], axis=1)
        weighted = shape[:, None] * amplitude
        low = np.abs(weighted[:, :len(offsets)].mean(axis=0)) ** 2
        part = low.copy()
        coefficients = np.fft.rfft(weighted[:, len(offsets):], axis=0) / GRID
        for number in range(1, harmonics + 1):
            part += 2 * np.abs(coefficients[number, number - 1]) ** 2
        last = coefficients[:, -1]
        above = np.mean(weighted[:, -1] ** 2) - np.abs(last[0]) ** 2 - 2 * np.sum(np.abs(last[1:harmonics + 1]) ** 2)
        part += max(float(above), 0.0)
        total += part
        if key[-1] == "flicker":
            flicker += low
    omega = 2 * np.pi * offsets
    return total / omega ** 2, flicker / omega ** 2


# regulator and pump

def regulator_noise(bench, name, vctrl, load_ohm, offsets):
    """Output noise at vreg (V^2/Hz), vctrl noiseless, bias and OTA noise in, the ring as a resistor."""
    body = f"""\
vdd vdd 0 {{vdd}}
vctrl vctrl 0 dc {vctrl:.6g} ac 1
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
* stands in for the pump's bias diode
Nsink ibias_cp ibias_cp 0 0 nmos_lvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=1.78e-7 pdej=1.78e-7
xregulator vdd 0 vdd ibias_ota vctrl vreg regulator
* the running ring and buffer, as the resistor that draws their measured mean current
Rring vreg 0 {load_ohm:.6g}
{WIRES}Cw_vreg vreg 0 {{1f*wire}}
Cw_vctrl vctrl 0 {{1f*wire}}
.options sparse
"""
    bench.simulate(name, body, ["op", 'echo "regulator output $&v(vreg)"',
                                f"noise v(vreg) vctrl {noise_sweep(offsets)}", "setplot noise1",
                                f"wrdata {name}.txt onoise_spectrum"])
    log = (bench.folder / f"{name}.log").read_text(errors="replace")
    found = re.findall(r"^regulator output (\S+)", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{name}.log gives no regulator output level")
    grid, density = spectrum(bench, f"{name}.txt")
    return log_interp(grid, density, offsets), float(found[0])


def pump_controls(vdd, icp_code):
    return "\n".join(f"vicp{2 - bit} icp{2 - bit} 0 {vdd * value:.6g}" for bit, value in enumerate(bits(icp_code, 3)))


def pfd_overlap(bench, name, vctrl, icp_code):
    """Width of the PFD's joint up and dn pulse with the reference and divider edges aligned."""
    vdd = bench.vdd
    period = 1 / REFERENCE_HZ
    body = f"""\
vdrv vdrv 0 {{vdd}}
{pfd_drivers(f"pulse(0 {vdd:.6g} 1n 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
             f"pulse(0 {vdd:.6g} 1n 20p 20p {DIVIDER_PULSE:.6e} {period:.6e})")}vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{pump_controls(vdd, icp_code)}
vhold vctrl 0 {vctrl:.6g}
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
* ibias_ota ends in a diode like the regulator's
Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
xpfd vdd 0 ref div up upb dn dnb inwin pfd
* inwin into a flop-sized input
Ninwin_p inwin_q inwin vdd vdd pmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Ninwin_n inwin_q inwin 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
Cw_inwin inwin 0 {{1f*wire}}
xcp vdd 0 up upb dn dnb ibias_cp icp2 icp1 icp0 en vctrl charge_pump
{WIRES}Cw_ref ref 0 {{1f*wire}}
Cw_div div 0 {{1f*wire}}
Cw_up up 0 {{1f*wire}}
Cw_upb upb 0 {{1f*wire}}
Cw_dn dn 0 {{1f*wire}}
Cw_dnb dnb 0 {{1f*wire}}
Cw_vctrl vctrl 0 {{1f*wire}}
* both flops start cleared, as in the pump bench
.ic v(xpfd.uq)=0 v(xpfd.dq)=0
"""
    bench.simulate(name, body, [f"tran 2p {PFD_STOP:.6g} 0 5p", f"wrdata {name}.txt v(up) v(dn)"])
    data = bench.waveform(f"{name}.txt", PFD_STOP)
    return joint_width(data["time"], data["v(up)"], data["v(dn)"], vdd / 2, 1e-9 + period)


def joint_width(time, up, down, level, after):
    """Time that up and down are both above level in the first joint pulse after the given time."""
    both = ((np.asarray(up) > level) & (np.asarray(down) > level)).astype(float)
    starts = crossings(time, both, 0.5, "rise")
    ends = crossings(time, both, 0.5, "fall")
    starts = starts[starts > after]
    if not len(starts):
        raise BenchError("up and dn never overlap after the aligned edges")
    ends = ends[ends > starts[0]]
    if not len(ends):
        raise BenchError("the joint up and dn pulse does not end")
    # both is a step of the two thresholds, so take the crossing times of the signals themselves
    rises = [crossings(time, wave, level, "rise") for wave in (up, down)]
    falls = [crossings(time, wave, level, "fall") for wave in (up, down)]
    start = max(edges[(edges > starts[0] - 50e-12) & (edges <= ends[0])].max(initial=-np.inf) for edges in rises)
    end = min(edges[edges >= starts[0]].min(initial=np.inf) for edges in falls)
    width = end - start
    if not 0 < width < 1e-9:
        raise BenchError(f"joint up and dn pulse of {width:.4g} s")
    return float(width)


def pump_noise(bench, name, vctrl, icp_code, offsets):
    """Frequency grid and output current noise into a held vctrl (A^2/Hz) with up and dn both on,
    bias noise in, from the offsets up to far above the reference rate."""
    vdd = bench.vdd
    body = f"""\
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
{pump_controls(vdd, icp_code)}
vhold vctrl 0 dc {vctrl:.6g} ac 1
hsense sense 0 vhold 1
xbias vdd 0 vdd 0 0 ibias_cp ibias_ota vmid vcal bias
* ibias_ota ends in a diode like the regulator's
Nota ibias_ota ibias_ota 0 0 nmos_lvt l=20n nfin=8 asej=8e-15 adej=8e-15 psej=5.02e-7 pdej=5.02e-7
xcp vdd 0 up upb dn dnb ibias_cp icp2 icp1 icp0 en vctrl charge_pump
{WIRES}Cw_vctrl vctrl 0 {{1f*wire}}
.options sparse
"""
    bench.simulate(name, body, [f"noise v(sense) vhold {noise_sweep(offsets, PUMP_TOP_HZ)}", "setplot noise1",
                                f"wrdata {name}.txt onoise_spectrum"])
    return spectrum(bench, f"{name}.txt")


def gated_noise(grid, density, fraction, offsets, rate=REFERENCE_HZ):
    """One-sided PSD at the offsets of a stationary noise current that reaches the output only during
    a rectangular window of the given fraction of each reference period.

    Each band of the source at m times the rate folds down with the window's coefficient
    (fraction x sinc(m x fraction))^2, so white noise comes out at fraction x S and noise slower than
    the window at fraction^2 x S. What lies above the analysed folds is taken at the top's level.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not 0 < fraction < 1:
        raise BenchError(f"on fraction {fraction} is not between 0 and 1")
    if offsets.max() >= rate / 2:
        raise BenchError("offsets must lie below half the reference rate")
    folds = int(grid[-1] / 1.001 / rate) - 1
    if folds < 3 / fraction:
        raise BenchError(f"the noise analysis reaches {grid[-1]:.3g} Hz, too few folds for a {fraction:.3g} window")
    numbers = np.arange(-folds, folds + 1)
    weights = (fraction * np.sinc(numbers * fraction)) ** 2
    result = np.zeros(len(offsets))
    for number, weight in zip(numbers, weights):
        result += weight * log_interp(grid, density, np.abs(offsets - number * rate))
    result += max(fraction - weights.sum(), 0.0) * density[-1]
    return result


# one lock point

def measure(bench, band, vctrl, icp_code, f_out, offsets):
    """Device-noise estimate at one lock point, for the random-jitter estimate; not a measured jitter.

    bench is a Blocks runner on the corner's header and netlists, f_out the expected ring frequency.
    Returns one-sided PSDs as arrays at the offsets (Hz):
    ring_phase, the free-running phase noise of the ring and so of clk_out (rad^2/Hz), vreg held
    noiseless and the buffer taken as noiseless, from the ring's impulse sensitivity (charge kicks on
    n1 in one transient) and .noise of every ring device at frozen points of the cycle;
    vreg_v, the regulator's output noise (V^2/Hz), vctrl noiseless, bias and OTA noise in, the ring
    and buffer standing as the resistor that draws their mean current;
    pump_i, the pump's output current noise into vctrl (A^2/Hz) with up and dn both on, times the
    on fraction, which is the PFD's joint up and dn pulse width (simulated here with the edges
    aligned and the pump as its load) over the reference period. pump_i_gated is the same source
    folded through that window instead, which takes noise slower than the window at the square of
    the fraction. isf_rms and isf_dc are of the normalised sensitivity (rad/C times q_max).
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 2 or np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
        raise BenchError("offsets must be rising positive frequencies")
    if not 0 <= band <= 7 or not 0 <= icp_code <= 7:
        raise BenchError(f"band {band} and icp code {icp_code} must lie in 0 to 7")
    tag = f"noise_b{band}_{f_out / 1e6:.0f}"
    names = [f"{tag}_{step}" for step in ("settle", "frozen", "kicks", "regulator", "pfd", "pump")]
    settle_name, frozen_name, kicks_name, regulator_name, pfd_name, pump_name = names

    state = settle(bench, settle_name, band, vctrl, f_out)
    period = state["period"]
    if abs(period * f_out - 1) > 0.05:
        raise BenchError(f"the ring runs at {1 / period:.4g} Hz, more than 5 % from {f_out:.4g} Hz")
    frozen_phase, voltages = frozen_points(state)
    grid, sources, capacitance = frozen_noise(bench, frozen_name, band, voltages, offsets, 1 / period)
    swing = float(state["waves"]["n1"].max() - state["waves"]["n1"].min())
    q_max = float(capacitance.mean() * swing)

    # the kicked run starts from the settled state, so its first rising crossing of n1 is known
    first_rise = state["rises"][-1] - SETTLE_S + period
    centres, charges, stop = kick_plan(first_rise, period, KICK_FRACTION * q_max)
    source, width = kick_source("n1", centres, charges, period)
    step = period / STEPS_PER_CYCLE
    bench.simulate(kicks_name, chain_body(bench.vdd, band, vctrl, source, state["initial"]),
                   [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                    f"wrdata {kicks_name}.txt {' '.join(f'v({node})' for node in RING_NODES)}"])
    data = bench.waveform(f"{kicks_name}.txt", stop)
    phases, shifts, residual, fitted = kick_response(data["time"], {node: data[f"v({node})"] for node in RING_NODES},
                                                     centres, width, period)
    spread = float(np.sqrt(np.mean(shifts ** 2))) * fitted / (2 * np.pi)
    if residual > 0.1 * spread:
        raise BenchError(f"the kicks' rms delay of {spread:.3g} s is lost in a fit residual of {residual:.3g} s")
    isf_phase, sensitivity, departure = isf_from_kicks(phases, shifts, charges)
    if departure > LINEARITY_LIMIT:
        raise BenchError(f"kicks of twice the charge depart {100 * departure:.0f} % from the sensitivity")
    delays = node_delays(state)
    ring_phase, ring_flicker = phase_noise(isf_phase, sensitivity, delays, frozen_phase, grid, sources,
                                           1 / fitted, offsets)

    vring = float(state["vring"].mean())
    current = float(state["current"].mean())
    if current <= 0:
        raise BenchError(f"the ring draws {current:.3g} A from vreg")
    load = vring / current
    vreg_v, vreg_dc = regulator_noise(bench, regulator_name, vctrl, load, offsets)
    overlap = pfd_overlap(bench, pfd_name, vctrl, icp_code)
    on_fraction = overlap * REFERENCE_HZ
    pump_grid, pump_density = pump_noise(bench, pump_name, vctrl, icp_code, offsets)
    pump_on = log_interp(pump_grid, pump_density, offsets)
    pump_gated = gated_noise(pump_grid, pump_density, on_fraction, offsets)

    isf = sensitivity * q_max
    grid_x = np.arange(GRID) / GRID
    fine = periodic_interp(isf_phase, isf, grid_x)
    return {
        "f_hz": offsets,
        "ring_phase": ring_phase,
        "ring_phase_flicker": ring_flicker,
        "vreg_v": vreg_v,
        "pump_i": pump_on * on_fraction,
        "pump_i_on": pump_on,
        "pump_i_gated": pump_gated,
        "pump_on_fraction": on_fraction,
        "pfd_overlap_s": overlap,
        "isf_rms": float(np.sqrt(np.mean(fine ** 2))),
        "isf_dc": float(np.mean(fine)),
        "isf_phase": isf_phase,
        "isf": isf,
        "isf_linearity": departure,
        "kick_charge_c": float(np.abs(charges).min()),
        "kick_fit_residual_s": residual,
        "q_max": q_max,
        "node_capacitance_f": float(capacitance.mean()),
        "node_swing_v": swing,
        "ring_period_s": fitted,
        "node_delays_cycles": [delays[node] for node in RING_NODES],
        "vreg_load_ohm": load,
        "vreg_load": "static: mean vreg over the mean current of ring and buffer",
        "vreg_dc_v": vreg_dc,
        "vring_v": vring,
        "ring_current_a": current,
        "cpu_s": float(sum(bench.cpu[name] for name in names)),
    }


# standalone run at ss

def level_point(bench, middle_frequencies, target, name):
    """Band whose mid-rail frequency lies nearest the target, then the lock vctrl and K by a secant."""
    middle = bench.vdd / 2
    band = int(np.argmin([abs(np.log(value / target)) for value in middle_frequencies]))
    guess = middle + np.log(target / middle_frequencies[band]) / 3.0
    near = [guess - 0.01, guess + 0.01]
    fine = bench.ring_frequencies(name, [(band, vctrl) for vctrl in near])
    if not fine[1] > fine[0]:
        raise BenchError(f"band {band} does not rise with vctrl near {guess:.4f} V")
    gain = float(np.log(fine[1] / fine[0]) / 0.02)
    vlock = guess + float(np.log(target / np.sqrt(fine[0] * fine[1]))) / gain
    return band, vlock, gain


def integrated(offsets, density):
    """Square root of the PSD integrated over the offsets (trapezoid in log frequency)."""
    offsets, density = np.asarray(offsets), np.asarray(density)
    return float(np.sqrt(np.trapezoid(density * offsets, np.log(offsets))))


def main():
    folder = Path(os.environ.get("NOISE_DIR", ROOT / "build" / "noise"))
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header.write_text(f"* ss corner\n.include {pdk}/asap7/models/ngspice/7nm_SS.pm\n.option seed=1\n.temp 105\n"
                      ".param vdd=0.665\n.param rscale=1.15\n.param cscale=1.15\n.param wire=1\n")
    bench = Blocks(folder, header, [ROOT / "circuits" / f"{cell}.sp" for cell in CELLS], 0.665,
                   log=lambda text: print(text, file=sys.stderr, flush=True))
    offsets = np.logspace(4, 8, 21)
    failed = False
    try:
        middle_frequencies = bench.ring_frequencies("noise_bands", [(band, bench.vdd / 2) for band in range(8)])
    except (BenchError, MeasureError) as failure:
        print(f"noise estimate failed at the band sweep: {failure}", file=sys.stderr)
        return 1
    for level, target in ((0, 2.5e9), (10, 5.0e9)):
        try:
            band, vlock, gain = level_point(bench, middle_frequencies, target, f"noise_lock{level}")
            icp_code = choose_icp(gain)
            result = measure(bench, band, vlock, icp_code, target, offsets)
        except (BenchError, MeasureError) as failure:
            print(f"noise estimate at level {level} failed: {failure}", file=sys.stderr)
            failed = True
            continue
        at = int(np.argmin(np.abs(np.log(offsets / 1e6))))
        print(f"level {level}: band {band}, vctrl {vlock:.4f} V, K {gain:.2f} /V, icp code {icp_code} "
              f"(device-noise estimate, ss)")
        print(f"  ring phase noise estimate at 1 MHz       {10 * np.log10(result['ring_phase'][at] / 2):.1f} dBc/Hz "
              f"(S_phi {result['ring_phase'][at]:.3g} rad^2/Hz, flicker part {result['ring_phase_flicker'][at]:.3g})")
        print(f"  ring open-loop phase estimate 10k-100M   {integrated(offsets, result['ring_phase']):.3g} rad rms")
        print(f"  isf rms {result['isf_rms']:.3f}, dc {result['isf_dc']:.4f}, q_max {result['q_max'] * 1e15:.2f} fC, "
              f"linearity {100 * result['isf_linearity']:.1f} %, "
              f"fit residual {result['kick_fit_residual_s'] * 1e15:.1f} fs")
        print(f"  vreg noise estimate at 1 MHz             {np.sqrt(result['vreg_v'][at]) * 1e9:.2f} nV/rtHz "
              f"(load {result['vreg_load_ohm']:.0f} ohm, static)")
        print(f"  vreg integrated estimate 10k-100M        {integrated(offsets, result['vreg_v']) * 1e6:.2f} uV rms")
        print(f"  pump noise estimate at 1 MHz, averaged   {np.sqrt(result['pump_i'][at]) * 1e12:.3f} pA/rtHz "
              f"(on {np.sqrt(result['pump_i_on'][at]) * 1e12:.2f} pA/rtHz, "
              f"fraction {result['pump_on_fraction']:.4f} from a {result['pfd_overlap_s'] * 1e12:.1f} ps overlap, "
              f"gated window {np.sqrt(result['pump_i_gated'][at]) * 1e12:.3f} pA/rtHz)")
        print(f"  pump integrated estimate 10k-100M        {integrated(offsets, result['pump_i']) * 1e9:.3f} nA rms")
        print(f"  cpu {result['cpu_s']:.1f} s")
    print(f"noise bench cpu {sum(bench.cpu.values()):.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
