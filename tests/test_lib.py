import os
from pathlib import Path

import pytest

from tarc import TarcError, composite
from tarc import lib as tarc_lib
from tarc.characterise import Result
from tarc.corners import Corner

ROOT = Path(__file__).resolve().parents[1]
KIT = os.environ.get("PDK_ROOT", "/nonexistent")
TT = Corner("tt", "tt", 1.2, 25)


def result_with(misses):
    result = Result("tarc_case_and2", TT)
    result.leakage = {(("A", a), ("B", b)): 1.0 for a in (0, 1) for b in (0, 1)}
    result.misses = misses
    return result


def project_with(tmp_path, rows):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("# key  reason\n" + "".join(f"{row}  reason\n" for row in rows))
    return tmp_path


def test_logic_miss_not_in_pending_stops_the_run(tmp_path):
    project = project_with(tmp_path, [])
    with pytest.raises(TarcError, match="plan:logic:tarc_case_and2:tt:A1B1"):
        tarc_lib._logic(project, [result_with([({"A": 1, "B": 1}, "Y", 0.02)])])


def test_logic_miss_in_pending_is_printed_and_passes(tmp_path, capsys):
    project = project_with(tmp_path, ["plan:logic:tarc_case_and2:tt:A1B1"])
    tarc_lib._logic(project, [result_with([({"A": 1, "B": 1}, "Y", 0.02)])])
    assert "logic miss tarc_case_and2 tt A1B1: Y at 0.020 V" in capsys.readouterr().out


def test_a_listed_miss_does_not_cover_another_vector(tmp_path):
    project = project_with(tmp_path, ["plan:logic:tarc_case_and2:tt:A1B1"])
    with pytest.raises(TarcError, match="A0B1"):
        tarc_lib._logic(project, [result_with([({"A": 1, "B": 1}, "Y", 0.02), ({"A": 0, "B": 1}, "Y", 1.1)])])


def test_no_leakage_states_means_no_logic_check(tmp_path):
    project = project_with(tmp_path, [])
    result = result_with([])
    result.leakage = {}
    with pytest.raises(TarcError, match="no input states"):
        tarc_lib._logic(project, [result])


def test_composite_area_by_hand():
    # kit_fa: two xor2_1 (3.84 um), nand2_1 (1.92 um), two inv_1 (1.44 um) and a21oi_1 (2.40 um), 3.78 um high.
    fa = (2 * 3.84 + 1.92 + 2 * 1.44 + 2.40) * 3.78
    blocks = composite.blocks(ROOT)
    order = []
    assert composite.kit_area(KIT, composite._expand("kit_fa", blocks, [])) == pytest.approx(fa, abs=1e-6)
    assert composite.kit_area(KIT, composite._expand("kit_rca4", blocks, order)) == pytest.approx(4 * fa, abs=1e-6)
    assert order == ["kit_fa", "kit_rca4"]


def test_every_cell_has_a_composite_in_the_netlists():
    blocks = composite.blocks(ROOT)
    for cell, name in composite.mapping(ROOT).items():
        assert name in blocks, cell


def test_a_cell_the_kit_lacks_fails():
    with pytest.raises(TarcError, match="no nokit_inv_1"):
        composite.kit_area(KIT, ["sg13g2_inv_1", "nokit_inv_1"])


def test_a_composite_the_netlists_lack_fails(tmp_path):
    (tmp_path / "schem").mkdir()
    (tmp_path / "schem" / "composites.spice").write_text(".subckt kit_fa S CO A B CI VDD VSS\n.ends\n")
    with pytest.raises(TarcError, match="no .subckt kit_rca4"):
        composite.netlist(tmp_path, KIT, "kit_rca4")


def test_missing_composite_files_fail(tmp_path):
    with pytest.raises(TarcError, match="composites.toml is missing"):
        composite.mapping(tmp_path)
    with pytest.raises(TarcError, match="composites.spice is missing"):
        composite.blocks(tmp_path)


def test_garbled_composite_mapping_fails(tmp_path):
    (tmp_path / "schem").mkdir()
    (tmp_path / "schem" / "composites.toml").write_text("tarc_fa_mirror_x1 = \n")
    with pytest.raises(TarcError, match="cannot be read"):
        composite.mapping(tmp_path)


class FakePlan:
    def __init__(self, delays, leakage, clock=""):
        self.spec = type("S", (), {"clock": clock})()
        self.mid = {("A", (("B", 1),), rising): type("P", (), {"delay": {"Y": delay}})()
                    for rising, delay in zip((True, False), delays)}
        self.result = Result("tarc_case_and2", TT)
        self.result.leakage = {(("A", 0),): leakage[0], (("A", 1),): leakage[1]}

    def _energy(self, point, output):
        return 2.0 * point.delay[output]


def test_a_clocked_cells_summary_leaves_its_clocks_arcs_out():
    choice = {("A", "Y", True): ((("B", 1),), True), ("A", "Y", False): ((("B", 1),), False),
              ("CLK", "Y", True): ((("B", 1),), True)}
    plan = FakePlan((1.0, 3.0), (10.0, 30.0), clock="CLK")
    plan.mid[("CLK", (("B", 1),), True)] = type("P", (), {"delay": {"Y": 9.0}})()
    assert composite.summary(plan, choice)["delay_ns"] == 3.0
    plan.spec.clock = ""
    assert composite.summary(plan, choice)["delay_ns"] == 9.0


@pytest.mark.parametrize("delays, leakage", [((1.0, 3.0), (10.0, 30.0)), ((3.0, 1.0), (30.0, 10.0))])
def test_summary_takes_the_worst_delay_and_leakage_in_either_order(delays, leakage):
    choice = {("A", "Y", True): ((("B", 1),), True), ("A", "Y", False): ((("B", 1),), False)}
    figures = composite.summary(FakePlan(delays, leakage), choice)
    assert figures["delay_ns"] == 3.0
    assert figures["energy_pj"] == pytest.approx(4.0)
    assert figures["leakage_worst_pw"] == 30.0 and figures["leakage_mean_pw"] == 20.0
