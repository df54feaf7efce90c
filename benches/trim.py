#!/usr/bin/env python3
"""Trim search and held-code CMRR of Loumir.

The code is found in the low-power range at 27 C and 3.3 V, then held at the
corner and range of the run. Currents are positive into the pins, and the
search response is the differential output at +20% of I_B common-mode input
minus the one at -20%. That response falls as the code rises, so a bit is kept
while it exceeds -1/2 LSB of the expected response.

Every operating point starts from a converged neighbour. The start run
solves midscale at the search's conditions and at the run's own. Each search
step is one DC sweep from midscale, through the code ramp to the trial code,
then down and up by the common-mode step. The AC runs start from the start
run's node voltages at the run's conditions, less the nodes that the code
moves. Every ngspice run reads the same netlist with the same seed, so all of
them see one mismatch draw.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SEARCH_VDD = 3.3
SEARCH_TEMP = 27
SEARCH_HS = 0
STEP = 0.2
LSB = 1 / 256
MIDSCALE = 16
START_FILE = "start.txt"


def bias_current(hs):
    return 62.5e-6 * (1 + 3 * hs)


def lsb_response(hs=SEARCH_HS):
    """Change of the search response for one LSB of beta_a (alpha_5 + alpha_6 = 1)."""
    return 2 * STEP * bias_current(hs) * LSB


def top_level(path, netlist):
    """The product's top level. A block that the netlist already defines is not included again.

    signoff hands over the netlist of the bench's own cell, so the blocks that
    stay schematic are taken from the top level's own includes.
    """
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    top = Path(path)
    lines = []
    for line in top.read_text().splitlines():
        if line.lower().startswith(".include"):
            block = (top.parent / line.split()[1]).resolve()
            names = re.findall(r"^\.subckt\s+(\S+)", block.read_text(), re.IGNORECASE | re.MULTILINE)
            if set(names) & defined:
                continue
            line = f".include {block}"
        lines.append(line)
    return "\n".join(lines)


def code_lines(variable, target):
    """Control lines that alter each bit's driver, named by target with {bit}, from a code in a control variable."""
    lines = [f"let code_now = {variable}"]
    for bit in range(4, -1, -1):
        weight = 2 ** bit
        lines.append(f"let bit_now = floor(code_now/{weight}) - 2*floor(code_now/{2 * weight})")
        lines.append(f"alter {target.format(bit=bit)} = $&bit_now")
    return "\n".join(lines)


def set_code(variable):
    """Control lines that drive the fixture's trim pins from a code held in a control variable."""
    return code_lines(variable, "@etrim{bit}[gain]")


def set_conditions(vdd, temp, hs):
    return "\n".join([
        f"alter vsupply dc = {vdd}",
        f"alter vmid dc = {vdd / 2}",
        f"alter @ehs[gain] = {hs}",
        f"option temp = {temp}",
    ])


def circuit(header, netlist, top):
    return f""".include {header}
.include {netlist}
{top}
.include {ROOT / 'benches' / 'fixture.spice'}

vsupply vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
iina 0 ina dc 0 ac 0
iinb 0 inb dc 0 ac 0
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir
"""


def start_deck(header, netlist, top, vdd=SEARCH_VDD, temp=SEARCH_TEMP, hs=SEARCH_HS):
    """Operating point at midscale, at the search's conditions unless others are given, printed node by node."""
    return f"""trim search start point
{circuit(header, netlist, top)}
.control
option reltol=1e-6 vntol=1e-9 abstol=1e-15
{set_conditions(vdd, temp, hs)}
{set_code(MIDSCALE)}
op
print all > {START_FILE}
.endc
.end
"""


def start_point(workdir, header, netlist, top, *conditions):
    """The nodeset file of the start point; conditions are vdd, temp and hs, or none for the search's."""
    start = workdir / START_FILE
    start.unlink(missing_ok=True)
    simulate(workdir, "start", start_deck(header, netlist, top, *conditions))
    if not start.exists():
        raise RuntimeError("the start point run printed no node voltages")
    nodeset = workdir / "nodeset.spice"
    nodeset.write_text(nodesets(start.read_text()))
    return nodeset


NODE_LINE = re.compile(r"^(\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def nodesets(text):
    """Nodesets from printed node voltages. Branch currents and device-internal
    nodes carry a '#' and cannot be set."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable start point line: {line}")
        name, value = match.groups()
        if "#" not in name:
            lines.append(f".nodeset v({name})={value}")
    if not lines:
        raise ValueError("no node voltages in the start point")
    return "\n".join(lines) + "\n"


RAMP_STEPS = 16
CARRY_STEPS = 8
# next to midscale and with every bit flipped, so it moves every node that the code moves
PROBE_CODE = 15
# a node that moves more than this between midscale and the probe code gets no nodeset
CODE_NODE_VOLTS = 0.01
FREQUENCIES = (("cmrr_db", 100e3), ("cmrr_1mhz_db", 1e6), ("cmrr_10mhz_db", 10e6))
TOLERANCES = "option reltol=1e-6 vntol=1e-9 abstol=1e-15"
# KLU halves the time of every solve. Without a 1e12 ohm shunt on every node it
# cannot take a nodeset on some nodes between rppd sections, and it finds some
# samples' start points singular.
SOLVER = ".option klu rshunt=1e12"


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def ramped_circuit(header, netlist, top, vdd, temp, hs):
    """The circuit with its supply, range and trim pins driven from two ramps.

    Node conditions runs from 0 at the search's conditions to 1 at the run's
    own, by the temperature where the two differ and by vset where they do not.
    Node path first moves the code from midscale to the targets of vtarget0 to
    vtarget4, and then steps the common-mode input down and up. The fixture's
    own supply, range and trim drivers are left unconnected.
    """
    if temp == SEARCH_TEMP:
        conditions = "v(set)"
    else:
        conditions = f"v(set) + (temper - {SEARCH_TEMP})/({temp:g} - {SEARCH_TEMP})"
    step = STEP * bias_current(SEARCH_HS)
    width = 1 / RAMP_STEPS
    common = f"{step:.6e}*(2*u(v(path) - {1 + 1.5 * width:g}) - u(v(path) - {1 + 0.5 * width:g}))"
    lines = [
        f".include {header}",
        f".include {netlist}",
        top,
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "",
        "* search (0) to own (1) conditions",
        "vset set 0 0",
        f"bconditions conditions 0 v = {conditions}",
        f"bsupply vdd 0 v = {SEARCH_VDD} + ({vdd:g} - {SEARCH_VDD})*v(conditions)",
        "bmid mid 0 v = v(vdd)/2",
        f"brange range_drive 0 v = v(vdd)*{hs:g}*v(conditions)",
        "rrange range_drive range 1k",
        "",
        "* midscale (0) to target code (1), then the common-mode step",
        "vpath path 0 0",
    ]
    for bit, middle in enumerate(code_bits(MIDSCALE)):
        lines += [
            f"vtarget{bit} target{bit} 0 {middle}",
            f"bbit{bit} bit{bit}_drive 0 v = v(vdd)*({middle} + (v(target{bit}) - {middle})"
            f"*min(max(v(path), 0), 1))",
            f"rbit{bit} bit{bit}_drive bit{bit} 1k",
        ]
    lines += [
        f"bstepa 0 ina i = {common}",
        f"bstepb 0 inb i = {common}",
        "",
        "iina 0 ina dc 0 ac 0",
        "iinb 0 inb dc 0 ac 0",
        "xpada ina pad",
        "xpadb inb pad",
        "vsensea loada outa 0",
        "vsenseb loadb outb 0",
        "xloada loada mid load",
        "xloadb loadb mid load",
        "xdut vdd 0 ina inb outa outb iref range bit4 bit3 bit2 bit1 bit0 loumir",
        "",
    ]
    return "\n".join(lines)


def set_targets(variable):
    """Control lines that set the target code from a control variable."""
    return code_lines(variable, "vtarget{bit} dc")


def own_conditions(temp):
    """Control lines that hold the run's own conditions."""
    return f"option temp = {temp:g}\nalter vset dc = {1 if temp == SEARCH_TEMP else 0}"


def start_run_deck(header, netlist, top, vdd, temp, hs):
    """Midscale at the search's conditions, solved from nothing, and then at the run's own.

    In the search's range one DC sweep solves the search's conditions and
    carries the solution to the run's own. The range switch folds the
    solution, so no sweep crosses it, and a run in the other range solves its
    own conditions from nothing too."""
    held = 1 if temp == SEARCH_TEMP else 0
    own = ""
    if hs != SEARCH_HS:
        search = "dc vset 0 0 1"
        own = f"{own_conditions(temp)}\ndc vset {held} {held} 1"
    elif temp != SEARCH_TEMP:
        search = f"dc temp {SEARCH_TEMP} {temp:g} {(temp - SEARCH_TEMP) / CARRY_STEPS:g}"
    elif vdd != SEARCH_VDD:
        search = f"dc vset 0 1 {1 / CARRY_STEPS:g}"
    else:
        search = "dc vset 0 0 1"
    return f"""trim start point
{ramped_circuit(header, netlist, top, vdd, temp, hs)}
{SOLVER}

.control
{TOLERANCES}
set filetype=ascii
option temp = {SEARCH_TEMP}
{search}
write search.raw
{own}
write own.raw
.endc
.end
"""


def search_deck(header, netlist, top, start):
    """The search, each step a DC sweep from midscale.

    Alter, not alterparam and reset, moves every source: a reset re-reads the
    whole netlist and costs more than a sweep."""
    threshold = -0.5 * lsb_response()
    width = 1 / RAMP_STEPS
    return f"""trim search
{ramped_circuit(header, netlist, top, SEARCH_VDD, SEARCH_TEMP, SEARCH_HS)}
{SOLVER}
.include {start}

.control
{TOLERANCES}
option temp = {SEARCH_TEMP}
set code = 0
foreach bit 16 8 4 2 1
let trial = $code + $bit
{set_targets("trial")}
dc vpath 0 {1 + 2 * width:g} {width:g}
let last = length(v(path)) - 1
let before = last - 1
let up = i(vsensea)[$&last] - i(vsenseb)[$&last]
let down = i(vsensea)[$&before] - i(vsenseb)[$&before]
let response = up - down
echo "step $&trial response $&response"
if response > {threshold:.6e}
set code = "$&trial"
end
destroy all
end
echo "trim_code = $code"

set filetype=ascii
{set_targets(str(PROBE_CODE))}
dc vpath 0 1 {width:g}
write probe.raw
.endc
.end
"""


def held_ac(kind, held):
    """AC at the three reported frequencies, printed as kind, code, frequency and gain."""
    return f"""ac dec 1 {FREQUENCIES[0][1]:g} {FREQUENCIES[-1][1]:g}
let gain = i(vsensea) - i(vsenseb)
let index = 0
while index lt length(frequency)
let hertz = real(frequency[index])
let gain_re = real(gain[index])
let gain_im = imag(gain[index])
echo "{kind} {held} $&hertz $&gain_re $&gain_im"
let index = index + 1
end
"""


def held_deck(header, netlist, top, vdd, temp, hs, codes, start, analysis=held_ac):
    """Differential and then common-mode AC drive at each held code and the run's conditions."""
    runs = []
    for held in codes:
        runs.append(f"""{set_targets(str(held))}
alter vpath dc = {0 if held == MIDSCALE else 1}
""")
        for kind, drive_a, drive_b in (("differential", 0.5, -0.5), ("common", 1, 1)):
            runs.append(f"""alter @iina[acmag] = {drive_a}
alter @iinb[acmag] = {drive_b}
{analysis(kind, held)}""")
    return f"""trim held codes
{ramped_circuit(header, netlist, top, vdd, temp, hs)}
{SOLVER}
.include {start}

.control
{TOLERANCES}
{own_conditions(temp)}
{"".join(runs)}.endc
.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GAIN_LINE = re.compile(rf"^(differential|common) (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
CODE_LINE = re.compile(r"^trim_code = (\d+)$")


def parse_code(log):
    codes = [int(match.group(1)) for match in map(CODE_LINE.match, map(str.strip, log.splitlines())) if match]
    if len(codes) != 1:
        raise ValueError(f"{len(codes)} trim codes in the ngspice output, one expected")
    code, = codes
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    return code


def parse_gains(log):
    """Complex gains keyed by kind, held code and nominal frequency."""
    gains = {}
    for line in log.splitlines():
        match = GAIN_LINE.match(line.strip())
        if not match:
            continue
        kind, held, hertz, real, imag = match.groups()
        nominal = [frequency for _, frequency in FREQUENCIES
                   if abs(float(hertz) - frequency) <= 1e-6 * frequency]
        if not nominal:
            raise ValueError(f"unexpected frequency in: {line.strip()}")
        gains[(kind, int(held), nominal[0])] = complex(float(real), float(imag))
    return gains


def parse(log):
    """Reads the code and the complex gains at each held code; fails on anything missing."""
    code = parse_code(log)
    gains = parse_gains(log)
    for held in (code, MIDSCALE):
        for kind in ("differential", "common"):
            for _, frequency in FREQUENCIES:
                if (kind, held, frequency) not in gains:
                    raise ValueError(f"no {kind} gain at code {held} and {frequency:g} Hz in the ngspice output")
    return code, gains


def cmrr_db(differential, common):
    """Differential gain over common-mode-to-differential gain; a reversed differential path fails."""
    if differential.real <= 0:
        raise ValueError(f"differential gain {differential} is not positive")
    if common == 0:
        raise ValueError("common-mode-to-differential gain is exactly zero")
    return 20 * math.log10(abs(differential) / abs(common))


def figures(log):
    code, gains = parse(log)
    result = {"trim_code": code}
    for name, frequency in FREQUENCIES:
        result[name] = cmrr_db(gains[("differential", code, frequency)], gains[("common", code, frequency)])
    first = FREQUENCIES[0][1]
    result["cmrr_untrimmed_db"] = cmrr_db(gains[("differential", MIDSCALE, first)],
                                          gains[("common", MIDSCALE, first)])
    return result


def raw_points(text):
    """Node voltages of every point of an ascii raw file, by node name. The sweep's own
    vector (the first) and device-internal nodes (with a '#') are left out."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError("not an ascii raw file") from error
    variables = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"unreadable raw variable: {line}")
        variables.append((fields[1], fields[2]))
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise ValueError(f"unreadable raw value: {line}") from error
    if not numbers or len(numbers) % count:
        raise ValueError(f"{len(numbers)} raw values do not make points of {count} variables")
    points = []
    for start in range(0, len(numbers), count):
        point = {}
        for (name, kind), value in zip(variables[1:], numbers[start + 1:start + count]):
            if kind == "voltage" and name.startswith("v(") and name.endswith(")") and "#" not in name:
                point[name[2:-1]] = value
        points.append(point)
    if not all(points):
        raise ValueError("no node voltages in the raw file")
    return points


def nodeset_lines(point, moved=()):
    lines = []
    for node, value in point.items():
        if node not in moved:
            lines.append(f".nodeset v({node})={value:.12e}")
    return "\n".join(lines) + "\n"


def code_nodes(ramp):
    """Nodes that the code moves, from a ramp between midscale and the probe code.

    The trim segments' own nodes swing by hundreds of millivolts when a bit
    flips. A nodeset that holds them at another code's values makes an
    operating point fall back to gmin stepping, while with them left free
    every code converges directly from the midscale nodesets."""
    first, last = ramp[0], ramp[-1]
    if set(first) != set(last):
        raise ValueError("the ramp's points hold different nodes")
    return {node for node in first if abs(first[node] - last[node]) > CODE_NODE_VOLTS}


def read_raw(workdir, name):
    path = workdir / name
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {name}")
    return raw_points(path.read_text())


def simulate(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} in {name}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise RuntimeError(f"ngspice reported in {name}: {line.strip()}")
    return result.stdout


def search_and_hold(workdir, header, netlist, top, conditions, analysis=held_ac):
    """The start, search and held-code runs; returns their printed output."""
    for name in ("search.raw", "own.raw", "probe.raw"):
        (workdir / name).unlink(missing_ok=True)
    simulate(workdir, "start", start_run_deck(header, netlist, top, *conditions))
    search_start = workdir / "nodeset.spice"
    search_start.write_text(nodeset_lines(read_raw(workdir, "search.raw")[0]))

    log = simulate(workdir, "trim", search_deck(header, netlist, top, search_start))
    code = parse_code(log)

    held_start = workdir / "nodeset_held.spice"
    moved = code_nodes(read_raw(workdir, "probe.raw"))
    held_start.write_text(nodeset_lines(read_raw(workdir, "own.raw")[-1], moved))
    codes = [MIDSCALE] if code == MIDSCALE else [MIDSCALE, code]
    deck = held_deck(header, netlist, top, *conditions, codes, held_start, analysis)
    return log + simulate(workdir, "held", deck)


def bench_files(args):
    """The run folder, made if missing, the header, the netlist and the product's top level."""
    workdir = Path(args.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    return workdir, header, netlist, top_level(args.top, args.netlist)


def run(args):
    workdir, header, netlist, top = bench_files(args)
    return figures(search_and_hold(workdir, header, netlist, top, (args.vdd, args.temp, args.hs)))


def bench_parser(description):
    """Arguments of a command bench, each defaulting to the variable that the sign-off sets."""
    env = os.environ
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--header", default=env.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=env.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", default=str(ROOT / "ip" / "loumir.spice"))
    parser.add_argument("--dir", default=env.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=env.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=env.get("SIGNOFF_TEMP"))
    parser.add_argument("--hs", type=lambda text: int(float(text)), default=env.get("SIGNOFF_HS"))
    return parser


def require(parser, args, names):
    for name in names:
        if getattr(args, name) is None:
            parser.error(f"--{name} (or its SIGNOFF_ variable) is required")


def bench_main(name, description, run, argv=None):
    """Parses the sign-off's variables, runs the bench and prints its figures; 1 on any failure."""
    parser = bench_parser(description)
    args = parser.parse_args(argv)
    require(parser, args, ("header", "netlist", "dir", "vdd", "temp", "hs"))
    try:
        result = run(args)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0


def main(argv=None):
    return bench_main("trim", __doc__.splitlines()[0], run, argv)


if __name__ == "__main__":
    sys.exit(main())
