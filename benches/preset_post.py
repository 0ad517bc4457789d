"""Preset residual of vctrl and C1 after a 16 ns preset to vmid and to vcal on either side of it."""

import os
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, load_wrdata
from ngspice_cpu import cpu_seconds

WIDTH = 16e-9
SETTLE = 20e-9


def residual(time, release, target, nodes):
    """Largest distance of the nodes from the target SETTLE after release, in mV."""
    moment = release + SETTLE
    if moment > time[-1]:
        raise MeasureError("the run stops before the residual is read")
    return 1e3 * max(abs(float(np.interp(moment, time, node)) - target) for node in nodes)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    wave = load_wrdata(run / "preset.txt")
    time = wave["time"]
    supply = float(np.median(wave["v(vdd)"]))
    rises = crossings(time, wave["v(preset)"], supply / 2, "rise")
    falls = crossings(time, wave["v(preset)"], supply / 2, "fall")
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"expected one preset pulse, found {len(rises)} rises and {len(falls)} falls")
    assert_time, release = rises[0], falls[0]
    width = release - assert_time
    if abs(width - WIDTH) > 0.2e-9:
        raise MeasureError(f"preset is {width * 1e9:.3f} ns wide, not 16 ns")

    before = (time >= release - 1e-9) & (time <= release - 0.1e-9)
    during = (time >= assert_time + 1e-9) & (time <= release - 1e-9)
    if np.count_nonzero(before) < 10 or np.count_nonzero(during) < 10:
        raise MeasureError("too few samples during the preset")
    vmid = float(np.mean(wave["v(vmid)"][before]))
    vcal = float(np.mean(wave["v(vcal_cal)"][before]))
    vmid_low = float(np.mean(wave["v(vmid_low)"][before]))
    vcal_low = float(np.mean(wave["v(vcal_low)"][before]))
    start = float(wave["nzero"][0]) - vmid
    if abs(start - 0.1) > 0.01:
        raise MeasureError(f"C1 starts {1e3 * start:.1f} mV from vmid, not 100 mV")

    residual_mid = residual(time, release, vmid, [wave["v(vctrl)"], wave["nzero"]])
    residual_cal = residual(time, release, vcal, [wave["v(vctrl_cal)"], wave["nzero_cal"]])
    residual_low = residual(time, release, vcal_low, [wave["v(vctrl_low)"], wave["nzero_low"]])
    preset_current = float(np.mean(wave["idd"][during]))

    seconds = cpu_seconds(run / "cpu.txt")

    print(f"preset width {width * 1e9:.3f} ns, vmid {vmid:.4f} V, vcal {vcal:.4f} V, vcal below vmid {vcal_low:.4f} V")
    print(f"residual_mv = {residual_mid:.2f}")
    print(f"residual_cal_mv = {residual_cal:.2f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vcal_step_mv = {1e3 * (vcal - vmid):.1f}")
    print(f"residual_cal_low_mv = {residual_low:.2f}")
    print(f"vcal_low_step_mv = {1e3 * (vcal_low - vmid_low):.1f}")
    print(f"i_preset_ma = {1e3 * preset_current:.3f}")
    print(f"cpu_s = {seconds:.2f}")


if __name__ == "__main__":
    main()
