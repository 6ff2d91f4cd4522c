"""Tests shared by the command benches that run their own ngspice processes."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("script", ["images_bench.py", "power_bench.py", "timing_bench.py"])
def test_missing_environment_fails(script):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script)],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
