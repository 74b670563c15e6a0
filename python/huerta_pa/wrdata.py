"""Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)."""

from pathlib import Path

import numpy as np


def _columns(names, path):
    # GROUP REPEATED NAMES
    groups = []
    index = 0
    while index < len(names):
        name = names[index]
        width = 1
        while index + width < len(names) and names[index + width] == name:
            width += 1
        if width > 2:
            raise ValueError(f"{path}: vector {name!r} repeats {width} times in the header")
        if any(group[0] == name for group in groups):
            raise ValueError(f"{path}: vector {name!r} appears twice in the header")
        groups.append((name, index, width))
        index += width
    return groups


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    return lines


def read(path):
    return _parse(_lines(path), path)


def read_blocks(path):
    """Every table of a file that ngspice appended to (set appendwrite), in order."""
    lines = _lines(path)
    starts = [index for index, (_, fields) in enumerate(lines) if not _is_number(fields[0])]
    if not starts or starts[0] != 0:
        raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
    ends = starts[1:] + [len(lines)]
    return [_parse(lines[start:end], path, minimum_rows=1) for start, end in zip(starts, ends)]


def _parse(lines, path, minimum_rows=2):

    names = lines[0][1]
    if all(_is_number(field) for field in names):
        raise ValueError(f"{path}: no header line (set wr_vecnames before wrdata)")
    groups = _columns(names, path)

    # NUMERIC BODY
    rows = lines[1:]
    if len(rows) < minimum_rows:
        raise ValueError(f"{path}: {len(rows)} data rows, at least {minimum_rows} are needed")
    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for field in fields:
            if not _is_number(field):
                raise ValueError(f"{path}:{number}: non-numeric field {field!r}")
    table = np.array([fields for _, fields in rows], dtype=float)
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise ValueError(
            f"{path}:{rows[row][0]}: non-finite value in column {names[column]!r}")

    # VECTORS
    vectors = {}
    for name, column, width in groups:
        if width == 2:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            vectors[name] = table[:, column].copy()
    return vectors
