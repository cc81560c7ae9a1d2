"""Promise files of drawn cells."""

from collections.abc import Sequence
from dataclasses import asdict, dataclass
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

    # Write the rings, then the dummies, one table each in the order of their fields
    for table, promises in (("ring", rings), ("dummy", dummies)):
        for promise in promises:
            if getattr(promise, "kind", KINDS[0]) not in KINDS or promise.origin not in ORIGINS or promise.count < 1:
                raise ValueError(f"{table} {promise.name} of {cell} is not a promise gadmo can keep: {promise}")
            lines += ["", f"[[{table}]]"]
            lines += [f"{key} = {value}" if isinstance(value, int) else f'{key} = "{value}"'
                      for key, value in asdict(promise).items()]

    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path
