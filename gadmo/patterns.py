"""Matching patterns for device arrays."""

from numbers import Integral


class PatternError(ValueError):
    """A pattern that cannot be placed as asked."""


def centroid(ratio, rows=None, columns=None):
    """Place one unit of Q1 and ratio units of Q2 about a common centre.

    Returns a tuple of rows, bottom row first, each a tuple of "Q1" or "Q2".
    Q1 takes the centre unit, so both devices share the array's centroid.
    """

    # Check the request
    ratio = _whole(ratio, "ratio")
    if ratio < 1:
        raise PatternError(f"ratio must be 1 or more, not {ratio}")
    units = ratio + 1

    # Choose a square array
    if rows is None and columns is None:
        side = round(units ** 0.5)
        rows = columns = side if side * side == units else None
        if rows is None:
            raise PatternError(
                f"ratio {ratio} needs {units} units, which fill no square array; "
                "a common centroid with Q1 in the centre needs 1 + ratio = rows x columns")
    elif rows is None or columns is None:
        raise PatternError("give both rows and columns, or neither")
    rows = _whole(rows, "rows")
    columns = _whole(columns, "columns")

    # Check the array
    if rows < 1 or columns < 1:
        raise PatternError(f"a {rows} x {columns} array holds no unit")
    if rows * columns != units:
        raise PatternError(
            f"ratio {ratio} needs {units} units, but a {rows} x {columns} array holds "
            f"{rows * columns}; a common centroid with Q1 in the centre needs 1 + ratio = rows x columns")
    if rows % 2 == 0 or columns % 2 == 0:
        raise PatternError(
            f"a {rows} x {columns} array has no centre unit for Q1; rows and columns must be odd")

    # Place Q1 in the centre
    middle_row, middle_column = rows // 2, columns // 2
    return tuple(
        tuple("Q1" if (row, column) == (middle_row, middle_column) else "Q2" for column in range(columns))
        for row in range(rows))


def centre_of(pattern, device):
    """Return the mean (column, row) position of a device's units."""
    places = [(column, row) for row, line in enumerate(pattern)
              for column, name in enumerate(line) if name == device]
    if not places:
        raise PatternError(f"the pattern holds no unit of {device}")
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def _whole(value, name):
    """Accept a whole number, refusing booleans, floats and text."""
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise PatternError(f"{name} must be a whole number, not {value!r}")
    return int(value)
