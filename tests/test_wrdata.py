from tarc.wrdata import table


def test_header_rows_and_unreadable_lines():
    header, rows = table("\n time v(y)\n 0 1.2\n\n 1e-9 x\n")
    assert header == ["time", "v(y)"]
    assert rows == [(3, ["0", "1.2"], [0.0, 1.2]), (5, ["1e-9", "x"], None)]
    assert table("") == ([], [])
