"""The rtc command bench of bgr500."""

import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gadmo.benches import BenchError, dc

DEVICE = "sky130_fd_pr__res_xhigh_po"
KIT_MODELS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"

# Scale the length of every unit by 1 + tc1 dT + tc2 dT^2, since ngspice drops tc1 and tc2 on the kit's
# behavioural body resistor. A series source that copied the unit's voltage let ngspice settle at -6 kV
# at ff_hot, while a longer unit keeps the kit's own equations. The heads keep their length and their
# own TC, and the 0.06 um that the kit takes off the body length adds under 0.1% at 125 C.
SCALE = "rtc_scale"

# Use the kit's compatibility mode
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
TIMEOUT_S = 1500


@dataclass(frozen=True)
class Coefficients:
    """The declared body coefficients, as the kit writes them (numbers or expressions)."""

    tc1: str
    tc2: str
    tnom: str

    def param(self, temperature: float) -> list[str]:
        """The .param lines that hand them to ngspice, with the scale at one temperature."""
        return [f".param rtc_tc1={{{self.tc1}}} rtc_tc2={{{self.tc2}}} rtc_tnom={{{self.tnom}}}",
                f".param rtc_t={temperature:g}",
                f".param {SCALE}={{1+rtc_tc1*(rtc_t-rtc_tnom)+rtc_tc2*(rtc_t-rtc_tnom)*(rtc_t-rtc_tnom)}}"]


def kit_models() -> Path:
    """The kit's combined continuous resistor models, under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's resistor models can't be read")
    return Path(root) / KIT_MODELS


def kit_coefficients(models: Path) -> Coefficients:
    """tc1, tc2 and tnom of the resbody model inside .subckt sky130_fd_pr__res_xhigh_po."""
    models = Path(models)
    if not models.is_file():
        raise BenchError(f"no kit resistor models at {models}")

    # Find the resbody model
    text = re.sub(r"\n[ \t]*\+", " ", models.read_text(errors="replace"))
    body = re.search(rf"(?ims)^[ \t]*\.subckt[ \t]+{DEVICE}[ \t](.*?)^[ \t]*\.ends\b", text)
    if body is None:
        raise BenchError(f"{models} holds no .subckt {DEVICE}")
    model = re.search(r"(?im)^[ \t]*\.model[ \t]+resbody[ \t]+r[ \t](.*)$", body[1])
    if model is None:
        raise BenchError(f"{models}: .subckt {DEVICE} holds no '.model resbody r' line")

    # Keep each value as the kit writes it, since tc1 is an expression of the corner's sheet resistance.
    found = {}
    for name in ("tc1", "tc2", "tnom"):
        value = re.search(rf"(?i)(?<![\w.]){name}[ \t]*=[ \t]*(\{{[^{{}}]*\}}|[^\s{{}}]+)", model[1])
        if value is None:
            raise BenchError(f"{models}: the resbody model of {DEVICE} declares no {name} in '{model[0].strip()}'")
        found[name] = value[1].strip("{}").strip()
    return Coefficients(**found)


def rewrite(netlist: str, coefficients: Coefficients, temperature: float = 27.0) -> tuple[str, int]:
    """The netlist with the declared coefficients on every xhigh_po instance, and the number of instances."""
    # Join continuation lines
    lines = re.sub(r"\n[ \t]*\+", " ", netlist).splitlines()
    out, count = ["* xhigh_po bodies with the kit's declared temperature coefficients (gadmo bench rtc)",
                  *coefficients.param(temperature)], 0
    for number, line in enumerate(lines, 1):
        # Keep other lines
        words = line.split()
        if not words or words[0].startswith("*") or DEVICE not in line.lower():
            out.append(line)
            continue

        # Refuse what is no subcircuit
        if words[0][0] not in "xX":
            raise BenchError(f"netlist line {number} names {DEVICE} but is no subcircuit instance that the rtc "
                             f"rewrite understands: {line.strip()}")

        # Split nodes, device and parameters
        cut = next((at for at, word in enumerate(words) if "=" in word), len(words))
        if cut < len(words) and words[cut].startswith("="):
            cut -= 1
        nodes, device = words[1:cut - 1], words[cut - 1]
        if not device.lower().startswith(DEVICE) or len(nodes) != 3:
            raise BenchError(f"netlist line {number} is no xhigh_po instance with three terminals (r0 r1 sub): "
                             f"{line.strip()}")

        # Scale the length
        parameters = " ".join(words[cut:])
        length = re.search(r"(?i)(?<![\w.])l\s*=\s*(\{[^{}]*\}|[^\s{}]+)", parameters)
        if length is None:
            raise BenchError(f"netlist line {number} gives no length l to scale: {line.strip()}")
        value = length[1].strip("{}").strip()
        parameters = parameters[:length.start()] + f"l={{({value})*{SCALE}}}" + parameters[length.end():]
        out.append(" ".join([*words[:cut], parameters]))
        count += 1
    if count == 0:
        raise BenchError(f"the netlist holds no {DEVICE} instance, so the declared coefficients would change nothing")
    return "\n".join(out) + "\n", count


def sweep_with_scale(deck: str) -> str:
    """The tc deck with the scale set anew before the operating point of each temperature."""
    marker = re.compile(r"(?m)^([ \t]*)option temp=\$(\w+)[ \t]*$")
    match = marker.search(deck)
    if match is None:
        raise BenchError("the tc deck has no line 'option temp=$VARIABLE' before which the scale can be set")
    indent, variable = match[1], match[2]
    lines = f"{indent}alterparam rtc_t=${variable}\n{indent}reset\n{match[0]}"
    return deck[:match.start()] + lines + deck[match.end():]


def compose(title: str, header: Path, netlist: Path, deck: str) -> str:
    """A deck of the title, the model header, the netlist and a bench deck's lines after its title."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("a bench deck must begin with its title line")
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def simulate(deck: str, folder: Path, name: str) -> str:
    """Run one deck with ngspice -b in the folder and return its output, failing on any error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # Supply a missing start-up file
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)

    # Run ngspice
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, env=environment, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {path} within {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)

    # Accept only clean runs
    if errors := dc.ngspice_errors(text):
        raise BenchError(f"ngspice failed on {path} with '{errors[0]}', see {log}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {path}, see {log}")
    return text


def corner_point(limits: Path, corner: str) -> tuple[float, float]:
    """The temperature and supply of a corner of the limits file."""
    # Read the limits file
    limits = Path(limits)
    if not limits.is_file():
        raise BenchError(f"no limits file at {limits}")
    try:
        table = tomllib.loads(limits.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{limits} can't be read: {error}") from None

    # Find the corner
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            return float(entry["temp"]), float(entry["vdd"])
    raise BenchError(f"{limits} has no [[corner]] named '{corner}'")


def run(environment: dict, limits: Path, op_deck: Path, tc_deck: Path, models: Path | None = None) -> dict[str, float]:
    """The rtc figures of one signoff point, iq_ua always and tc_ppm at the corner's own temperature and supply."""
    # Read signoff's environment
    told = {}
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not environment.get(key):
            raise BenchError(f"{key} is not set, though signoff sets it for a command bench")
        told[key] = environment[key]
    folder, header, netlist = Path(told["SIGNOFF_DIR"]), Path(told["SIGNOFF_HEADER"]).resolve(), Path(told["SIGNOFF_NETLIST"])
    temperature, vdd = dc.number(told["SIGNOFF_TEMP"], "SIGNOFF_TEMP"), dc.number(told["SIGNOFF_VDD"], "SIGNOFF_VDD")

    # Check folder and files
    if not folder.is_dir():
        raise BenchError(f"the run folder {folder} does not exist")
    for path in (header, netlist, op_deck, tc_deck):
        if not Path(path).is_file():
            raise BenchError(f"no file at {path}")

    # Rewrite the netlist
    coefficients = kit_coefficients(models or kit_models())
    text, count = rewrite(netlist.read_text(errors="replace"), coefficients, temperature)
    rewritten = (folder / "rtc_cells.spice").resolve()
    rewritten.write_text(text)
    print(f"gadmo: bench rtc: {count} xhigh_po bodies get tc1 = {coefficients.tc1}, tc2 = {coefficients.tc2}, "
          f"tnom = {coefficients.tnom}", file=sys.stderr)

    # Take iq_ua at this point
    where = f"{told['SIGNOFF_CORNER']}, {temperature:g} C, {vdd:g} V"
    deck = compose(f"bgr500 rtc op at {where}", header, rewritten, Path(op_deck).read_text())
    values = {"iq_ua": dc.op_figures(simulate(deck, folder, "rtc_op"))["iq_ua"]}

    # Run the tc sweep only at the corner's own temperature and supply, where tc_rtc is judged. signoff also
    # runs this command at every at-point of the iq_rtc row, 30 runs beside the five corners, and the
    # sweep's cold operating points take seconds each in gmin stepping.
    own_temperature, own_vdd = corner_point(limits, told["SIGNOFF_CORNER"])
    if abs(temperature - own_temperature) < 1e-6 and abs(vdd - own_vdd) < 1e-6:
        deck = compose(f"bgr500 rtc tc at {where}", header, rewritten, sweep_with_scale(Path(tc_deck).read_text()))
        values["tc_ppm"] = dc.tc_figures(simulate(deck, folder, "rtc_tc"))["tc_ppm"]
    return values
