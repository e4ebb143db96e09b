from pathlib import Path

import pytest

from tarc import TarcError
from tarc.netlist import flatten, parse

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


def test_flatten_names_inner_devices_and_nets_by_instance(tmp_path):
    path = tmp_path / "tarc_case_buf.spice"
    path.write_text(flatten((CASES / "netlist_hier.spice").read_text(), "tarc_case_buf"))
    ports, devices = parse(path, "tarc_case_buf")
    assert ports == ["Y", "A", "VDD", "VSS"]
    # Ports take the outer nets; the inner net n1 of x0 becomes x0_n1.
    assert [(d["name"], d["drain"], d["gate"], d["source"], d["w"]) for d in devices] == [
        ("XMN1_x0", "x0_n1", "A", "VSS", "0.74u"), ("XMN2_x0", "mid", "x0_n1", "VSS", "0.74u"),
        ("XMP1_x1", "Y", "mid", "VDD", "1.12u")]


def test_flatten_refuses_a_port_count_mismatch():
    with pytest.raises(TarcError, match="connects 3 nodes"):
        flatten((CASES / "netlist_hier_ports.spice").read_text(), "tarc_case_buf")


def test_flatten_refuses_a_missing_top():
    with pytest.raises(TarcError, match="no .subckt tarc_other"):
        flatten((CASES / "netlist_hier.spice").read_text(), "tarc_other")
