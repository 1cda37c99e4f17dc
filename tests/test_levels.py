"""The filter's levels that the command benches include beside signoff's netlist"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import simulation  # noqa: E402

UNIT = ".subckt hamsub_gm inp inn outp outn vbn vbp vcmfb vdd vss\n* extracted\n.ends\n"
FILTER = ".subckt hamsub_filter bbp bbn outp outn vrefp vrefn vcm bias_code2 bias_code1 bias_code0 vdd vss\n.ends\n"


def names(path):
    return [match[1] for match in simulation.SUBCKT.finditer(path.read_text())]


def written(tmp_path, monkeypatch, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return simulation.levels()


def test_levels_leave_out_the_listed_unit(tmp_path, monkeypatch):
    print("netlist with the extracted unit: the filter's three levels, the unit once")
    path = written(tmp_path, monkeypatch, UNIT)
    assert names(path) == ["hamsub_cmfb", "hamsub_filter_core", "hamsub_filter"]
    assert "sg13_lv_nmos w=64u" not in path.read_text()


def test_levels_take_the_schematic_unit_when_it_is_not_listed(tmp_path, monkeypatch):
    print("netlist without the unit: the schematic unit comes with the levels")
    path = written(tmp_path, monkeypatch, "* no cells\n")
    assert names(path) == ["hamsub_gm", "hamsub_cmfb", "hamsub_filter_core", "hamsub_filter"]


def test_levels_leave_out_a_listed_filter(tmp_path, monkeypatch):
    print("netlist that holds the filter itself: only what it lacks")
    path = written(tmp_path, monkeypatch, UNIT + FILTER.upper())
    assert names(path) == ["hamsub_cmfb", "hamsub_filter_core"]


def test_a_missing_include_fails(tmp_path):
    print("a schematic file that includes a file that is not there")
    broken = tmp_path / "broken.spice"
    broken.write_text(".include nothere.spice\n" + FILTER)
    with pytest.raises(FileNotFoundError):
        simulation.subcircuits(broken)
