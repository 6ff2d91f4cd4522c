"""Tests of the reference wake figures."""

import numpy as np
import pytest

import reference_wake
from measure import MeasureError

VDD = 1.2
RELEASE = 10e-9
DROP = 400e-9
STEP = 450e-9
STOP = 500e-9


def write_wrdata(path, columns):
    names = list(columns)
    rows = ["  ".join(names)]
    for values in zip(*columns.values()):
        rows.append("  ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def rise(time, start, tau, final):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def ramp_down(time, start, slopes, span=10e-9):
    """Fall that runs at each slope in turn for span, in V/s, then holds."""
    fall = np.zeros_like(time)
    for index, slope in enumerate(slopes):
        begin = start + index * span
        fall += slope * np.clip(time - begin, 0, span)
    return fall


def waveforms(vbp_tau=10e-9, vbn_tau=20e-9, slopes=(20e6,)):
    time = np.arange(0, STOP, 0.1e-9)
    vsg = rise(time, RELEASE, vbp_tau, 0.65)
    vbp = VDD - vsg - ramp_down(time, STEP, slopes) * (time >= STEP)
    vbn = rise(time, RELEASE + 100e-9, vbn_tau, 0.39)
    current = -4e-3 * vbn / 0.39
    return {"time": time, "v(vbp)": vbp, "v(vbn)": vbn, "i(vterm_src)": current}


def run(folder, monkeypatch, columns, timing=f"{RELEASE} {DROP} {STEP}"):
    write_wrdata(folder / "reference_wake.txt", columns)
    (folder / "timing.txt").write_text(timing + "\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 3.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    reference_wake.main()


def figures(text):
    result = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name.strip()] = float(value)
    return result


def test_known_settling_and_slew(tmp_path, monkeypatch, capsys):
    run(tmp_path, monkeypatch, waveforms())
    result = figures(capsys.readouterr().out)
    assert result["vbp_settle_ns"] == pytest.approx(10 * np.log(1000), abs=1)
    assert result["vbn_settle_ns"] == pytest.approx(100 + 20 * np.log(1000), abs=1)
    assert result["array_settle_ns"] == pytest.approx(100 + 20 * np.log(1000), abs=1)
    assert result["slew_v_per_us"] == pytest.approx(20, rel=0.02)
    assert result["cpu_s"] == pytest.approx(3.5)


@pytest.mark.parametrize("slopes", [(30e6, 10e6), (10e6, 30e6)])
def test_slew_takes_the_steepest_part(tmp_path, monkeypatch, capsys, slopes):
    run(tmp_path, monkeypatch, waveforms(slopes=slopes))
    assert figures(capsys.readouterr().out)["slew_v_per_us"] == pytest.approx(30, rel=0.02)


def test_vbp_rising_after_the_step_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="fell"):
        run(tmp_path, monkeypatch, waveforms(slopes=(-20e6,)))


def test_unsettled_vbn_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run(tmp_path, monkeypatch, waveforms(vbn_tau=100e-9))


def test_timing_out_of_order_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="out of order"):
        run(tmp_path, monkeypatch, waveforms(), timing=f"{RELEASE} {STEP} {DROP}")


def test_missing_waveform_fails(tmp_path, monkeypatch):
    (tmp_path / "timing.txt").write_text(f"{RELEASE} {DROP} {STEP}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="missing"):
        reference_wake.main()


def test_garbled_timing_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="not a number"):
        run(tmp_path, monkeypatch, waveforms(), timing="10n drop step")
