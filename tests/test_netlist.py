from pathlib import Path

import pytest

from tarc import TarcError
from tarc.netlist import blocks, flatten, parse, subckt_ports, subckts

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


# the shared reader

def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_continuation_lines_are_joined_across_comments(tmp_path):
    path = write(tmp_path, "top.spice", ".subckt top A\n+ Y VDD VSS w=1\n* a comment between\n"
                                        "XN1 Y A VSS VSS sg13_lv_nmos\n  + w=0.74u l=0.13u\n.ends\n")
    subckt, = subckts([path])
    assert subckt.ports == ["A", "Y", "VDD", "VSS"]
    assert subckt.lines == ["XN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"]
    assert subckt.text.splitlines()[0] == ".subckt top A Y VDD VSS w=1"


def test_includes_are_followed_from_the_including_file(tmp_path):
    write(tmp_path, "cells/leaf.spice", ".subckt leaf A Y\nR1 A Y 1k\n.ends\n")
    write(tmp_path, "cells/inner.spice", ".include leaf.spice\n.subckt inner A Y\nXleaf A Y leaf\n.ends\n")
    path = write(tmp_path, "top.spice", ".INCLUDE 'cells/inner.spice'\n.inc cells/leaf.spice\n"
                                        ".subckt top A Y\nXinner A n1 inner\nC1 n1 Y 1f\n.ends\n")
    assert [subckt.name for subckt in subckts([path])] == ["leaf", "inner", "top"]
    assert [subckt.name for subckt in subckts([path], follow=False)] == ["top"]
    found = blocks(path)
    assert found["top"].instances == {"xinner": "inner"} and found["top"].nets == {"a", "y", "n1"}


def test_ports_keep_their_case_and_the_name_does_not(tmp_path):
    path = write(tmp_path, "cell.spice", ".subckt TARC_CELL A Y VDD VSS params: w=1\n.ends\n")
    assert subckt_ports(path, "tarc_cell") == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(TarcError, match="holds no .subckt tarc_other"):
        subckt_ports(path, "tarc_other")


def test_a_missing_netlist_or_include_fails(tmp_path):
    with pytest.raises(TarcError, match="none.spice is missing"):
        subckts([tmp_path / "none.spice"])
    path = write(tmp_path, "top.spice", ".include gone.spice\n")
    with pytest.raises(TarcError, match="gone.spice is missing"):
        subckts([path])
    with pytest.raises(TarcError, match="cannot be read"):
        subckts([tmp_path])


@pytest.mark.parametrize("text, message", [
    (".subckt top A Y\nR1 A Y 1k\n", ".subckt top has no .ends"),
    (".subckt top A Y\n.subckt inner A\n.ends\n.ends\n", "cannot read '.subckt inner A'"),
    ("R1 A Y 1k\n.ends\n", ".ends without .subckt"),
    ("+ A Y\n.subckt top A Y\n.ends\n", "a continuation line opens the file"),
    (".include one.spice two.spice\n", "cannot read '.include one.spice two.spice'"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(TarcError, match=message):
        subckts([write(tmp_path, "top.spice", text)])


def test_an_element_cut_short_fails():
    with pytest.raises(TarcError, match="cannot read 'Cload loaded' in tarc_case_nodecap"):
        blocks(CASES / "tarc_case_nodecap_garbled.spice")
