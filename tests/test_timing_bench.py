"""Tests of the switch-gate timing bench."""

import numpy as np
import pytest

import measure
import gate_timing as bench
import timing_bench

VDD = 1.2
DELAY = 800e-12
RAMP = 40e-12


def clock_wave(time):
    """A clk pin with mid-level crossings every quarter from time 0."""
    phase = np.mod(time, bench.CLOCK)
    return np.where(phase < bench.CLOCK / 2, VDD, 0.0)


def gate_wave(time, bounds, levels, gate, shift=None):
    """A gate that follows levels, each edge a ramp centred DELAY (plus shift[boundary]) after its boundary."""
    index = bench.GATES.index(gate)
    value = np.full_like(time, levels[0][index] * VDD)
    for boundary in range(1, len(bounds)):
        step = levels[boundary][index] - levels[boundary - 1][index]
        if step:
            centre = bounds[boundary] + DELAY + (shift or {}).get(boundary, 0.0)
            ramp = np.clip((time - centre) / RAMP + 0.5, 0, 1)
            value = value + step * VDD * ramp
    return value


def synthetic(shift_cell=None, shift=None):
    time = np.arange(0, bench.FIRST_SAMPLE + (bench.LAST_BOUNDARY + 3) * bench.QUARTER, 1e-12)
    bounds = bench.FIRST_SAMPLE + bench.QUARTER * np.arange(bench.LAST_BOUNDARY + 1)
    levels = bench.gate_levels(bench.SCHEDULE)
    waves = {}
    for cell in bench.CELLS:
        own = shift if cell == shift_cell else None
        waves[cell] = {gate: gate_wave(time, bounds, levels, gate, own) for gate in bench.GATES}
    return time, bounds, levels, waves


def test_gate_levels_follow_the_mode_table():
    levels = bench.gate_levels([("nrz", 1), ("rc", 1), ("rcr", 0)])
    assert levels[:4] == [(1, 0)] * 4
    assert levels[4:8] == [(1, 0), (1, 0), (0, 1), (0, 1)]
    assert levels[8:] == [(0, 1), (1, 0), (1, 1), (1, 1)]


def test_expected_edges_name_gate_and_direction():
    levels = bench.gate_levels([("nrz", 0), ("rc", 1)])
    assert bench.expected_edges(levels, 1, 7) == [(4, "gate_p", 1), (4, "gate_n", -1),
                                                  (6, "gate_p", -1), (6, "gate_n", 1)]


def test_schedule_has_every_mode_change():
    modes = [mode for mode, _ in bench.SCHEDULE]
    changes = {(old, new) for old, new in zip(modes, modes[1:]) if old != new}
    assert changes == {(a, b) for a in bench.PAIRS for b in bench.PAIRS if a != b}


def test_crossings_interpolate_and_give_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert bench.crossings(time, value, 0.25) == [(0.25, 1), (2.75, -1)]


def test_pwl_launches_half_a_sample_early():
    text = bench.pwl([0, 1, 1, 0])
    launch = bench.FIRST_SAMPLE + bench.SAMPLE / 2
    assert text.startswith("pwl(0 {0*vdd}")
    assert f"{launch:.6g} {{0*vdd}} {launch + bench.EDGE:.6g} {{1*vdd}}" in text
    assert text.count("*vdd}") == 5


def test_deck_drives_every_pin_and_saves_every_gate():
    text = bench.deck("header.spice", "cells.spice")
    assert ".include header.spice" in text and ".include cells.spice" in text
    for pin in bench.DATA_PINS:
        assert f"rdata_{pin} data_src {pin} 100" in text
    for cell in bench.CELLS:
        assert f"v(xdut.xcell_{cell}.gate_n)" in text
    assert "rmode0 mode0_src mode0 100" in text


def test_boundaries_start_at_the_first_sample_edge():
    time = np.arange(0, 60e-9, 1e-12)
    bounds = bench.boundaries(time, clock_wave(time), VDD)
    assert bounds[0] == pytest.approx(bench.FIRST_SAMPLE, abs=1e-12)
    assert bounds[4] - bounds[0] == pytest.approx(bench.SAMPLE, abs=2e-12)


def test_boundaries_fail_on_a_short_record():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(measure.MeasureError, match="clk edges"):
        bench.boundaries(time, clock_wave(time), VDD)


def test_aligned_edges_give_no_spread():
    time, bounds, levels, waves = synthetic()
    offsets = bench.gate_offsets(time, waves, bounds, VDD, levels)
    half_range, centre, skew, _ = bench.spread(offsets)
    assert half_range < 1e-12 and skew < 1e-12
    assert centre == pytest.approx(DELAY, abs=1e-12)


@pytest.mark.parametrize("early, late", [(-30e-12, 10e-12), (10e-12, -30e-12)])
def test_spread_and_skew_take_the_worst_edge(early, late):
    levels = bench.gate_levels(bench.SCHEDULE)
    edges = bench.expected_edges(levels, bench.FIRST_BOUNDARY, bench.LAST_BOUNDARY)
    first, second = edges[0][0], edges[-1][0]
    time, bounds, levels, waves = synthetic("b0", {first: early, second: late})
    offsets = bench.gate_offsets(time, waves, bounds, VDD, levels)
    half_range, centre, skew, worst = bench.spread(offsets)
    assert half_range == pytest.approx(20e-12, abs=1e-12)
    assert centre == pytest.approx(DELAY - 10e-12, abs=1e-12)
    assert skew == pytest.approx(30e-12, abs=1e-12)
    assert worst[0] == (first if early == -30e-12 else second)


def test_missing_edge_fails():
    time, bounds, levels, waves = synthetic()
    waves["t3"]["gate_p"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="t3 gate_p"):
        bench.gate_offsets(time, waves, bounds, VDD, levels)


def test_glitch_fails():
    time, bounds, levels, waves = synthetic()
    quiet = bench.FIRST_SAMPLE + 9.5 * bench.QUARTER
    waves["b1"]["gate_n"] = np.where(np.abs(time - quiet) < 20e-12, VDD - waves["b1"]["gate_n"],
                                     waves["b1"]["gate_n"])
    with pytest.raises(measure.MeasureError, match="b1 gate_n"):
        bench.gate_offsets(time, waves, bounds, VDD, levels)


def test_swapped_gates_fail():
    time, bounds, levels, waves = synthetic()
    waves["t0"] = {"gate_p": waves["t0"]["gate_n"], "gate_n": waves["t0"]["gate_p"]}
    with pytest.raises(measure.MeasureError, match="t0"):
        bench.gate_offsets(time, waves, bounds, VDD, levels)


def output(time, bounds, levels, full_scale, bump=0.0, at=None):
    """Differential current that steps to each quarter's level DELAY after its boundary, with one bump."""
    wanted = bench.output_levels(levels)
    current = np.full_like(time, wanted[0] * full_scale)
    for boundary in range(1, len(bounds)):
        step = (wanted[boundary] - wanted[boundary - 1]) * full_scale
        current = current + step * (time > bounds[boundary] + DELAY)
    if at is not None:
        centre = bounds[at] + DELAY + 60e-12
        current = current + bump * full_scale * np.clip(1 - np.abs(time - centre) / 40e-12, 0, None)
    return current


def test_overshoot_is_measured_beyond_both_levels():
    time, bounds, levels, _ = synthetic()
    rising = next(boundary for boundary in range(bench.FIRST_BOUNDARY, len(bounds) - 1)
                  if bench.output_levels(levels)[boundary] > bench.output_levels(levels)[boundary - 1])
    current = output(time, bounds, levels, 4e-3, 0.05, rising)
    excess, where, full_scale = bench.overshoot(time, current, bounds, DELAY, levels)
    assert excess == pytest.approx(0.05, rel=0.05)
    assert where == rising
    assert full_scale == pytest.approx(4e-3)


def test_a_clean_step_has_no_overshoot():
    time, bounds, levels, _ = synthetic()
    excess, _, _ = bench.overshoot(time, output(time, bounds, levels, 4e-3), bounds, DELAY, levels)
    assert excess == pytest.approx(0.0, abs=1e-9)


def test_wrong_quarter_level_fails():
    time, bounds, levels, _ = synthetic()
    current = -output(time, bounds, levels, 4e-3)
    with pytest.raises(measure.MeasureError, match="settles at"):
        bench.overshoot(time, current, bounds, DELAY, levels)


def test_unsettled_quarter_fails():
    time, bounds, levels, _ = synthetic()
    current = output(time, bounds, levels, 4e-3) + 4e-3 * 0.5 * np.sin(2 * np.pi * time / bench.QUARTER * 1.3)
    with pytest.raises(measure.MeasureError):
        bench.overshoot(time, current, bounds, DELAY, levels)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        timing_bench.evaluate(tmp_path, VDD)


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "timing.txt").write_text("time v(clk)\n0 0\n1e-12 oops\n2e-12 1\n")
    with pytest.raises(measure.MeasureError):
        timing_bench.evaluate(tmp_path, VDD)


# steering instants

def shifted_all(shift):
    """Synthetic gates of every cell with shift[(boundary, gate)] added to that edge's centre."""
    time, bounds, levels, _ = synthetic()
    waves = {}
    for cell in bench.CELLS:
        waves[cell] = {}
        for gate in bench.GATES:
            own = {boundary: value for (boundary, name), value in shift.items() if name == gate}
            waves[cell][gate] = gate_wave(time, bounds, levels, gate, own)
    return time, bounds, levels, waves


def test_swaps_leave_out_both_on():
    levels = bench.gate_levels([("nrz", 0), ("rcr", 1), ("nrz", 0)])
    # into quarter 0 and 1 of the RCR sample; into and out of both-on are not swaps
    assert bench.swaps(levels, 1, 8) == [(4, 1), (5, -1)]


def test_aligned_swaps_steer_at_the_gate_delay():
    time, bounds, levels, waves = synthetic()
    offsets = bench.steering_offsets(time, waves, bounds, levels, VDD)
    count = len(bench.swaps(levels, bench.FIRST_BOUNDARY, bench.LAST_BOUNDARY))
    assert len(offsets) == count * len(bench.CELLS)
    half_range, centre, direction = bench.steering_figures(offsets)
    assert half_range < 1e-12 and abs(direction) < 1e-12
    assert centre == pytest.approx(DELAY, abs=1e-12)


@pytest.mark.parametrize("late_direction, expected", [(-1, 15e-12), (1, -15e-12)])
def test_a_late_falling_gate_moves_its_direction(late_direction, expected):
    levels = bench.gate_levels(bench.SCHEDULE)
    # the falling gate 30 ps late moves the crossing of two equal ramps by 15 ps
    falling = "gate_p" if late_direction < 0 else "gate_n"
    shift = {(boundary, falling): 30e-12
             for boundary, direction in bench.swaps(levels, bench.FIRST_BOUNDARY, bench.LAST_BOUNDARY)
             if direction == late_direction}
    time, bounds, levels, waves = shifted_all(shift)
    offsets = bench.steering_offsets(time, waves, bounds, levels, VDD)
    _, _, direction = bench.steering_figures(offsets)
    assert direction == pytest.approx(expected, abs=0.5e-12)


@pytest.mark.parametrize("early, late", [(-30e-12, 10e-12), (10e-12, -30e-12)])
def test_steering_spread_takes_the_extremes(early, late):
    levels = bench.gate_levels(bench.SCHEDULE)
    swaps = bench.swaps(levels, bench.FIRST_BOUNDARY, bench.LAST_BOUNDARY)
    first, second = swaps[0][0], swaps[-1][0]
    # both gates of a swap moved together move its crossing by the same amount
    shift = {(first, "gate_p"): early, (first, "gate_n"): early, (second, "gate_p"): late,
             (second, "gate_n"): late}
    time, bounds, levels, _ = synthetic()
    waves = {cell: {gate: gate_wave(time, bounds, levels, gate, None) for gate in bench.GATES}
             for cell in bench.CELLS}
    waves["b0"] = {gate: gate_wave(time, bounds, levels, gate,
                                   {boundary: value for (boundary, name), value in shift.items() if name == gate})
                   for gate in bench.GATES}
    half_range, centre, _ = bench.steering_figures(bench.steering_offsets(time, waves, bounds, levels, VDD))
    assert half_range == pytest.approx(20e-12, abs=0.5e-12)
    assert centre == pytest.approx(DELAY - 10e-12, abs=0.5e-12)


def test_a_cell_that_never_swaps_fails():
    time, bounds, levels, waves = synthetic()
    waves["t5"]["gate_n"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError, match="t5"):
        bench.steering_offsets(time, waves, bounds, levels, VDD)


def test_steering_in_one_direction_fails():
    with pytest.raises(measure.MeasureError, match="one direction"):
        bench.steering_figures({("t0", 4): (800e-12, 1), ("t0", 8): (810e-12, 1)})
