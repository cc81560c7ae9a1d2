"""Promise files of drawn cells."""

from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

KINDS = ("substrate", "nwell")
ORIGINS = ("request", "required")


@dataclass(frozen=True)
class Ring:
    """A guard ring that a cell promises."""

    name: str
    kind: str
    net: str
    guards: str
    count: int
    origin: str


@dataclass(frozen=True)
class Dummy:
    """Dummy devices that a cell promises, each with every terminal on one net."""

    name: str
    device: str
    net: str
    count: int
    origin: str


def write(path: Path, cell: str, rings: Sequence[Ring], dummies: Sequence[Dummy] = ()) -> Path:
    """Write a cell's promise file, before anything is drawn."""

    # Write a file that promises nothing as well, since the check fails it and a primitive drawn without a ring
    # must still leave its promises behind
    lines = [f"# Promises of {cell}, written by gadmo before drawing", f'cell = "{cell}"']

    # Write the rings
    for ring in rings:
        if ring.kind not in KINDS or ring.origin not in ORIGINS or ring.count < 1:
            raise ValueError(f"ring {ring.name} of {cell} is not a promise gadmo can keep: {ring}")
        lines += ["", "[[ring]]",
                  f'name = "{ring.name}"',
                  f'kind = "{ring.kind}"',
                  f'net = "{ring.net}"',
                  f'guards = "{ring.guards}"',
                  f"count = {ring.count}",
                  f'origin = "{ring.origin}"']

    # Write the dummies
    for dummy in dummies:
        if dummy.origin not in ORIGINS or dummy.count < 1:
            raise ValueError(f"dummy {dummy.name} of {cell} is not a promise gadmo can keep: {dummy}")
        lines += ["", "[[dummy]]",
                  f'name = "{dummy.name}"',
                  f'device = "{dummy.device}"',
                  f'net = "{dummy.net}"',
                  f"count = {dummy.count}",
                  f'origin = "{dummy.origin}"']

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
