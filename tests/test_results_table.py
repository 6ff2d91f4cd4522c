"""Tests of the README's table of results."""

import pytest

import results_table
from measure import MeasureError


def entries(*values):
    return [{"value": str(value), "where": f"corner{index}", "unit": "x", "netlist": "schematic"}
            for index, value in enumerate(values)]


def test_worst_of_a_maximum_in_both_orders():
    spec = {"max": 5}
    assert results_table.worst(spec, entries(1.0, 3.0))[0]["value"] == "3.0"
    assert results_table.worst(spec, entries(3.0, 1.0))[0]["value"] == "3.0"


def test_worst_of_a_window_and_a_miss():
    spec = {"min": -2, "max": 2}
    entry, met = results_table.worst(spec, entries(-1.5, 1.0))
    assert entry["value"] == "-1.5" and met
    entry, met = results_table.worst(spec, entries(1.0, 2.5))
    assert entry["value"] == "2.5" and not met


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        results_table.table(tmp_path / "absent.csv", "no run")


def test_cpu_table_sums_runs(tmp_path):
    for corner, seconds in (("tt", 60), ("ss_cold", 120)):
        folder = tmp_path / "linearity" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ifs_ma = 4\ncpu_s = {seconds}\n")
    table = results_table.cpu_table(tmp_path)
    assert "| linearity | 2 | ss_cold 2.0, tt 1.0 | 3.0 |" in table


def test_cpu_table_without_figures_fails(tmp_path):
    with pytest.raises(MeasureError, match="no bench printed cpu_s"):
        results_table.cpu_table(tmp_path)
