"""Tests of the extraction reducer."""

import subprocess
import sys
from pathlib import Path

import pytest

import reduce_extraction
from reduce_extraction import ReduceError

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"

NETLIST = """* unit, extracted
.subckt unit out vb vss
X0 out vb mid vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.4u pre_layout=0
X1 mid vb out vss sg13_lv_nmos ad=0.5p pd=3u as=1.2p ps=7u w=4u l=0.4u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=0.8p pd=4.6u as=0 ps=0 w=4.25u l=1u pre_layout=0
X3 mid vb vss vss sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=2u l=1u pre_layout=0
C0 out vss 12.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_join_with_junctions_on_their_own_nets():
    text, read, dropped, written = reduce_extraction.reduce(NETLIST)
    assert (read, dropped, written) == (4, 1, 2)
    joined = next(words for words in devices(text) if words[0] == "X0")
    values = dict(word.split("=") for word in joined[6:])
    assert joined[1:6] == ["out", "vb", "mid", "vss", "sg13_lv_nmos"]
    assert float(values["w"]) == pytest.approx(8e-6)
    assert values["ng"] == "2"
    # drain side: X0's drain and X1's source, both on out
    assert float(values["ad"]) == pytest.approx(2.56e-12)
    assert float(values["as"]) == pytest.approx(1.26e-12)
    assert float(values["pd"]) == pytest.approx(15.68e-6)
    assert float(values["ps"]) == pytest.approx(7.38e-6)


def test_shorted_dummy_dropped_and_capacitors_kept():
    text, _, _, _ = reduce_extraction.reduce(NETLIST)
    assert "X2 " not in text
    assert "C0 out vss 12.5f" in text
    assert text.index("X0 ") < text.lower().index(".ends")


def test_other_widths_stay_apart():
    text, _, _, written = reduce_extraction.reduce(NETLIST)
    assert written == 2
    single = next(words for words in devices(text) if words[0] == "X3")
    assert "ng=1" in single and "w=2e-06" in single


def test_garbled_number_fails():
    with pytest.raises(ReduceError, match="not a number"):
        reduce_extraction.reduce(NETLIST.replace("w=2u", "w=2uu"))


def test_netlist_without_devices_fails():
    with pytest.raises(ReduceError, match="no MOS"):
        reduce_extraction.reduce(".subckt empty a b\nC0 a b 1f\n.ends\n")


def test_missing_input_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPTS / "reduce_extraction.py"), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
