"""Tests of the side-by-side CPU comparison."""

import pytest

import cpu_compare
import measure


def write_logs(folder, sides=("old", "new")):
    for side in sides:
        (folder / side).mkdir(parents=True, exist_ok=True)
        for bench in cpu_compare.BENCHES:
            (folder / side / f"{bench}.log").write_text(f"{bench} tt: figure=1, cpu_s=60\n")


def results(old, new):
    found = {}
    for bench in cpu_compare.BENCHES:
        found[("old", bench)] = (old[bench], 0, 1.0)
        found[("new", bench)] = (new[bench], 0, 1.0)
    return found


def test_table_gives_minutes_and_the_ratio_of_the_sums(tmp_path):
    write_logs(tmp_path)
    text, ratio = cpu_compare.table(results({"images": 600, "linearity": 120, "power": 480},
                                            {"images": 480, "linearity": 60, "power": 180}), tmp_path)
    assert ratio == pytest.approx(720 / 1200)
    assert "| images | 10.0 | 8.0 | 0.80 |" in text
    assert "| sum | 20.0 | 12.0 | 0.60 |" in text


def test_a_run_without_figures_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "new" / "power.log").write_text("signoff: no such bench\n")
    with pytest.raises(measure.MeasureError, match="power in the new clone"):
        cpu_compare.table(results(dict.fromkeys(cpu_compare.BENCHES, 60), dict.fromkeys(cpu_compare.BENCHES, 60)),
                          tmp_path)


def test_a_missing_run_fails(tmp_path):
    write_logs(tmp_path)
    found = results(dict.fromkeys(cpu_compare.BENCHES, 60), dict.fromkeys(cpu_compare.BENCHES, 60))
    del found[("old", "images")]
    with pytest.raises(measure.MeasureError, match="no result for images"):
        cpu_compare.table(found, tmp_path)
