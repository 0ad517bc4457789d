"""Each band's clk_out frequency at mid-rail at 0 and 105 C, both taken in one ngspice run."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring_post  # noqa: E402
from spice import BenchError, Runner as LoopBench  # noqa: E402
from regulator import split_deck  # noqa: E402

TEMPERATURES = (0, 105)
BANDS = range(8)
# the lvt sensor diode falls 35 to 37 mV from 0 to 105 C
SENSOR_DROP = 0.02
COLUMNS = ["v(clk_out)", "v(vreg)", "v(sense)", "i(vsense_ring)", "i(vsense_buffer)"]

RING_DECK = Path(__file__).resolve().parent / "ring.sp"
SENSOR = """
* temperature sensor, read back to prove that each run took its temperature
isense 0 sense 1u
Nsense sense sense 0 0 nmos_lvt l=20n nfin=1 asej=1e-15 adej=1e-15 psej=1.24e-7 pdej=1.24e-7
"""


def drift_body():
    """The ring bench's circuit held at mid-rail, with the temperature sensor."""
    body = split_deck(RING_DECK.read_text())[0]
    if body.count("\nvctrl vctrl 0 0.2\n") != 1:
        raise BenchError("the ring deck's vctrl source is not where the drift bench expects it")
    return body.replace("\nvctrl vctrl 0 0.2\n", "\nvctrl vctrl 0 {vdd/2}\n") + SENSOR


# Each temperature overrides the corner's own. The first guess in each band is the
# last band's frequency, which is lower, and a point whose step proves too coarse
# is run again, as in the ring bench.
CONTROL = """\
save {columns}
let value = {half}
set mid = $&value
set settle = 2n
set cycles = 5
foreach temperature {temperatures}
  option temp = $temperature
  set flow = 0.8e9
  set fhigh = 4e9
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter vband2 dc = $b2 * {vdd}
        alter vband1 dc = $b1 * {vdd}
        alter vband0 dc = $b0 * {vdd}
        set done = 0
        repeat 3
          if $done = 0
            let tstep = 1 / (50 * $fhigh)
            if tstep > 5p
              let tstep = 5p
            end
            let tstop = $settle + $cycles / $flow
            tran $&tstep $&tstop 0 $&tstep
            meas tran ta when v(clk_out)=$mid rise=1 td=$settle
            meas tran tb when v(clk_out)=$mid rise=2 td=$settle
            let value = 1 / (tb - ta)
            if value * tstep < 0.02
              set done = 1
              set fmeas = $&value
              wrdata drift_t{{$temperature}}_b{{$b2}}{{$b1}}{{$b0}}.txt {columns}
            else
              let value = 1.2 * value
              set fhigh = $&value
            end
            destroy all
          end
        end
        set flow = $fmeas
        let value = 1.4 * $fmeas
        set fhigh = $&value
      end
    end
  end
end"""


def file_name(temperature, band):
    return f"drift_t{temperature}_b{band:03b}.txt"


def sensor_level(path):
    data = measure.load_columns(path, ["v(sense)"])
    return float(np.median(data["v(sense)"]))


def drift_figures(cold, hot):
    """Signed drift of each band from cold to hot in percent, and the largest magnitude."""
    cold, hot = np.asarray(cold, dtype=float), np.asarray(hot, dtype=float)
    if cold.shape != hot.shape or cold.ndim != 1 or len(cold) == 0:
        raise measure.MeasureError("one cold and one hot frequency are needed for each band")
    if not (np.all(np.isfinite(cold) & (cold > 0)) and np.all(np.isfinite(hot) & (hot > 0))):
        raise measure.MeasureError("frequencies must be finite and positive")
    drifts = 100 * (hot / cold - 1)
    return drifts, float(np.max(np.abs(drifts)))


def measure_run(folder, vdd):
    """Frequencies at each temperature, failing if the sensor shows no change of temperature."""
    frequencies = {}
    sensors = {}
    for temperature in TEMPERATURES:
        frequencies[temperature] = []
        sensors[temperature] = []
        for band in BANDS:
            path = Path(folder) / file_name(temperature, band)
            frequencies[temperature].append(ring_post.point(path, vdd)[0])
            sensors[temperature].append(sensor_level(path))
    drop = min(sensors[TEMPERATURES[0]]) - max(sensors[TEMPERATURES[1]])
    if drop < SENSOR_DROP:
        raise measure.MeasureError(f"the sensor moved {1e3 * drop:.1f} mV between the temperatures; "
                                   "the runs did not take their temperatures")
    return frequencies, drop


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = LoopBench(folder, os.environ["SIGNOFF_HEADER"], [os.environ["SIGNOFF_NETLIST"]], vdd,
                      log=lambda text: print(text, file=sys.stderr, flush=True))
    control = CONTROL.format(columns=" ".join(COLUMNS), half=f"{vdd / 2:.6g}", vdd=f"{vdd:.6g}",
                             temperatures=" ".join(str(value) for value in TEMPERATURES)).splitlines()
    try:
        bench.simulate("drift", drift_body(), control)
        frequencies, drop = measure_run(folder, vdd)
        cold, hot = (frequencies[temperature] for temperature in TEMPERATURES)
        drifts, worst = drift_figures(cold, hot)
    except (BenchError, measure.MeasureError) as failure:
        print(f"drift bench failed: {failure}", file=sys.stderr)
        return 1
    for band in BANDS:
        measure.figure(f"f_cold_b{band}_ghz", cold[band] / 1e9)
        measure.figure(f"f_hot_b{band}_ghz", hot[band] / 1e9)
        measure.figure(f"drift_b{band}_pct", drifts[band])
    measure.figure("drift_max_pct", worst)
    measure.figure("sensor_drop_mv", 1e3 * drop)
    measure.figure("cpu_s", sum(bench.cpu.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
