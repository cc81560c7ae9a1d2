"""Broken-loop AC run of bgr500."""

import cmath
import math
import re
from pathlib import Path

from gadmo.benches import BenchError, dc, rtc

# Break the loop on the mirror gate line, which is the port VBP at the top of the deck. MA5, MP0 and CC stay on the driver side, so the local loop
# of MA5 through CC stays inside the amplifier, and the mirror gates that feed A, B, VREF and the
# tail move to a node of their own.
DRIVER_NODE = "VBP"
LOAD_NODE = "VBPG"
BREAK_DEVICES = r"X(MPA|MPB|MPO|MPT)(_\d+)?"

# Sweep of the two AC runs
SWEEP = "dec 40 1 100meg"

# Take the start of the operating point from the op bench, and its ramp as the loop bench does
OP_DECK = Path(__file__).resolve().parents[2] / "benches" / "bgr500_op.sp"

DECK = """* bgr500 broken-loop AC, Middlebrook's double injection on the mirror gate line
{header}
.include {cells}
XDUT vdd 0 vref vptat vbp bgr500
Vdd vdd 0 {{vdd}}
Cload vref 0 2p
{nodeset}
+ v({load})={{vdd-1.741}}
.option reltol=1e-6 rshunt=1e15

* Inject a voltage in series with the mirror gates, then a current into the driver side
Vloop {load} {driver} dc 0 ac 1
Iloop 0 {driver} dc 0 ac 0

.control
op
if v(vref) < 0.4 | v(vref) > 0.6
  echo "op_retry $&v(vref)"
  optran 0 0 0 5u 2m 500u
  op
end
echo "openloop_op $&v(vref)"
ac {sweep}
wrdata openloop_voltage.txt v({driver}) v({load}) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac {sweep}
wrdata openloop_current.txt v({driver}) v({load}) i(vloop)
.endc
.end
"""


def op_nodeset(path: Path = OP_DECK) -> str:
    """Return the .nodeset lines of the op deck, with their continuation lines."""
    lines, taking = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith(".nodeset"):
            taking = True
        elif not line.startswith("+"):
            taking = False
        if taking:
            lines.append(line)
    if not lines:
        raise BenchError(f"the op deck {path} holds no .nodeset line")
    return "\n".join(lines)


def nodeset_of(netlist: Path, path: Path = OP_DECK) -> str:
    """Return the op deck's nodeset as one line, keeping the ports and only the nodes that the netlist has.

    A netlist edit can remove nodes, and ngspice passes a nodeset on a missing node with only a warning.
    """
    nets = {word.lower() for line in Path(netlist).read_text().splitlines() for word in line.split()[1:]}
    kept = []
    for entry in re.findall(r"v\([^)]*\)=\S+", op_nodeset(path)):
        node = entry[2:entry.index(")")]
        short = node.split(".", 1)[-1]
        if node in ("vbp", "vref", "vptat") or (node.startswith("xdut.") and "." not in short and short in nets):
            kept.append(entry)
    if not kept:
        raise BenchError(f"the op deck {path} sets no node that {netlist} has")
    return ".nodeset " + " ".join(kept)


def open_netlist(text: str) -> str:
    """Return the bgr500 netlist with the mirror gates moved from VBP to a node of their own."""
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(BREAK_DEVICES, words[0]):
            if len(words) < 5 or words[2] != DRIVER_NODE:
                raise BenchError(f"the break device line '{line.strip()[:80]}' does not have its gate on {DRIVER_NODE}")
            words[2] = LOAD_NODE
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise BenchError("the netlist has no mirror device to break the loop at")
    return "\n".join(lines) + "\n"


def read_complex(path: Path) -> list[tuple[float, complex, complex, complex]]:
    """Read a wrdata file of three complex vectors into frequency, v(driver), v(load) and i(vloop)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no AC data at {path}")
    rows = []
    for at, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue

        # Take frequency with real and imaginary parts, repeated for each vector
        if len(words) != 9:
            raise BenchError(f"{path} line {at}: expected 9 columns, found {len(words)}")
        numbers = [dc.number(word, f"{path} line {at}") for word in words]
        rows.append((numbers[0], complex(numbers[1], numbers[2]), complex(numbers[4], numbers[5]),
                     complex(numbers[7], numbers[8])))
    if len(rows) < 10:
        raise BenchError(f"{path} holds {len(rows)} frequencies, too few for a loop gain")
    return rows


def loop_gain(voltage_run, current_run) -> list[tuple[float, complex]]:
    """Combine the two injections into the loop gain T at each frequency (Middlebrook)."""
    if len(voltage_run) != len(current_run):
        raise BenchError("the two AC runs hold different frequencies")
    gains = []
    for (frequency, driver, load, _), (other, _, _, current) in zip(voltage_run, current_run):
        if abs(frequency - other) > 1e-6 * frequency:
            raise BenchError(f"the two AC runs disagree in frequency at {frequency:g} Hz")

        # Voltage gain with the source in series, then current gain with the injection into the driver side
        if load == 0:
            raise BenchError(f"no voltage on the load side at {frequency:g} Hz")
        voltage_gain = -driver / load
        into_load = -current
        if into_load == 0:
            raise BenchError(f"no current into the load side at {frequency:g} Hz")
        current_gain = -(into_load - 1) / into_load
        denominator = voltage_gain + current_gain + 2
        if denominator == 0:
            raise BenchError(f"the double injection is singular at {frequency:g} Hz")
        gains.append((frequency, (voltage_gain * current_gain - 1) / denominator))
    return gains


def margin(gains: list[tuple[float, complex]]) -> dict[str, float]:
    """Return the unity-gain frequency, the phase margin and the low-frequency gain of a loop gain."""
    # Unwrap the phase from the lowest frequency
    phases, previous = [], None
    for _, gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase

    # Take the first fall of the magnitude through 1
    if abs(gains[0][1]) <= 1:
        raise BenchError(f"the loop gain is {abs(gains[0][1]):.3g} at {gains[0][0]:g} Hz, not above 1")
    for index in range(1, len(gains)):
        low, high = abs(gains[index - 1][1]), abs(gains[index][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            frequency = math.exp(math.log(gains[index - 1][0]) + share * (math.log(gains[index][0]) - math.log(gains[index - 1][0])))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return {"ugf_hz": frequency, "pm_deg": 180.0 + phase, "dc_gain_db": 20 * math.log10(abs(gains[0][1]))}
    raise BenchError(f"the loop gain does not fall through 1 below {gains[-1][0]:g} Hz")


def run(header: str, netlist: Path, folder: Path, nodeset: str | None = None) -> dict[str, float]:
    """Run the broken-loop AC deck in a folder of its own and return its margin, from the op deck's nodeset or another."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "open.spice").write_text(open_netlist(Path(netlist).read_text()))
    deck = DECK.format(header=header, cells="open.spice", nodeset=nodeset or op_nodeset(), driver=DRIVER_NODE.lower(),
                       load=f"xdut.{LOAD_NODE.lower()}", sweep=SWEEP)

    # Run ngspice as the rtc bench does, on one thread with signoff's start-up file
    print(f"openloop: running ngspice in {folder}", flush=True)
    text = rtc.simulate(deck, folder, "openloop")

    # Void a run that is not in the running state
    found = re.findall(r"^openloop_op (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one openloop_op line in {folder}/openloop.log, found {len(found)}")
    vref = dc.number(found[0], "openloop VREF")
    if not dc.LIVE_V[0] <= vref <= dc.LIVE_V[1]:
        raise BenchError(f"VREF = {vref:.4g} V at the operating point of the broken-loop run, outside {dc.LIVE_V}")
    gains = loop_gain(read_complex(folder / "openloop_voltage.txt"), read_complex(folder / "openloop_current.txt"))
    return {**margin(gains), "vref_mv": 1e3 * vref}
