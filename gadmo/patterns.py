"""Matching patterns for device arrays."""

import re
from numbers import Integral

# Resistor names, which become port names such as R1_P
RESISTOR_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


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


def resistor_counts(spec, units):
    """Read an interdigitation request into an ordered {name: units} map.

    The request is a list of names, which share the units equally, or of NAME:COUNT entries, which must add up
    to units. A comma-separated string is read the same way.
    """

    # Split the request
    units = _whole(units, "units")
    if units < 1:
        raise PatternError(f"an array of {units} units holds no resistor; give 1 or more units")
    if isinstance(spec, str):
        entries = [entry.strip() for entry in spec.split(",")]
    elif isinstance(spec, (list, tuple)):
        entries = list(spec)
    else:
        raise PatternError(f"the interdigitation {spec!r} is neither names nor NAME:COUNT entries, such as R1,R2,R3")
    if not entries or entries == [""]:
        raise PatternError("the interdigitation names no resistor; give names such as R1,R2,R3")

    # Read each entry
    names, counts = [], []
    for entry in entries:
        if not isinstance(entry, str):
            raise PatternError(f"the interdigitation entry {entry!r} is not text; give NAME or NAME:COUNT")
        name, colon, count = entry.partition(":")
        if not RESISTOR_NAME.fullmatch(name):
            raise PatternError(f"the resistor name {name!r} is refused; give letters, digits and underscores "
                               f"that begin with a letter, such as R1 or R2A")
        if name in names:
            raise PatternError(f"the resistor {name} is named twice in {','.join(map(str, entries))}")
        if colon and not count.isdigit():
            raise PatternError(f"the count {count!r} of {name} is not a whole number; give NAME:COUNT, such as {name}:8")
        names.append(name)
        counts.append(int(count) if colon else None)

    # Split the units equally, or check the named counts
    if all(count is None for count in counts):
        share, rest = divmod(units, len(names))
        if rest:
            raise PatternError(f"{units} units do not divide among the {len(names)} resistors {','.join(names)}; "
                               f"give a multiple of {len(names)}, or NAME:COUNT entries that add up to {units}")
        return {name: share for name in names}
    if any(count is None for count in counts):
        raise PatternError("give every resistor a count or none of them, not some")
    for name, count in zip(names, counts):
        if count < 1:
            raise PatternError(f"the resistor {name} has {count} units; give 1 or more")
    if sum(counts) != units:
        raise PatternError(f"the counts {','.join(map(str, entries))} add up to {sum(counts)}, not the {units} units "
                           f"of the array")
    return dict(zip(names, counts))


def interdigit(counts, rows=1, pitch=(1.0, 1.0)):
    """Spread resistor units over rows so that each resistor's centroid lies at the array's centre where it can.

    counts is an ordered {name: units} map and pitch the (column, row) pitch used to find the slots nearest the
    centre. Returns a tuple of rows, bottom row first, each a tuple of names. Units are placed in slot pairs that
    mirror each other through the centre, so a resistor of an even count sits exactly at the centre. A resistor of
    an odd count has one unit left over: one takes the centre slot of an odd array, and the others pair up in the
    pairs nearest the centre, so that each sits off centre by that slot's distance over its count.
    """

    # Check the request
    rows = _whole(rows, "rows")
    if not counts:
        raise PatternError("the array names no resistor")
    for name, count in counts.items():
        if _whole(count, f"the count of {name}") < 1:
            raise PatternError(f"the resistor {name} has {count} units; give 1 or more")
    total = sum(counts.values())
    if rows < 1 or total % rows:
        choices = [str(number) for number in range(1, total + 1) if total % number == 0]
        raise PatternError(f"{total} units fill no {rows} equal rows; give rows of {', '.join(choices)}")
    columns = total // rows

    # List the slot pairs, nearest the centre first for the leftover units
    slots = [(row, column) for row in range(rows) for column in range(columns)]
    half = len(slots) // 2
    pairs = [(slots[index], slots[-1 - index]) for index in range(half)]
    centre = slots[half] if len(slots) % 2 else None

    def distance(pair):
        row, column = pair[0]
        return ((column - (columns - 1) / 2) * pitch[0]) ** 2 + ((row - (rows - 1) / 2) * pitch[1]) ** 2

    nearest = sorted(range(half), key=lambda index: (distance(pairs[index]), index))

    # Place the leftover units, the smallest counts nearest the centre
    place = {}
    odd = sorted((name for name in counts if counts[name] % 2), key=lambda name: (counts[name], list(counts).index(name)))
    if centre is not None:
        place[centre] = odd.pop(0)
    taken = set()
    for first, second, index in zip(odd[0::2], odd[1::2], nearest):
        place[pairs[index][0]], place[pairs[index][1]] = first, second
        taken.add(index)

    # Deal the remaining pairs in turn, each to the resistor furthest behind its share
    free = [index for index in range(half) if index not in taken]
    wanted = {name: count // 2 for name, count in counts.items()}
    dealt = dict.fromkeys(counts, 0)
    for step, index in enumerate(free, start=1):
        name = max(counts, key=lambda key: (wanted[key] * step / len(free) - dealt[key], -list(counts).index(key)))
        dealt[name] += 1
        place[pairs[index][0]] = place[pairs[index][1]] = name
    return tuple(tuple(place[(row, column)] for column in range(columns)) for row in range(rows))


def mirror_counts(ratio):
    """Read a mirror ratio such as 1:1:1 into an ordered {OUTn: units} map, one entry per output."""
    text = ":".join(map(str, ratio)) if isinstance(ratio, (list, tuple)) else ratio
    if not isinstance(text, str):
        raise PatternError(f"the ratio {ratio!r} is not unit counts joined by colons, such as 1:1:1")
    entries = text.split(":")
    if len(entries) < 2:
        raise PatternError(f"the ratio {text!r} names a single output; a mirror needs two or more, such as 1:1")
    counts = {}
    for index, entry in enumerate(entries, start=1):
        try:
            counts[f"OUT{index}"] = int(entry)
        except ValueError:
            raise PatternError(f"the ratio entry {entry!r} of {text!r} is not a whole number of units; "
                               f"give counts such as 1:1:1 or 2:1:1") from None
        if counts[f"OUT{index}"] < 1:
            raise PatternError(f"the ratio entry {entry!r} of {text!r} gives an output {int(entry)} units; "
                               f"give 1 or more to each output")
    return counts
