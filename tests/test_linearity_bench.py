"""Tests of the linearity bench's operating points."""

import numpy as np
import pytest

import linearity_bench
from measure import MeasureError
from test_bench_post import figures, write_wrdata

VDD = 1.2
VTERM = 1.2
LSB = 10e-6
WEIGHTS = [4] * 15 + [2, 1]


def held(code, currents, vdd=VDD, vterm=VTERM):
    """An operating point at code 0 or 63 whose switches carry the given cell currents."""
    bit = 1 if code else 0
    point = {"v(xdut.ck)": 0.0, "v(xdut.msp)": vdd, "v(xdut.msn)": 0.0}
    for cell, current in zip(linearity_bench.CELLS, currents):
        point[f"v(xdut.xcell_{cell}.gate_p)"] = vdd * bit
        point[f"v(xdut.xcell_{cell}.gate_n)"] = vdd * (1 - bit)
        point[f"@n.xdut.xcell_{cell}.xswitch_p.nsg13_lv_nmos[ids]"] = current * bit
        point[f"@n.xdut.xcell_{cell}.xswitch_n.nsg13_lv_nmos[ids]"] = current * (1 - bit)
    total = sum(currents)
    point["v(outp)"] = vterm - 50 * total * bit
    point["v(outn)"] = vterm - 50 * total * (1 - bit)
    return point


def test_code_bits_add_up_to_each_code():
    bits = linearity_bench.code_bits()
    assert bits.shape == (64, 17)
    assert list(bits @ WEIGHTS) == list(range(64))
    assert list(bits[21]) == [1] * 5 + [0] * 10 + [0, 1]


def test_static_levels_follow_the_cells_currents():
    currents = np.array(WEIGHTS) * LSB
    currents[7] *= 1.05
    levels = linearity_bench.static_levels(held(0, currents), held(63, currents), VDD, VTERM)
    bits = linearity_bench.code_bits()
    assert levels == pytest.approx(2 * bits @ currents - currents.sum(), rel=1e-12)
    assert levels[-1] > levels[0]


def test_static_levels_take_each_side_from_its_own_point():
    low = np.array(WEIGHTS) * LSB
    high = low * 1.01
    levels = linearity_bench.static_levels(held(0, low), held(63, high), VDD, VTERM)
    assert levels[0] == pytest.approx(-low.sum(), rel=1e-12)
    assert levels[63] == pytest.approx(high.sum(), rel=1e-12)
    assert levels[4] == pytest.approx(high[0] - low[1:].sum(), rel=1e-12)


def test_one_high_cell_gives_its_dnl():
    currents = np.array(WEIGHTS, dtype=float) * LSB
    currents[16] = 1.4 * LSB
    levels = linearity_bench.static_levels(held(0, currents), held(63, currents), VDD, VTERM)
    _, dnl, _, _, step = linearity_bench.measure.inl_dnl(levels)
    step_lsb = 2 * currents.sum() / 63
    assert dnl == pytest.approx(abs(2 * (currents[15] - currents[16]) / step_lsb - 1), rel=1e-9)
    assert step % 2 == 1


def test_a_gate_off_its_rail_fails():
    currents = np.array(WEIGHTS) * LSB
    high = held(63, currents)
    high["v(xdut.xcell_t3.gate_n)"] = 0.5
    with pytest.raises(MeasureError, match="xcell_t3.gate_n"):
        linearity_bench.static_levels(held(0, currents), high, VDD, VTERM)


def test_a_latch_left_at_the_other_code_fails():
    currents = np.array(WEIGHTS) * LSB
    with pytest.raises(MeasureError, match="code 0"):
        linearity_bench.static_levels(held(63, currents), held(63, currents), VDD, VTERM)


def test_ck_high_fails():
    currents = np.array(WEIGHTS) * LSB
    low = held(0, currents)
    low["v(xdut.ck)"] = VDD
    with pytest.raises(MeasureError, match="xdut.ck"):
        linearity_bench.static_levels(low, held(63, currents), VDD, VTERM)


def test_switch_currents_that_miss_the_load_fail():
    currents = np.array(WEIGHTS) * LSB
    high = held(63, currents)
    for cell in linearity_bench.CELLS[:15]:
        high[f"@n.xdut.xcell_{cell}.xswitch_p.nsg13_lv_nmos[ids]"] /= 4
    with pytest.raises(MeasureError, match="switches on outp"):
        linearity_bench.static_levels(held(0, currents), high, VDD, VTERM)


def write_point(path, point, release=(0.0, 1.0)):
    columns = {"v-sweep": np.array(release)}
    columns.update({name: np.array([value * 3, value]) for name, value in point.items()})
    write_wrdata(path, columns)


def test_held_point_reads_the_released_point(tmp_path):
    point = held(63, np.array(WEIGHTS) * LSB)
    write_point(tmp_path / "code_63.txt", point)
    read = linearity_bench.held_point(tmp_path / "code_63.txt")
    assert read["v(outp)"] == pytest.approx(point["v(outp)"])


def test_held_point_still_held_fails(tmp_path):
    write_point(tmp_path / "code_63.txt", held(63, np.array(WEIGHTS) * LSB), release=(0.0, 0.5))
    with pytest.raises(MeasureError, match="still held"):
        linearity_bench.held_point(tmp_path / "code_63.txt")


def test_held_point_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        linearity_bench.held_point(tmp_path / "code_0.txt")


def test_static_deck_holds_the_circuit_and_releases_it(tmp_path):
    text = linearity_bench.with_circuit(linearity_bench.STATIC_DECK, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("mmdac6 linearity")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {linearity_bench.ROOT}/cells/mmdac6_core.spice" in lines
    assert text.count("bhold_") == 17 and text.count("dc vrelease 0 1 1") == 2
    assert "wrdata code_0.txt" in text and "wrdata code_63.txt" in text


@pytest.mark.parametrize("seed, branch", [("", "ramp"), ("3", "static")])
def test_the_seed_chooses_the_method(tmp_path, monkeypatch, capsys, seed, branch):
    called = []
    monkeypatch.setattr(linearity_bench, "ramp", lambda *arguments: called.append("ramp"))
    monkeypatch.setattr(linearity_bench, "static", lambda *arguments: called.append("static"))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 5\n")
    for name, value in (("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n"), ("VDD", "1.2"), ("VTERM", "1.2"),
                        ("SEED", seed)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    linearity_bench.main()
    assert called == [branch]
    assert "cpu_s" in figures(capsys.readouterr().out)


# operating points that do not converge

def failing_run(message):
    """A ngspice run that fails, leaving its deck and a log with message."""
    def run(work, deck_name, text):
        (work / "run.sp").write_text(text)
        (work / "run.log").write_text(message)
        raise MeasureError("ngspice failed (1)")
    return run


def test_a_failed_operating_point_plays_the_ramp(tmp_path, monkeypatch):
    played = []
    monkeypatch.setattr(linearity_bench.spice_run, "run",
                        failing_run("Error: The operating point could not be simulated successfully.\n"))
    monkeypatch.setattr(linearity_bench, "ramp", lambda folder, header, netlist: played.append(folder))
    linearity_bench.static(tmp_path, "header.spice", "cells.spice", 1.2, 1.2)
    assert played == [tmp_path]
    assert (tmp_path / "static.log").is_file() and not (tmp_path / "run.log").exists()


def test_another_ngspice_failure_still_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity_bench.spice_run, "run", failing_run("Error: no such vector v(outp)\n"))
    monkeypatch.setattr(linearity_bench, "ramp", lambda folder, header, netlist: pytest.fail("the ramp must not run"))
    with pytest.raises(MeasureError, match="ngspice failed"):
        linearity_bench.static(tmp_path, "header.spice", "cells.spice", 1.2, 1.2)
