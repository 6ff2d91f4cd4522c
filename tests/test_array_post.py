"""Tests of the unit array's static linearity script."""

import pytest

import array_post
from measure import MeasureError, inl_dnl

LSB = 63.5e-6


def ideal():
    return {name: weight * LSB for name, weight in zip(array_post.OUTPUTS, array_post.WEIGHTS)}


def write(tmp_path, currents):
    path = tmp_path / "array_currents.txt"
    path.write_text(" ".join(f"{currents[name]:.9e}" for name in array_post.OUTPUTS) + "\n")
    return path


def test_ideal_array_is_linear(tmp_path):
    print("reading an ideal array", flush=True)
    levels = array_post.code_currents(array_post.read_currents(write(tmp_path, ideal())))
    inl, dnl, lsb, _, _ = inl_dnl(levels)
    assert levels[-1] == pytest.approx(63 * LSB)
    assert lsb == pytest.approx(LSB)
    assert inl < 1e-9 and dnl < 1e-9


def test_codes_take_thermometer_groups_then_binary_bits():
    currents = {name: 0.0 for name in array_post.OUTPUTS}
    currents["i_t0"], currents["i_t1"], currents["i_b1"], currents["i_b0"] = 100.0, 1000.0, 10.0, 1.0
    levels = array_post.code_currents(currents)
    assert levels[3] == 11.0
    assert levels[4] == 100.0
    assert levels[7] == 111.0
    assert levels[8] == 1100.0


def test_swapped_binary_weights_show_as_dnl():
    currents = ideal()
    currents["i_b0"], currents["i_b1"] = currents["i_b1"], currents["i_b0"]
    _, dnl, _, _, _ = inl_dnl(array_post.code_currents(currents))
    assert dnl == pytest.approx(2.0)


def test_one_high_group_gives_known_inl():
    # Group 0 half an LSB high: every code from 4 on is 0.5 LSB up before the endpoint fit.
    currents = ideal()
    currents["i_t0"] += 0.5 * LSB
    inl, dnl, lsb, inl_code, dnl_code = inl_dnl(array_post.code_currents(currents))
    assert lsb == pytest.approx(63.5 / 63 * LSB)
    assert inl == pytest.approx(4.5 / (63.5 / 63) - 4, abs=1e-6)
    assert inl_code == 4
    assert dnl_code == 3


# The endpoint fit spreads the net error, so the worst code is 8 or 55, where the larger error stands alone.
@pytest.mark.parametrize("first, last, worst", [(0.4, -0.2, 8), (-0.2, 0.4, 55)])
def test_worst_error_in_either_order(first, last, worst):
    currents = ideal()
    currents["i_t1"] += first * LSB
    currents["i_t13"] += last * LSB
    inl, _, _, inl_code, _ = inl_dnl(array_post.code_currents(currents))
    assert inl == pytest.approx(0.3733, abs=1e-3)
    assert inl_code == worst


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        array_post.read_currents(tmp_path / "array_currents.txt")


@pytest.mark.parametrize("text", ["", "1e-4 2e-4", "x " * 17, "nan " * 17, "1e-4 " * 18])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "array_currents.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        array_post.read_currents(path)


def test_dead_output_fails():
    currents = ideal()
    currents["i_t7"] = 0.0
    with pytest.raises(MeasureError):
        array_post.check_weights(currents)
