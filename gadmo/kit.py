"""SKY130 facts for gadmo."""

import os
from dataclasses import dataclass
from pathlib import Path


# Kit location

def pdk_root() -> Path:
    """Return the kit root, failing when it is absent."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"the kit sky130A is not under PDK_ROOT ({root})")
    return path


def magicrc() -> Path:
    """Return the kit's Magic start-up file."""
    path = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise KitError(f"the kit has no Magic start-up file at {path}")
    return path


def xschemrc() -> Path:
    """Return the kit's xschem start-up file."""
    path = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise KitError(f"the kit has no xschem start-up file at {path}")
    return path


class KitError(RuntimeError):
    """The kit or one of its facts is missing."""


# Grid

GRID_UM = 0.005


def on_grid(value: float) -> float:
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID_UM) * GRID_UM, 3)


# Vertical PNP units

@dataclass(frozen=True)
class PnpUnit:
    """One fixed-layout PNP of the kit, as its generator places it."""

    device: str
    gencell: str
    cell: str
    size_um: float
    pitch_um: float
    emitter_um: tuple[float, float, float, float]
    base_ring_um: tuple[float, float]
    collector_inner_um: float


# Read off the kit's cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40: the emitter metal1 square, the
# base li ring (outer edge, inner edge) and the inner edge of the collector li ring, in the unit's own um.
PNP_UNITS = {
    "pnp_05v5": PnpUnit(
        device="sky130_fd_pr__pnp_05v5_W3p40L3p40",
        gencell="sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40",
        cell="sky130_fd_pr__rf_pnp_05v5_W3p40L3p40",
        size_um=6.70,
        pitch_um=6.44,
        emitter_um=(1.825, 1.825, 4.875, 4.875),
        base_ring_um=(5.755, 5.395),
        collector_inner_um=6.075,
    ),
}


def pnp_unit(device: str) -> PnpUnit:
    """Return the PNP unit for a short device name."""
    if device not in PNP_UNITS:
        known = ", ".join(sorted(PNP_UNITS))
        raise KitError(f"unknown PNP device {device!r}; gadmo knows {known}")
    return PNP_UNITS[device]


def device_of_cell(cell: str) -> str:
    """Return the device name that the kit's layout cell extracts to."""
    for unit in PNP_UNITS.values():
        if unit.cell == cell:
            return unit.device
    raise KitError(f"gadmo knows no device drawn by the cell {cell}")
