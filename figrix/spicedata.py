import math
import re
from pathlib import Path

import numpy as np

NAME_WIDTH = 15  # wrdata writes each name as " %-15s"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+)\s.*\bfailed!?\s*$", re.IGNORECASE)


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _split_header(line, columns, row=""):
    # Split on the fixed name fields first, because an expression name such as
    # "v(a) - v(b)" holds spaces. A name longer than the field runs on to the
    # next space, so the field width is taken from a data row, whose numbers
    # never run on, before the header's own length.
    text = line.rstrip("\r\n")
    widths = []
    for sample in (row.rstrip("\r\n"), row.rstrip(), text):
        if columns and sample and len(sample) % columns == 0 and len(sample) // columns > 1:
            widths.append(len(sample) // columns - 1)  # the field grows with numdgt
    widths.append(NAME_WIDTH)
    for width in dict.fromkeys(widths):
        names = _fixed_fields(text, width)
        if names is not None and len(names) == columns and all(name == name.strip() for name in names):
            return names
    fallback = text.split()
    if len(fallback) == columns:
        return fallback
    raise ValueError(f"header {text.strip()!r} does not name the {columns} data columns")


def _fixed_fields(text, width):
    names = []
    position = 0
    while position < len(text):
        if text[position] != " ":
            return None
        start = position + 1
        end = start + width
        if end >= len(text) or text[end] == " ":
            name = text[start:end].strip()
            position = end
        else:
            stop = text.find(" ", end)
            stop = len(text) if stop < 0 else stop
            name = text[start:stop]
            position = stop
        if name:
            names.append(name)
    return names


def _group_columns(names, path):
    scale = names[0]
    groups = []
    index = 1
    while index < len(names):
        name = names[index]
        if name == scale:
            raise ValueError(
                f"{path}: the scale '{scale}' is repeated; write the file with 'set wr_singlescale'"
            )
        if index + 1 < len(names) and names[index + 1] == name:
            if scale == "time":
                raise ValueError(f"{path}: vector '{name}' is written twice in a transient table")
            groups.append((name, index, True))
            index += 2
        else:
            groups.append((name, index, False))
            index += 1
    seen = set()
    for name, _, _ in groups:
        if name in seen or name == scale:
            raise ValueError(f"{path}: vector '{name}' appears more than once")
        seen.add(name)
    return groups


def read_wrdata(path):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array, the scale (time or frequency)
    included under its own name. A complex vector, written as a real and an
    imaginary column under one name, comes back as a complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: wrdata file not found")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: wrdata file is empty")
    if len(lines) < 2:
        raise ValueError(f"{path}: wrdata file has a header but no data rows")

    if all(_is_number(word) for word in lines[0].split()):
        raise ValueError(f"{path}: no header line; write the file with 'set wr_vecnames'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            raise ValueError(f"{path}:{number}: blank line inside the table")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed row: {line.strip()!r}") from None
        if rows and len(values) != len(rows[0]):
            raise ValueError(
                f"{path}:{number}: row has {len(values)} columns, expected {len(rows[0])}"
            )
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: row holds a value that is not finite")
        rows.append(values)
    table = np.array(rows, dtype=float)

    try:
        names = _split_header(lines[0], table.shape[1], lines[1])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    groups = _group_columns(names, path)

    data = {names[0]: table[:, 0]}
    for name, column, is_complex in groups:
        if is_complex:
            data[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            data[name] = table[:, column]
    return data


def read_figures(text):
    """Collect 'name = number' lines, as ngspice prints them, into a dict.

    Lines of any other form are passed over. A figure line whose value is not
    a finite number, a name printed twice or a failed meas raises ValueError,
    because ngspice keeps the old value of a measure that failed.
    """
    if not isinstance(text, str):
        raise ValueError("figure text must be a string")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise ValueError(f"line {number}: measure '{failed.group(1)}' failed")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"line {number}: figure '{name}' has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: figure '{name}' is not finite: {word}")
        if name in figures:
            raise ValueError(f"line {number}: figure '{name}' is printed twice")
        figures[name] = value
    if not figures:
        raise ValueError("no 'name = number' lines found")
    return figures
