# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np

OPERATORS = {"+", "-", "*", "/", "^", "%", ","}


class WrdataError(ValueError):
    pass


def _unbalanced(name):
    return name.count("(") > name.count(")")


def _header_names(line):
    # Rejoin expressions such as "v(a) - v(b)" that ngspice writes with the
    # spaces they were typed with, so one name never spans two columns.
    tokens = line.split()
    names = []
    index = 0
    while index < len(tokens):
        name = tokens[index]
        index += 1
        while index < len(tokens) and (
            _unbalanced(name) or tokens[index] in OPERATORS or name.split()[-1] in OPERATORS
        ):
            name += " " + tokens[index]
            index += 1
        names.append(name)
    return names


def _columns(path, names, width):
    scale = names[0]
    groups = []
    for name in names[1:]:
        if groups and groups[-1][0] == name:
            groups[-1][1] += 1
        else:
            groups.append([name, 1])

    seen = set()
    for name, count in groups:
        if name in seen or name == scale:
            raise WrdataError(f"{path}: vector {name} is written twice")
        if count > 2 or (count == 2 and scale != "frequency"):
            raise WrdataError(f"{path}: vector {name} is written twice")
        seen.add(name)

    used = 1 + sum(count for _, count in groups)
    if used != width:
        raise WrdataError(
            f"{path}: header names {used} columns but the rows have {width}"
        )
    return scale, groups


def _rows(path, lines, first):
    rows = []
    width = None
    ended = False
    for number, line in enumerate(lines[first:], start=first + 1):
        if not line.strip():
            ended = True
            continue
        if ended:
            raise WrdataError(
                f"{path}:{number}: data after a blank line (more than one block is not read)"
            )
        try:
            values = [float(token) for token in line.split()]
        except ValueError:
            raise WrdataError(f"{path}:{number}: unparsed row: {line.strip()!r}") from None
        if width is None:
            width = len(values)
        if len(values) != width:
            raise WrdataError(
                f"{path}:{number}: row has {len(values)} columns, expected {width}"
            )
        if not all(math.isfinite(value) for value in values):
            raise WrdataError(f"{path}:{number}: row holds NaN or infinity")
        rows.append(values)
    if not rows:
        raise WrdataError(f"{path}: no data rows")
    return np.array(rows)


def read(path):
    """Return name -> array for a file written with wr_singlescale and wr_vecnames.

    The scale is returned under its own name (time, frequency). A vector that
    takes two columns under a frequency scale is complex.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # skip leading comments
    first = 0
    while first < len(lines) and lines[first].lstrip().startswith("#"):
        first += 1
    if first == len(lines) or not lines[first].strip():
        raise WrdataError(f"{path}: empty file or missing header row")

    names = _header_names(lines[first])
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WrdataError(f"{path}: header row is missing (set wr_vecnames)")

    data = _rows(path, lines, first + 1)
    scale, groups = _columns(path, names, data.shape[1])

    # check the scale
    steps = np.diff(data[:, 0])
    if len(steps) and not (np.all(steps > 0) or np.all(steps < 0)):
        raise WrdataError(f"{path}: scale {scale} is not strictly monotonic")

    vectors = {scale: data[:, 0]}
    column = 1
    for name, count in groups:
        if count == 2:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
        column += count
    return vectors


def vector(vectors, name):
    """Look a vector up by name, with an error that lists what the file holds."""
    if name in vectors:
        return vectors[name]
    lowered = {key.lower(): key for key in vectors}
    if name.lower() in lowered:
        return vectors[lowered[name.lower()]]
    raise WrdataError(f"vector {name} not found, the file holds {', '.join(vectors)}")
