"""Block runs that set the real-number model's parameters, and the model's own runs."""

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

import bench_post
import gate_timing
import measure
import spice_run
from measure import fail, report

ROOT = Path(__file__).resolve().parents[1]
WAKE_DECK = ROOT / "benches/wake.sp"
# The model's wake runs 10 us past the release, and pd's edge takes 50 ps.
MODEL_TAIL = 10e-6
PD_EDGE = 50e-12
SAMPLE = 2.5e-9
LOAD = 50.0
LSB_COUNT = 63
CELLS = gate_timing.CELLS
OUTPUTS = [f"i_{cell}" for cell in CELLS]
# the array's own port order
ARRAY_PORTS = [f"i_t{index}" for index in range(15)] + ["i_b0", "i_b1"]
TIME_LIMIT = spice_run.TIME_LIMIT
MODEL_STEP = 0.02e-9
QUARTERS = 4

# Bias run: the enables step as the sequencer steps them, with bias_en late enough to keep the reference
# and vbn apart, and the outputs of all 17 cells joined into one load.
BIAS_RELEASE = 10e-9
BIAS_ENABLE = 150e-9
BIAS_STOP = 260e-9
EDGE = 100e-12

# Cells run: the timing bench's deck with the shortest schedule that holds every kind of steering change in
# both directions, and gives every gate a rising and a falling edge on both clk edges.
CELLS_SCHEDULE = [("nrz", 0), ("nrz", 1), ("rc", 0), ("rcr", 0), ("rcr", 0), ("rcr", 1), ("rcr", 1), ("nrz", 0)]
# The model's kinds of steering change, in its own order
STEERING_KINDS = ("data swap", "rising-edge mode swap", "falling-edge mode swap", "both-on entry",
                  "both-on exit with a data change", "both-on exit")
SWAP_KINDS = (0, 1, 2)
# The spread that the swaps' output delays may have, and the search for the output's steps
DELAY_SPREAD = 20e-12
STEP_ITERATIONS = 20
STEP_SETTLED = 0.1e-12
# Share of a step by which the output may still stand off its level where the step's window starts or ends.
# At ss_cold a swap overshoots by a fifth and still stands 10.5% above its level where the window of the both-on
# entry a quarter later opens, while an edge still moving stands about half a step off.
STEP_WINDOW_SHARE = 0.2

# Output shapes: each kind of change plays the output's step response from the cells run, normalised to its
# step and tabulated on a grid of SHAPE_STEP, reaching at most SHAPE_REACH either side of the step. The model
# holds SHAPE_POINTS points a table.
SHAPE_STEP = 10e-12
SHAPE_REACH = 600e-12
SHAPE_POINTS = 128
# A change's output step must come within this share of the step that its kind moves at full scale.
STEP_TOLERANCE = 0.25
# A table starts where its response first leaves 0 and ends where it last leaves 1 by more than this share.
SHAPE_SETTLED = 1e-3

# Array run: the outputs held by their switches at two termination levels
TERMINATION_STEP = 0.2


def sequencer_count(name):
    """A count parameter of the sequencer RTL."""
    text = (ROOT / "rtl/mmdac6_sequencer.sv").read_text()
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    if not found:
        fail(f"{name} not found in the sequencer RTL")
    return int(found.group(1))


def bias_deck(header, netlist):
    prebias = sequencer_count("PREBIAS_CYCLES") * SAMPLE
    outputs = " ".join(["common"] * len(OUTPUTS))
    return f"""mmdac6 model block run, reference and bias lines
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vtermination vterm 0 {{vterm}}
vreference vref_src 0 0.3
rreference vref_src vref 1k

* enables through the sequencer's drive impedance, prebias for its count of samples
vref_en ref_en_src 0 pwl(0 0 {BIAS_RELEASE:g} 0 {BIAS_RELEASE + EDGE:g} {{vdd}})
rref_en ref_en_src ref_en 1k
vprebias prebias_src 0 pwl(0 0 {BIAS_RELEASE:g} 0 {BIAS_RELEASE + EDGE:g} {{vdd}} {BIAS_RELEASE + prebias:g} {{vdd}} {BIAS_RELEASE + prebias + EDGE:g} 0)
rprebias prebias_src prebias 1k
vbias_en bias_en_src 0 pwl(0 0 {BIAS_ENABLE:g} 0 {BIAS_ENABLE + EDGE:g} {{vdd}})
rbias_en bias_en_src bias_en 1k

* reference, bias and array as in the core
xreference vdd 0 vref ref_en prebias vbp vbpc reference
xbias vdd 0 vbp vbpc ref_en bias_en vbn vbc bias
cvbp vbp 0 25f
cvbpc vbpc 0 25f
xarray vdd 0 vbn vbc ref_en bias_en {outputs} unit_array
xswitch out vdd common 0 sg13_lv_nmos w=240u l=0.13u ng=48
rload out vterm 50

.tran 10p {BIAS_STOP:g} 0 100p
.control
set wr_singlescale
set wr_vecnames
run
wrdata bias.txt v(xreference.sense) v(vbn) v(vbc) v(out)
rusage everything
.endc
.end
"""


def array_deck(header, netlist):
    switches = []
    for output in OUTPUTS:
        cell = output[2:]
        weight = 4 if cell.startswith("t") else int(cell[1:]) + 1
        switches += [f"xon_{cell} on_{cell} vdd {output} 0 sg13_lv_nmos w=5u l=0.13u ng=2 m={weight}",
                     f"xoff_{cell} outn 0 {output} 0 sg13_lv_nmos w=5u l=0.13u ng=2 m={weight}",
                     f"vsense_{cell} outp on_{cell} 0"]
    currents = " ".join(f"i(vsense_{cell})" for cell in CELLS)
    return f"""mmdac6 model block run, array output currents
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vtermination vterm 0 {{vterm}}
vreference vref_src 0 0.3
rreference vref_src vref 1k

* enables at their ready levels through the sequencer's drive impedance
vref_en ref_en_src 0 {{vdd}}
rref_en ref_en_src ref_en 1k
vbias_en bias_en_src 0 {{vdd}}
rbias_en bias_en_src bias_en 1k
vprebias prebias_src 0 0
rprebias prebias_src prebias 1k

* reference, bias and array as in the core
xreference vdd 0 vref ref_en prebias vbp vbpc reference
xbias vdd 0 vbp vbpc ref_en bias_en vbn vbc bias
xarray vdd 0 vbn vbc ref_en bias_en {" ".join(ARRAY_PORTS)} unit_array

* every output steered to outp by its switch pair at the full-scale code
{chr(10).join(switches)}
rload_p outp vterm 50
rload_n outn vterm 50

* two termination levels for the output conductance
.dc vtermination {{vterm - {TERMINATION_STEP}}} {{vterm}} {TERMINATION_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata array.txt v(outp) v(xreference.sense) v(vbn) v(vbc) {currents}
rusage everything
.endc
.end
"""


def run_block_runs(folder, header, netlist, names=("bias", "array", "cells")):
    """Run the named block runs side by side, as many at a time as the machine has free cores."""
    decks = {"bias": lambda: bias_deck(header, netlist), "array": lambda: array_deck(header, netlist),
             "cells": lambda: gate_timing.deck(header, netlist, CELLS_SCHEDULE, record="cells.txt")}
    for name in names:
        if name not in decks:
            fail(f"no block run named {name}")
    failed = spice_run.run_all([(folder / name, f"{name}.sp", decks[name]()) for name in names])
    if failed:
        fail("; ".join(failed))


def array_parameters(folder):
    """Settled levels and each cell's current and output conductance from the array run."""
    names = ["v(outp)", "v(xreference.sense)", "v(vbn)", "v(vbc)"] + [f"i(vsense_{cell})" for cell in CELLS]
    data = measure.read_wrdata(folder / "array" / "array.txt", names)
    if len(data["v(outp)"]) != 2:
        fail(f"the array run has {len(data['v(outp)'])} points, 2 expected")
    low, high = 0, 1
    output_step = data["v(outp)"][high] - data["v(outp)"][low]
    if not output_step > 0.5 * TERMINATION_STEP:
        fail(f"outp moved by {output_step:.3g} V for a {TERMINATION_STEP} V step of the termination")
    currents = np.array([data[f"i(vsense_{cell})"][high] for cell in CELLS])
    conductances = np.array([(data[f"i(vsense_{cell})"][high] - data[f"i(vsense_{cell})"][low]) / output_step
                             for cell in CELLS])
    if np.any(currents <= 0):
        fail("a cell's output current is not positive")
    full_scale = float(np.sum(currents))
    source = "array run, operating point at the full-scale code"
    parameters = {
        "reference_current": (full_scale / LSB_COUNT, f"{source}, full scale over {LSB_COUNT}"),
        "output_voltage": (float(data["v(outp)"][high]), f"{source}, outp"),
        "vbn_final": (float(data["v(vbn)"][high]), f"{source}, vbn"),
        "vbc_final": (float(data["v(vbc)"][high]), f"{source}, vbc"),
    }
    for index, cell in enumerate(CELLS):
        parameters[f"cell_current[{index}]"] = (float(currents[index]), f"{source}, cell {cell}")
        parameters[f"cell_conductance[{index}]"] = (float(conductances[index]),
                                                    f"array run, cell {cell} change over a {TERMINATION_STEP} V step")
    return parameters, float(data["v(xreference.sense)"][high])


def slope(time, value, low, high):
    """Least-squares slope of value while it rises from low to high for the first time."""
    above = np.nonzero(value >= high)[0]
    if len(above) == 0:
        fail(f"never reaches {high:.4g}")
    stop = above[0]
    below = np.nonzero(value[:stop] <= low)[0]
    begin = below[-1] if len(below) else 0
    if stop - begin < 3:
        fail(f"too few points between {low:.4g} and {high:.4g}")
    return np.polyfit(time[begin:stop + 1], value[begin:stop + 1], 1)[0]


def loop_error(start_level, target, loop_tau, node_tau, slew, handover):
    """Rms distance of the model's reference loop after prebias from a record on the model's time grid.

    The loop is integrated as the model integrates it, for arrays of parameters at once.
    """
    iref = np.full(np.broadcast(loop_tau, node_tau, slew, handover).shape, start_level, dtype=float)
    node = handover * np.ones_like(iref)
    error = np.zeros_like(iref)
    step_ns = MODEL_STEP * 1e9
    follow = 1 - np.exp(-step_ns / node_tau)
    for wanted in target:
        node = node + slew * step_ns * np.tanh((1.0 - iref) / (slew * loop_tau))
        iref = iref + (node - iref) * follow
        error += (iref - wanted) ** 2
    return np.sqrt(error / len(target))


def fit_loop(time, level, release):
    """Loop and internal-node time constants, slew and hand-over level that best fit the record after prebias."""
    grid = release + MODEL_STEP * np.arange(1, int(round((BIAS_ENABLE - release) / MODEL_STEP)) + 1)
    target = np.interp(grid, time, level)
    start_level = float(np.interp(release, time, level))
    loop_tau = np.geomspace(0.5, 20000.0, 24)[:, None, None, None]
    node_tau = np.geomspace(0.1, 30.0, 9)[None, :, None, None]
    slew = np.geomspace(1e-4, 1.0, 9)[None, None, :, None]
    handover = np.linspace(0.0, 2.5, 11)[None, None, None, :]
    errors = loop_error(start_level, target, loop_tau, node_tau, slew, handover)
    best = np.unravel_index(np.argmin(errors), errors.shape)
    return (float(loop_tau.flat[best[0]]), float(node_tau.flat[best[1]]), float(slew.flat[best[2]]),
            float(handover.flat[best[3]]), float(errors[best]))


def bias_parameters(folder, reference_current, sense_final, vbn_final, vbc_final):
    """Prebias, loop and bias-line figures of the bias run."""
    data = measure.read_wrdata(folder / "bias" / "bias.txt", ["v(xreference.sense)", "v(vbn)", "v(vbc)"])
    time = data["time"]
    if time[-1] < BIAS_STOP * 0.99:
        fail(f"the bias run stops at {time[-1]:.4g} s")
    level = data["v(xreference.sense)"] / sense_final
    release = BIAS_RELEASE + EDGE / 2
    prebias_end = release + sequencer_count("PREBIAS_CYCLES") * SAMPLE
    source = "bias run"

    # prebias: the level over its last third and the time to 63% of it
    during = (time > prebias_end - (prebias_end - release) / 3) & (time < prebias_end)
    prebias_level = float(np.mean(level[during]))
    reached = np.nonzero((time > release) & (level >= (1 - np.exp(-1)) * prebias_level))[0]
    if len(reached) == 0 or time[reached[0]] > prebias_end:
        fail("the reference does not reach its prebias level during prebias")
    prebias_tau = max(time[reached[0]] - release, MODEL_STEP)

    # loop: fit the record from the end of prebias to bias_en
    loop_tau, node_tau, slew, handover, error = fit_loop(time, level, prebias_end)
    print(f"loop fit: tau {loop_tau:.3g} ns, node tau {node_tau:.3g} ns, slew {slew:.3g} per ns, "
          f"hand-over {handover:.3g}, rms error {error:.3g} of Iref", flush=True)
    if error > 0.05:
        fail(f"the loop fit misses the bias run by {error:.3g} of Iref rms")

    # vbc: charged by four times Iref from ref_en, read below a third of its final level
    vbc = data["v(vbc)"]
    rate = slope(time, vbc, 0.05 * vbc_final, 0.3 * vbc_final)
    mean_level = float(np.mean(level[(vbc > 0.05 * vbc_final) & (vbc < 0.3 * vbc_final) & (time > release)]))
    vbc_capacitance = 4 * reference_current * mean_level / rate

    # vbn: charged by four times Iref from bias_en, read below 0.1 V where the replicas are off
    vbn = data["v(vbn)"]
    after = time >= BIAS_ENABLE
    rate = slope(time[after], vbn[after], 0.03, 0.1)
    vbn_capacitance = 4 * reference_current * float(np.mean(level[after][:50])) / rate

    # threshold: the square-law level that makes the model's vbn follow the record
    threshold = fit_threshold(time[after], vbn[after], level[after], vbn_final, vbn_capacitance, reference_current)

    return {
        "prebias_level": (prebias_level, f"{source}, reference current over the last third of prebias"),
        "prebias_tau_ns": (prebias_tau * 1e9, f"{source}, time to 63% of the prebias level"),
        "loop_tau_ns": (loop_tau, f"{source}, fit from prebias to bias_en"),
        "node_tau_ns": (node_tau, f"{source}, fit from prebias to bias_en"),
        "slew_per_ns": (slew, f"{source}, fit from prebias to bias_en"),
        "handover_level": (handover, f"{source}, fit from prebias to bias_en"),
        "vbc_capacitance": (vbc_capacitance, f"{source}, four times Iref over the vbc slope"),
        "vbn_capacitance": (vbn_capacitance, f"{source}, four times Iref over the vbn slope"),
        "unit_threshold": (threshold, f"{source}, fit of the vbn charge after bias_en"),
    }


def fit_threshold(time, vbn, level, vbn_final, capacitance, reference_current):
    """Threshold of the square-law replicas that best fits the vbn record."""
    thresholds = np.linspace(0.0, vbn_final - 0.02, 400)
    steps = int(round((time[-1] - time[0]) / MODEL_STEP))
    grid = time[0] + MODEL_STEP * np.arange(steps)
    drive = np.interp(grid, time, level)
    target = np.interp(grid, time, vbn)
    value = np.zeros_like(thresholds)
    errors = np.zeros_like(thresholds)
    for index in range(steps):
        overdrive = np.clip((value - thresholds) / (vbn_final - thresholds), 0, None)
        value = value + 4 * reference_current * (drive[index] - overdrive ** 2) * MODEL_STEP / capacitance
        errors += (value - target[index]) ** 2
    best = int(np.argmin(errors))
    print(f"threshold fit: {thresholds[best]:.4f} V, rms error {np.sqrt(errors[best] / steps) * 1e3:.2f} mV",
          flush=True)
    return float(thresholds[best])


def steering_changes(schedule, first, last):
    """Kind and side of every change of a cell's gate pair at boundaries first..last, keyed by boundary.

    The kind indexes STEERING_KINDS, and the side is +1 where the current moves toward outp, -1 toward outn."""
    levels = gate_timing.gate_levels(schedule)
    if last >= len(levels):
        fail(f"boundary {last} lies past the schedule's {len(levels)} quarters")
    changes = {}
    for boundary in range(first, last + 1):
        old, new = levels[boundary - 1], levels[boundary]
        if old == new:
            continue
        data_changed = boundary % 4 == 0 and schedule[boundary // 4][1] != schedule[boundary // 4 - 1][1]
        side = 1 if new[0] - new[1] > old[0] - old[1] else -1
        if sum(old) == 1 and sum(new) == 1:
            kind = 0 if data_changed else 1 if boundary % 2 == 0 else 2
        elif sum(old) == 1 and sum(new) == 2:
            kind = 3
        elif sum(old) == 2 and sum(new) == 1:
            kind = 4 if data_changed else 5
        else:
            fail(f"boundary {boundary}: gates {old} to {new} is no steering change")
        changes[boundary] = (kind, side)
    return changes


def step_instant(time, current, start, stop, before, after):
    """Instant of the ideal step from before to after that carries the same charge over start..stop.

    The current must be within STEP_WINDOW_SHARE of the step of its old and new levels at the window's ends, so
    that the whole step lies inside it."""
    step = after - before
    if not abs(step) > 0:
        fail("no step between the two levels")
    for when, level in ((start, before), (stop, after)):
        if abs(np.interp(when, time, current) - level) > STEP_WINDOW_SHARE * abs(step):
            fail(f"the output at {when * 1e9:.3f} ns is not settled for a step from {before:.4g} to {after:.4g}")
    charge = measure.time_average(time, current, start, stop) * (stop - start)
    return (charge - after * stop + before * start) / (before - after)


def stretch_level(time, current, first, last):
    """The output's level over the stretch first..last, the median of its second half short of its last tenth.

    A median, because at ss_cold a cell that leaves both-on with a data change first shows its old data for
    about 150 ps, and a mean would take that in."""
    if not last > first:
        fail(f"a stretch from {first * 1e9:.3f} to {last * 1e9:.3f} ns")
    grid = np.linspace(first + 0.5 * (last - first), last - 0.1 * (last - first), 101)
    return float(np.median(np.interp(grid, time, current)))


def side_levels(time, current, bounds, guesses, expected):
    """The output's level on each side, keyed by +1 and -1, from the longest run of quarters at that level.

    The run's output lies between the steps that the gates' crossings place at its ends, and its level is the
    median of that stretch's second half."""
    levels = {}
    for sign in (1, -1):
        runs, start = [], None
        for quarter in range(gate_timing.FIRST_BOUNDARY, len(bounds) - 1):
            inside = expected[quarter] == sign
            if inside and start is None:
                start = quarter
            if start is not None and (not inside or quarter == len(bounds) - 2):
                runs.append((start, quarter if not inside else quarter + 1))
                start = None
        runs = [(first, last) for first, last in runs if first in guesses and last in guesses]
        if not runs:
            fail(f"the schedule holds no stretch at {sign:+d} of full scale between two steps")
        first, last = max(runs, key=lambda run: run[1] - run[0])
        levels[sign] = stretch_level(time, current, bounds[first] + guesses[first], bounds[last] + guesses[last])
        if not sign * levels[sign] > 0:
            fail(f"the output sits at {levels[sign] * 1e3:.3f} mA where the schedule puts {sign:+d} of full scale")
    return levels


def output_steps(time, current, bounds, guesses, expected=None):
    """Instant of the output's step at every boundary with a change, after its boundary, from first guesses.

    Each step's charge is taken from the middle of the stretch before it to the middle of the stretch after it,
    so the search repeats until no instant moves. The first and last stretches reach two quarters beyond their
    steps. With expected, the schedule's output level of every quarter in units of full scale, each stretch's
    level is that times the side's level from side_levels; without it, the median of the stretch's second half.
    The stretches between RCR's changes are a quarter long, and at ss_cold their second half already holds the
    next change's start, so the macro's own runs give expected."""
    order = sorted(guesses)
    instants = dict(guesses)
    if expected is not None:
        sides = side_levels(time, current, bounds, guesses, expected)
    for _ in range(STEP_ITERATIONS):
        steps = np.array([bounds[boundary] + instants[boundary] for boundary in order])
        if np.any(np.diff(steps) <= 0):
            fail("the output's steps are out of order")
        ends = np.concatenate(([steps[0] - 2 * gate_timing.QUARTER], steps,
                               [min(steps[-1] + 2 * gate_timing.QUARTER, time[-1])]))

        found = {}
        for index, boundary in enumerate(order, 1):
            before, this, after = ends[index - 1], ends[index], ends[index + 1]
            if expected is None:
                old, new = stretch_level(time, current, before, this), stretch_level(time, current, this, after)
            else:
                old, new = (abs(expected[quarter]) * sides[1 if expected[quarter] > 0 else -1]
                            for quarter in (boundary - 1, boundary))
            found[boundary] = step_instant(time, current, (before + this) / 2, (this + after) / 2,
                                           old, new) - bounds[boundary]
        moved = max(abs(found[boundary] - instants[boundary]) for boundary in order)
        instants = found
    if moved > STEP_SETTLED:
        fail(f"the output's steps still move by {moved * 1e12:.2f} ps")
    return instants


def steering_instants(time, current, waves, bounds, vdd, schedule):
    """Steering instant of every change of every cell, keyed by (cell, boundary), each (offset, kind, side).

    A swap steers where the cell's gates cross. Entering or leaving both-on moves half the current while one gate
    alone moves, so its instant comes from the output's step, less the output's delay after the gates' crossing
    at the swaps, and each cell's own gate edge sets how far it lies from the mean."""
    changes = steering_changes(schedule, gate_timing.FIRST_BOUNDARY, len(bounds) - 2)
    levels = gate_timing.gate_levels(schedule)
    swaps = gate_timing.steering_offsets(time, waves, bounds[:-1], levels, vdd)
    edges = gate_timing.gate_offsets(time, waves, bounds[:-1], vdd, levels)

    # each change's gate timing, the mean over the cells
    gates, moving = {}, {}
    for boundary, (kind, side) in changes.items():
        if kind in SWAP_KINDS:
            crossing = [swaps[(cell, boundary)] for cell in waves]
            if any(sense != side for _, sense in crossing):
                fail(f"boundary {boundary}: a cell steers against its schedule")
            gates[boundary] = float(np.mean([offset for offset, _ in crossing]))
            continue
        moving[boundary] = {cell: [offset for (name, at, _), (offset, _) in edges.items()
                                   if name == cell and at == boundary] for cell in waves}
        if any(len(found) != 1 for found in moving[boundary].values()):
            fail(f"boundary {boundary}: each cell must move one gate to enter or leave both-on")
        gates[boundary] = float(np.mean([found[0] for found in moving[boundary].values()]))

    # output steps, and the output's delay after the gates cross at the swaps
    steps = output_steps(time, current, bounds, gates, gate_timing.output_levels(levels))
    delays = [steps[boundary] - gates[boundary] for boundary, (kind, _) in changes.items() if kind in SWAP_KINDS]
    if not delays:
        fail("the schedule has no swap")
    if np.ptp(delays) > DELAY_SPREAD:
        fail(f"the output follows the gates' crossing by {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps, "
             f"more than {DELAY_SPREAD * 1e12:.0f} ps apart")
    delay = float(np.mean(delays))
    print(f"the output steps {delay * 1e12:.1f} ps after the gates cross, within {np.ptp(delays) * 1e12:.1f} ps "
          f"over {len(delays)} swaps", flush=True)

    instants = {}
    for boundary, (kind, side) in changes.items():
        for cell in waves:
            if kind in SWAP_KINDS:
                instants[(cell, boundary)] = (swaps[(cell, boundary)][0], kind, side)
            else:
                instants[(cell, boundary)] = (steps[boundary] - delay + moving[boundary][cell][0] - gates[boundary],
                                              kind, side)
    return instants, steps, delay


def output_shapes(time, current, bounds, schedule, steps, delay):
    """Mean step response of the output for each kind of change and side, keyed by (kind, side).

    Each value is (start, values): the response normalised to its step on a grid of SHAPE_STEP, 0 at its first
    point and 1 at its last, and the first point's time from the response's charge-equivalent instant. Each
    change's window runs from the middle of the stretch before its step to the middle of the stretch after it,
    at most SHAPE_REACH from the step, and its levels are the output at the window's ends, so that the
    windows of neighbouring changes meet."""
    changes = steering_changes(schedule, gate_timing.FIRST_BOUNDARY, len(bounds) - 2)
    if set(changes) != set(steps):
        fail("the output's steps do not match the schedule's changes")
    expected = gate_timing.output_levels(gate_timing.gate_levels(schedule))
    order = sorted(changes)
    instants = np.array([bounds[boundary] + steps[boundary] for boundary in order])
    grid = SHAPE_STEP * np.arange(-int(round(SHAPE_REACH / SHAPE_STEP)) - 1, int(round(SHAPE_REACH / SHAPE_STEP)) + 2)

    # each change's window and levels
    # The model plays every change delay ahead of the output, from its clk edge on, so a window opens no earlier
    # than the edge plus delay and two grid steps.
    found = []
    for index, (boundary, instant) in enumerate(zip(order, instants)):
        start = max(instant - SHAPE_REACH, bounds[boundary] + delay + 2 * SHAPE_STEP)
        if index > 0:
            start = max(start, (instants[index - 1] + instant) / 2)
        stop = min(instant + SHAPE_REACH, time[-1])
        if index + 1 < len(order):
            stop = min(stop, (instant + instants[index + 1]) / 2)
        if not start < instant < stop:
            fail(f"boundary {boundary}: the output's step at {instant * 1e9:.3f} ns has no window")
        before, after = np.interp([start, stop], time, current)
        found.append((boundary, instant, start - instant, stop - instant, before, after))

    # full scale from the median step, against which every step is checked
    wanted = {boundary: expected[boundary] - expected[boundary - 1] for boundary in order}
    full_scale = np.median([(after - before) / wanted[boundary] for boundary, _, _, _, before, after in found])
    if not full_scale > 0:
        fail("the output does not follow the schedule's levels")

    groups = {}
    for boundary, instant, start, stop, before, after in found:
        kind, side = changes[boundary]
        step = after - before
        if abs(step / (wanted[boundary] * full_scale) - 1) > STEP_TOLERANCE:
            fail(f"boundary {boundary}: the output steps by {step * 1e3:.3f} mA, "
                 f"{wanted[boundary] * full_scale * 1e3:.3f} mA expected")
        inside = (grid > start) & (grid < stop)
        shape = np.where(grid >= stop, 1.0, 0.0)
        shape[inside] = (np.interp(instant + grid[inside], time, current) - before) / step
        groups.setdefault((kind, side), []).append(shape)

    shapes = {}
    for key, members in sorted(groups.items()):
        mean = np.mean(members, axis=0)
        first = max(int(np.nonzero(np.abs(mean) > SHAPE_SETTLED)[0][0]) - 1, 0)
        last = min(int(np.nonzero(np.abs(mean - 1) > SHAPE_SETTLED)[0][-1]) + 1, len(grid) - 1)
        values = mean[first:last + 1].copy()
        values[0], values[-1] = 0.0, 1.0
        if len(values) > SHAPE_POINTS:
            fail(f"a step response of {len(values)} points, more than {SHAPE_POINTS}")
        # the charge-equivalent instant of the piecewise-linear table
        span = (len(values) - 1) * SHAPE_STEP
        area = SHAPE_STEP * (np.sum(values) - (values[0] + values[-1]) / 2)
        start = -(span - area)
        if not start < 0 < start + span:
            fail(f"the step response of {STEERING_KINDS[key[0]]} has its charge outside its window")
        shapes[key] = (start, values)
    return shapes


def shape_parameters(shapes):
    """The model's parameters of the output's step responses, by kind of change and side."""
    parameters = {"shape_step_ns": (SHAPE_STEP * 1e9, "cells run, grid of the output's step responses")}
    for side, name in ((1, "p"), (-1, "n")):
        for kind, title in enumerate(STEERING_KINDS):
            if (kind, side) not in shapes:
                fail(f"the cells run has no {title} toward out{name}")
            start, values = shapes[(kind, side)]
            source = f"cells run, {title} toward out{name}"
            parameters[f"shape_to_{name}_start_ns[{kind}]"] = (
                start * 1e9, f"{source}, first point from the charge-equivalent instant")
            parameters[f"shape_to_{name}_points[{kind}]"] = (len(values), f"{source}, points")
            for index, value in enumerate(values):
                parameters[f"shape_to_{name}[{kind}][{index}]"] = (float(value), f"{source}, normalised output")
            print(f"shape: {title} toward out{name} from {start * 1e12:.0f} to "
                  f"{(start + (len(values) - 1) * SHAPE_STEP) * 1e12:.0f} ps, {values.min():+.3f} to "
                  f"{values.max():+.3f} of its step", flush=True)
    return parameters


def cells_parameters(folder, vdd):
    """Each cell's steering instants and rising and falling gate delays after the clk pin, and the dclk pin's delay."""
    names = ["v(clk)", "v(xdut.ck)", "v(dclk)", "v(outp)", "v(outn)"]
    names += [f"v(xdut.xcell_{cell}.{gate})" for cell in CELLS for gate in gate_timing.GATES]
    data = measure.read_wrdata(folder / "cells" / "cells.txt", names)
    time = data["time"]
    last = 4 * (len(CELLS_SCHEDULE) - 1)
    bounds = gate_timing.boundaries(time, data["v(clk)"], vdd, last + 1)
    gate_timing.check_ck(time, data["v(xdut.ck)"], bounds[:-1], vdd)
    waves = {cell: {gate: data[f"v(xdut.xcell_{cell}.{gate})"] for gate in gate_timing.GATES} for cell in CELLS}
    offsets = gate_timing.gate_offsets(time, waves, bounds[:-1], vdd, gate_timing.gate_levels(CELLS_SCHEDULE))
    parameters = {}
    source = "cells run, mean gate crossing after the clk pin"
    for index, cell in enumerate(CELLS):
        rising = [offset for (name, _, _), (offset, step) in offsets.items() if name == cell and step > 0]
        falling = [offset for (name, _, _), (offset, step) in offsets.items() if name == cell and step < 0]
        if not rising or not falling:
            fail(f"cell {cell} has no rising or no falling gate edge")
        parameters[f"cell_rise_ns[{index}]"] = (float(np.mean(rising)) * 1e9, f"{source}, {len(rising)} edges")
        parameters[f"cell_fall_ns[{index}]"] = (float(np.mean(falling)) * 1e9, f"{source}, {len(falling)} edges")

    # steering instants by kind and side
    current = (data["v(outn)"] - data["v(outp)"]) / LOAD
    instants, steps, delay = steering_instants(time, current, waves, bounds, vdd, CELLS_SCHEDULE)
    for side, name in ((1, "p"), (-1, "n")):
        for kind, title in enumerate(STEERING_KINDS):
            found = []
            for index, cell in enumerate(CELLS):
                values = [offset for (owner, _), (offset, sort, sense) in instants.items()
                          if owner == cell and sort == kind and sense == side]
                if not values:
                    fail(f"the cells run has no {title} toward out{name}")
                how = "gates' crossing" if kind in SWAP_KINDS else "output step less the swaps' output delay"
                parameters[f"steer_to_{name}_ns[{index}][{kind}]"] = (
                    float(np.mean(values)) * 1e9, f"cells run, {title} toward out{name} of {cell}, {how}, "
                                                  f"mean of {len(values)}")
                found.append(np.mean(values))
            print(f"steering: {title} toward out{name} {np.mean(found) * 1e12:.1f} ps after the clk edge "
                  f"(cells within {np.ptp(found) * 1e12:.1f} ps)", flush=True)

    # dclk rises at the mid-sample clk edge and falls at the sample edge, both rising clk edges
    # The delay can pass a quarter at the slow corner, so each edge is matched to the last rising clk edge.
    delays = []
    rising = bounds[::2]
    for when, direction in gate_timing.crossings(time, data["v(dclk)"], vdd / 2):
        nearest = rising[rising <= when]
        if len(nearest) and when - nearest[-1] < 2 * gate_timing.QUARTER:
            delays.append(when - nearest[-1])
    if not delays:
        fail("no dclk edge follows a clk edge")
    parameters["dclk_delay_ns"] = (float(np.mean(delays)) * 1e9, f"cells run, dclk pin after the clk pin, "
                                                                   f"{len(delays)} edges")

    # the output's step response of each kind of change
    parameters.update(shape_parameters(output_shapes(time, current, bounds, CELLS_SCHEDULE, steps, delay)))
    return parameters


def window_delay(parameters):
    """Mean steering instant of the cells, where each sample's window opens."""
    delays = [value for name, (value, _) in parameters.items() if name.startswith(("steer_to_p_ns", "steer_to_n_ns"))]
    if len(delays) != 2 * len(STEERING_KINDS) * len(CELLS):
        fail(f"{len(delays)} steering instants in the parameters")
    delay = float(np.mean(delays))
    if not 0 < delay < 0.9 * SAMPLE * 1e9:
        fail(f"a mean steering instant of {delay:.3f} ns does not fit in a sample")
    return delay


def block_parameters(folder, vdd, vterm):
    """Every model parameter from the finished block runs."""
    parameters = {"vterm": (vterm, "the corner's termination rail")}
    array, sense_final = array_parameters(folder)
    parameters.update(array)
    parameters.update(bias_parameters(folder, array["reference_current"][0], sense_final,
                                      array["vbn_final"][0], array["vbc_final"][0]))
    parameters.update(cells_parameters(folder, vdd))
    return parameters


def write_parameters(path, parameters, corner):
    lines = [f"// mmdac6 model parameters at {corner}, written by scripts/model_runs.py from the block runs"]
    for name, (value, source) in parameters.items():
        if not np.isfinite(value):
            fail(f"parameter {name} is not finite")
        lines.append(f"{name} = {value:.9g};  // {source}")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder, testbench, output, overrides=()):
    """Compile the model, the sequencer RTL and a testbench with the folder's parameters.

    overrides are top-level parameters of the testbench, as (name, value) pairs."""
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-I", str(ROOT / "model"),
               "-o", str(output)]
    top = Path(testbench).stem
    command += [f"-P{top}.{name}={value}" for name, value in overrides]
    command += [str(ROOT / "rtl/mmdac6_sequencer.sv"), str(ROOT / "model/mmdac6_model.sv"), str(ROOT / testbench)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        fail(f"iverilog: {result.stderr.strip() or result.returncode}")


def read_quarters(path, codes):
    """Quarter means of the model's record, one row a sample, checked against the codes sent."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["code"] + [f"quarter{index}" for index in range(QUARTERS)]:
        fail(f"{path}: unexpected header {lines[0]!r}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != len(codes):
        fail(f"{path}: {len(rows)} samples, {len(codes)} sent")
    if any(len(row) != QUARTERS + 1 for row in rows):
        fail(f"{path}: a row without {QUARTERS + 1} columns")
    try:
        taken = np.array([int(row[0]) for row in rows])
        quarters = np.array([[float(word) for word in row[1:]] for row in rows])
    except ValueError:
        fail(f"{path}: unreadable sample")
    if not np.all(np.isfinite(quarters)):
        fail(f"{path}: a quarter is not finite")
    if np.any(taken != codes):
        first = int(np.nonzero(taken != codes)[0][0])
        fail(f"{path}: sample {first} took code {taken[first]}, {codes[first]} was sent")
    return quarters


def run_model_wake(folder, pd_release, clock_stop, stop):
    """Run the model's wake testbench and return its record."""
    compile_model(folder, "model/wake_tb.sv", folder / "model_wake.vvp")
    record = folder / "model_wake.txt"
    command = ["vvp", "-n", str(folder / "model_wake.vvp"), f"+pd_release={pd_release * 1e9:.6f}",
               f"+clock_stop={clock_stop * 1e9:.6f}", f"+stop={stop * 1e9:.6f}", f"+record={record}"]
    print(f"running the model to {stop * 1e9:.0f} ns", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    (folder / "model_wake.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "recorded" not in result.stdout:
        fail(f"the model run failed, see {folder / 'model_wake.log'}")
    return read_model_record(record)


def read_model_record(path):
    path = Path(path)
    if not path.is_file():
        fail(f"{path}: missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["time", "outp_current", "ready"]:
        fail(f"{path}: unexpected header {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            fail(f"{path}:{number}: not a number in {line!r}")
        if len(words) != 3:
            fail(f"{path}:{number}: three columns expected")
    if len(rows) < 10:
        fail(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    return {"time": table[:, 0], "outp": table[:, 1], "ready": table[:, 2]}


def model_wake(record, release, final_window, smoothing):
    """Wake and ready times of the model, measured as on the transistors."""
    settle, final, _ = measure.wake_settle(record["time"], record["outp"], release, final_window, smoothing,
                                           LSB_COUNT)
    rising = np.nonzero(record["ready"] > 0.5)[0]
    if len(rising) == 0:
        fail("the model's ready never rose")
    return settle, record["time"][rising[0]] - release, final


def environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VTERM",
                 "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VTERM"]), os.environ["SIGNOFF_CORNER"])


def wake_schedule():
    """pd release and clock stop of the wake deck, read from the deck itself."""
    text = WAKE_DECK.read_text()
    release = re.search(r"^\.param tpd=([0-9.]+)n\s*$", text, re.MULTILINE)
    running = re.search(r"^\.param tclock_stop=\{tpd \+ ([0-9.]+)n\}\s*$", text, re.MULTILINE)
    if not release or not running:
        fail(f"{WAKE_DECK}: tpd or tclock_stop not found")
    return float(release.group(1)) * 1e-9, float(running.group(1)) * 1e-9


def run_model(folder, vdd, vterm, corner):
    """Model parameters from the finished block runs, then the model's wake and ready times."""
    parameters = block_parameters(folder, vdd, vterm)
    write_parameters(folder / "mmdac6_model_parameters.svh", parameters, corner)
    release, clock_run = wake_schedule()
    record = run_model_wake(folder, release + PD_EDGE / 2, release + clock_run, release + MODEL_TAIL)
    settle, ready, final = model_wake(record, release, bench_post.FINAL_WINDOW, bench_post.SAMPLE)
    print(f"model: final full scale {final * 1e3:.4f} mA", flush=True)
    return settle, ready


def cpu_report():
    """CPU time of the bench's own process and of every process it started."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    report("cpu_s", children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime)
