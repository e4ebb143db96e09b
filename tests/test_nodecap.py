import os
from pathlib import Path

import pytest

from tarc import TarcError
from tarc.corners import Corner
from tarc.nodecap import capacitances, read

CASES = Path(__file__).parent / "cases"
TT = Corner("tt", "tt", 1.2, 25)
KIT = os.environ.get("PDK_ROOT", "")
CASE = "tarc_case_nodecap"
PORTS = ["A", "Y1", "Y2", "VDD", "VSS"]


def measure(nodes, folder, netlist=CASES / f"{CASE}.spice", state=None):
    return capacitances(netlist, CASE, PORTS, nodes, TT, state or {"A": 0}, KIT, folder)


# hand cases

@pytest.mark.parametrize("level", [0, 1])
def test_capacitor_and_inverter_load(tmp_path, level):
    """The bare node's own capacitance is the load inverter's gate (1.86 um by 0.13 um under
    2.24 nm of oxide, at most 3.7 fF) with its overlaps, and the driver's drain junctions,
    so we allow 3 to 8 fF."""
    found = measure(["xdut.loaded", "xdut.bare", "xdut.lone"], tmp_path, state={"A": level})
    loaded, bare, lone = (found[node] * 1e15 for node in ("xdut.loaded", "xdut.bare", "xdut.lone"))
    assert lone == pytest.approx(10, rel=0.02)
    assert 3 < bare < 8, bare
    assert 20 + 3 < loaded < 20 + 8, loaded
    assert loaded - bare == pytest.approx(20, rel=0.02)


# failures

def test_missing_node_fails(tmp_path):
    with pytest.raises(TarcError, match="has no net nowhere"):
        measure(["xdut.nowhere"], tmp_path)
    with pytest.raises(TarcError, match="no subcircuit instance xnone"):
        measure(["xdut.xnone.loaded"], tmp_path)
    with pytest.raises(TarcError, match="is not a port"):
        measure(["S0"], tmp_path)


def test_port_and_held_nodes_fail(tmp_path):
    with pytest.raises(TarcError, match="is a port of"):
        measure(["xdut.y1"], tmp_path)
    with pytest.raises(TarcError, match="held by a source"):
        measure(["A"], tmp_path)


MEASURED = """NODECAP 0 up -1.0e-14
NODECAP 0 down 1.0e-14
NODECAP 0 high 0
NODECAP 0 low 0
NODECAP 0 uphalf -1.0e-14
NODECAP 0 downhalf 1.0e-14
NODECAP 0 highhalf 0
NODECAP 0 lowhalf 0
"""


def test_missing_value_fails():
    assert read(MEASURED, ["n1"], "case", "run")[0]["up"] == -1.0e-14
    with pytest.raises(TarcError, match="no lowhalf for n1"):
        read(MEASURED.replace("NODECAP 0 lowhalf 0\n", ""), ["n1"], "case", "run")
    # a failed measure leaves ngspice's echo without a value
    with pytest.raises(TarcError, match="no high for n1"):
        read(MEASURED.replace("high 0", "high "), ["n1"], "case", "run")
    with pytest.raises(TarcError, match="cannot read"):
        read(MEASURED + "NODECAP 0 up 1 2\n", ["n1"], "case", "run")


@pytest.mark.parametrize("line", ["NODECAP 1 up -1.0e-14", "NODECAP 0 sideways -1.0e-14"])
def test_a_line_past_the_nodes_or_of_another_measure_fails(line):
    with pytest.raises(TarcError, match="cannot read"):
        read(MEASURED + line + "\n", ["n1"], "case", "run")
