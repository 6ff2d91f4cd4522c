"""Tests of the model's block-run and record scripts."""

import re

import numpy as np
import pytest

import measure
import model_runs
import model_sfdr


def tone(cycles, samples=4096, spur_bin=None, spur_level=0.0):
    index = np.arange(samples)
    value = np.sin(2 * np.pi * cycles * index / samples)
    if spur_bin is not None:
        value += spur_level * np.sin(2 * np.pi * spur_bin * index / samples)
    return value


def test_sfdr_of_a_known_spur():
    sfdr, spur = model_sfdr.spectrum_sfdr(tone(127, spur_bin=300, spur_level=0.01), 127)
    weights = np.sinc(300 / 4096) / np.sinc(127 / 4096)
    assert spur == 300
    assert sfdr == pytest.approx(40 - 20 * np.log10(weights), abs=0.01)


def test_sfdr_catches_a_doubled_spur():
    sfdr, _ = model_sfdr.spectrum_sfdr(tone(127, spur_bin=300, spur_level=0.02), 127)
    assert sfdr == pytest.approx(34, abs=0.1)


@pytest.mark.parametrize("low, high", [(40, 1000), (1000, 40)])
def test_sfdr_takes_the_largest_spur_in_either_order(low, high):
    signal = tone(127, spur_bin=low, spur_level=0.003) + 0.01 * np.sin(2 * np.pi * high * np.arange(4096) / 4096)
    _, spur = model_sfdr.spectrum_sfdr(signal, 127)
    assert spur == high


def test_sfdr_of_a_spur_above_the_tone_is_negative():
    sfdr, spur = model_sfdr.spectrum_sfdr(tone(127, spur_bin=500, spur_level=2.0), 127)
    assert spur == 500 and sfdr < 0


def test_error_sfdr_leaves_out_a_straight_line_and_finds_a_spur():
    codes = model_sfdr.tone_codes(127).astype(float)
    values = 2e-3 + 6e-5 * codes
    index = np.arange(4096)
    spur = 1e-6 * np.sin(2 * np.pi * 300 * index / 4096)
    clean = 20 * np.log10(np.abs(np.fft.rfft(values - values.mean()))[127] * np.sinc(127 / 4096)
                          / (np.abs(np.fft.rfft(spur))[300] * np.sinc(300 / 4096)))
    assert model_sfdr.error_sfdr(values + spur, codes, 127) == pytest.approx(clean, abs=0.05)
    assert model_sfdr.error_sfdr(values + 2 * spur, codes, 127) == pytest.approx(clean - 6.02, abs=0.05)
    assert model_sfdr.error_sfdr(values, codes, 127) > 150


def test_stream_has_ramp_then_tones():
    codes, slices = model_sfdr.stream()
    assert list(codes[:8]) == [0, 0, 0, 0, 1, 1, 1, 1]
    for cycles, (start, stop) in slices.items():
        assert stop - start == model_sfdr.RECORD
        assert np.array_equal(codes[start:stop], model_sfdr.tone_codes(cycles))
        assert np.array_equal(codes[start - model_sfdr.LEAD:start], model_sfdr.tone_codes(cycles)[-model_sfdr.LEAD:])


def test_ramp_levels_leave_out_the_samples_beside_a_change():
    currents = np.repeat(np.arange(64, dtype=float), model_sfdr.RAMP_HOLD)
    currents[::model_sfdr.RAMP_HOLD] += 0.5
    currents[model_sfdr.RAMP_HOLD - 1::model_sfdr.RAMP_HOLD] -= 0.25
    assert np.allclose(model_sfdr.ramp_levels(currents), np.arange(64))


def test_window_delay_is_the_mean_steering_instant():
    kinds = range(len(model_runs.STEERING_KINDS))
    parameters = {f"steer_to_p_ns[{index}][{kind}]": (0.8, "") for index in range(17) for kind in kinds}
    parameters.update({f"steer_to_n_ns[{index}][{kind}]": (1.0, "") for index in range(17) for kind in kinds})
    parameters["cell_rise_ns[0]"] = (0.1, "")
    assert model_runs.window_delay(parameters) == pytest.approx(0.9)
    del parameters["steer_to_n_ns[3][2]"]
    with pytest.raises(measure.MeasureError):
        model_runs.window_delay(parameters)


# steering changes of the cells run

def test_steering_changes_name_each_kind_and_side():
    schedule = [("nrz", 0), ("nrz", 1), ("rc", 0), ("rcr", 0), ("rcr", 0), ("rcr", 1), ("rcr", 1), ("nrz", 0)]
    changes = model_runs.steering_changes(schedule, 4, 28)
    assert changes[4] == (0, 1)      # NRZ 0 to 1
    assert changes[8] == (0, -1)     # NRZ 1 to 0, with the mode moving to RC
    assert changes[10] == (1, 1)     # RC second half of a 0
    assert changes[13] == (2, 1)     # RCR second quarter of a 0
    assert changes[14] == (3, -1)    # RCR both-on entry from outp
    assert changes[16] == (5, -1)    # RCR 0 after 0
    assert changes[20] == (4, 1)     # RCR 1 after 0
    assert changes[28] == (4, -1)    # NRZ 0 after RCR 1
    assert {kind_side for kind_side in changes.values()} == {(kind, side) for kind in range(6) for side in (1, -1)}


def test_steering_changes_fail_past_the_schedule():
    with pytest.raises(measure.MeasureError):
        model_runs.steering_changes([("nrz", 0), ("nrz", 1)], 4, 8)


@pytest.mark.parametrize("before, after", [(-4e-3, 4e-3), (4e-3, -4e-3), (0.0, 4e-3), (-4e-3, 0.0)])
def test_step_instant_of_a_ramp_is_its_middle_either_way(before, after):
    time = np.linspace(0, 2e-9, 2001)
    middle, width = 0.93e-9, 0.1e-9
    current = before + (after - before) * np.clip((time - middle) / width + 0.5, 0, 1)
    assert model_runs.step_instant(time, current, 0.5e-9, 1.5e-9, before, after) == pytest.approx(middle, abs=1e-14)


def test_step_instant_counts_an_overshoot_as_charge():
    time = np.linspace(0, 2e-9, 2001)
    current = np.where(time > 1e-9, 4e-3, -4e-3) + np.where((time > 1e-9) & (time < 1.1e-9), 0.8e-3, 0.0)
    # 0.8 mA for 100 ps over an 8 mA step moves the instant 10 ps earlier
    assert model_runs.step_instant(time, current, 0.5e-9, 1.5e-9, -4e-3, 4e-3) == pytest.approx(0.99e-9, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(0.95e-9, 1.5e-9), (0.5e-9, 0.95e-9)])
def test_step_instant_fails_on_a_step_outside_its_window(start, stop):
    time = np.linspace(0, 2e-9, 2001)
    current = np.where(time > 1e-9, 4e-3, -4e-3) * np.clip((time - 0.93e-9) / 0.1e-9, -1, 1)
    with pytest.raises(measure.MeasureError, match="not settled"):
        model_runs.step_instant(time, current, start, stop, -4e-3, 4e-3)


def test_step_instant_fails_without_a_step():
    time = np.linspace(0, 2e-9, 11)
    with pytest.raises(measure.MeasureError):
        model_runs.step_instant(time, np.zeros(11), 0.5e-9, 1.5e-9, 0.0, 0.0)


def write_record(path, time, outp, ready):
    rows = "".join(f"{t:.6e} {i:.9e} {r}\n" for t, i, r in zip(time, outp, ready))
    path.write_text("time outp_current ready\n" + rows)


def test_model_wake_of_a_step(tmp_path):
    time = np.arange(0, 2e-6, 50e-12)
    outp = np.where(time > 60e-9, 4e-3, 0.0)
    ready = (time > 90e-9).astype(int)
    write_record(tmp_path / "record.txt", time, outp, ready)
    record = model_runs.read_model_record(tmp_path / "record.txt")
    settle, rise, final = model_runs.model_wake(record, 10e-9, 100e-9, 2.5e-9)
    assert final == pytest.approx(4e-3)
    assert 50e-9 <= settle <= 52.5e-9
    assert rise == pytest.approx(80e-9, abs=0.1e-9)


def test_model_record_fails_on_an_unknown_ready(tmp_path):
    (tmp_path / "record.txt").write_text("time outp_current ready\n" + "0 0 x\n" * 20)
    with pytest.raises(measure.MeasureError, match="not a number"):
        model_runs.read_model_record(tmp_path / "record.txt")


def test_model_record_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model_runs.read_model_record(tmp_path / "record.txt")


def test_slope_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert model_runs.slope(time, 2e7 * time, 0.02, 0.15) == pytest.approx(2e7)


def test_loop_fit_recovers_its_own_response(monkeypatch):
    loop_tau, node_tau = np.geomspace(0.5, 20000.0, 24)[5], np.geomspace(0.1, 30.0, 9)[4]
    slew, handover = 0.01, 0.75
    release, stop = 30e-9, 100e-9
    monkeypatch.setattr(model_runs, "BIAS_ENABLE", stop)
    step = model_runs.MODEL_STEP * 1e9
    grid = release + model_runs.MODEL_STEP * np.arange(1, int(round((stop - release) / model_runs.MODEL_STEP)) + 1)
    iref, node, response = 1.2, handover, []
    for _ in grid:
        node = node + slew * step * np.tanh((1 - iref) / (slew * loop_tau))
        iref = iref + (node - iref) * (1 - np.exp(-step / node_tau))
        response.append(iref)
    time = np.concatenate([[0.0, release], grid])
    level = np.concatenate([[0.0, 1.2], response])
    fitted = model_runs.fit_loop(time, level, release)
    assert fitted[:4] == pytest.approx((loop_tau, node_tau, slew, handover))
    assert fitted[4] < 1e-6


def test_wake_schedule_comes_from_the_deck():
    release, clock_run = model_runs.wake_schedule()
    assert release == pytest.approx(10e-9)
    assert clock_run == pytest.approx(200e-9)


def test_sequencer_counts_come_from_the_rtl():
    assert model_runs.sequencer_count("PREBIAS_CYCLES") == 8
    with pytest.raises(measure.MeasureError):
        model_runs.sequencer_count("NO_SUCH_COUNT")


def stepped_output(steps, quarter=0.625e-9, width=60e-12, overshoot=0.0):
    """A current that ramps through (boundary, offset, level) steps, each level held until the next step."""
    time = np.arange(0, 12e-9, 1e-12)
    current = np.full(len(time), -4e-3)
    level = -4e-3
    for boundary, offset, new in steps:
        middle = boundary * quarter + offset
        share = np.clip((time - middle) / width + 0.5, 0, 1)
        current = current + (new - level) * share
        current += overshoot * (new - level) * np.where((time > middle) & (time < middle + 50e-12), 1.0, 0.0)
        level = new
    return time, current


@pytest.mark.parametrize("overshoot", [0.0, 0.1])
def test_output_steps_find_each_step_from_rough_guesses(overshoot):
    steps = [(4, 0.84e-9, 4e-3), (8, 0.90e-9, -4e-3), (10, 0.93e-9, 0.0), (12, 0.77e-9, 4e-3), (13, 0.91e-9, -4e-3)]
    time, current = stepped_output(steps, overshoot=overshoot)
    bounds = 0.625e-9 * np.arange(18)
    guesses = {boundary: offset - 30e-12 for boundary, offset, _ in steps}
    found = model_runs.output_steps(time, current, bounds, guesses)
    # an overshoot of a tenth of the step for 50 ps moves the step's charge 5 ps earlier
    for boundary, offset, _ in steps:
        assert found[boundary] == pytest.approx(offset - overshoot * 50e-12, abs=0.2e-12)


def test_output_steps_take_levels_from_the_schedule_where_stretches_are_short():
    # slow edges a quarter apart: the stretch at 0 never settles in its second half
    steps = [(4, 0.84e-9, 4e-3), (8, 0.90e-9, -4e-3), (12, 0.88e-9, 0.0), (13, 0.92e-9, 4e-3)]
    time, current = stepped_output(steps, width=480e-12)
    bounds = 0.625e-9 * np.arange(18)
    expected = [-1.0] * 4 + [1.0] * 4 + [-1.0] * 4 + [0.0] + [1.0] * 5
    guesses = {boundary: offset + 20e-12 for boundary, offset, _ in steps}
    found = model_runs.output_steps(time, current, bounds, guesses, expected)
    for boundary, offset, _ in steps:
        assert found[boundary] == pytest.approx(offset, abs=0.5e-12)


def test_stretch_level_takes_the_median_of_the_second_half():
    # 0 over the first half, then 2 mA with a dip to -3 mA over a fifth of the second half: the median reads 2 mA
    time = np.linspace(0.0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, 0.0, 2e-3)
    current[(time > 0.5e-9) & (time < 0.6e-9)] = -3e-3
    assert model_runs.stretch_level(time, current, 0.0, 1e-9) == pytest.approx(2e-3)
    # the first half is left out: a stretch that starts at the middle reads its own second half
    assert model_runs.stretch_level(time, np.where(time < 0.75e-9, 1e-3, 4e-3), 0.5e-9, 1e-9) == pytest.approx(4e-3)


def test_stretch_level_fails_on_a_reversed_stretch():
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(measure.MeasureError, match="a stretch from"):
        model_runs.stretch_level(time, np.ones_like(time), 1e-9, 0.0)


def test_side_levels_fail_on_an_output_of_the_wrong_sign():
    steps = [(4, 0.84e-9, -4e-3), (8, 0.90e-9, 4e-3)]
    time, current = stepped_output(steps)
    bounds = 0.625e-9 * np.arange(18)
    expected = [-1.0] * 4 + [1.0] * 4 + [-1.0] * 10
    with pytest.raises(measure.MeasureError, match="where the schedule puts"):
        model_runs.side_levels(time, current, bounds, {4: 0.84e-9, 8: 0.90e-9}, expected)


def test_output_steps_fail_on_steps_out_of_order():
    steps = [(4, 0.84e-9, 4e-3), (8, 0.90e-9, -4e-3)]
    time, current = stepped_output(steps)
    bounds = 0.625e-9 * np.arange(18)
    with pytest.raises(measure.MeasureError, match="out of order"):
        model_runs.output_steps(time, current, bounds, {4: 0.84e-9, 8: -2.0e-9})


# step responses of the cells run

SCHEDULE = model_runs.CELLS_SCHEDULE
# when each kind's output step starts after its boundary, and its overshoot toward outp and toward outn
TIMING = {0: 0.85e-9, 1: 0.87e-9, 2: 0.86e-9, 3: 0.90e-9, 4: 0.82e-9, 5: 0.71e-9}
OVERSHOOT = {(0, 1): 0.10, (0, -1): 0.06, (1, 1): 0.09, (1, -1): 0.05, (2, 1): 0.07, (2, -1): 0.11,
             (3, 1): 0.0, (3, -1): 0.02, (4, 1): 0.04, (4, -1): 0.08, (5, 1): 0.03, (5, -1): 0.12}
FULL_SCALE = 4e-3
RAMP = 60e-12
PULSE = 50e-12


def cells_output(scale=None):
    """The cells run's differential output: a 60 ps ramp at each step, then its kind's overshoot for 50 ps.

    Returns time, current, quarter boundaries and each step's charge-equivalent instant after its boundary.
    scale, as (boundary, share), makes that boundary's step that share of its size."""
    bounds = 3.75e-9 + 0.625e-9 * np.arange(4 * len(SCHEDULE) + 1)
    time = np.arange(0, bounds[-1] + 2e-9, 1e-12)
    levels = FULL_SCALE * np.array(model_runs.gate_timing.output_levels(model_runs.gate_timing.gate_levels(SCHEDULE)))
    changes = model_runs.steering_changes(SCHEDULE, 4, len(bounds) - 2)
    current = np.full(len(time), levels[3])
    instants = {}
    for boundary, (kind, side) in sorted(changes.items()):
        step = levels[boundary] - levels[boundary - 1]
        if scale and scale[0] == boundary:
            step *= scale[1]
        middle = bounds[boundary] + TIMING[kind]
        overshoot = OVERSHOOT[(kind, side)]
        current += step * np.clip((time - middle) / RAMP + 0.5, 0, 1)
        current += overshoot * step * ((time > middle) & (time <= middle + PULSE))
        instants[boundary] = TIMING[kind] - overshoot * PULSE
    return time, current, bounds, instants


def test_output_shapes_give_each_kind_and_side_its_own_response():
    time, current, bounds, instants = cells_output()
    shapes = model_runs.output_shapes(time, current, bounds, SCHEDULE, instants, 50e-12)
    assert set(shapes) == set(OVERSHOOT)
    for (kind, side), (start, values) in shapes.items():
        step = model_runs.SHAPE_STEP
        grid = start + step * np.arange(len(values))
        assert values[0] == 0.0 and values[-1] == 1.0
        # its charge lands on its instant, and its middle lies the overshoot's charge after it
        area = step * (np.sum(values) - (values[0] + values[-1]) / 2)
        assert area == pytest.approx(grid[-1], abs=1e-16)
        overshoot = OVERSHOOT[(kind, side)]
        middle = overshoot * PULSE
        wanted = np.clip((grid - middle) / RAMP + 0.5, 0, 1) + overshoot * ((grid > middle) & (grid <= middle + PULSE))
        # the pulse's edges fall between the run's 1 ps points
        clear = (np.abs(grid - middle) > 2e-12) & (np.abs(grid - middle - PULSE) > 2e-12)
        assert values[clear] == pytest.approx(wanted[clear], abs=1e-9)
        assert np.max(values) == pytest.approx(1 + overshoot, abs=1e-9)


def test_output_shapes_fail_on_a_step_of_the_wrong_size():
    time, current, bounds, instants = cells_output(scale=(20, 0.5))
    with pytest.raises(measure.MeasureError, match="boundary 20: the output steps by"):
        model_runs.output_shapes(time, current, bounds, SCHEDULE, instants, 50e-12)


def test_output_shapes_fail_on_steps_that_miss_the_schedule():
    time, current, bounds, instants = cells_output()
    del instants[13]
    with pytest.raises(measure.MeasureError, match="do not match"):
        model_runs.output_shapes(time, current, bounds, SCHEDULE, instants, 50e-12)


def test_shape_parameters_name_every_point_and_fail_on_a_missing_kind():
    time, current, bounds, instants = cells_output()
    shapes = model_runs.output_shapes(time, current, bounds, SCHEDULE, instants, 50e-12)
    parameters = model_runs.shape_parameters(shapes)
    start, values = shapes[(4, -1)]
    assert parameters["shape_to_n_start_ns[4]"][0] == pytest.approx(start * 1e9)
    assert parameters["shape_to_n_points[4]"][0] == len(values)
    assert parameters[f"shape_to_n[4][{len(values) - 1}]"][0] == 1.0
    assert f"shape_to_n[4][{len(values)}]" not in parameters
    del shapes[(3, 1)]
    with pytest.raises(measure.MeasureError, match="no both-on entry toward outp"):
        model_runs.shape_parameters(shapes)


def test_shape_tables_fit_the_model():
    text = (model_runs.ROOT / "model/mmdac6_model.sv").read_text()
    found = re.search(r"localparam int SHAPE_POINTS = (\d+);", text)
    assert found and int(found.group(1)) == model_runs.SHAPE_POINTS
    # the widest table the extraction can make
    assert 2 * model_runs.SHAPE_REACH / model_runs.SHAPE_STEP + 3 <= model_runs.SHAPE_POINTS
