"""SKY130 facts for gadmo."""

import os
import re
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

    # Match a generated cell by its device name and Magic's parameter hash
    for device in generated_devices():
        if cell == device or re.fullmatch(re.escape(device) + GENCELL_SUFFIX, cell):
            return device
    raise KitError(f"gadmo knows no device drawn by the cell {cell}")


def cells_of_device(name: str) -> re.Pattern:
    """Return the pattern of the cell names that draw one device, or of one fixed cell."""
    for unit in PNP_UNITS.values():
        if name in (unit.cell, unit.device):
            return re.compile(re.escape(unit.cell))
    if name in generated_devices():
        return re.compile(re.escape(name) + GENCELL_SUFFIX)
    return re.compile(re.escape(name))


# High-sheet poly resistors

# Magic's generator names each parameter set's cell after the device and a six-character hash
GENCELL_SUFFIX = r"_[A-Z0-9]{6}"

# Short names of the xhigh_po widths that the kit's generator draws, with the width in um
RESISTOR_WIDTHS = {
    "res_xhigh_po_0p35": 0.35,
    "res_xhigh_po_0p69": 0.69,
    "res_xhigh_po_1p41": 1.41,
    "res_xhigh_po_2p85": 2.85,
    "res_xhigh_po_5p73": 5.73,
}
RESISTOR_DEVICES = {short: f"sky130_fd_pr__{short}" for short in RESISTOR_WIDTHS}

# Read off the generator's cells with guard 0: each end is a poly contact head of 2.16 um, and the body
# is drawn 0.16 um shorter than the length that extraction reports
RESISTOR_HEAD_UM = 2.16
RESISTOR_BODY_SHORT_UM = 0.16
RESISTOR_SPACING_UM = 0.48
RESISTOR_TAP_SPACING_UM = 0.48
RESISTOR_LENGTH_MIN_UM = 0.5


@dataclass(frozen=True)
class ResistorUnit:
    """One xhigh_po unit as the kit's generator places it with guard 0."""

    short: str
    device: str
    gencell: str
    width_um: float
    length_um: float

    @property
    def height_um(self) -> float:
        """Drawn height from head to head."""
        return on_grid(self.length_um - RESISTOR_BODY_SHORT_UM + 2 * RESISTOR_HEAD_UM)

    @property
    def pitch_um(self) -> float:
        """Centre to centre of two units side by side."""
        return on_grid(self.width_um + RESISTOR_SPACING_UM)


def resistor_unit(short: str, length_um: float) -> ResistorUnit:
    """Return an xhigh_po unit for a short device name and a length in um."""
    if short not in RESISTOR_WIDTHS:
        known = ", ".join(sorted(RESISTOR_WIDTHS))
        raise KitError(f"unknown resistor device {short!r}; gadmo knows {known}")
    _check_size("unit length", length_um, RESISTOR_LENGTH_MIN_UM)
    return ResistorUnit(short=short, device=RESISTOR_DEVICES[short], gencell=f"sky130::{RESISTOR_DEVICES[short]}",
                        width_um=RESISTOR_WIDTHS[short], length_um=float(length_um))


# Thick-oxide MOS

@dataclass(frozen=True)
class MosUnit:
    """One thick-oxide MOS segment as the kit's generator places it with guard 0, nf 1 and its gate contact on top.

    Offsets are read off the generator's cells, in um from the cell's origin: the diffusion runs from
    -W/2 + diffusion_shift to W/2 + diffusion_shift, the gate contact's metal 1 from W/2 + gate_metal[0] to
    W/2 + gate_metal[1], and each diffusion contact's metal 1 from L/2 + 0.03 to L/2 + 0.26 on either side.
    """

    short: str
    device: str
    gencell: str
    width_um: float
    length_um: float
    diffusion_shift: float
    gate_metal: tuple[float, float]
    outline_low: tuple[float, float]
    rail: str
    well: str

    @property
    def gate_metal_y(self) -> tuple[float, float]:
        """Gate contact metal 1 from the cell's origin."""
        return (on_grid(self.width_um / 2 + self.gate_metal[0]), on_grid(self.width_um / 2 + self.gate_metal[1]))

    @property
    def diffusion_y(self) -> tuple[float, float]:
        """Diffusion from the cell's origin."""
        return (on_grid(-self.width_um / 2 + self.diffusion_shift), on_grid(self.width_um / 2 + self.diffusion_shift))

    @property
    def lower_left(self) -> tuple[float, float]:
        """Lower left of the generated cell's outline from its origin, where Magic places it."""
        return (on_grid(-self.length_um / 2 - self.outline_low[0]), on_grid(-self.width_um / 2 - self.outline_low[1]))


MOS_LENGTH_MIN_UM = 0.5
MOS_WIDTH_MIN_UM = 0.42
MOS_DEVICES = {
    "pfet_g5v0d10v5": dict(diffusion_shift=-0.18, gate_metal=(0.025, 0.255), outline_low=(0.47, 0.49), rail="VDD",
                           well="nwell"),
    "nfet_g5v0d10v5": dict(diffusion_shift=-0.155, gate_metal=(0.005, 0.235), outline_low=(0.29, 0.285), rail="VSS",
                           well="substrate"),
}


def mos_unit(short: str, width_um: float, length_um: float) -> MosUnit:
    """Return a thick-oxide MOS segment for a short device name, a width and a length in um."""
    if short not in MOS_DEVICES:
        raise KitError(f"unknown MOS device {short!r}; gadmo's mirror takes {' or '.join(sorted(MOS_DEVICES))}")
    _check_size("width", width_um, MOS_WIDTH_MIN_UM)
    _check_size("length", length_um, MOS_LENGTH_MIN_UM)
    device = f"sky130_fd_pr__{short}"
    return MosUnit(short=short, device=device, gencell=f"sky130::{device}", width_um=float(width_um),
                   length_um=float(length_um), **MOS_DEVICES[short])


def generated_devices():
    """Return the device names whose cells the kit's generator names with a hash."""
    return list(RESISTOR_DEVICES.values()) + [f"sky130_fd_pr__{short}" for short in MOS_DEVICES]


def _check_size(name: str, value, least: float):
    """Refuse a device size that the kit's generator cannot draw: not a number, too small or off the grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= least:
        raise KitError(f"a {name} of {value!r} um is refused; the kit's generator draws {least} um or more")
    if on_grid(value) != round(value, 6):
        raise KitError(f"a {name} of {value} um is off the {GRID_UM} um grid; give a multiple of {GRID_UM}")
