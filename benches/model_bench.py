"""Bench model: the corner's block measurements, then the phase-domain model's figures on them."""

import math
import os
import re
import sys
import time
import types
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from blocks import (TEMPERATURES_C, Blocks, check_parameters, choose, common_parameters,  # noqa: E402
                    corner_parameters, json_text, measure_parameters, plain, predicted_lock, table_points)
from spice import (REFERENCE_HZ, ROOT, TARGET_HZ, WINDOW_V, BenchError, Stopwatch, checked_figures,  # noqa: E402
                   coverage_run)

MODEL_FIGURES = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_2g5_ps", "jitter_5g0_ps", "supply_jitter_pp_ps",
                 "supply_jitter_loop_pp_ps", "supply_jitter_buffer_pp_ps", "supply_jitter_divider_pp_ps", "relock_ns",
                 "uncovered_levels"]


class MeasuredCurves:
    """Band curves at one temperature, each over the points measured for it so far.

    Between a band's points ln f is the model's monotone cubic, whose piece next to a window end
    rests on the three points nearest that end. A lock point is judged against the window's
    guard, so a curve is only needed out to the end that some level's frequency lies toward.
    """

    def __init__(self, window):
        self.window = window
        self.points = {band: {} for band in range(8)}

    def add(self, band, points, frequencies):
        self.points[band].update((float(point), float(value)) for point, value in zip(points, frequencies))

    def curve(self, band):
        points = sorted(self.points[band])
        values = np.array([self.points[band][point] for point in points])
        if len(points) < 2 or np.any(values <= 0) or np.any(np.diff(values) <= 0):
            raise BenchError(f"band {band} has no rising curve: {dict(zip(points, values))}")
        return points, values

    def frequency(self, band, vctrl):
        for point, value in self.points[band].items():
            if abs(point - vctrl) < 1e-9:
                return value
        raise BenchError(f"band {band} is not measured at {vctrl:.4f} V")

    def lock(self, band, frequency_hz):
        from model.parameters import BandTable
        points, values = self.curve(band)
        if frequency_hz < values[0] and points[0] > self.window[0] + 1e-9 \
                or frequency_hz > values[-1] and points[-1] < self.window[1] - 1e-9:
            raise BenchError(f"band {band} is not measured out to {frequency_hz / 1e9:.3f} GHz")
        return BandTable(points, np.log(values)[np.newaxis, :]).lock(0, frequency_hz)


def coverage_corner(params, tables):
    """The entries the coverage reads, checked, with the measured curves at each temperature end."""
    check = plain(params)
    for name in ("vmid_v", "vcal_high_v", "vcal_low_v", "f_ref_hz", "calibration_temp_c"):
        if not isinstance(check.get(name), float) or not math.isfinite(check[name]):
            raise BenchError(f"parameter {name} is missing or not finite")
    if set(tables) != set(TEMPERATURES_C):
        raise BenchError(f"curves at {sorted(tables)} C, not at both temperature ends")
    return types.SimpleNamespace(tables=tables, vmid_v=check["vmid_v"], vcal_high_v=check["vcal_high_v"],
                                 vcal_low_v=check["vcal_low_v"], f_ref_hz=check["f_ref_hz"],
                                 window_v=tuple(check["window_v"]), calibration_temp_c=check["calibration_temp_c"])


def coverage_figures(corner):
    """Levels left uncovered by a calibration at the corner's calibration temperature, judged at both ends."""
    from model import coverage
    for item in coverage.calibrate(corner, corner.calibration_temp_c):
        if not item.covered:
            print(f"level {item.level} uncovered, bands {item.bands}: {item.reason}", file=sys.stderr)
    return {"uncovered_levels": coverage.uncovered_levels(corner)}


def kept_frequencies(corner):
    """Output frequency of each level that the search keeps on a band, by band, at any counting error."""
    from model import coverage
    kept = {}
    for level, choices in coverage.search_outcomes(corner, corner.calibration_temp_c).items():
        for choice in choices:
            if choice.accepted:
                kept.setdefault(choice.band, set()).add(coverage.f_out_hz(level, corner.f_ref_hz))
    return kept


def measure_ends(bench, corner, points, kept):
    """The kept bands at the other temperature end, then each curve out to the window end a level needs."""
    calibration = corner.calibration_temp_c
    other = next(end for end in TEMPERATURES_C if end != calibration)
    middle = points[2:5]
    # a ring runs up to 1.45 times faster at 105 C than at 0 C
    longest, fastest = (1.3, 0.65) if other > calibration else (1.6, 0.95)
    for band in sorted(kept, reverse=True):
        rates = np.array([corner.tables[calibration].frequency(band, point) for point in middle])
        found = bench.band_curve(f"middle_{other:g}c_b{band}", band, middle, longest / rates, other,
                                 fastest / rates.max())
        corner.tables[other].add(band, middle, found)

    for end in TEMPERATURES_C:
        curves = corner.tables[end]
        for band, targets in sorted(kept.items(), reverse=True):
            bottom, top = curves.frequency(band, points[2]), curves.frequency(band, points[4])
            if min(targets) < bottom:
                # the window's bottom runs down to about 0.46 of vcal below's rate
                lower = points[:2]
                periods = 1.3 / bottom * np.exp(8.0 * (points[2] - np.asarray(lower)))
                curves.add(band, lower, bench.band_curve(f"bottom_{end:g}c_b{band}", band, lower, periods, end,
                                                         0.9 / bottom))
            if max(targets) > top:
                upper = points[5:]
                curves.add(band, upper, bench.band_curve(f"top_{end:g}c_b{band}", band, upper, [1.3 / top] * 2, end,
                                                         0.7 / top))


def coverage_bench(bench, environment, watch):
    """Levels uncovered by a calibration at the temperature end nearest the run, judged at both ends.

    Every band is counted at vcal below, vmid and vcal above at the calibration temperature. Only
    the bands that the search keeps for a level are measured at the other end, and only out to a
    window end where a level's frequency lies beyond vcal.
    """
    params = corner_parameters(environment)
    bias = watch("bias and preset", bench.preset, residual=False)
    params |= bias
    points = table_points(bias)
    calibration = min(TEMPERATURES_C, key=lambda end: abs(end - params["temp_c"]))
    params["calibration_temp_c"] = float(calibration)
    corner = coverage_corner(params, {end: MeasuredCurves(WINDOW_V) for end in TEMPERATURES_C})

    counted = watch("band counts", bench.band_table, [calibration], points[2:5])[calibration]
    for band, row in counted.items():
        corner.tables[calibration].add(band, points[2:5], row)
    kept = kept_frequencies(corner)
    bench.log("kept bands: " + ", ".join(f"{band} for {sorted(round(value / 1e9, 2) for value in targets)} GHz"
                                         for band, targets in sorted(kept.items())))
    watch("band ends", measure_ends, bench, corner, points, kept)
    return watch("model", coverage_figures, corner)


def rows_at(table, temp):
    """Band rows at temp, blended in ln f between the two temperature ends as the model blends them."""
    cold, hot = TEMPERATURES_C
    share = min(1.0, max(0.0, (temp - cold) / (hot - cold)))
    return {band: np.exp((1 - share) * np.log(table[cold][band]) + share * np.log(table[hot][band]))
            for band in table[cold]}


def supply_points(table, points, bias, temp, band, vlock):
    """Band, vctrl and expected frequency at the supply bench's three lock points, at the run's temperature.

    Level 0 takes the band that the search gives it on the table nearest the run, level 10 its
    measured lock point, and the third lies 100 mV above vmid in level 10's band, the highest
    lock vctrl that the search accepts for any level.
    """
    from model import search
    nearest = min(TEMPERATURES_C, key=lambda end: abs(end - temp))
    rows = rows_at(table, temp)

    def expected(band, vctrl):
        return float(np.exp(np.interp(vctrl, points, np.log(rows[band]))))

    low = choose(table[nearest], points, bias, 0).band
    top = bias["vmid_v"] + search.ACCEPT_ABOVE_MV * 1e-3
    return {"2g5": {"band": low, "vctrl_v": predicted_lock(rows, points, low, 10 * REFERENCE_HZ),
                    "f_hz": 10 * REFERENCE_HZ},
            "5g0": {"band": band, "vctrl_v": vlock, "f_hz": TARGET_HZ},
            "top": {"band": band, "vctrl_v": top, "f_hz": expected(band, top)}}


def supply_parameters(bench, spots):
    """Ring df/f per volt of vdd at its worst over the lock points, and the buffer's and divider's
    delay changes per volt from the point where they differ most."""
    import supply
    measured = supply.SupplyBench(bench)
    found = {}
    for label, spot in spots.items():
        found[label] = measured.sensitivity(label, spot["band"], spot["vctrl_v"], spot["f_hz"])
        if abs(found[label]["rate"] / spot["f_hz"] - 1) > supply.LOCK_TOLERANCE:
            raise BenchError(f"supply point {label}: the ring runs at {found[label]['rate'] / 1e9:.4f} GHz, not near "
                             f"{spot['f_hz'] / 1e9:.4f} GHz")
    worst = supply.worst_sensitivities(found)
    bench.log(f"supply: worst df/f {worst['df_rel_per_v']:+.5f} per V, "
              f"buffer delay {worst['buffer_delay_s_per_v'] * 1e12:+.1f} ps/V and "
              f"divider delay {worst['divider_delay_s_per_v'] * 1e12:+.1f} ps/V, from the point where they differ most")
    return worst


def noise_parameters(bench, rows, points, bias):
    import noise
    offsets = np.logspace(4, 8, 41)
    found = {"f_hz": offsets.tolist()}
    for level in (0, 10):
        choice = choose(rows, points, bias, level)
        f_out = (10 + level) * REFERENCE_HZ
        vctrl = predicted_lock(rows, points, choice.band, f_out)
        spectra = plain(noise.measure(bench, choice.band, vctrl, choice.code, f_out, offsets))
        # the estimate's notes in words stay in the log
        for key in [key for key, value in spectra.items() if isinstance(value, str)]:
            bench.log(f"noise at level {level}, {key}: {spectra.pop(key)}")
        found[f"level{level}"] = {"f_out_hz": f_out, "band": choice.band, "vctrl_v": vctrl, "icp_code": choice.code,
                                  **spectra}
    return found


def model_bench(bench, environment, watch):
    """Parameters of the corner, then the model's figures."""
    import model
    if coverage_run(environment):
        return coverage_bench(bench, environment, watch), {"coverage_only": 1}
    params, bias, points, table = common_parameters(bench, environment, watch)
    temp = params["temp_c"]
    nearest = min(TEMPERATURES_C, key=lambda end: abs(end - temp))

    # level 10's lock point from the table nearest the run's temperature
    choice = choose(table[nearest], points, bias, 10)
    guess = predicted_lock(table[nearest], points, choice.band, TARGET_HZ)
    choice, operating = measure_parameters(bench, params, watch, 10, table[nearest], points, bias, guess)
    spots = supply_points(table, points, bias, temp, choice.band, operating["vctrl_v"])
    params["supply"] = watch("supply", supply_parameters, bench, spots)
    if params["corner"] == "ss":
        params["noise"] = watch("noise", noise_parameters, bench, table[nearest], points, bias)
    params = check_parameters(plain(params))
    (bench.folder / "parameters.json").write_text(json_text(params))
    figures = watch("model", model.evaluate, params)
    for name, item in model.extremes(params).items():
        bench.log(f"{name}: " + ", ".join(f"{key} {value:.4g}" for key, value in item.items()))
    return figures, {"band_10": choice.band, "icp_code_10": choice.code, "vctrl_10_v": operating["vctrl_v"],
                     "k_10_per_v": operating["k_per_v"], "df_rel_per_v": params["supply"]["df_rel_per_v"],
                     "buffer_delay_ps_per_v": params["supply"]["buffer_delay_s_per_v"] * 1e12,
                     "divider_delay_ps_per_v": params["supply"]["divider_delay_s_per_v"] * 1e12}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments:
        print("usage: model_bench.py", file=sys.stderr)
        return 2
    sys.path.insert(0, str(ROOT))
    environment = os.environ
    bench = Blocks(Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], [environment["SIGNOFF_NETLIST"]],
                   environment["SIGNOFF_VDD"], log=lambda text: print(text, file=sys.stderr, flush=True))
    print(f"bench model, corner {environment.get('SIGNOFF_CORNER', '?')}, {environment.get('SIGNOFF_TEMP', '?')} C",
          file=sys.stderr, flush=True)
    watch = Stopwatch(bench)
    try:
        figures, extra = model_bench(bench, environment, watch)
        if extra.get("coverage_only"):
            lines = checked_figures(figures, ["uncovered_levels"])
        else:
            shares = sorted(name for name in figures if name.startswith(("jitter_2g5_", "jitter_5g0_"))
                            and name not in MODEL_FIGURES)
            lines = checked_figures(figures, MODEL_FIGURES + shares, optional=("jitter_2g5_ps", "jitter_5g0_ps"))
            lines += checked_figures(extra, list(extra))
    except Exception as failure:  # noqa: BLE001
        print(f"model bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        return 1
    for name, value in lines:
        measure.figure(name, value)
    for name, seconds in watch.parts.items():
        measure.figure("cpu_" + re.sub(r"\W+", "_", name) + "_s", seconds)
    measure.figure("cpu_s", sum(bench.cpu.values()) + time.process_time())
    return 0


if __name__ == "__main__":
    sys.exit(main())
