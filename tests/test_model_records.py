"""Tests of the model's long records."""

import numpy as np
import pytest

import measure
import model_records
import model_runs
import model_sfdr

HEADER = """* tt sample 1
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.option seed=1 method=trap klu
.temp 27
"""


def nominal_set():
    parameters = {"reference_current": (6.4e-5, "array run"), "output_voltage": (0.999, "array run, outp")}
    for index in range(3):
        parameters[f"cell_current[{index}]"] = (2.56e-4, "array run")
        parameters[f"cell_conductance[{index}]"] = (5.8e-7, "array run")
        parameters[f"cell_rise_ns[{index}]"] = (0.83, "cells run")
        parameters[f"cell_fall_ns[{index}]"] = (0.91, "cells run")
        for kind in range(len(model_runs.STEERING_KINDS)):
            parameters[f"steer_to_p_ns[{index}][{kind}]"] = (0.84 if kind == 0 else 0.9, "cells run")
            parameters[f"steer_to_n_ns[{index}][{kind}]"] = (0.896 if kind == 0 else 0.9, "cells run")
    return parameters


# parameter files

def test_read_parameters_returns_what_was_written(tmp_path):
    model_runs.write_parameters(tmp_path / "set.svh", nominal_set(), "tt")
    parameters = model_records.read_parameters(tmp_path / "set.svh")
    assert parameters["cell_current[2]"] == (pytest.approx(2.56e-4), "array run")
    assert parameters["output_voltage"][1] == "array run, outp"
    assert parameters["steer_to_n_ns[1][0]"] == (pytest.approx(0.896), "cells run")
    assert len(parameters) == len(nominal_set())


@pytest.mark.parametrize("line", ["cell_current[0] = x;  // array run", "cell_current[0] 2e-4;  // array run",
                                  "cell_current[0] = 2e-4", "steer_to_p_ns[0][1][2] = 0.9;  // cells run"])
def test_read_parameters_fails_on_a_garbled_line(tmp_path, line):
    (tmp_path / "set.svh").write_text(f"reference_current = 6.4e-05;  // array run\n{line}\n")
    with pytest.raises(measure.MeasureError):
        model_records.read_parameters(tmp_path / "set.svh")


def test_read_parameters_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model_records.read_parameters(tmp_path / "set.svh")


def test_seed_parameters_takes_only_the_seeds_cells():
    array = {"cell_current[1]": (2.6e-4, "array run, cell t1"), "cell_conductance[1]": (6e-7, "array run"),
             "output_voltage": (0.998, "array run, outp"), "reference_current": (7e-5, "array run")}
    parameters = model_records.seed_parameters(nominal_set(), array)
    assert parameters["cell_current[1]"][0] == 2.6e-4
    assert parameters["cell_conductance[1]"][0] == 6e-7
    assert parameters["output_voltage"][0] == 0.998
    assert parameters["cell_current[0]"][0] == 2.56e-4
    assert parameters["reference_current"][0] == 6.4e-5


def test_seed_parameters_fails_on_a_cell_the_nominal_set_lacks():
    with pytest.raises(measure.MeasureError, match="cell_current\\[7\\]"):
        model_records.seed_parameters(nominal_set(), {"cell_current[7]": (2.6e-4, "array run")})


@pytest.mark.parametrize("to_p, to_n", [(0.84, 0.896), (0.896, 0.84)])
def test_steering_lead_is_the_data_change_toward_outn_less_toward_outp(to_p, to_n):
    parameters = nominal_set()
    for index in range(3):
        parameters[f"steer_to_p_ns[{index}][0]"] = (to_p, "cells run")
        parameters[f"steer_to_n_ns[{index}][0]"] = (to_n, "cells run")
    assert model_records.steering_lead(parameters) == pytest.approx(to_n - to_p)


def test_steering_lead_fails_without_both_directions():
    parameters = nominal_set()
    del parameters["steer_to_n_ns[2][0]"]
    with pytest.raises(measure.MeasureError):
        model_records.steering_lead(parameters)


# mismatch header

def test_seed_header_sets_the_seed_only():
    text = model_records.seed_header(HEADER, 417)
    assert ".option seed=417 method=trap klu" in text
    assert text.split("\n")[1:3] == HEADER.split("\n")[1:3]
    assert "seed=1 " not in text


@pytest.mark.parametrize("text", [HEADER.replace("mos_tt_mismatch", "mos_tt"),
                                  HEADER.replace(".option seed=1 method=trap klu", ".option method=trap"),
                                  HEADER + ".option seed=2\n"])
def test_seed_header_fails_without_one_seed_or_mismatch(text):
    with pytest.raises(measure.MeasureError):
        model_records.seed_header(text, 5)


# statistics

def test_statistics_of_a_known_set():
    values = np.arange(1, 101) / 100
    found = model_records.statistics(values, list(range(1, 101)), 0.5)
    assert found["yield"] == pytest.approx(0.5)
    assert found["missed"] == 50
    assert found["worst"] == 1.0 and found["seed"] == 100
    assert found["mean"] == pytest.approx(0.505)
    assert found["percentile"] == pytest.approx(0.9901)


@pytest.mark.parametrize("values, seed", [([0.1, 0.4, 0.2], 12), ([0.4, 0.1, 0.2], 11)])
def test_statistics_names_the_seed_of_the_worst_in_either_order(values, seed):
    found = model_records.statistics(values, [11, 12, 13], 0.3)
    assert found["worst"] == 0.4 and found["seed"] == seed
    assert found["yield"] == pytest.approx(2 / 3)


@pytest.mark.parametrize("values, seeds", [([], []), ([0.1, 0.2], [1]), ([0.1, np.nan], [1, 2]),
                                           ([0.1, -0.2], [1, 2])])
def test_statistics_fails_on_bad_input(values, seeds):
    with pytest.raises(measure.MeasureError):
        model_records.statistics(values, seeds, 0.5)


def test_joint_yield_counts_each_limit_and_the_failed_runs():
    inl = [0.1, 0.6, 0.1, 0.1]
    dnl = [0.1, 0.1, 0.4, 0.1]
    assert model_records.joint_yield(inl, dnl) == pytest.approx(0.5)
    assert model_records.joint_yield(inl, dnl, failed=4) == pytest.approx(0.25)


def test_joint_yield_fails_on_unequal_counts():
    with pytest.raises(measure.MeasureError):
        model_records.joint_yield([0.1, 0.2], [0.1])


# tone records

def ideal_waves(codes, image_gain=1.0):
    """Output changes and sample edges of ideal pulses in every mode, each step at its quarter's edge."""
    quarter = 1 / model_records.SAMPLE_RATE / 4
    level = (2.0 * np.asarray(codes) - 63) * 1.28e-4
    shapes = {"nrz": (1, 1, 1, 1), "rc": (1, 1, -1, -1), "rcr": (1, -1, 0, 0)}
    edges = np.column_stack((4 * quarter * np.arange(len(codes)), codes))
    waves = {}
    for mode, shape in shapes.items():
        gain = 1.0 if mode == "nrz" else image_gain
        values = (gain * level[:, None] * np.array(shape)[None, :]).reshape(-1)
        changes = np.column_stack((quarter * np.arange(len(values)), values))
        waves[mode] = (changes, edges)
    return waves


def test_tone_stream_has_each_tone_behind_its_lead():
    codes, slices = model_records.tone_stream([85, 481])
    assert len(codes) == 2 * (model_sfdr.RECORD + model_sfdr.LEAD)
    for cycles, (start, stop) in slices.items():
        assert np.array_equal(codes[start:stop], model_sfdr.tone_codes(cycles))
        assert np.array_equal(codes[start - model_sfdr.LEAD:start], model_sfdr.tone_codes(cycles)[-model_sfdr.LEAD:])


def test_ideal_pulses_have_no_image_error():
    codes, slices = model_records.tone_stream([481])
    row, = model_records.tone_figures(ideal_waves(codes), codes, slices)
    assert row["rc_error"] == pytest.approx(0, abs=1e-6)
    assert row["rcr_error"] == pytest.approx(0, abs=1e-6)
    assert row["rc_image"] == pytest.approx(400e6 - row["tone"])
    assert row["rcr_image"] == pytest.approx(800e6 - row["tone"])
    assert row["sfdr"] == pytest.approx(row["ideal"])


@pytest.mark.parametrize("gain, error", [(2.0, 6.0206), (0.5, -6.0206)])
def test_image_error_follows_the_image_level(gain, error):
    codes, slices = model_records.tone_stream([1451])
    row, = model_records.tone_figures(ideal_waves(codes, gain), codes, slices)
    assert row["rc_error"] == pytest.approx(error, abs=1e-3)
    assert row["rcr_error"] == pytest.approx(error, abs=1e-3)


@pytest.mark.parametrize("checked, played", [("rc", "nrz"), ("rcr", "nrz"), ("rcr", "rc")])
def test_tone_figures_fail_on_the_wrong_mode(checked, played):
    codes, slices = model_records.tone_stream([481])
    waves = ideal_waves(codes)
    waves[checked] = waves[played]
    with pytest.raises(measure.MeasureError, match=f"{checked}: the image"):
        model_records.tone_figures(waves, codes, slices)


def ideal_quarters(codes):
    level = (2.0 * np.asarray(codes) - 63) * 1.28e-4
    return np.stack([level, level, -level, -level], axis=1)


def write_quarters(path, codes, quarters):
    path.write_text("code quarter0 quarter1 quarter2 quarter3\n" + "".join(
        f"{code} " + " ".join(f"{value:.9e}" for value in row) + "\n" for code, row in zip(codes, quarters)))


def test_read_quarters_returns_the_record(tmp_path):
    codes = np.array([3, 60, 31])
    write_quarters(tmp_path / "nrz.txt", codes, ideal_quarters(codes))
    assert np.allclose(model_runs.read_quarters(tmp_path / "nrz.txt", codes), ideal_quarters(codes))


def test_read_quarters_fails_on_a_shifted_code(tmp_path):
    write_quarters(tmp_path / "nrz.txt", [3, 3, 60], ideal_quarters([3, 3, 60]))
    with pytest.raises(measure.MeasureError, match="sample 1 took code 3"):
        model_runs.read_quarters(tmp_path / "nrz.txt", np.array([3, 60, 31]))


@pytest.mark.parametrize("text", ["", "code current\n3 1e-3\n60 1e-3\n31 1e-3\n",
                                  "code quarter0 quarter1 quarter2 quarter3\n3 1 2 3\n60 1 2 3 4\n31 1 2 3 4\n",
                                  "code quarter0 quarter1 quarter2 quarter3\n3 1 2 3 x\n60 1 2 3 4\n31 1 2 3 4\n",
                                  "code quarter0 quarter1 quarter2 quarter3\n3 1 2 3 nan\n60 1 2 3 4\n31 1 2 3 4\n",
                                  "code quarter0 quarter1 quarter2 quarter3\n3 1 2 3 4\n60 1 2 3 4\n"])
def test_read_quarters_fails_on_garbled_input(tmp_path, text):
    (tmp_path / "nrz.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        model_runs.read_quarters(tmp_path / "nrz.txt", np.array([3, 60, 31]))


def test_read_quarters_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model_runs.read_quarters(tmp_path / "nrz.txt", np.array([3]))


# run time and the page

def test_signoff_cpu_adds_every_run(tmp_path):
    for name, seconds in (("a", 90.5), ("b", 30.25)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"model_wake_ns = 130\ncpu_s = {seconds}\n")
    assert model_records.signoff_cpu([tmp_path / "a", tmp_path / "b"]) == pytest.approx(120.75)


@pytest.mark.parametrize("text", ["model_wake_ns = 130\n", "cpu_s = 1\ncpu_s = 2\n"])
def test_signoff_cpu_fails_without_one_cpu_line(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        model_records.signoff_cpu([tmp_path])


def test_signoff_cpu_fails_on_a_missing_log(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model_records.signoff_cpu([tmp_path])


def tone_row(tone, sfdr, rc_error, rcr_error):
    return {"cycles": 1, "tone": tone, "sfdr": sfdr, "spur": 1e6, "ideal": 50.0, "rc_image": 400e6 - tone,
            "rc_error": rc_error, "rcr_image": 800e6 - tone, "rcr_error": rcr_error}


TIMING = {"wall": 600, "cpu": 3000, "script": 2800, "signoff": 200}


def test_document_reports_a_missed_seed_and_a_failed_run():
    mismatch = [{"seed": 1, "inl": 0.1, "dnl": 0.1, "full_scale": 4e-3},
                {"seed": 2, "inl": 0.7, "dnl": 0.1, "full_scale": 4.1e-3}]
    page = model_records.document("a test run", mismatch, [(3, "the array run failed")],
                                  [tone_row(47e6, 40.0, 0.1, -2.5)], 0.084, TIMING)
    assert page.split("\n")[0].startswith("Generated by `make records`") and "a test run" in page.split("\n")[0]
    assert "| INL | <= 0.5 LSB | 1 of 3 | 33.3% | 0.7000 LSB | 2 |" in page
    assert "| 3 | the array run failed |" in page
    assert "| 47.00 | 1 | 40.00 |" in page and "| missed |" in page


@pytest.mark.parametrize("order", [1, -1])
def test_document_names_the_worst_tone_in_either_order(order):
    rows = [tone_row(47e6, 50.0, -0.2, -1.5), tone_row(150e6, 45.0, 0.6, -0.3)][::order]
    mismatch = [{"seed": 1, "inl": 0.1, "dnl": 0.1, "full_scale": 4e-3}]
    page = model_records.document("a test run", mismatch, [], rows, 0.084, TIMING)
    assert "The lowest NRZ SFDR is 45.00 dBc at 150.00 MHz" in page
    assert "+0.600 dB in RC at 150.00 MHz" in page
    assert "-1.500 dB in RCR at 47.00 MHz" in page
