# ============================================================================
# records.py -- ngspice wrdata records read into named columns
# ============================================================================

import os

import numpy


def read_record(path, names, single_scale=False, vector_names=False):
    """Read an ngspice wrdata text file into named columns.

    Arguments:
        path: the file written by wrdata.
        names: the column names in order, scale first (e.g. time, vin, code);
            they name the columns here and need not match ngspice's names.
        single_scale: False for wrdata's default layout, where each saved
            vector takes a pair of columns "scale value"; True for the layout
            written with `set wr_singlescale`, one scale column followed by
            the values.
        vector_names: True when the file starts with the line of vector names
            written with `set wr_vecnames`; only its column count is checked.

    Returns a dict mapping each name to a float array, in the order of names.

    In the pair layout every scale column must equal the first, or the record
    is taken as garbled. Raises ValueError on a missing or empty file, a
    non-numeric, NaN or infinite token, a ragged row, a blank line between
    rows (ngspice's mark of a second sweep segment), a column count that does
    not match names, or repeated or empty names.
    """
    names = _check_names(names)
    value_count = len(names) - 1
    column_count = 1 + value_count if single_scale else 2 * value_count
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such record")
    with open(path, "r", encoding="ascii", errors="strict") as handle:
        try:
            lines = handle.read().splitlines()
        except UnicodeDecodeError as error:
            raise ValueError(f"{path}: not a text record ({error})") from None

    # Drop trailing blank lines
    while lines and not lines[-1].strip():
        lines.pop()
    start = 0
    if vector_names:
        if not lines:
            raise ValueError(f"{path}: empty record")
        header = lines[0].split()
        if len(header) != column_count:
            raise ValueError(
                f"{path}: header has {len(header)} columns, expected {column_count}")
        start = 1
    if start >= len(lines):
        raise ValueError(f"{path}: no data rows")

    # Rows
    rows = []
    for number, line in enumerate(lines[start:], start=start + 1):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{path}:{number}: blank line inside the record")
        if len(tokens) != column_count:
            raise ValueError(
                f"{path}:{number}: {len(tokens)} columns, expected {column_count}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric token in {line.strip()!r}") from None
    table = numpy.array(rows, dtype=float)
    if not numpy.all(numpy.isfinite(table)):
        bad = int(numpy.argmax(~numpy.all(numpy.isfinite(table), axis=1))) + start + 1
        raise ValueError(f"{path}:{bad}: NaN or infinite value")

    # Columns
    if single_scale:
        scale = table[:, 0]
        values = [table[:, 1 + index] for index in range(value_count)]
    else:
        scale = table[:, 0]
        for index in range(1, value_count):
            if not numpy.array_equal(table[:, 2 * index], scale):
                raise ValueError(
                    f"{path}: scale column of {names[index + 1]} differs from the first")
        values = [table[:, 2 * index + 1] for index in range(value_count)]
    columns = {names[0]: scale}
    for name, column in zip(names[1:], values):
        columns[name] = column
    return columns


def _check_names(names):
    if isinstance(names, str):
        names = names.split(",")
    names = [str(name).strip() for name in names]
    if len(names) < 2:
        raise ValueError(f"names: need a scale and at least one vector, got {names}")
    if any(not name for name in names):
        raise ValueError(f"names: empty name in {names}")
    if len(set(names)) != len(names):
        raise ValueError(f"names: repeated name in {names}")
    return names
