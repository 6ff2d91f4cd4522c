"""Tests of the model's steering and of its images beside the transistors."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import model_compare
import model_runs

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests/cases/sequencer/mmdac6_model_parameters.svh"
# Steering instants in ns of the test set, by kind and side
INSTANTS = {("p", 0): 0.80, ("n", 0): 0.86, ("p", 1): 0.90, ("n", 1): 0.88, ("p", 2): 0.91, ("n", 2): 0.89,
            ("p", 3): 0.93, ("n", 3): 0.95, ("p", 4): 0.75, ("n", 4): 0.81, ("p", 5): 0.77, ("n", 5): 0.79}
SAMPLE_NS = 2.5


def steered_set(path, instants=INSTANTS, cell_override=None, responses=None):
    """The sequencer bench's stand-in set with the given steering instants and step responses.

    responses maps (side, kind) to (start_ns, points) in place of the stand-in's 10 ps ramps."""
    text = STAND_IN.read_text()

    def replace(found):
        side, cell, kind = found.group(1), int(found.group(2)), int(found.group(3))
        value = instants[(side, kind)]
        if cell_override and (side, cell, kind) in cell_override:
            value = cell_override[(side, cell, kind)]
        return f"steer_to_{side}_ns[{cell}][{kind}] = {value};"

    text = re.sub(r"steer_to_([pn])_ns\[(\d+)\]\[(\d+)\] = [^;]+;", replace, text)
    for (side, kind), (start, points) in (responses or {}).items():
        text = re.sub(rf"^shape_to_{side}(_start_ns|_points)?\[{kind}\].*\n", "", text, flags=re.MULTILINE)
        text += f"shape_to_{side}_start_ns[{kind}] = {start};\nshape_to_{side}_points[{kind}] = {len(points)};\n"
        text += "".join(f"shape_to_{side}[{kind}][{index}] = {value};\n" for index, value in enumerate(points))
    path.mkdir(parents=True, exist_ok=True)
    (path / "mmdac6_model_parameters.svh").write_text(text)


def run_stream(tmp_path, codes, mode, instants=INSTANTS, cell_override=None, responses=None):
    """The codes through the model in one mode; returns the vvp result and the wave file."""
    steered_set(tmp_path, instants, cell_override, responses)
    model_runs.compile_model(tmp_path, "model/stream_tb.sv", tmp_path / "stream.vvp")
    np.savetxt(tmp_path / "codes.txt", codes, fmt="%d")
    wave = tmp_path / "wave.txt"
    result = subprocess.run(["vvp", "-n", str(tmp_path / "stream.vvp"), f"+codes={tmp_path / 'codes.txt'}",
                             f"+record={tmp_path / 'quarters.txt'}", f"+wave={wave}", "+window_delay=0.85",
                             f"+mode={mode}"], capture_output=True, text=True, timeout=120)
    return result, wave


def transitions(wave, gap=0.05e-9):
    """Each run of output changes no more than gap apart, after the first sample edge, as (charge-equivalent
    instant in ns after the last sample edge, sign, size, the largest excursion past the new level)."""
    changes, edges = model_compare.read_wave(wave)
    first = int(np.searchsorted(changes[:, 0], edges[0, 0], side="right"))
    breaks = np.nonzero(np.diff(changes[first:, 0]) > gap)[0] + 1
    found = []
    for group in np.split(np.arange(first, len(changes)), breaks):
        before = changes[group[0] - 1, 1]
        times, levels = changes[group, 0], changes[group, 1]
        after = levels[-1]
        if abs(after - before) < 1e-4:
            continue
        charge = np.sum((levels[:-1] - before) * np.diff(times))
        instant = times[-1] - charge / (after - before)
        edge = edges[edges[:, 0] <= instant][-1, 0]
        beyond = np.max((levels - after) * np.sign(after - before))
        found.append((round((instant - edge) * 1e9, 4), int(np.sign(after - before)), after - before,
                      beyond / abs(after - before)))
    return found


def ramp(overshoot):
    """A step response on the stand-in's 10 ps grid that overshoots by the given share, and its start that
    puts its charge on its instant."""
    points = [0.0, 0.5, 1.0 + overshoot, 1.0]
    area = 0.01 * sum((first + second) / 2 for first, second in zip(points, points[1:]))
    return round(area - 0.01 * (len(points) - 1), 12), points


# the model's steering


def test_nrz_data_changes_steer_at_their_own_instants_both_ways(tmp_path):
    result, wave = run_stream(tmp_path, [0, 63, 0, 63, 0, 63], "nrz")
    assert result.returncode == 0, result.stdout + result.stderr
    found = transitions(wave)
    # every cell steers at once, so each change is one step of the whole swing
    assert {when for when, sign, _, _ in found if sign > 0} == {0.80}
    assert {when for when, sign, _, _ in found if sign < 0} == {0.86}


def test_rcr_steers_each_kind_at_its_instant(tmp_path):
    # code 63 then 0 twice: leave both-on with and without a data change, swap at the falling edge, enter
    result, wave = run_stream(tmp_path, [63, 63, 0, 0, 63, 63, 0], "rcr")
    assert result.returncode == 0, result.stdout + result.stderr
    seen = {(when, sign) for when, sign, _, _ in transitions(wave)}
    quarter = SAMPLE_NS / 4
    wanted = {
        (0.75, 1), (0.81, -1),                       # both-on exit with a data change
        (0.77, 1), (0.79, -1),                       # both-on exit
        (quarter + 0.91, 1), (quarter + 0.89, -1),   # falling-edge mode swap
        (2 * quarter + 0.93, 1), (2 * quarter + 0.95, -1),  # both-on entry
    }
    assert {(round(when, 4), sign) for when, sign in wanted} <= seen


def test_rc_mode_swaps_steer_at_the_rising_edge_instants(tmp_path):
    result, wave = run_stream(tmp_path, [63, 63, 0, 0, 63], "rc")
    assert result.returncode == 0, result.stdout + result.stderr
    seen = {(when, sign) for when, sign, _, _ in transitions(wave)}
    quarter = SAMPLE_NS / 4
    assert {(0.90, 1), (round(2 * quarter + 0.88, 4), -1), (0.88, -1), (round(2 * quarter + 0.90, 4), 1)} <= seen


def piece_means(start, points, instant, first, count, step=0.01):
    """Means of a response over the 10 ps grid pieces from first, its points step ns apart from start after its
    instant, all times in ns."""
    table = start + step * np.arange(len(points))

    def area(since):
        fine = np.linspace(table[0], min(max(since, table[0]), table[-1]), 20001)
        beyond = max(since - table[-1], 0.0)
        return np.trapezoid(np.interp(fine, table, points), fine) + beyond

    edges = first + 0.01 * np.arange(count + 1)
    return np.diff([area(edge - instant) for edge in edges]) / 0.01


@pytest.mark.parametrize("side", ["p", "n"])
def test_each_side_plays_its_own_response_with_its_charge_at_its_instant(tmp_path, side):
    start, points = ramp(0.2)
    result, wave = run_stream(tmp_path, [0, 63, 0, 63], "nrz", responses={(side, 0): (start, points)})
    assert result.returncode == 0, result.stdout + result.stderr
    found = transitions(wave)
    assert {(when, sign) for when, sign, _, _ in found} == {(0.80, 1), (0.86, -1)}
    # the 20% peak, held over 10 ps pieces, shows on its own side only
    for when, sign, size, beyond in found:
        if (sign > 0) == (side == "p"):
            assert 0.02 < beyond < 0.2
        else:
            assert beyond == pytest.approx(0.0, abs=1e-9)

    # every piece of the first change on that side holds the response's exact mean over it
    changes, edges = model_compare.read_wave(wave)
    edge = edges[1 if side == "p" else 2, 0] * 1e9
    instant = edge + (0.80 if side == "p" else 0.86)
    first = np.floor((instant + start) / 0.01 + 1e-6) * 0.01
    wanted = piece_means(start, points, instant, first, 4)
    times = changes[:, 0] * 1e9
    inside = (times > first - 1e-6) & (times < first + 0.04 - 1e-6)
    before = changes[np.searchsorted(times, first - 1e-6) - 1, 1]
    after = changes[np.searchsorted(times, first + 0.5) - 1, 1]
    played = (changes[inside, 1] - before) / (after - before)
    assert np.allclose(times[inside], first + 0.01 * np.arange(len(wanted)), atol=1e-6)
    # The output conductance term moves them by about 2e-6.
    assert played == pytest.approx(wanted, abs=1e-5)


def test_a_response_keeps_the_quarter_means(tmp_path):
    # both changes and every 10 ps piece of their responses lie inside one quarter, before its edge at 0.85 ns
    instants = dict(INSTANTS)
    instants[("n", 0)] = 0.70
    plain, _ = run_stream(tmp_path / "plain", [0, 63, 0, 63, 0], "nrz", instants)
    shaped, _ = run_stream(tmp_path / "shaped", [0, 63, 0, 63, 0], "nrz", instants,
                           responses={("p", 0): ramp(0.2), ("n", 0): ramp(0.1)})
    assert plain.returncode == 0 and shaped.returncode == 0, shaped.stdout + shaped.stderr
    means = [np.loadtxt(tmp_path / name / "quarters.txt", skiprows=1)[:, 1:] for name in ("plain", "shaped")]
    # The gates, and with them the output conductance term, land once each response has ended.
    assert means[1] == pytest.approx(means[0], rel=1e-6)


def test_model_refuses_a_response_that_moves_its_charge(tmp_path):
    start, points = ramp(0.2)
    result, _ = run_stream(tmp_path, [0, 63], "nrz", responses={("p", 2): (start + 0.003, points)})
    assert result.returncode != 0
    assert "kind 2 toward outp moves its charge" in result.stdout + result.stderr


def test_model_refuses_a_response_that_starts_before_its_clk_edge(tmp_path):
    # flat for 890 ps, then a 10 ps ramp whose middle is the instant
    result, _ = run_stream(tmp_path, [0, 63], "nrz", responses={("p", 0): (-0.895, [0.0] * 90 + [1.0])})
    assert result.returncode != 0
    assert "starts before its clk edge" in result.stdout + result.stderr


def test_model_refuses_a_missing_response(tmp_path):
    result, _ = run_stream(tmp_path, [0, 63], "nrz", responses={("n", 4): (-0.005, [])})
    assert result.returncode != 0
    assert "kind 4 toward outn has 0 points" in result.stdout + result.stderr


def test_model_refuses_a_missing_steering_instant(tmp_path):
    result, _ = run_stream(tmp_path, [0, 63], "nrz", cell_override={("n", 5, 3): 0.0})
    assert result.returncode != 0
    assert "cell 5 has no steering instant of kind 3" in result.stdout + result.stderr


def test_model_refuses_changes_out_of_order(tmp_path):
    # a data change toward outn 1.5 quarters late lands after the both-on entry that follows it
    result, _ = run_stream(tmp_path, [63, 0, 63, 0], "rcr", cell_override={("n", 2, 4): 1.9, ("p", 2, 4): 1.9})
    assert result.returncode != 0
    assert "before its change" in result.stdout + result.stderr


# wave files


def write_wave(path, changes, edges):
    lines = ["kind time value"] + [f"out {time:.6f} {value:.6e}" for time, value in changes]
    lines += [f"edge {time:.6f} {code}" for time, code in edges]
    path.write_text("\n".join(lines) + "\n")


def test_read_wave_returns_changes_and_edges(tmp_path):
    write_wave(tmp_path / "wave.txt", [(1.0, 0.5), (2.0, -0.5)], [(0.5, 3), (3.0, 4)])
    changes, edges = model_compare.read_wave(tmp_path / "wave.txt")
    assert np.allclose(changes, [[1e-9, 0.5], [2e-9, -0.5]])
    assert np.allclose(edges, [[0.5e-9, 3], [3e-9, 4]])


@pytest.mark.parametrize("text", [
    "time value\nout 1 2\nedge 0 3\n",
    "kind time value\nout 1\nedge 0 3\n",
    "kind time value\nout 1 x\nedge 0 3\n",
    "kind time value\nspike 1 2\nedge 0 3\n",
    "kind time value\nout 1 2\n",
    "kind time value\nout 2 2\nout 1 2\nedge 0 3\n",
    "kind time value\nout 1 nan\nedge 0 3\n",
    "kind time value\nout 1 2 3\nedge 0 3\n",
    "kind time value\nout 1 2\nedge 0 1.5\n",
])
def test_read_wave_fails_on_garbled_input(tmp_path, text):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        model_compare.read_wave(tmp_path / "wave.txt")


def test_read_wave_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model_compare.read_wave(tmp_path / "wave.txt")


# records


def test_held_keeps_the_level_before_the_window_and_every_step():
    changes = np.array([[0.0, 1.0], [2e-9, 2.0], [5e-9, 3.0], [9e-9, 4.0]])
    time, value = model_compare.held(changes, 3e-9, 8e-9)
    assert np.allclose(time, [0, 2e-9, 2e-9, 5e-9])
    assert np.allclose(value, [2, 2, 3, 3])
    assert model_compare.step_mean(changes, 3e-9, 8e-9) == pytest.approx((2 * 2 + 3 * 3) / 5)


def test_step_mean_fails_before_the_first_change():
    with pytest.raises(measure.MeasureError):
        model_compare.step_mean(np.array([[1e-9, 1.0]]), 0.0, 2e-9)


def test_record_starts_at_the_edge_of_the_first_code():
    codes = np.array([5, 6, 7, 8])
    edges = np.column_stack((2.5e-9 * np.arange(1, 6), [5, 6, 7, 8, 9]))
    changes = np.array([[0.0, 0.0]] + [[edge + 0.9e-9, code] for edge, code in edges])
    time, value = model_compare.record(changes, edges, codes, 1, 2)
    assert np.allclose(time, [0, 0.9e-9, 0.9e-9, 3.4e-9, 3.4e-9, 5e-9])
    assert np.allclose(value, [5, 5, 6, 6, 7, 7])


def test_record_fails_on_a_code_out_of_order():
    codes = np.array([5, 6, 7])
    edges = np.column_stack((2.5e-9 * np.arange(1, 4), [5, 7, 6]))
    with pytest.raises(measure.MeasureError, match="sample edge 1 took 7"):
        model_compare.record(np.array([[0.0, 0.0]]), edges, codes, 0, 2)


def test_record_fails_on_a_missing_edge():
    codes = np.array([5, 6, 7])
    edges = np.column_stack(([2.5e-9, 5e-9, 10e-9], [5, 6, 7]))
    with pytest.raises(measure.MeasureError, match="a sample apart"):
        model_compare.record(np.array([[0.0, 0.0]]), edges, codes, 0, 2)


# figures


def ideal_records(delay_up=0.0, delay_down=0.0, samples=128, cycles=15):
    """Sharp-step records of the tone in the three modes, NRZ steps up and down delayed as given."""
    codes = measure.tone_codes(samples, cycles).astype(float)
    centred = codes - 31.5
    quarter = SAMPLE_NS * 1e-9 / 4
    shapes = {"nrz": (1, 1, 1, 1), "rc": (1, 1, -1, -1), "rcr": (1, -1, 0, 0)}
    records = {}
    for mode, shape in shapes.items():
        levels = np.array([[value * sign for sign in shape] for value in centred]).reshape(-1)
        starts = quarter * np.arange(len(levels))
        if mode == "nrz":
            previous = np.roll(levels, 1)
            starts = starts + np.where(levels > previous, delay_up, np.where(levels < previous, delay_down, 0.0))
            starts[0] = 0.0
        time = np.concatenate((np.repeat(starts, 2)[1:], [samples * 4 * quarter]))
        value = np.repeat(levels, 2)
        records[mode] = (time, value)
    return records


def test_ideal_pulses_give_the_codes_own_figures():
    result = model_compare.figures(ideal_records())
    assert result["rc_image_error_db"] == pytest.approx(0.0, abs=0.01)
    assert result["rcr_image_error_db"] == pytest.approx(0.0, abs=0.01)
    assert result["nrz_sfdr_dbc"] == pytest.approx(47.7, abs=0.1)
    assert result["nrz_hd2_dbc"] == pytest.approx(-66.7, abs=0.1)


@pytest.mark.parametrize("late", ["up", "down"])
def test_a_late_direction_raises_the_second_harmonic_either_way(late):
    delay = 56e-12
    records = ideal_records(delay if late == "up" else 0.0, delay if late == "down" else 0.0)
    result = model_compare.figures(records)
    # first order: half the delay difference times the slope's rectified second harmonic, 4 / (3 pi)
    # The codes' own second harmonic, -66.7 dBc, adds in one order and takes away in the other.
    omega = 2 * np.pi * 15 / (128 * SAMPLE_NS * 1e-9)
    expected = 20 * np.log10(omega * delay / 2 * 4 / (3 * np.pi))
    assert result["nrz_hd2_dbc"] == pytest.approx(expected, abs=2.0)
    assert result["nrz_sfdr_dbc"] <= -result["nrz_hd2_dbc"] + 1e-9


# comparison


@pytest.mark.parametrize("rc, rcr, worst", [(0.05, -0.15, 0.15), (-0.15, 0.05, 0.15)])
def test_compare_returns_the_worst_image_difference_in_either_order(rc, rcr, worst):
    transistors = {"rc_image_error_db": 0.02, "rcr_image_error_db": -0.03, "nrz_sfdr_dbc": 46.1}
    model = {"rc_image_error_db": 0.02 + rc, "rcr_image_error_db": -0.03 + rcr, "nrz_sfdr_dbc": 47.6}
    image, sfdr = model_compare.compare(transistors, model)
    assert image == pytest.approx(worst)
    assert sfdr == pytest.approx(1.5)


@pytest.mark.parametrize("model", [{"rc_image_error_db": 0.0, "rcr_image_error_db": 0.0},
                                   {"rc_image_error_db": 0.0, "rcr_image_error_db": np.nan, "nrz_sfdr_dbc": 47.0}])
def test_compare_fails_on_a_missing_or_garbled_figure(model):
    transistors = {"rc_image_error_db": 0.02, "rcr_image_error_db": -0.03, "nrz_sfdr_dbc": 46.1}
    with pytest.raises(measure.MeasureError):
        model_compare.compare(transistors, model)


def test_stream_plays_the_lead_the_record_and_one_more_sample():
    codes = model_compare.stream()
    tone = measure.tone_codes(128, 15)
    lead = model_compare.LEAD_SAMPLES
    assert np.array_equal(codes[lead:lead + 128], tone)
    assert np.array_equal(codes[:lead], tone[-lead:])
    assert codes[-1] == tone[0]


@pytest.mark.parametrize("shift", [0.0, 0.4e-9])
def test_held_amplitudes_match_the_record_spectrum_on_a_fine_grid(shift):
    codes = measure.tone_codes(128, 15)
    edges = 2.5e-9 * np.arange(len(codes)) + 0.8e-9 + shift
    changes = np.column_stack((np.concatenate(([0.0], edges)), np.concatenate(([codes[-1]], codes))))
    exact = model_compare.held_amplitudes(changes, 2.5e-9, 128 * 2.5e-9, 64)
    time, value = model_compare.held(changes, 2.5e-9, 2.5e-9 + 128 * 2.5e-9)
    gridded = measure.record_spectrum(time, value, 0.0, 128 * 2.5e-9, 64, 2**20)
    assert exact == pytest.approx(gridded, abs=1e-4 * gridded[15])
    # a full-scale sine of 63 codes has an amplitude near 31.5 times the NRZ hold's sinc
    assert exact[15] == pytest.approx(31.5 * np.sinc(15 / 128), rel=0.01)
    assert exact[0] == pytest.approx(2 * model_compare.step_mean(changes, 2.5e-9, 2.5e-9 + 128 * 2.5e-9), rel=1e-9)


def test_held_bins_take_steps_on_and_off_whole_picoseconds_alike():
    # the FFT takes the steps on whole picoseconds from the start, the rest are summed one by one
    rng = np.random.default_rng(5)
    start, period = 2.5e-9 + 625e-12, 128 * 2.5e-9
    whole = start + 1e-12 * rng.integers(1, 320000, 400)
    odd = start + 1e-12 * (rng.integers(1, 320000, 100) + 0.37)
    times = np.sort(np.concatenate(([0.0], whole, odd)))
    changes = np.column_stack((times, rng.normal(size=len(times))))
    harmonics = np.array([0, 15, 241, 500])
    exact = model_compare.held_bins(changes, start, period, harmonics)

    # each held piece's own integral
    inside = (times > start) & (times < start + period)
    bounds = np.concatenate(([start], times[inside], [start + period])) - start
    levels = np.concatenate(([changes[~inside & (times <= start), 1][-1]], changes[inside, 1]))
    omega = 2 * np.pi * harmonics[1:, None] / period
    pieces = levels * (np.exp(-1j * omega * bounds[:-1]) - np.exp(-1j * omega * bounds[1:])) / (1j * omega)
    wanted = 2 * np.abs(np.sum(pieces, axis=1)) / period
    assert exact[1:] == pytest.approx(wanted, rel=1e-9)
    assert exact[0] == pytest.approx(2 * abs(np.sum(levels * np.diff(bounds))) / period, rel=1e-9)


def test_held_amplitudes_fail_before_the_first_change():
    with pytest.raises(measure.MeasureError):
        model_compare.held_amplitudes(np.array([[1e-9, 1.0]]), 0.0, 2e-9, 4)
