"""Tables that ngspice's wrdata writes."""


def table(text):
    """The header's words and every further line as (line number, words, numbers).

    numbers is None on a line with a word that is not a number. Blank lines are left out,
    and the first line that is not blank is the header."""
    header, rows = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if header is None:
            header = words
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = None
        rows.append((number, words, numbers))
    return header or [], rows
