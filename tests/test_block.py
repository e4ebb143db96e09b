from pathlib import Path

import pytest

from tarc import TarcError
from tarc.block import corner_paths, parse_paths
from tarc.cli import main

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = Path(__file__).parent / "fixtures" / "sta_paths_ss.txt"


def test_paths_from_an_opensta_report():
    paths = corner_paths(FIXTURE.read_text(), "ss")
    assert set(paths) == {"kit", "mirror", "ripple", "manchester", "dynamic"}
    for figures in paths.values():
        assert figures["required_ns"] - figures["arrival_ns"] == pytest.approx(figures["slack_ns"], abs=1e-3)
    assert paths["kit"]["endpoint"].startswith(("reg_co_kit", "results"))
    assert "mirror" in paths["mirror"]["endpoint"]
    assert "ripple" in paths["ripple"]["endpoint"]
    assert "manchester" in paths["manchester"]["endpoint"]
    assert "dynamic" in paths["dynamic"]["endpoint"]


def test_report_without_slack_fails():
    text = "\n".join(line for line in FIXTURE.read_text().splitlines() if "slack (" not in line)
    with pytest.raises(TarcError, match="has no slack"):
        parse_paths(text)


def test_report_without_a_topology_fails():
    text = FIXTURE.read_text()
    start = text.index("TARC_PATH_BEGIN mirror")
    with pytest.raises(TarcError, match="no path for mirror, ripple, manchester, dynamic at ss"):
        corner_paths(text[:start], "ss")
    start = text.index("TARC_PATH_BEGIN dynamic")
    with pytest.raises(TarcError, match="no path for dynamic at ss"):
        corner_paths(text[:start], "ss")


def test_block_without_views_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tarc.toml").write_text(
        '[library]\ncells = ["tarc_fa_mirror_x1"]\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    monkeypatch.chdir(tmp_path)
    assert main(["block"]) == 1
    assert "views missing for the block: build/lef/tarc_site.lef" in capsys.readouterr().err


def test_block_without_the_flow_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr("tarc.block._views", lambda *args: None)
    monkeypatch.chdir(ROOT)
    assert main(["block"]) == 1
    assert "FLOW_HOME does not point at OpenROAD-flow-scripts" in capsys.readouterr().err


def test_every_flow_starts_from_synthesis(monkeypatch, tmp_path):
    """A stage's results from an earlier run would let ORFS skip a changed hook."""
    import subprocess

    from tarc import block

    flow = tmp_path / "orfs"
    flow.mkdir()
    (flow / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    stale = tmp_path / "build" / "block" / "results" / "ihp-sg13g2" / "tarc_add8" / "base" / "3_place.odb"
    stale.parent.mkdir(parents=True)
    stale.write_text("")
    seen = []
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: seen.append(stale.exists())
                        or subprocess.CompletedProcess(args, 0))
    block._flow(tmp_path, 1)
    assert seen == [False]


def test_the_flow_gets_none_of_a_calling_makes_flags(monkeypatch, tmp_path):
    """make test runs its stages with --jobs, which the flow's own make must not inherit."""
    import subprocess

    from tarc import block

    flow = tmp_path / "orfs"
    flow.mkdir()
    (flow / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    monkeypatch.setenv("MAKEFLAGS", "--jobs --output-sync=target")
    monkeypatch.setenv("MFLAGS", "--jobs")
    monkeypatch.setenv("MAKELEVEL", "1")
    seen = {}
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: seen.update(kwargs["env"])
                        or subprocess.CompletedProcess(args, 0))
    block._flow(tmp_path, 1)
    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL"} & set(seen) and seen["TMPDIR"] == "/tmp"
