"""xschem schematics drawn from a sizing."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

# Pin offsets of the kit's symbols, in xschem units, read off their .sym files
PINS = {
    "sky130_fd_pr/pfet_g5v0d10v5.sym": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "sky130_fd_pr/nfet_g5v0d10v5.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sky130_fd_pr/nfet_05v0_nvt.sym": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sky130_fd_pr/res_xhigh_po_1p41.sym": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "sky130_fd_pr/pnp_05v5.sym": {"E": (20, -30), "B": (-20, 0), "C": (20, 30)},
    "sky130_fd_pr/cap_mim_m3_1.sym": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {
    "sky130_fd_pr__pfet_g5v0d10v5": "sky130_fd_pr/pfet_g5v0d10v5.sym",
    "sky130_fd_pr__nfet_g5v0d10v5": "sky130_fd_pr/nfet_g5v0d10v5.sym",
    "sky130_fd_pr__nfet_05v0_nvt": "sky130_fd_pr/nfet_05v0_nvt.sym",
    "sky130_fd_pr__res_xhigh_po_1p41": "sky130_fd_pr/res_xhigh_po_1p41.sym",
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": "sky130_fd_pr/pnp_05v5.sym",
    "sky130_fd_pr__cap_mim_m3_1": "sky130_fd_pr/cap_mim_m3_1.sym",
}
PITCH = 140


class SchematicError(ValueError):
    """A sizing that cannot be drawn."""


@dataclass
class Sheet:
    """One xschem schematic, placed on a grid of rows."""

    title: list[str]
    lines: list[str] = field(default_factory=list)
    labels: int = 0
    row: int = 0
    column: int = 0

    def port(self, name: str, index: int):
        """Place one iopin in port order down the left edge."""
        self.lines.append(f"C {{iopin.sym}} -400 {index * 40} 0 1 {{name=p{index + 1} lab={name}}}")

    def newline(self):
        """Start the next row of devices."""
        self.row += 1
        self.column = 0

    def device(self, symbol: str, name: str, nets: dict[str, str], values: str):
        """Place one device and a net label on each of its pins."""
        x, y = self.column * PITCH, self.row * 2 * PITCH
        self.column += 1
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {values}}}")
        for pin, (dx, dy) in PINS[symbol].items():
            self.labels += 1
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx >= 0 else 1} "
                              f"{{name=l{self.labels} sig_type=std_logic lab={nets[pin]}}}")

    def text(self) -> str:
        header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        notes = [f"T {{{line}}} -400 {-200 + 30 * index} 0 0 0.3 0.3 {{}}" for index, line in enumerate(self.title)]
        return "\n".join(header + notes + self.lines) + "\n"


def _mos(sheet: Sheet, name: str, device: dict, drain: str, gate: str, source: str, body: str):
    """Draw a MOS device as its series segments, source end first, or as repeated devices side by side."""
    if device.get("device") not in SYMBOLS:
        raise SchematicError(f"{name}: gadmo has no symbol for {device.get('device')}")
    symbol = SYMBOLS[device["device"]]
    count, parallel = int(device["segments"]), int(device.get("parallel", 1))
    if count < 1 or parallel < 1:
        raise SchematicError(f"{name} has {count} segments and {parallel} devices in parallel")
    if count > 1 and parallel > 1:
        raise SchematicError(f"{name}: gadmo draws segments or parallel devices, not both")

    # Repeat the instance for parallel devices, since the project puts no m= on a device of its own
    nodes = [source] + [f"{name}_S{index}" for index in range(1, count)] + [drain]
    for index in range(max(count, parallel)):
        label = f"{name}_{index}" if max(count, parallel) > 1 else name
        low, high = (nodes[index], nodes[index + 1]) if count > 1 else (source, drain)
        sheet.device(symbol, label, {"D": high, "G": gate, "S": low, "B": body},
                     f"W={device['w_um']:g} L={device['l_um']:g} nf=1 mult=1 model={device['device'][len('sky130_fd_pr__'):]} "
                     "spiceprefix=X")
    sheet.newline()


def _resistor(sheet: Sheet, name: str, units: int, top: str, bottom: str, length: float):
    """Draw a resistor as a string of units in series."""
    if units < 1:
        raise SchematicError(f"{name} has {units} units")
    nodes = [top] + [f"{name}_N{index}" for index in range(1, units)] + [bottom]
    for index in range(units):
        if index and index % 30 == 0:
            sheet.newline()
        sheet.device(SYMBOLS["sky130_fd_pr__res_xhigh_po_1p41"], f"{name}_{index}",
                     {"P": nodes[index], "M": nodes[index + 1], "B": "VSS"},
                     f"L={length:g} mult=1 model=res_xhigh_po_1p41 spiceprefix=X")
    sheet.newline()


def _capacitor(sheet: Sheet, name: str, capacitor: dict):
    """Draw one MiM capacitor with its plates on the nets that the sizing names."""
    if capacitor.get("device") != "sky130_fd_pr__cap_mim_m3_1":
        raise SchematicError(f"{name}: gadmo draws capacitors as cap_mim_m3_1, not {capacitor.get('device')}")
    symbol = SYMBOLS[capacitor["device"]]
    sheet.device(symbol, name, {"c0": capacitor["c0"], "c1": capacitor["c1"]},
                 f"W={capacitor['w_um']:g} L={capacitor['l_um']:g} MF=1 model={capacitor['device'][len('sky130_fd_pr__'):]} "
                 "spiceprefix=X")
    sheet.newline()


def bgr500(sizing: dict) -> str:
    """Return the xschem schematic of bgr500 for a sizing."""
    try:
        mos, resistors, pnp, cc = sizing["mos"], sizing["resistors"], sizing["pnp"], sizing["caps"]["CC"]
        units, length = resistors["units"], float(resistors["unit_length_um"])
        nulling = int(resistors["nulling_units"])
    except (KeyError, TypeError, ValueError) as error:
        raise SchematicError(f"the sizing lacks {error}") from error
    if resistors.get("device") != "sky130_fd_pr__res_xhigh_po_1p41":
        raise SchematicError(f"gadmo draws bgr500 with res_xhigh_po_1p41 units, not {resistors.get('device')}")

    sheet = Sheet(title=[
        "bgr500: self-biased bandgap reference, 500 mV",
        "Generated by gadmo schematic bgr500 from build/bgr500.sizing.json; do not edit by hand",
        f"R1 {units['R1']}, R2A {units['R2A']}, R2B {units['R2B']}, R3 {units['R3']} units of {length:g} um, "
        f"Q2 = {pnp['q2_units']} x Q1",
    ])
    for index, name in enumerate(("VDD", "VSS", "VREF", "VPTAT", "VBP")):
        sheet.port(name, index)

    # Cascoded mirror into A, B (VPTAT) and VREF. The cascode gates sit on VSS, so the cascodes conduct
    # whenever the mirror does and no bias state can hold them shut
    for name, cascode, middle, out in (("MPA", "MCA", "MA", "A"), ("MPB", "MCB", "MB", "VPTAT"), ("MPO", "MCO", "MO", "VREF")):
        _mos(sheet, name, mos[name], middle, "VBP", "VDD", "VDD")
        _mos(sheet, cascode, mos[cascode], out, "VSS", middle, "VDD")

    # Diode that sets VBP
    _mos(sheet, "MP0", mos["MP0"], "VBP", "VBP", "VDD", "VDD")

    # Amplifier tail, a mirror copy and a floor
    _mos(sheet, "MPT", mos["MPT"], "TAIL", "VBP", "VDD", "VDD")
    _mos(sheet, "MSF", mos["MSF"], "TAIL", "VSS", "VDD", "VDD")

    # PMOS pair with NMOS mirror load, then the second stage
    _mos(sheet, "MI1", mos["MI1"], "ND", "A", "TAIL", "VDD")
    _mos(sheet, "MI2", mos["MI2"], "NO", "VPTAT", "TAIL", "VDD")
    _mos(sheet, "ML1", mos["ML1"], "ND", "ND", "VSS", "VSS")
    _mos(sheet, "ML2", mos["ML2"], "NO", "ND", "VSS", "VSS")
    _mos(sheet, "MA5", mos["MA5"], "VBP", "NO", "VSS", "VSS")

    # Miller capacitor with its nulling resistor
    _capacitor(sheet, "CC", cc)
    _resistor(sheet, "RZ", nulling, "NO", cc["c0"], length)

    # Start-up from VBP into node A, off once A sits at VEB
    _mos(sheet, "MSN", mos["MSN"], "VBP", "VSS", "A", "VSS")

    # PNP pair, Q1 on A and the Q2 units on E2
    pnp_symbol = SYMBOLS[pnp["device"]]
    values = "model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X"
    sheet.device(pnp_symbol, "Q1", {"E": "A", "B": "VSS", "C": "VSS"}, values)
    for index in range(int(pnp["q2_units"])):
        sheet.device(pnp_symbol, f"Q2_{index + 1}", {"E": "E2", "B": "VSS", "C": "VSS"}, values)
    sheet.newline()

    # Resistor strings
    _resistor(sheet, "R1", units["R1"], "VPTAT", "E2", length)
    _resistor(sheet, "R2A", units["R2A"], "A", "VSS", length)
    _resistor(sheet, "R2B", units["R2B"], "VPTAT", "VSS", length)
    _resistor(sheet, "R3", units["R3"], "VREF", "VSS", length)
    return sheet.text()


def write(text: str, path: Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
