"""Tests of the images bench set-up."""

import subprocess
import sys
from pathlib import Path

import pytest

import images_bench
import measure

ROOT = Path(__file__).resolve().parents[1]


def test_harmonics_fall_on_the_images():
    spacing = 1 / (images_bench.RECORD_SAMPLES * images_bench.SAMPLE)
    assert images_bench.HARMONICS["nrz"] * spacing == pytest.approx(46.875e6)
    assert images_bench.HARMONICS["rc"] * spacing == pytest.approx(400e6 - 46.875e6)
    assert images_bench.HARMONICS["rcr"] * spacing == pytest.approx(800e6 - 46.875e6)


@pytest.mark.parametrize("mode, levels", [("nrz", ("0*vdd", "0*vdd")), ("rc", ("1*vdd", "0*vdd")),
                                          ("rcr", ("0*vdd", "1*vdd"))])
def test_deck_sets_the_mode_pins(mode, levels):
    text = images_bench.deck(mode, "header.spice", "cells.spice")
    assert f"vmode0 mode0_src 0 {{{levels[0]}}}" in text
    assert f"vmode1 mode1_src 0 {{{levels[1]}}}" in text
    assert ".include header.spice" in text


def test_missing_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "images_bench.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_amplitude_missing_waves_fails(tmp_path):
    (tmp_path / "nrz").mkdir()
    with pytest.raises(measure.MeasureError, match="missing"):
        images_bench.amplitude(tmp_path, "nrz", 1.2)
