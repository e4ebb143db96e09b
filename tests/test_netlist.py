from pathlib import Path

import pytest

from tarc import TarcError
from tarc.netlist import parse

CASES = Path(__file__).parent / "cases"


def test_parse_reads_ports_devices_and_continuations():
    ports, devices = parse(CASES / "netlist_ok.spice", "tarc_case_inv")
    assert ports == ["Y", "A", "VDD", "VSS"]
    assert [(d["name"], d["model"], d["w"], d["l"]) for d in devices] == [
        ("XMN1", "sg13_lv_nmos", "0.74u", "0.13u"), ("XMP1", "sg13_lv_pmos", "1.12u", "0.13u")]


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled.spice", "four-terminal"),
    ("netlist_no_ends.spice", "no .ends"),
    ("netlist_resistor.spice", "unexpected line"),
])
def test_parse_refuses_a_garbled_netlist(case, message):
    with pytest.raises(TarcError, match=message):
        parse(CASES / case, "tarc_case_inv")


def test_parse_refuses_another_cells_netlist():
    with pytest.raises(TarcError, match="named tarc_case_inv"):
        parse(CASES / "netlist_ok.spice", "tarc_other")


def test_parse_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(TarcError, match="wrote no netlist"):
        parse(tmp_path / "none.spice", "tarc_case_inv")
