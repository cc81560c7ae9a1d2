"""Promise files of drawn cells."""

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


def write(path: Path, cell: str, rings: list[Ring]) -> Path:
    """Write a cell's promise file, before anything is drawn."""
    lines = [f"# Promises of {cell}, written by gadmo before drawing", f'cell = "{cell}"']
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
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
