import json
import sys

import pytest

from tarc import TarcError, compare
from tarc.block import TOPOLOGIES


def record(topology, corner, ops, changes):
    entry = {"topology": topology, "corner": corner, "ops": ops, "operations": 20, "commit": "abc1234",
             "energy_per_add_fj": 100.0, "estimate_fj": 40.0, "input_energy_fj": 30.0,
             "transitions_per_add": {"carry": 0.6, "sum": 0.9}, "add_time_ns": 1.0, "edp_fj_ns": 100.0}
    if topology == "dynamic":
        entry.update(precharge_ns=0.8, precharge_window="operation 3",
                     add_time_parts={"operands_ns": 0.3, "operands_window": "operation 2", "setup_ns": 0.0,
                                     "setup_pin": "G3", "setup_liberty_ns": -0.2, "evaluation_ns": 0.9, "evaluation_window": "operation 5"})
    entry.update(changes)
    return entry


def study(tmp_path, corners=("tt",), skip=None, changes=None):
    changes = changes or {}
    for corner in corners:
        folder = tmp_path / "build" / "sim" / corner
        folder.mkdir(parents=True)
        for topology in TOPOLOGIES:
            for ops in compare.OPERAND_LISTS:
                if (topology, ops) == skip:
                    continue
                text = json.dumps(record(topology, corner, ops, changes.get((topology, ops), {})))
                (folder / f"{topology}_{ops}.json").write_text(text)
        leak = {"add8": {topology: {"checks": {"worst": {"direct_na": 2.0}, "least": {"direct_na": 1.0}}}
                         for topology in TOPOLOGIES}}
        if "manchester_gated" in leak["add8"]:
            leak["add8"]["manchester_gated"]["active"] = {"checks": {"worst": {"direct_na": 50.0}}}
        (tmp_path / "build" / "leak").mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / "leak" / f"{corner}.json").write_text(json.dumps(leak))
    return tmp_path


@pytest.fixture
def gated(monkeypatch):
    """The study with the gated Manchester adder among its topologies."""
    topologies = tuple(TOPOLOGIES) + tuple(name for name in ("manchester_gated",) if name not in TOPOLOGIES)
    monkeypatch.setattr(compare, "TOPOLOGIES", topologies)
    monkeypatch.setattr(sys.modules[__name__], "TOPOLOGIES", topologies)
    monkeypatch.setattr(compare, "areas", lambda project, root: {topology: 100.0 for topology in topologies})


@pytest.fixture
def flat_areas(monkeypatch):
    monkeypatch.setattr(compare, "areas", lambda project, root: {topology: 100.0 for topology in TOPOLOGIES})


def test_report_holds_every_topology_and_the_reference(tmp_path, flat_areas):
    text = "\n".join(compare.report(study(tmp_path), "", ["tt"]))
    assert "## tt, random operands (20 operations)" in text and "## tt, longcarry operands" in text
    for topology in TOPOLOGIES:
        precharge = "0.800" if topology == "dynamic" else "none"
        assert (f"| {topology} | 2.000 | 1.000 | 100.0 | 40.0 | 30.0 | 0.60 | 0.90 | 1.000 | {precharge} | 100 "
                "| 100.0 |") in text
    assert "| RCA | kit, mirror, ripple | 75.05 | 77.13 | 2.35 | 23.08 | 2314 |" in text
    assert "| SDA | dynamic | 158.70 | 161.14 | 4.96 | 15.10 | 3445 |" in text
    assert ("0.300 ns from the operands to the last P or G (operation 2), plus 0.000 ns of setup to ADD (the "
            "greatest in the Liberty is G3's -0.200 ns, and a negative setup counts as zero), plus 0.900 ns from ADD "
            "rising") in text
    assert "0.72 (carry) and 1.21 (sum)" in text and "1.29 and 1.75" in text and "0.75 and 1.25" in text


def test_a_dynamic_record_without_its_parts_fails(tmp_path, flat_areas):
    project = study(tmp_path)
    path = project / "build" / "sim" / "tt" / "dynamic_longcarry.json"
    entry = json.loads(path.read_text())
    del entry["precharge_ns"]
    path.write_text(json.dumps(entry))
    with pytest.raises(TarcError, match="dynamic_longcarry.json has no parts of the clocked add time or no precharge"):
        compare.report(project, "", ["tt"])


def test_a_missing_run_fails(tmp_path, flat_areas):
    with pytest.raises(TarcError, match="record of manchester at tt \\(longcarry\\).*missing"):
        compare.report(study(tmp_path, skip=("manchester", "longcarry")), "", ["tt"])


def test_a_record_of_another_run_fails(tmp_path, flat_areas):
    project = study(tmp_path, changes={("kit", "random"): {"ops": "longcarry"}})
    with pytest.raises(TarcError, match="holds the run of kit at tt \\(longcarry\\)"):
        compare.report(project, "", ["tt"])


def test_runs_of_different_lengths_fail(tmp_path, flat_areas):
    project = study(tmp_path, changes={("ripple", "random"): {"operations": 200}})
    with pytest.raises(TarcError, match="differ in length"):
        compare.report(project, "", ["tt"])


def test_a_record_without_a_figure_fails(tmp_path, flat_areas):
    project = study(tmp_path)
    path = project / "build" / "sim" / "tt" / "mirror_random.json"
    entry = json.loads(path.read_text())
    del entry["estimate_fj"]
    path.write_text(json.dumps(entry))
    with pytest.raises(TarcError, match="has no estimate_fj"):
        compare.report(project, "", ["tt"])


def test_a_garbled_record_fails(tmp_path, flat_areas):
    project = study(tmp_path)
    (project / "build" / "sim" / "tt" / "kit_random.json").write_text("{ not json")
    with pytest.raises(TarcError, match="cannot be read"):
        compare.report(project, "", ["tt"])


def test_missing_leakage_fails(tmp_path, flat_areas):
    project = study(tmp_path)
    (project / "build" / "leak" / "tt.json").write_text(json.dumps({"add8": {}}))
    with pytest.raises(TarcError, match="no 8-bit leakage of kit"):
        compare.report(project, "", ["tt"])


def test_a_gated_adder_gives_its_standby_leakage_and_its_worst_awake(tmp_path, gated):
    text = "\n".join(compare.report(study(tmp_path), "", ["tt"]))
    assert "| manchester_gated | 2.000 | 1.000 |" in text
    assert "With EN high the manchester gated adder's worst state draws 50.000 nA, 25 times its standby worst." in text


def test_a_gated_adder_without_its_awake_leakage_fails(tmp_path, gated):
    project = study(tmp_path)
    path = project / "build" / "leak" / "tt.json"
    report = json.loads(path.read_text())
    del report["add8"]["manchester_gated"]["active"]
    path.write_text(json.dumps(report))
    with pytest.raises(TarcError, match="no 8-bit leakage of manchester_gated"):
        compare.report(project, "", ["tt"])
