"""Tests of the sequencer bench's summary parser."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

import measure
import sequencer_bench as bench

ROOT = Path(__file__).resolve().parents[1]

LOG = """tb_model: 2.0 ns, reset with pd high
FAIL 52.90 ns model edge 2 after release: outputs 1100, expected 0000 (ref_en prebias bias_en ready)
FAIL 60.46 ns quarter 1: dclk is x
FAIL 62.10 ns model edge 3 after release: unknown outputs 1x00
tb_model: 40101 model checks, 1686 step checks
41785 passed, 3 failed, 2 unknown
tb_model.sv:551: $finish called at 4360000 (1ps)
"""


def test_known_summary():
    assert bench.parse_summary(LOG) == (41785, 3, 2)


def test_clean_summary():
    text = "tb_model: 2.0 ns, reset with pd high\n1200 passed, 0 failed, 0 unknown\n"
    assert bench.parse_summary(text) == (1200, 0, 0)


@pytest.mark.parametrize("line", [
    "41785 passed, 3 failed",
    "41785 passed, three failed, 2 unknown",
    "41785 passed, 3 failed, 2 unknown, 3 skipped",
    "passed, 3 failed, 2 unknown",
    "41785 passed 3 failed 2 unknown",
    "41785 passed, 3 failed, 2 unknown outputs",
])
def test_garbled_summary_fails(line):
    with pytest.raises(measure.MeasureError):
        bench.parse_summary(LOG.replace("41785 passed, 3 failed, 2 unknown", line))


def test_missing_summary_fails():
    with pytest.raises(measure.MeasureError, match="no summary"):
        bench.parse_summary(LOG.replace("41785 passed, 3 failed, 2 unknown\n", ""))


def test_empty_log_fails():
    with pytest.raises(measure.MeasureError):
        bench.parse_summary("")


def test_two_summaries_fail():
    with pytest.raises(measure.MeasureError, match="2 summary lines"):
        bench.parse_summary(LOG + "41785 passed, 0 failed, 0 unknown\n")


def test_failures_without_fail_lines_fail():
    text = "tb_model: 2.0 ns, reset with pd high\n1200 passed, 3 failed, 0 unknown\n"
    with pytest.raises(measure.MeasureError, match="FAIL lines"):
        bench.parse_summary(text)


def test_fail_lines_without_failures_fail():
    with pytest.raises(measure.MeasureError, match="FAIL lines"):
        bench.parse_summary(LOG.replace("3 failed, 2 unknown", "0 failed, 0 unknown"))


def test_more_unknowns_than_failures_fail():
    with pytest.raises(measure.MeasureError, match="unknown"):
        bench.parse_summary(LOG.replace("3 failed, 2 unknown", "3 failed, 5 unknown"))


def test_no_checks_fail():
    with pytest.raises(measure.MeasureError, match="no check"):
        bench.parse_summary("0 passed, 0 failed, 0 unknown\n")


def run_bench(parameters, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sequencer_bench.py"), "--parameters",
                           str(parameters)], capture_output=True, text=True, env=environment, timeout=60)


def test_missing_parameter_file_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path)
    assert result.returncode != 0
    assert "mmdac6_model_parameters.svh: missing" in result.stderr
    assert "failures =" not in result.stdout


def test_compile_error_fails(tmp_path):
    (tmp_path / bench.PARAMETER_FILE).write_text("vterm = ;\n")
    result = run_bench(tmp_path, tmp_path)
    assert result.returncode != 0
    assert "iverilog exited" in result.stderr
    assert "failures =" not in result.stdout
