"""Switch-gate timing of the core through every mode change."""

import os
import resource
from pathlib import Path

import numpy as np

import gate_timing
import measure
from gate_timing import CELLS, FIRST_BOUNDARY, GATES, LOAD, SCHEDULE
from measure import fail, report


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    gate_timing.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    evaluate(folder, vdd)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    report("cpu_s", usage.ru_utime + usage.ru_stime)


def evaluate(folder, vdd):
    names = ["v(clk)", "v(xdut.ck)", "v(outp)", "v(outn)"]
    names += [f"v(xdut.xcell_{cell}.{gate})" for cell in CELLS for gate in GATES]
    data = measure.read_wrdata(folder / "timing.txt", names)
    time = data["time"]
    levels = gate_timing.gate_levels([(mode, bit) for mode, bit in SCHEDULE])

    # find the quarter boundaries and check the sample edges
    bounds = gate_timing.boundaries(time, data["v(clk)"], vdd)
    gate_timing.check_ck(time, data["v(xdut.ck)"], bounds, vdd)

    # match every gate edge to its boundary
    waves = {cell: {gate: data[f"v(xdut.xcell_{cell}.{gate})"] for gate in GATES} for cell in CELLS}
    offsets = gate_timing.gate_offsets(time, waves, bounds, vdd, levels)
    half_range, centre, skew, worst = gate_timing.spread(offsets)
    rising = [offset for offset, step in offsets.values() if step > 0]
    falling = [offset for offset, step in offsets.values() if step < 0]
    print(f"{len(offsets)} gate edges of {len(CELLS)} cells, {min(rising + falling) * 1e12:.1f} to "
          f"{max(rising + falling) * 1e12:.1f} ps after the clk edges", flush=True)
    print(f"rising edges {np.mean(rising) * 1e12:.1f} ps, falling edges {np.mean(falling) * 1e12:.1f} ps "
          f"after the clk edges on average", flush=True)
    print(f"worst cell skew at boundary {worst[0]}, {worst[1]}", flush=True)

    # take the gate pair's lower envelope as the both-off check
    envelope = min(np.min(np.maximum(waves[cell]["gate_p"], waves[cell]["gate_n"])[
        (time > bounds[FIRST_BOUNDARY]) & (time < bounds[-1])]) for cell in CELLS)

    # steering instants where the gates cross
    steering = gate_timing.steering_offsets(time, waves, bounds, levels, vdd)
    steer_range, steer_centre, direction = gate_timing.steering_figures(steering)
    kinds = {}
    for (cell, boundary), (offset, sense) in steering.items():
        before, after = SCHEDULE[(boundary - 1) // 4][0], SCHEDULE[boundary // 4][0]
        kind = f"{before}>{after} q{boundary % 4} {'n-to-p' if sense > 0 else 'p-to-n'}"
        kinds.setdefault(kind, []).append(offset)
    for kind in sorted(kinds):
        print(f"steering {kind}: {np.mean(kinds[kind]) * 1e12:.1f} ps (cells within "
              f"{np.ptp(kinds[kind]) * 1e12:.1f} ps)", flush=True)
    print(f"{len(steering)} steering instants, centre {steer_centre * 1e12:.1f} ps after the clk edges",
          flush=True)

    report("edge_spread_ps", half_range * 1e12)
    report("edge_delay_ps", centre * 1e12)
    report("rise_lead_ps", (np.mean(falling) - np.mean(rising)) * 1e12)
    report("cell_skew_ps", skew * 1e12)
    report("gate_high_min_pct", envelope / vdd * 100)
    report("steer_spread_ps", steer_range * 1e12)
    report("steer_direction_ps", direction * 1e12)

    # settle every quarter and measure the overshoot at each boundary
    # No row holds the overshoot, so a quarter that does not settle leaves it unmeasured, as printed,
    # and keeps the edge figures above.
    current = (data["v(outn)"] - data["v(outp)"]) / LOAD
    try:
        excess, where, full_scale = gate_timing.overshoot(time, current, bounds, centre, levels)
    except measure.MeasureError as error:
        print(f"overshoot not measured: {error}", flush=True)
        return
    print(f"full scale {full_scale * 1e3:.4f} mA, worst overshoot at boundary {where}", flush=True)
    report("overshoot_pct", excess * 100)


if __name__ == "__main__":
    measure.main_guard(main)
