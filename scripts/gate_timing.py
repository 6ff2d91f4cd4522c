"""Switch-gate timing of the core: its deck, its schedule and the gate and steering instants."""

from pathlib import Path

import numpy as np

import measure
import spice_run
from measure import fail

ROOT = Path(__file__).resolve().parents[1]
CLOCK = 1.25e-9
QUARTER = CLOCK / 2
SAMPLE = 4 * QUARTER
LOAD = 50.0

# Reset is released between two falling clk edges, so the first sample edge is the rising clk edge at 3.75 ns.
RESET_RELEASE = 2.5e-9
FIRST_SAMPLE = 3 * CLOCK
EDGE = 50e-12
CLOCK_EDGE = 30e-12

# Mode pairs (msp, msn) of the four quarters
PAIRS = {
    "nrz": [(1, 0), (1, 0), (1, 0), (1, 0)],
    "rc": [(1, 0), (1, 0), (0, 1), (0, 1)],
    "rcr": [(1, 0), (0, 1), (1, 1), (1, 1)],
}
PINS = {"nrz": (0, 0), "rc": (1, 0), "rcr": (0, 1)}

# Sample 0 is a lead-in. Every mode follows every other one, the data change at most sample edges, and RC and RCR
# also repeat a sample, so the mode pair swaps at a sample edge with the data unchanged.
SCHEDULE = [("nrz", 0), ("nrz", 1), ("nrz", 0), ("rc", 1), ("rc", 0), ("rc", 0), ("rcr", 1), ("rcr", 0),
            ("rcr", 0), ("nrz", 1), ("nrz", 0), ("rcr", 1), ("rcr", 1), ("rc", 0), ("rc", 1), ("nrz", 0),
            ("nrz", 1), ("nrz", 1)]
FIRST_BOUNDARY = 4
LAST_BOUNDARY = 4 * (len(SCHEDULE) - 1)

CELLS = [f"t{index}" for index in range(15)] + ["b1", "b0"]
DATA_PINS = [f"d_{cell}" for cell in CELLS]
GATES = ("gate_p", "gate_n")

# Sample 0 has no gate edges, so an edge can lag its boundary by up to a sample and still be matched.
LATENCY = 4 * QUARTER


def gate_levels(schedule):
    """Expected (gate_p, gate_n) of a cell in every quarter, with its data bit in each sample."""
    levels = []
    for mode, data in schedule:
        for msp, msn in PAIRS[mode]:
            levels.append((msp & data | msn & (1 - data), msp & (1 - data) | msn & data))
    return levels


def expected_edges(levels, first, last):
    """Gate transitions (boundary, gate, +1 rising or -1 falling) at boundaries first..last."""
    edges = []
    for boundary in range(first, last + 1):
        for index, gate in enumerate(GATES):
            step = levels[boundary][index] - levels[boundary - 1][index]
            if step:
                edges.append((boundary, gate, step))
    return edges


def output_levels(levels):
    """Expected differential output of each quarter, in units of full scale."""
    return [float(p - n) for p, n in levels]


def crossings(time, value, level):
    """Interpolated times and directions (+1 rising, -1 falling) where value crosses level, in time order."""
    rising = [(when, 1) for when in measure.crossings(time, value, level)]
    falling = [(when, -1) for when in measure.crossings(time, value, level, rising=False)]
    return sorted(rising + falling)


def pwl(levels, vdd_name="vdd"):
    """PWL text of a pin that takes levels[n] for sample n, launched half a sample before its sample edge."""
    points = [f"0 {{{levels[0]}*{vdd_name}}}"]
    for sample in range(1, len(levels)):
        if levels[sample] == levels[sample - 1]:
            continue
        launch = FIRST_SAMPLE + sample * SAMPLE - SAMPLE / 2
        points.append(f"{launch:.6g} {{{levels[sample - 1]}*{vdd_name}}}")
        points.append(f"{launch + EDGE:.6g} {{{levels[sample]}*{vdd_name}}}")
    return "pwl(" + " ".join(points) + ")"


def deck(header, netlist, schedule=SCHEDULE, record="timing.txt"):
    data = [bit for _, bit in schedule]
    mode0 = [PINS[mode][0] for mode, _ in schedule]
    mode1 = [PINS[mode][1] for mode, _ in schedule]
    stop = FIRST_SAMPLE + (4 * (len(schedule) - 1) + 5) * QUARTER
    pins = "\n".join(f"rdata_{pin} data_src {pin} 100" for pin in DATA_PINS)
    gates = " ".join(f"v(xdut.xcell_{cell}.{gate})" for cell in CELLS for gate in GATES)
    return f"""mmdac6 switch-gate timing
.include {header}
.include {netlist}
.include {ROOT}/cells/mmdac6_core.spice

* supplies and reference input
vsupply vdd 0 {{vdd}}
vtermination vterm 0 {{vterm}}
vreference vref_src 0 0.3
rreference vref_src vref 1k

* enables at their ready levels through the sequencer's drive impedance
vref_en ref_en_src 0 {{vdd}}
rref_en ref_en_src ref_en 1k
vbias_en bias_en_src 0 {{vdd}}
rbias_en bias_en_src bias_en 1k
rprebias prebias 0 1k

* clock and reset through their source impedances
vclock clk_src 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {CLOCK / 2 - CLOCK_EDGE:g} {CLOCK:g})
rclock clk_src clk 50
vreset rst_n_src 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {{vdd}})
rreset rst_n_src rst_n 100

* full-scale data on every pin and the mode pins, 100 ohm each
vdata data_src 0 {pwl(data)}
{pins}
vmode0 mode0_src 0 {pwl(mode0)}
rmode0 mode0_src mode0 100
vmode1 mode1_src 0 {pwl(mode1)}
rmode1 mode1_src mode1 100

xdut vdd 0 vref clk rst_n mode0 mode1
+ {" ".join(DATA_PINS[:15])} d_b0 d_b1
+ ref_en prebias bias_en outp outn dclk
+ mmdac6_core

* output loads and the dclk pin
rload_p outp vterm 50
rload_n outn vterm 50
cload_p outp 0 0.5p
cload_n outn 0 0.5p
rdclk dclk dclk_pin 50
cdclk dclk_pin 0 50f

.options method=gear
.tran 10p {stop:.6g} 0 25p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.ck) v(dclk) v(outp) v(outn) {gates}
run
wrdata {record} v(clk) v(xdut.ck) v(dclk) v(outp) v(outn) {gates}
rusage everything
.endc
.end
"""


def simulate(folder, header, netlist, schedule=SCHEDULE):
    spice_run.run(folder, "timing.sp", deck(header, netlist, schedule))


def boundaries(time, clock, vdd, last=LAST_BOUNDARY):
    """Times of the quarter boundaries, the clk pin's mid-level crossings, indexed from the first sample edge."""
    edges = crossings(time, clock, vdd / 2)
    if len(edges) < 4:
        fail("clk has fewer than four edges")
    times = np.array([edge for edge, _ in edges])
    directions = [direction for _, direction in edges]
    first = int(np.argmin(np.abs(times - FIRST_SAMPLE)))
    if abs(times[first] - FIRST_SAMPLE) > QUARTER / 2 or directions[first] != 1:
        fail(f"no rising clk edge near the first sample edge at {FIRST_SAMPLE * 1e9:.3f} ns")
    result = times[first:]
    if len(result) <= last:
        fail(f"{len(result)} clk edges after the first sample edge, {last + 1} needed")
    spacing = np.diff(result[:last + 1])
    if np.any(np.abs(spacing - QUARTER) > 0.1 * QUARTER):
        fail("clk edges are not a quarter apart")
    return result[:last + 1]


def check_ck(time, ck, bounds, vdd):
    """ck must rise after each sample edge and fall after each mid-sample edge, within two quarters."""
    edges = [edge for edge in crossings(time, ck, vdd / 2) if bounds[2] <= edge[0] <= bounds[-1] + 2 * QUARTER]
    wanted = [(boundary, 1 if boundary % 4 == 0 else -1) for boundary in range(2, len(bounds), 2)]
    if len(edges) != len(wanted):
        fail(f"ck has {len(edges)} edges in the record, {len(wanted)} expected")
    for (when, direction), (boundary, sense) in zip(edges, wanted):
        delay = when - bounds[boundary]
        if direction != sense or not 0 < delay < 2 * QUARTER:
            fail(f"ck edge at {when * 1e9:.3f} ns does not follow boundary {boundary} within two quarters")
    delays = [when - bounds[boundary] for (when, _), (boundary, _) in zip(edges, wanted)]
    print(f"ck follows the quarter boundaries by {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps", flush=True)


def match_edges(found, wanted, bounds, what):
    """Offset of each found (instant, sense) from the boundary of its wanted (boundary, sense), in order.

    Counts, senses and latencies must all agree, or the run does not follow its schedule."""
    if len(found) != len(wanted):
        fail(f"{what}: {len(found)} edges found, {len(wanted)} expected")
    offsets = []
    for (when, sense), (boundary, expected) in zip(found, wanted):
        offset = when - bounds[boundary]
        if sense != expected or not 0 < offset < LATENCY:
            fail(f"{what}: edge at {when * 1e9:.3f} ns does not match boundary {boundary}")
        offsets.append((boundary, offset, expected))
    return offsets


def gate_offsets(time, waves, bounds, vdd, levels):
    """Offset of every expected gate edge of every cell from its quarter boundary, keyed by (cell, boundary, gate)."""
    last = len(bounds) - 1
    wanted = expected_edges(levels, FIRST_BOUNDARY, last)
    start = bounds[FIRST_BOUNDARY]
    stop = bounds[last] + LATENCY
    offsets = {}
    for cell in waves:
        for gate in GATES:
            found = [edge for edge in crossings(time, waves[cell][gate], vdd / 2) if start <= edge[0] <= stop]
            mine = [(boundary, step) for boundary, name, step in wanted if name == gate]
            for boundary, offset, step in match_edges(found, mine, bounds, f"{cell} {gate}"):
                offsets[(cell, boundary, gate)] = (offset, step)
    return offsets


def spread(offsets):
    """Half the range of all offsets, their centre, and the worst cell-to-cell range of one edge."""
    values = np.array([offset for offset, _ in offsets.values()])
    if len(values) == 0:
        fail("no gate edges")
    centre = (values.max() + values.min()) / 2
    groups = {}
    for (cell, boundary, gate), (offset, _) in offsets.items():
        groups.setdefault((boundary, gate), []).append(offset)
    skews = {key: max(group) - min(group) for key, group in groups.items()}
    worst = max(skews, key=skews.get)
    return (values.max() - values.min()) / 2, centre, skews[worst], worst


def swaps(levels, first, last):
    """Boundaries where a cell's current moves whole from one switch to the other, with +1 for n-to-p."""
    found = []
    for boundary in range(first, last + 1):
        old, new = levels[boundary - 1], levels[boundary]
        if old != new and sum(old) == 1 and sum(new) == 1:
            found.append((boundary, new[0] - old[0]))
    return found


def swap_crossings(time, gate_p, gate_n, vdd):
    """Zero crossings of gate_p less gate_n that carry it from below -vdd/2 to above +vdd/2 or back.

    In the both-on quarters the two gates sit together and their difference wanders about zero, so only
    a crossing that ends in a swap counts, each at the last zero crossing before the far threshold.
    Both gates high for half a quarter or more starts afresh, so that leaving both-on is not taken for a
    swap. The gates of a swap also overlap high, but for far less than half a quarter."""
    difference = gate_p - gate_n
    high = np.minimum(gate_p, gate_n) > 0.9 * vdd
    both_on = np.zeros(len(time), dtype=bool)
    start = None
    for index in range(len(time) + 1):
        if index < len(time) and high[index]:
            start = index if start is None else start
        elif start is not None:
            if time[index - 1] - time[start] >= QUARTER / 2:
                both_on[start:index] = True
            start = None
    found = []
    state = 0
    last_zero = None
    for index in range(1, len(time)):
        before, after = difference[index - 1], difference[index]
        if (before < 0) != (after < 0) and after != before:
            last_zero = (time[index - 1] - before * (time[index] - time[index - 1]) / (after - before),
                         1 if after > before else -1)
        if both_on[index]:
            state, last_zero = 0, None
            continue
        sense = 1 if after > vdd / 2 else -1 if after < -vdd / 2 else 0
        if sense and sense != state:
            if state and last_zero is not None and last_zero[1] == sense:
                found.append(last_zero)
            state = sense
    return found


def steering_offsets(time, waves, bounds, levels, vdd):
    """Instant where gate_p and gate_n cross, after its boundary, at every swap of every cell.

    Keyed by (cell, boundary), each value is (offset, +1 for n-to-p or -1 for p-to-n)."""
    wanted = swaps(levels, FIRST_BOUNDARY, len(bounds) - 1)
    if not wanted:
        fail("the schedule has no swap")
    start = bounds[FIRST_BOUNDARY]
    stop = bounds[-1] + LATENCY
    offsets = {}
    for cell in waves:
        found = swap_crossings(time, waves[cell]["gate_p"], waves[cell]["gate_n"], vdd)
        found = [edge for edge in found if start <= edge[0] <= stop]
        for boundary, offset, direction in match_edges(found, wanted, bounds, f"{cell} gate crossing"):
            offsets[(cell, boundary)] = (offset, direction)
    return offsets


def steering_figures(offsets):
    """Half the range of the steering instants, their centre, and the mean p-to-n less the mean n-to-p instant."""
    values = np.array([offset for offset, _ in offsets.values()])
    to_p = [offset for offset, direction in offsets.values() if direction > 0]
    to_n = [offset for offset, direction in offsets.values() if direction < 0]
    if not to_p or not to_n:
        fail("steering in one direction only")
    return (values.max() - values.min()) / 2, (values.max() + values.min()) / 2, np.mean(to_n) - np.mean(to_p)


def quarter_levels(time, current, bounds, delay):
    """Mean of the differential current over the settled end of each quarter, and the drift inside that window."""
    means, drifts = [], []
    for boundary in range(len(bounds) - 1):
        start = bounds[boundary] + delay + 0.4 * QUARTER
        middle = start + 0.2 * QUARTER
        stop = middle + 0.2 * QUARTER
        first = measure.time_average(time, current, start, middle)
        second = measure.time_average(time, current, middle, stop)
        means.append((first + second) / 2)
        drifts.append(second - first)
    return np.array(means), np.array(drifts)


def overshoot(time, current, bounds, delay, levels):
    """Worst excursion of the output beyond its old and new settled levels at a boundary, as a share of full scale."""
    wanted = np.array(output_levels(levels))[:len(bounds) - 1]
    means, drifts = quarter_levels(time, current, bounds, delay)
    scaled = np.abs(wanted) > 0.5
    if not np.any(scaled):
        fail("no quarter at full scale")
    full_scale = np.mean(np.abs(means[scaled]))
    if not full_scale > 0:
        fail("no output current")
    record = range(FIRST_BOUNDARY - 1, len(bounds) - 1)
    for boundary in record:
        if abs(means[boundary] - wanted[boundary] * full_scale) > 0.1 * full_scale:
            fail(f"quarter {boundary} settles at {means[boundary] / full_scale:+.3f} of full scale, "
                 f"{wanted[boundary]:+.0f} expected")
        if abs(drifts[boundary]) > 0.05 * full_scale:
            fail(f"quarter {boundary} still drifts by {drifts[boundary] / full_scale:.3f} of full scale")
    worst, where = 0.0, None
    for boundary in range(FIRST_BOUNDARY, len(bounds) - 1):
        start = bounds[boundary - 1] + delay + 0.8 * QUARTER
        stop = bounds[boundary] + delay + 0.8 * QUARTER
        inside = (time > start) & (time < stop)
        if not np.any(inside):
            fail(f"no time points at boundary {boundary}")
        low, high = sorted((means[boundary - 1], means[boundary]))
        excess = max(np.max(current[inside]) - high, low - np.min(current[inside]), 0.0) / full_scale
        if excess > worst:
            worst, where = excess, boundary
    return worst, where, full_scale
