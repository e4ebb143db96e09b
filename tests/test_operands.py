from pathlib import Path

import pytest

from tarc import TarcError
from tarc import operands
from tarc.cli import main

CASES = Path(__file__).parent / "cases"
COUNT = 200


def committed(kind):
    return operands.read(CASES / f"operands_{kind}.txt", COUNT)


def test_committed_ratio():
    random_operations, _ = committed("random")
    longcarry_operations, _ = committed("longcarry")
    ratio = operands.mean_run(longcarry_operations) / operands.mean_run(random_operations)
    assert abs(ratio - 2.0) <= 2.0 * 0.05


@pytest.mark.parametrize("kind", operands.KINDS)
def test_committed_lists_match_generator(tmp_path, kind):
    _, seed = committed(kind)
    operands.write(tmp_path, seed, COUNT)
    name = f"operands_{kind}.txt"
    assert (tmp_path / name).read_text() == (CASES / name).read_text()


def test_same_seed_same_lists():
    assert operands.lists(7, 50) == operands.lists(7, 50)


def test_other_seed_other_lists():
    first, second = operands.lists(7, 50), operands.lists(8, 50)
    assert first["random"] != second["random"]
    assert first["longcarry"] != second["longcarry"]


def test_longcarry_keeps_a_and_carry():
    random_operations, _ = committed("random")
    longcarry_operations, _ = committed("longcarry")
    assert [(a, carry) for a, _, carry in longcarry_operations] == [(a, carry) for a, _, carry in random_operations]


@pytest.mark.parametrize("value, run", [(0, 0), (0xFF, 8), (0b1011_0111, 3)])
def test_longest_run(value, run):
    assert operands.longest_run(value) == run


def test_propagate_word_has_exact_run():
    for length in range(9):
        for fill in range(256):
            assert operands.longest_run(operands.propagate_word(length, fill, 0.5)) == length


def test_list_one_short_fails(tmp_path):
    lines = (CASES / "operands_random.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TarcError, match="199 operations"):
        operands.read(path, COUNT)


def test_count_other_than_asked_fails():
    with pytest.raises(TarcError, match="not the 201 asked for"):
        operands.read(CASES / "operands_random.txt", COUNT + 1)


@pytest.mark.parametrize("line, message", [("a5 3c", "expected"), ("a5,3c,1", "expected"), ("A5 3C 1", "expected"),
                                           ("1a5 3c 1", "out of range"), ("a5 3c 2", "out of range")])
def test_bad_line_fails(tmp_path, line, message):
    path = tmp_path / "bad.txt"
    path.write_text(operands.HEADER.format(seed=1, count=2, kind="random") + f"\na5 3c 1\n{line}\n")
    with pytest.raises(TarcError, match=message):
        operands.read(path, 2)


def test_missing_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("a5 3c 1\n")
    with pytest.raises(TarcError, match="header"):
        operands.read(path, 1)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TarcError, match="missing"):
        operands.read(tmp_path / "none.txt", COUNT)


def test_unreachable_band_fails():
    with pytest.raises(TarcError, match="outside"):
        operands.longcarry_list(operands.random_list(29, 1), 29)


@pytest.mark.parametrize("seed", ["-1", "abc", "1.5"])
def test_bad_seed_fails(tmp_path, capsys, seed):
    assert main(["operands", "--seed", seed, "--count", "10", "--out-dir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "--seed" in error
    assert not list(tmp_path.iterdir())


def test_command_writes_both_lists(tmp_path, capsys):
    assert main(["operands", "--seed", "3", "--count", "20", "--out-dir", str(tmp_path)]) == 0
    assert "ratio 2.000" in capsys.readouterr().out
    for kind in operands.KINDS:
        assert operands.read(tmp_path / f"operands_{kind}.txt", 20) == (operands.lists(3, 20)[kind], 3)
