"""Tests of the bench figures and the tone data."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import bench_post
import tone_sources
import measure
from measure import MeasureError

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
PERIOD = 2.5e-9


def write_wrdata(path, columns):
    names = list(columns)
    rows = ["  ".join(names)]
    for values in zip(*columns.values()):
        rows.append("  ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(rows) + "\n")


def clock_columns(time, first_edge, vdd=1.2, release=None, prefix="xdut"):
    """A 400 MHz ck that rises at first_edge + k * PERIOD, and the synchroniser released before it."""
    phase = np.mod(time - first_edge, PERIOD)
    ck = np.where((phase < PERIOD / 2) & (time >= first_edge - 1e-13), vdd, 0.0)
    release = first_edge - 3e-9 if release is None else release
    sync = np.where(time > release, vdd, 0.0)
    return {f"v({prefix}.ck)": ck, f"v({prefix}.xmodes.sync_q)": sync}


def ramp_waveform(levels, first, vterm=1.2, points=40, clock_first=None):
    """Output voltages of a code ramp, each sample a flat level after a short edge."""
    time = np.arange(0, first + (len(levels) + 1) * PERIOD, PERIOD / points)
    index = np.clip(np.floor((time - first) / PERIOD).astype(int), 0, len(levels) - 1)
    positive = np.asarray(levels)[index]
    negative = positive[-1] + positive[0] - positive
    columns = {"time": time, "v(outp)": vterm - 50 * positive, "v(outn)": vterm - 50 * negative}
    columns.update(clock_columns(time, first - 4 * PERIOD if clock_first is None else clock_first))
    return columns


def write_linearity(folder, levels, first, **options):
    write_wrdata(folder / "linearity.txt", ramp_waveform(levels, first, **options))
    (folder / "timing.txt").write_text(f"{first - 4 * PERIOD} {first}\n")


def run_post(tmp_path, monkeypatch, bench, vdd=1.2, vterm=1.2):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_VTERM", str(vterm))
    handler = {"linearity": bench_post.linearity, "wake": bench_post.wake,
               "powerdown": bench_post.powerdown}[bench]
    handler(tmp_path)


def figures(text):
    result = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name.strip()] = float(value)
    return result


# linearity

def test_linearity_ideal_ramp(tmp_path, monkeypatch, capsys):
    first = 20e-9
    write_linearity(tmp_path, np.arange(64) * 63.5e-6, first)
    run_post(tmp_path, monkeypatch, "linearity")
    result = figures(capsys.readouterr().out)
    assert result["first_edge_ns"] == pytest.approx(10, abs=0.05)
    assert result["sync_release_ns"] == pytest.approx(7, abs=0.05)
    assert result["ifs_ma"] == pytest.approx(4.0005, rel=1e-3)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-3)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-3)


def test_linearity_unit_error(tmp_path, monkeypatch, capsys):
    first = 20e-9
    levels = np.arange(64) * 63.5e-6
    levels[40:] += 0.5 * 63.5e-6
    write_linearity(tmp_path, levels, first)
    run_post(tmp_path, monkeypatch, "linearity")
    result = figures(capsys.readouterr().out)
    lsb = levels[-1] / 63
    assert result["dnl_lsb"] == pytest.approx(1.5 * 63.5e-6 / lsb - 1, abs=2e-3)
    assert result["inl_lsb"] > 0.25


def test_linearity_swapped_outputs_give_negative_full_scale(tmp_path, monkeypatch):
    first = 20e-9
    waves = ramp_waveform(np.arange(64) * 63.5e-6, first)
    waves["v(outp)"], waves["v(outn)"] = waves["v(outn)"], waves["v(outp)"]
    write_wrdata(tmp_path / "linearity.txt", waves)
    (tmp_path / "timing.txt").write_text(f"{first - 4 * PERIOD} {first}\n")
    with pytest.raises(MeasureError, match="not positive"):
        run_post(tmp_path, monkeypatch, "linearity")


def test_linearity_clock_one_period_late_fails(tmp_path, monkeypatch):
    first = 20e-9
    write_linearity(tmp_path, np.arange(64) * 63.5e-6, first, clock_first=first - 4 * PERIOD + 1.25e-9)
    with pytest.raises(MeasureError, match="first sample edge"):
        run_post(tmp_path, monkeypatch, "linearity")


def test_linearity_record_edges_off_schedule_fail(tmp_path, monkeypatch):
    first = 20e-9
    write_linearity(tmp_path, np.arange(64) * 63.5e-6, first)
    (tmp_path / "timing.txt").write_text(f"{first - 4 * PERIOD} {first + 1.25e-9}\n")
    with pytest.raises(MeasureError, match="schedule"):
        run_post(tmp_path, monkeypatch, "linearity")


def test_linearity_window_on_a_transition_fails(tmp_path, monkeypatch):
    # Outputs that change 1.9 ns into each sample put the edge inside the settled window.
    first = 20e-9
    write_linearity(tmp_path, np.arange(64) * 63.5e-6, first)
    waves = ramp_waveform(np.arange(64) * 63.5e-6, first + 1.9e-9, clock_first=first - 4 * PERIOD)
    write_wrdata(tmp_path / "linearity.txt", waves)
    with pytest.raises(MeasureError, match="not settled"):
        run_post(tmp_path, monkeypatch, "linearity")


def test_linearity_without_synchroniser_release_fails(tmp_path, monkeypatch):
    first = 20e-9
    waves = ramp_waveform(np.arange(64) * 63.5e-6, first)
    waves["v(xdut.xmodes.sync_q)"] = np.zeros_like(waves["time"])
    write_wrdata(tmp_path / "linearity.txt", waves)
    (tmp_path / "timing.txt").write_text(f"{first - 4 * PERIOD} {first}\n")
    with pytest.raises(MeasureError, match="never released"):
        run_post(tmp_path, monkeypatch, "linearity")


def test_linearity_reads_codes_after_a_late_ring(tmp_path, monkeypatch, capsys):
    # Each step rings by half an LSB until 55% of its sample, as at ss_cold, and is flat after.
    first = 20e-9
    levels = np.arange(64) * 63.5e-6
    waves = ramp_waveform(levels, first)
    phase = np.mod(waves["time"] - first, PERIOD) / PERIOD
    ring = np.where((waves["time"] > first) & (phase < 0.55), 0.5 * 63.5e-6, 0.0)
    waves["v(outp)"] = waves["v(outp)"] - 50 * ring
    write_wrdata(tmp_path / "linearity.txt", waves)
    (tmp_path / "timing.txt").write_text(f"{first - 4 * PERIOD} {first}\n")
    run_post(tmp_path, monkeypatch, "linearity")
    assert figures(capsys.readouterr().out)["inl_lsb"] == pytest.approx(0, abs=1e-3)


def test_linearity_missing_timing(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "linearity.txt", ramp_waveform(np.arange(64) * 63.5e-6, 20e-9))
    with pytest.raises(MeasureError, match="missing"):
        run_post(tmp_path, monkeypatch, "linearity")


# wake

def pulse(time, at, charge, width=0.1e-9):
    """A Gaussian current pulse of the given charge."""
    return charge / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - at) / width) ** 2)


def wake_waveform(release, tau, final=4e-3, stop=1.2e-6, vterm=1.2, ready_at=170e-9, bias_at=0.0, onset=0.0,
                  glitch_p=(), glitch_n=()):
    """Full scale on outp from onset after bias_en, with (time, charge) pulses added to either output."""
    at = [pulse_at for pulse_at, _ in list(glitch_p) + list(glitch_n)]
    fine = [np.arange(pulse_at - 1e-9, pulse_at + 1e-9, 0.01e-9) for pulse_at in at]
    time = np.union1d(np.arange(0, stop, 0.1e-9), np.concatenate([[0.0]] + fine))
    start = release + bias_at + onset
    current = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    positive = current + sum(pulse(time, pulse_at, charge) for pulse_at, charge in glitch_p)
    negative = np.zeros_like(time) + sum(pulse(time, pulse_at, charge) for pulse_at, charge in glitch_n)
    ready = np.where(time > release + ready_at, 1.2, 0.0)
    bias_en = np.where(time > release + bias_at, 1.2, 0.0)
    columns = {"time": time, "v(outp)": vterm - 50 * positive, "v(outn)": vterm - 50 * negative,
               "v(ready)": ready, "v(xdut.bias_en)": bias_en}
    columns.update(clock_columns(time, 6.75e-9, prefix="xdut.xcore"))
    return columns


def glitch_waveform(tau=10e-9, bias_at=80e-9, onset=15e-9, **options):
    """A wake whose bias_en rises 80 ns after the release at 20 ns and whose current starts 15 ns later."""
    return wake_waveform(20e-9, tau, bias_at=bias_at, onset=onset, **options)

def test_wake_known_time_constant(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "wake.txt", glitch_waveform())
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    run_post(tmp_path, monkeypatch, "wake")
    result = figures(capsys.readouterr().out)
    assert result["wake_ns"] == pytest.approx(95 + 10 * np.log(126) + 1.25, abs=2)
    assert result["ready_ns"] == pytest.approx(170, abs=1)
    assert result["ready_margin_ns"] == pytest.approx(75 - 10 * np.log(126) - 1.25, abs=2)
    assert result["first_edge_ns"] == pytest.approx(6.75, abs=0.05)
    assert result["glitch_charge_pc"] == pytest.approx(0, abs=1e-6)
    assert result["glitch_peak_ma"] == pytest.approx(0, abs=1e-6)


def test_wake_glitch_on_outp(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "wake.txt", glitch_waveform(glitch_p=[(29e-9, 1.1e-12)]))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    run_post(tmp_path, monkeypatch, "wake")
    result = figures(capsys.readouterr().out)
    assert result["glitch_charge_pc"] == pytest.approx(1.1, rel=0.01)
    assert result["glitch_peak_ma"] == pytest.approx(1.1e-12 / (0.1e-9 * np.sqrt(2 * np.pi)) * 1e3, rel=0.01)


def test_wake_glitch_on_outn_is_negative(tmp_path, monkeypatch, capsys):
    write_wrdata(tmp_path / "wake.txt", glitch_waveform(glitch_n=[(29e-9, 0.4e-12)]))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    run_post(tmp_path, monkeypatch, "wake")
    result = figures(capsys.readouterr().out)
    assert result["glitch_charge_pc"] == pytest.approx(-0.4, rel=0.01)
    assert result["glitch_peak_ma"] == pytest.approx(-0.4e-12 / (0.1e-9 * np.sqrt(2 * np.pi)) * 1e3, rel=0.01)


def test_wake_common_glitch_cancels(tmp_path, monkeypatch, capsys):
    glitch = [(29e-9, 1.1e-12)]
    write_wrdata(tmp_path / "wake.txt", glitch_waveform(glitch_p=glitch, glitch_n=glitch))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    run_post(tmp_path, monkeypatch, "wake")
    result = figures(capsys.readouterr().out)
    assert result["glitch_charge_pc"] == pytest.approx(0, abs=1e-6)
    assert result["glitch_peak_ma"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.3e-12, -0.5e-12, -0.5e-12), (0.5e-12, -0.3e-12, 0.5e-12)])
def test_wake_glitch_peak_takes_the_larger_lobe(tmp_path, monkeypatch, capsys, first, second, worst):
    glitch_p = [(at, charge) for at, charge in [(30e-9, first), (60e-9, second)] if charge > 0]
    glitch_n = [(at, -charge) for at, charge in [(30e-9, first), (60e-9, second)] if charge < 0]
    write_wrdata(tmp_path / "wake.txt", glitch_waveform(glitch_p=glitch_p, glitch_n=glitch_n))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    run_post(tmp_path, monkeypatch, "wake")
    result = figures(capsys.readouterr().out)
    assert result["glitch_charge_pc"] == pytest.approx((first + second) * 1e12, abs=0.002)
    assert result["glitch_peak_ma"] == pytest.approx(worst / (0.1e-9 * np.sqrt(2 * np.pi)) * 1e3, rel=0.01)


def test_wake_glitch_window_edges(tmp_path, monkeypatch, capsys):
    # before the release, within the guard after bias_en, and after the guard
    glitch = [(15e-9, 1e-12), (100.5e-9, 0.2e-12), (102e-9, 3e-12)]
    write_wrdata(tmp_path / "wake.txt", glitch_waveform(glitch_n=glitch))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    run_post(tmp_path, monkeypatch, "wake")
    result = figures(capsys.readouterr().out)
    assert result["glitch_charge_pc"] == pytest.approx(-0.2, rel=0.01)


def test_wake_glitch_window_with_current_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "wake.txt", glitch_waveform(onset=-5e-9))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    with pytest.raises(MeasureError, match="array's current has begun"):
        run_post(tmp_path, monkeypatch, "wake")


def test_wake_without_bias_en_fails(tmp_path, monkeypatch):
    columns = glitch_waveform()
    del columns["v(xdut.bias_en)"]
    write_wrdata(tmp_path / "wake.txt", columns)
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    with pytest.raises(MeasureError, match="no column"):
        run_post(tmp_path, monkeypatch, "wake")


def test_wake_bias_en_never_rises_fails(tmp_path, monkeypatch):
    columns = glitch_waveform()
    columns["v(xdut.bias_en)"] = np.zeros_like(columns["time"])
    write_wrdata(tmp_path / "wake.txt", columns)
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    with pytest.raises(MeasureError, match="bias_en never rose"):
        run_post(tmp_path, monkeypatch, "wake")


def test_wake_not_settled_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "wake.txt", wake_waveform(20e-9, 300e-9))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    with pytest.raises(MeasureError):
        run_post(tmp_path, monkeypatch, "wake")


def test_wake_short_tail_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "wake.txt", wake_waveform(20e-9, 25e-9, stop=0.5e-6))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    with pytest.raises(MeasureError, match="final window"):
        run_post(tmp_path, monkeypatch, "wake")


def test_wake_ready_after_clock_stop_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "wake.txt", wake_waveform(20e-9, 25e-9, ready_at=250e-9))
    (tmp_path / "timing.txt").write_text("6.75e-9 2e-8 2.1e-7\n")
    with pytest.raises(MeasureError, match="after the clock stopped"):
        run_post(tmp_path, monkeypatch, "wake")


# power-down

def powerdown_waveform(current, node_levels, stop=80e-9, termination=1.5e-6):
    time = np.arange(0, stop, 0.1e-9)
    columns = {"time": time, "i(vsupply)": np.full_like(time, -current),
               "i(vtermination)": np.full_like(time, -termination)}
    for name, level in node_levels.items():
        columns[name] = np.full_like(time, level)
    return columns


def write_powerdown(folder, current, levels, cell_levels):
    write_wrdata(folder / "powerdown.txt", powerdown_waveform(current, levels))
    columns = powerdown_waveform(0, cell_levels)
    del columns["i(vsupply)"]
    del columns["i(vtermination)"]
    write_wrdata(folder / "powerdown_cell_t0.txt", columns)
    (folder / "timing.txt").write_text("4e-8\n")


def test_powerdown_current(tmp_path, monkeypatch, capsys):
    write_powerdown(tmp_path, 2.5e-6, {"v(a)": 0.0, "v(b)": 1.2}, {"v(q)": 1.2, "v(qb)": 0.0})
    run_post(tmp_path, monkeypatch, "powerdown")
    result = figures(capsys.readouterr().out)
    assert result["idd_ua"] == pytest.approx(2.5, rel=1e-6)
    assert result["term_ua"] == pytest.approx(1.5, rel=1e-6)
    assert result["total_ua"] == pytest.approx(4.0, rel=1e-6)


def test_powerdown_without_termination_current_fails(tmp_path, monkeypatch):
    write_powerdown(tmp_path, 2.5e-6, {"v(a)": 0.0}, {"v(q)": 1.2})
    columns = powerdown_waveform(2.5e-6, {"v(a)": 0.0})
    del columns["i(vtermination)"]
    write_wrdata(tmp_path / "powerdown.txt", columns)
    with pytest.raises(MeasureError, match="vtermination"):
        run_post(tmp_path, monkeypatch, "powerdown")


def test_powerdown_undecided_node_fails(tmp_path, monkeypatch):
    write_powerdown(tmp_path, 2.5e-6, {"v(a)": 0.0, "v(b)": 0.6}, {"v(q)": 1.2, "v(qb)": 0.0})
    with pytest.raises(MeasureError, match="v\\(b\\)"):
        run_post(tmp_path, monkeypatch, "powerdown")


def test_powerdown_undecided_cell_node_fails(tmp_path, monkeypatch):
    write_powerdown(tmp_path, 2.5e-6, {"v(a)": 0.0}, {"v(q)": 0.5, "v(qb)": 0.0})
    with pytest.raises(MeasureError, match="v\\(q\\)"):
        run_post(tmp_path, monkeypatch, "powerdown")


def test_powerdown_without_cell_files_fails(tmp_path, monkeypatch):
    write_wrdata(tmp_path / "powerdown.txt", powerdown_waveform(2.5e-6, {"v(a)": 0.0}))
    (tmp_path / "timing.txt").write_text("4e-8\n")
    with pytest.raises(MeasureError, match="no storage node files"):
        run_post(tmp_path, monkeypatch, "powerdown")


# CPU time and the command line

def test_cpu_seconds_sums_every_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nTotal analysis time (seconds) = 12.25\n")
    assert bench_post.cpu_seconds(log) == pytest.approx(13.75)


def test_cpu_seconds_without_report_fails(tmp_path):
    (tmp_path / "run.log").write_text("no time here\n")
    with pytest.raises(MeasureError, match="analysis time"):
        bench_post.cpu_seconds(tmp_path / "run.log")


def test_unknown_bench_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "bench_post.py"), "nonesuch"],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown bench" in result.stderr


# tone data

def test_bit_streams_rebuild_codes():
    codes = measure.tone_codes()
    streams = tone_sources.bit_streams(codes)
    rebuilt = 4 * sum(np.array(streams[f"d_t{unit}"]) for unit in range(15))
    rebuilt += 2 * np.array(streams["d_b1"]) + np.array(streams["d_b0"])
    assert list(rebuilt) == list(codes)


def seconds(text):
    """Value of a PWL time written as N*tsample, N*tsample+EDGE or EDGE."""
    total = 0.0
    for term in text.split("+"):
        if term.endswith("*tsample"):
            total += int(term[:-len("*tsample")]) * PERIOD
        elif term.endswith("p"):
            total += float(term[:-1]) * 1e-12
        else:
            total += float(term)
    return total


def test_pwl_points_are_periodic_and_rising():
    levels = [1, 0, 0, 1, 1, 0]
    points = tone_sources.pwl_points(levels)
    assert points[0] == ("0", 0)
    assert points[1] == (tone_sources.EDGE, 1)
    assert points[-1] == ("6*tsample", 0)
    times = [seconds(time) for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# supply

def test_supply_settled(tmp_path, capsys):
    (tmp_path / "settle.txt").write_text("1e-7 -2e-7 5e-8 4e-3\n")
    bench_post.supply(tmp_path)
    assert "0.0032 LSB" in capsys.readouterr().out


@pytest.mark.parametrize("drifts", ["7e-6 1e-7 1e-7", "1e-7 1e-7 -7e-6"])
def test_supply_not_settled_fails(tmp_path, drifts):
    (tmp_path / "settle.txt").write_text(f"{drifts} 4e-3\n")
    with pytest.raises(MeasureError, match="not settled"):
        bench_post.supply(tmp_path)


def test_supply_garbled_settle_file_fails(tmp_path):
    (tmp_path / "settle.txt").write_text("1e-7 nope 1e-7 4e-3\n")
    with pytest.raises(MeasureError, match="not a number"):
        bench_post.supply(tmp_path)
