"""Tests of the README's table of results."""

from pathlib import Path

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


def test_margin_percent_of_each_kind_of_limit():
    assert results_table.margin_percent({"max": 500}, 150) == pytest.approx(70)
    assert results_table.margin_percent({"min": 60}, 75) == pytest.approx(25)
    assert results_table.margin_percent({"min": -2, "max": 2}, -1.5) == pytest.approx(25)
    assert results_table.margin_percent({"min": -2, "max": 2}, 1.0) == pytest.approx(50)
    assert results_table.margin_percent({"max": 5}, 6) == pytest.approx(-20)
    assert results_table.margin_percent({"max": 0}, 0) is None


def test_table_rows_with_margins(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nwake_time,tt,150,ns,extracted\nwake_time,ss_cold,200,ns,extracted\n")
    rows = [{"name": "wake_time", "figure": "wake.wake_ns", "max": 500, "unit": "ns"},
            {"name": "power", "figure": "power.power_mw", "max": 19, "unit": "mW"}]
    text = results_table.table([values], "a test run", rows)
    assert "| wake_time | wake.wake_ns | <= 500 ns | 200 ns | ss_cold (extracted) | 60% | 2 | met |" in text
    assert "| power | power.power_mw | <= 19 mW | | | | 0 | not measured |" in text


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        results_table.table([tmp_path / "absent.csv"], "no run")


def test_cpu_table_sums_runs(tmp_path):
    for corner, seconds in (("tt", 60), ("ss_cold", 120)):
        folder = tmp_path / "linearity" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"ifs_ma = 4\ncpu_s = {seconds}\n")
    table = results_table.cpu_table([tmp_path])
    assert "| linearity | 2 | ss_cold 2.0, tt 1.0 | 3.0 | 2.0 |" in table
    assert "| all | 2 | | 3.0 | 2.0 |" in table


def test_cpu_table_splits_images_modes(tmp_path):
    folder = tmp_path / "images" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("nrz_cpu_s = 600\nrc_cpu_s = 660\nrcr_cpu_s = 720\ncpu_s = 1990\n")
    table = results_table.cpu_table([tmp_path])
    assert "| images rc | 1 | tt 11.0 | 11.0 | 11.0 |" in table
    assert "| all | 3 | | 33.0 | 12.0 |" in table


def test_cpu_table_without_figures_fails(tmp_path):
    with pytest.raises(MeasureError, match="no bench printed cpu_s"):
        results_table.cpu_table([tmp_path])


def test_source_follows_the_bench():
    assert results_table.source({"figure": "wake.model_error_pct"}) == "model against transistors"
    assert results_table.source({"figure": "wake.wake_ns"}) == "transistors, extracted array"
    assert results_table.source({"figure": "model_sfdr.sfdr_dbc"}).startswith("model")
    assert results_table.source({"figure": "array.inl_lsb"}) == "extracted array"


def test_datasheet_without_markers_fails(tmp_path):
    (tmp_path / "datasheet.md").write_text("# datasheet\n")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nwake_time,tt,136.4,ns,schematic\n")
    with pytest.raises(MeasureError):
        results_table.write_datasheet(tmp_path / "datasheet.md", "a run", [tmp_path / "values.csv"])


def test_datasheet_table_between_markers(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    sheet = tmp_path / "datasheet.md"
    sheet.write_text("before\n<!-- figures begin -->\nstale table\n<!-- figures end -->\nafter\n")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nwake_time,tt,136.4,ns,schematic\n"
                                         "wake_time,ff_hot,137.25,ns,schematic\n")
    results_table.write_datasheet(sheet, "a run", [tmp_path / "values.csv"])
    text = sheet.read_text()
    assert "stale table" not in text and text.startswith("before") and text.endswith("after\n")
    assert "| wake_time |" in text and "137.2 ns | ff_hot | 73% |" in text


def write_log(folder, bench, corner, name, text):
    path = folder / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_cpu_table_sets_wall_time_beside_time_out(tmp_path):
    write_log(tmp_path, "images", "tt", "command.log", "nrz_first_cpu_s = 600\ncpu_s = 1990\nwall_s = 1700\n")
    write_log(tmp_path, "images", "ss_cold", "command.log", "nrz_first_cpu_s = 540\ncpu_s = 1800\nwall_s = 1500\n")
    write_log(tmp_path, "power", "tt", "command.log", "rc_cpu_s = 480\ncpu_s = 700\nwall_s = 1500\n")
    write_log(tmp_path, "linearity", "tt", "run.log", "Total analysis time (seconds) = 300\nTotal elapsed time (seconds) = 330\n")
    write_log(tmp_path, "linearity", "tt", "post.log", "inl_lsb = 0.01\ncpu_s = 300\nwall_s = 1\n")
    table = results_table.cpu_table([tmp_path], {"images": 45, "power": 30, "linearity": 30})
    assert "| images nrz_first | 2 | ss_cold 9.0, tt 10.0 | 19.0 | 10.0 | 28.3 (tt) | 45 |" in table
    assert "| power rc | 1 | tt 8.0 | 8.0 | 8.0 | 25.0 (tt), over two thirds | 30 |" in table
    assert "| linearity | 1 | tt 5.0 | 5.0 | 5.0 | 5.5 (tt) | 30 |" in table


def test_cpu_table_without_wall_time_leaves_it_blank(tmp_path):
    write_log(tmp_path, "stability", "tt", "post.log", "cpu_s = 6\n")
    table = results_table.cpu_table([tmp_path], {})
    assert "| stability | 1 | tt 0.1 | 0.1 | 0.1 |  | 30 |" in table


def test_time_outs_take_minutes_or_the_default(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "wake"\nminutes = 45\ncommand = "x"\n\n[[bench]]\nname = "supply"\ndeck = "y"\n')
    assert results_table.time_outs([config]) == {"wake": 45.0, "supply": 30.0}
    with pytest.raises(MeasureError, match="missing"):
        results_table.time_outs([tmp_path / "absent.toml"])
    (tmp_path / "empty.toml").write_text("")
    with pytest.raises(MeasureError, match="no benches"):
        results_table.time_outs([tmp_path / "empty.toml"])
