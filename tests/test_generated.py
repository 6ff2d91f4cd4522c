"""Committed generated files equal their generators' output."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def regenerate(script, committed, tmp_path):
    output = tmp_path / Path(committed).name
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(output)], check=True, cwd=ROOT)
    return output.read_text(), (ROOT / committed).read_text()


def test_unit_array_is_current(tmp_path):
    fresh, committed = regenerate("make_unit_array.py", "cells/unit_array.spice", tmp_path)
    assert fresh == committed


def test_placement_is_common_centroid():
    sys.path.insert(0, str(ROOT / "scripts"))
    import make_unit_array
    grid = make_unit_array.placement()
    centre = (make_unit_array.SIZE - 1) / 2
    for group in range(make_unit_array.GROUPS):
        slots = [(row, column) for row in range(8) for column in range(8) if grid[row][column][0] == f"t{group}"]
        assert len(slots) == 4
        assert sum(row for row, _ in slots) / 4 == centre
        assert sum(column for _, column in slots) / 4 == centre
