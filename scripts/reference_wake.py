"""Wake and slew figures of the reference and bias from their own transient."""

import os

import numpy as np

import bench_post
import measure
from measure import fail, report

ACCURACY = 1e-3
SMOOTHING = 1e-9
FINAL_WINDOW = 50e-9
SLEW_WINDOW = 30e-9
SLEW_SPAN = 2e-9
SLEW_MIN_SWING = 0.1


def settle(time, value, release, stop):
    """Time from release until value stays within ACCURACY of its level just before stop."""
    kept = time <= stop
    if np.count_nonzero(kept) < 3:
        fail(f"no record before {stop:.4g} s")
    final = measure.time_average(time, value, stop - FINAL_WINDOW, stop)
    if not final > 0:
        fail(f"final level {final:.4g} is not positive")
    settled, _ = measure.settle_time(time[kept], value[kept], release, ACCURACY * final, FINAL_WINDOW, SMOOTHING)
    return settled, final


def slew_rate(time, vbp, step):
    """Steepest fall of vbp over SLEW_SPAN within SLEW_WINDOW of the vref step, in V/s."""
    if step < time[0] or step + SLEW_WINDOW > time[-1]:
        fail(f"vref step at {step:.4g} s leaves no slew record")
    grid = np.arange(step, step + SLEW_WINDOW, SLEW_SPAN / 20)
    level = np.interp(grid, time, vbp)
    if level[0] - level.min() < SLEW_MIN_SWING:
        fail(f"vbp fell {level[0] - level.min():.3g} V after the step, less than {SLEW_MIN_SWING} V")
    lag = int(round(SLEW_SPAN / (grid[1] - grid[0])))
    return np.max(level[:-lag] - level[lag:]) / SLEW_SPAN


def main():
    folder = bench_post.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    release, drop, step = bench_post.read_numbers(folder / "timing.txt", 3)
    if not release < drop < step:
        fail(f"timing out of order: release {release:.4g}, drop {drop:.4g}, step {step:.4g} s")
    data = measure.read_wrdata(folder / "reference_wake.txt", ["v(vbp)", "v(vbn)", "i(vterm_src)"])
    time = data["time"]

    # Settle the gate lines and the array current before vref drops
    print(f"settling to {ACCURACY:.1%} of the levels over the {FINAL_WINDOW * 1e9:.0f} ns before {drop * 1e9:.0f} ns",
          flush=True)
    vbp_time, vsg = settle(time, vdd - data["v(vbp)"], release, drop)
    vbn_time, vbn = settle(time, data["v(vbn)"], release, drop)
    array_time, current = settle(time, -data["i(vterm_src)"], release, drop)
    print(f"final vdd - vbp {vsg:.4f} V, vbn {vbn:.4f} V, array {current * 1e3:.4f} mA", flush=True)
    report("vbp_settle_ns", vbp_time * 1e9)
    report("vbn_settle_ns", vbn_time * 1e9)
    report("array_settle_ns", array_time * 1e9)

    # Slew vbp down after vref returns from 0 V
    report("slew_v_per_us", slew_rate(time, data["v(vbp)"], step) * 1e-6)
    report("cpu_s", bench_post.cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    measure.main_guard(main)
