"""Tests of the power bench's measurements."""

import numpy as np
import pytest

import power_bench
from measure import MeasureError
from test_bench_post import PERIOD, clock_columns, figures, write_wrdata

EDGE = 4.27e-9
FIRST = EDGE + power_bench.LEAD_SAMPLES * PERIOD


def write_core(work, supply_ma, termination_ma, first=FIRST):
    """A core run that draws constant currents, its sample edges where the bench puts them."""
    work.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, first + 25 * PERIOD, PERIOD / 50)
    columns = {"time": time, "i(vsupply)": np.full_like(time, -supply_ma * 1e-3),
               "i(vtermination)": np.full_like(time, -termination_ma * 1e-3)}
    columns.update(clock_columns(time, EDGE))
    write_wrdata(work / "record.txt", columns)
    (work / "timing.txt").write_text(f"{EDGE} {first}\n")


def write_sequencer(work, supply_ua, ready_at=180e-9, awake_ua=None):
    """A sequencer run whose ready rises at ready_at, drawing more before it than after."""
    work.mkdir(parents=True, exist_ok=True)
    time = np.arange(0, power_bench.SEQUENCER_STOP, 0.1e-9)
    before = 3 * supply_ua if awake_ua is None else awake_ua
    current = np.where(time < ready_at, -before * 1e-6, -supply_ua * 1e-6)
    ready = np.where(time < ready_at, 0.0, 1.2)
    write_wrdata(work / "record.txt", {"time": time, "i(vsupply)": current, "v(ready)": ready})


@pytest.mark.parametrize("vdd, vterm", [(1.08, 1.14), (1.14, 1.08)])
def test_core_power_takes_each_rail_at_its_own_voltage(tmp_path, vdd, vterm):
    write_core(tmp_path / "rc", 5.0, 4.0)
    supply, termination = power_bench.core_power(tmp_path / "rc", vdd, vterm)
    assert supply == pytest.approx(vdd * 5e-3, rel=1e-6)
    assert termination == pytest.approx(vterm * 4e-3, rel=1e-6)


def test_core_power_misplaced_record_fails(tmp_path):
    write_core(tmp_path / "rc", 5.0, 4.0, first=FIRST + PERIOD / 2)
    with pytest.raises(MeasureError, match="sample edge"):
        power_bench.core_power(tmp_path / "rc", 1.2, 1.2)


def test_sequencer_power_after_ready(tmp_path):
    write_sequencer(tmp_path, 20.0)
    assert power_bench.sequencer_power(tmp_path, 1.2) == pytest.approx(1.2 * 20e-6, rel=1e-6)


def test_sequencer_ready_too_late_fails(tmp_path):
    write_sequencer(tmp_path, 20.0, ready_at=power_bench.SEQUENCER_STOP - 30e-9)
    with pytest.raises(MeasureError, match="too late"):
        power_bench.sequencer_power(tmp_path, 1.2)


def test_sequencer_without_ready_fails(tmp_path):
    write_sequencer(tmp_path, 20.0, ready_at=1.0)
    with pytest.raises(MeasureError, match="never rose"):
        power_bench.sequencer_power(tmp_path, 1.2)


def test_figures_add_the_sequencer_to_each_mode(tmp_path, capsys):
    write_sequencer(tmp_path / "sequencer", 50.0)
    for mode, supply in (("rc", 3.0), ("nrz", 2.0), ("rcr", 3.5)):
        write_core(tmp_path / mode, supply, 4.0)
    power_bench.figures(tmp_path, 1.2, 1.2, power_bench.MODES)
    result = figures(capsys.readouterr().out)
    assert result["sequencer_uw"] == pytest.approx(60.0, rel=1e-6)
    assert result["power_mw"] == pytest.approx(1.2 * 7.0 + 0.06, rel=1e-6)
    assert result["supply_mw"] == pytest.approx(1.2 * 3.0 + 0.06, rel=1e-6)
    assert result["termination_mw"] == pytest.approx(4.8, rel=1e-6)
    assert result["nrz_power_mw"] == pytest.approx(1.2 * 6.0 + 0.06, rel=1e-6)
    assert result["rcr_power_mw"] == pytest.approx(1.2 * 7.5 + 0.06, rel=1e-6)
    assert result["nrz_supply_mw"] == pytest.approx(1.2 * 2.0 + 0.06, rel=1e-6)


def test_missing_core_record_fails(tmp_path):
    write_sequencer(tmp_path / "sequencer", 50.0)
    write_core(tmp_path / "rc", 3.0, 4.0)
    with pytest.raises(MeasureError, match="missing"):
        power_bench.figures(tmp_path, 1.2, 1.2, power_bench.MODES)
    with pytest.raises(MeasureError, match="missing"):
        power_bench.figures(tmp_path / "empty", 1.2, 1.2)


def test_decks_hold_the_sequencer_and_the_mode():
    core = power_bench.core_deck("rcr", "header.spice", "cells.spice")
    assert "mmdac6_sequencer" in core and "vsequencer_rail sequencer_vdd 0 {vdd}" in core
    assert "vmode0 mode0_src 0 {0*vdd}" in core and "vmode1 mode1_src 0 {1*vdd}" in core
    assert "wrdata record.txt i(vsupply) i(vtermination)" in core
    sequencer = power_bench.sequencer_deck("header.spice", "cells.spice")
    assert "xsequencer vdd 0 dclk rst_n pd ref_en prebias bias_en ready mmdac6_sequencer" in sequencer


def test_ci_figures_need_the_rc_run_alone(tmp_path, capsys):
    write_sequencer(tmp_path / "sequencer", 50.0)
    write_core(tmp_path / "rc", 3.0, 4.0)
    power_bench.figures(tmp_path, 1.2, 1.2)
    result = figures(capsys.readouterr().out)
    assert result["power_mw"] == pytest.approx(1.2 * 7.0 + 0.06, rel=1e-6)
    assert "nrz_power_mw" not in result and "rcr_power_mw" not in result


@pytest.mark.parametrize("setting, runs", [(None, ("rc",)), ("", ("rc",)), ("nrz rcr", ("rc", "nrz", "rcr")),
                                           ("rcr,nrz", ("rc", "nrz", "rcr")), ("rcr", ("rc", "rcr"))])
def test_modes_add_what_power_modes_names(setting, runs):
    environment = {} if setting is None else {"POWER_MODES": setting}
    assert power_bench.modes(environment) == runs


def test_unknown_power_mode_fails():
    with pytest.raises(MeasureError, match="unknown modes: rz"):
        power_bench.modes({"POWER_MODES": "nrz rz"})
