import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "views" / "lef"
MIDDLE = 3.78

# Outputs of the carry slice and the sum row's inputs that they drive, bit by bit.
SLICE = {"lower": ["P0", "P1", "P2", "P3"], "upper": ["C1", "C2", "C3", "CO"]}
SUM = {"lower": ["P0", "P1", "P2", "P3"], "upper": ["C0", "C1", "C2", "C3"]}


def pin_boxes(text):
    """Bounding box of every signal pin's rectangles, by name."""
    boxes = {}
    for match in re.finditer(r"^  PIN (\w+)\n(.*?)^  END \1\n", text, re.M | re.S):
        if "USE SIGNAL" not in match.group(2):
            continue
        rects = [[float(value) for value in rect.split()]
                 for rect in re.findall(r"RECT ([-0-9. ]+) ;", match.group(2))]
        if rects:
            boxes[match.group(1)] = (min(r[0] for r in rects), min(r[1] for r in rects),
                                     max(r[2] for r in rects), max(r[3] for r in rects))
    return boxes


def arrangement(text, rows):
    """What keeps the named pins from sitting in their rows in bit order from the left."""
    boxes = pin_boxes(text)
    problems = []
    for row, names in rows.items():
        missing = [name for name in names if name not in boxes]
        if missing:
            problems.append(f"no pin {', '.join(missing)}")
            continue
        for name in names:
            x1, y1, x2, y2 = boxes[name]
            inside = y2 <= MIDDLE if row == "lower" else y1 >= MIDDLE
            if not inside:
                problems.append(f"{name} is not in the {row} row")
        centres = [(boxes[name][0] + boxes[name][2]) / 2 for name in names]
        if centres != sorted(centres):
            problems.append(f"{', '.join(names)} are not in order from the left")
    return problems


@pytest.mark.parametrize("cell, rows", [("tarc_cc_manch4", SLICE), ("tarc_sum4", SUM)])
def test_sum_row_pins_meet_the_slice(cell, rows):
    assert arrangement((LEF / f"{cell}.lef").read_text(), rows) == []


def swapped(text, first, second):
    return re.sub(rf"\b({first}|{second})\b", lambda m: second if m.group(1) == first else first, text)


def test_rearranged_pins_are_refused():
    text = (LEF / "tarc_sum4.lef").read_text()
    assert arrangement(swapped(text, "P1", "P2"), SUM) == ["P0, P1, P2, P3 are not in order from the left"]
    assert set(arrangement(swapped(text, "P2", "C2"), SUM)) == {
        "P2 is not in the lower row", "C2 is not in the upper row"}
    assert arrangement(text.replace("PIN C3", "PIN C9").replace("END C3", "END C9"), SUM) == ["no pin C3"]


def test_garbled_lef_is_refused():
    assert arrangement("MACRO tarc_sum4\n  PIN P0\n  garbled\n", SUM) == ["no pin P0, P1, P2, P3", "no pin C0, C1, C2, C3"]
