"""Extracted netlist reduction tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import reduce  # noqa: E402


@pytest.fixture
def reduced(tmp_path):
    target = tmp_path / "reduced.spice"
    reduce.main(str(ROOT / "tests" / "cases" / "reduce_extracted.spice"), str(target))
    (name, ports, elements), = reduce.read(target)
    return {element.name: element for element in elements}


def test_parallel_fingers_join(reduced):
    mos = [element for element in reduced.values() if element.model == "sg13_lv_nmos"]
    assert len(mos) == 1
    assert reduce.number(mos[0].params["w"]) == pytest.approx(4e-6)
    assert mos[0].params["ng"] == "2"
    assert reduce.number(mos[0].params["ad"]) == pytest.approx(2e-12)


def test_shorted_dummies_drop(reduced):
    assert "X2" not in reduced and "X6" not in reduced


def test_series_segments_join_and_keep_capacitance(reduced):
    resistors = sorted(element.params["l"] for element in reduced.values() if element.model == "rppd")
    assert [reduce.number(length) for length in resistors] == pytest.approx([10e-6, 30e-6])
    assert not any("net_1" in element.nodes for element in reduced.values())
    total = {frozenset(element.nodes): element.value for element in reduced.values() if element.model == "C"}
    assert total[frozenset(("out", "vss"))] == pytest.approx(2e-15)
    assert total[frozenset(("out", "inp"))] == pytest.approx(1e-15)
    assert total[frozenset(("vss", "inp"))] == pytest.approx(1e-15)
    assert total[frozenset(("d", "vss"))] == pytest.approx(2e-15)


def test_port_nodes_stay(reduced):
    # out is a port, so X3 and X4 meet there and stay apart
    assert any(element.nodes[:2] == ["d", "out"] for element in reduced.values() if element.model == "rppd")


def test_command_line_needs_two_paths():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py")], capture_output=True, text=True)
    assert result.returncode != 0 and "usage" in result.stderr
