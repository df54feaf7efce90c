#!/usr/bin/env python3
"""Trim search and held-code CMRR of Loumir.

The code is found in the low-power range at 27 C and 3.3 V, then held at the
corner and range of the run. Currents are positive into the pins, and the
search response is the differential output at +20% of I_B common-mode input
minus the one at -20%. That response falls as the code rises, so a bit is kept
while it exceeds -1/2 LSB of the expected response.

The search and the held-code runs share one ngspice run, and so one mismatch
draw. A short run before it finds the operating point at midscale, and its
node voltages are the nodesets of that run.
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


def set_code(variable):
    """Control lines that drive the trim pins from a code held in a control variable."""
    lines = [f"let code_now = {variable}"]
    for bit in range(4, -1, -1):
        weight = 2 ** bit
        lines.append(f"let bit_now = floor(code_now/{weight}) - 2*floor(code_now/{2 * weight})")
        lines.append(f"alter @etrim{bit}[gain] = $&bit_now")
    return "\n".join(lines)


def set_conditions(vdd, temp, hs):
    return "\n".join([
        f"alter vsupply dc = {vdd}",
        f"alter vmid dc = {vdd / 2}",
        f"alter @ehs[gain] = {hs}",
        f"option temp = {temp}",
    ])


def held_code_runs():
    """AC at 100 kHz with the held code, differential drive and then common-mode drive."""
    runs = []
    for kind, drive_a, drive_b in (("differential", 0.5, -0.5), ("common", 1, 1)):
        runs.append(f"""alter @iina[acmag] = {drive_a}
alter @iinb[acmag] = {drive_b}
ac lin 1 100k 100k
let gain = i(vsensea) - i(vsenseb)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "{kind} $held $&gain_re $&gain_im"
""")
    return "".join(runs)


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


def deck(header, netlist, top, vdd, temp, hs, start):
    """Alter, not alterparam and reset, moves every condition: a reset re-reads the
    whole netlist and costs more than the operating point itself.

    Every operating point starts from the nodesets of the start point. Without
    them each one falls back to gmin stepping, about three times slower."""
    threshold = -0.5 * lsb_response()
    step = STEP * bias_current(SEARCH_HS)
    return f"""trim search and held-code cmrr
{circuit(header, netlist, top)}
.include {start}

.control
option reltol=1e-6 vntol=1e-9 abstol=1e-15
{set_conditions(SEARCH_VDD, SEARCH_TEMP, SEARCH_HS)}
set code = 0
foreach bit 16 8 4 2 1
let trial = $code + $bit
{set_code("trial")}
alter iina dc = {step:.6e}
alter iinb dc = {step:.6e}
op
let up = i(vsensea) - i(vsenseb)
set up = "$&up"
alter iina dc = {-step:.6e}
alter iinb dc = {-step:.6e}
op
let down = i(vsensea) - i(vsenseb)
let response = $up - down
echo "step $&trial response $&response"
if response > {threshold:.6e}
set code = "$&trial"
end
end
echo "trim_code = $code"

{set_conditions(vdd, temp, hs)}
alter iina dc = 0
alter iinb dc = 0
foreach held $code {MIDSCALE}
{set_code("$held")}
{held_code_runs()}end
.endc
.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GAIN_LINE = re.compile(rf"^(differential|common) (\d+) ({NUMBER}) ({NUMBER})$")
CODE_LINE = re.compile(r"^trim_code = (\d+)$")


def parse(log):
    """Reads the code and the complex gains at each held code; fails on anything missing."""
    code = None
    gains = {}
    for line in log.splitlines():
        line = line.strip()
        match = CODE_LINE.match(line)
        if match:
            code = int(match.group(1))
            continue
        match = GAIN_LINE.match(line)
        if match:
            kind, held, real, imag = match.groups()
            gains[(kind, int(held))] = complex(float(real), float(imag))
    if code is None:
        raise ValueError("no trim code in the ngspice output")
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} out of range")
    for held in (code, MIDSCALE):
        for kind in ("differential", "common"):
            if (kind, held) not in gains:
                raise ValueError(f"no {kind} gain at code {held} in the ngspice output")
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
    return {
        "trim_code": code,
        "cmrr_db": cmrr_db(gains[("differential", code)], gains[("common", code)]),
        "cmrr_untrimmed_db": cmrr_db(gains[("differential", MIDSCALE)],
                                     gains[("common", MIDSCALE)]),
    }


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


def run(args):
    workdir = Path(args.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = Path(args.header).resolve()
    netlist = Path(args.netlist).resolve()
    top = top_level(args.top, args.netlist)

    nodeset = start_point(workdir, header, netlist, top)
    log = simulate(workdir, "trim", deck(header, netlist, top, args.vdd, args.temp, args.hs, nodeset))
    return figures(log)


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


def main(argv=None):
    parser = bench_parser(__doc__.splitlines()[0])
    args = parser.parse_args(argv)
    require(parser, args, ("header", "netlist", "dir", "vdd", "temp", "hs"))
    try:
        result = run(args)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
