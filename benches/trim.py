#!/usr/bin/env python3
"""Trim search and held-code CMRR of Loumir in one ngspice run.

The code is found in the low-power range at 27 C and 3.3 V, then held at the
corner and range of the run. Currents are positive into the pins, and the
search response is the differential output at +20% of I_B common-mode input
minus the one at -20%. That response falls as the code rises, so a bit is kept
while it exceeds -1/2 LSB of the expected response.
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


def bias_current(hs):
    return 62.5e-6 * (1 + 3 * hs)


def lsb_response(hs=SEARCH_HS):
    """Change of the search response for one LSB of beta_a (alpha_5 + alpha_6 = 1)."""
    return 2 * STEP * bias_current(hs) * LSB


def top_level(path):
    """The product's top level without its block includes, which the netlist supplies."""
    text = Path(path).read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def deck(header, netlist, top, vdd, temp, hs):
    threshold = -0.5 * lsb_response()
    return f"""trim search and held-code cmrr
.include {header}
.include {netlist}
{top}
.include {ROOT / 'benches' / 'fixture.spice'}

.param step = 0
.param acd = 0
.param acm = 0

vsupply vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
iina 0 ina dc {{step*ib}} ac {{0.5*acd + acm}}
iinb 0 inb dc {{step*ib}} ac {{-0.5*acd + acm}}
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.control
option reltol=1e-6 vntol=1e-9 abstol=1e-15
set code = 0
foreach bit 16 8 4 2 1
  let trial = $code + $bit
  alterparam vdd = {SEARCH_VDD}
  alterparam hs = {SEARCH_HS}
  alterparam code = $&trial
  alterparam step = {STEP}
  reset
  option temp = {SEARCH_TEMP}
  op
  let up = i(vsensea) - i(vsenseb)
  set up = "$&up"
  alterparam step = {-STEP}
  reset
  option temp = {SEARCH_TEMP}
  op
  let down = i(vsensea) - i(vsenseb)
  let response = $up - down
  echo "step $&trial response $&response"
  if response > {threshold:.6e}
    set code = "$&trial"
  end
end
echo "trim_code = $code"

alterparam vdd = {vdd}
alterparam hs = {hs}
alterparam step = 0
foreach held $code {MIDSCALE}
  alterparam code = $held
  alterparam acd = 1
  alterparam acm = 0
  reset
  option temp = {temp}
  ac lin 1 100k 100k
  let gain = i(vsensea) - i(vsenseb)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "differential $held $&gain_re $&gain_im"
  alterparam acd = 0
  alterparam acm = 1
  reset
  option temp = {temp}
  ac lin 1 100k 100k
  let gain = i(vsensea) - i(vsenseb)
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "common $held $&gain_re $&gain_im"
end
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


def run(args):
    workdir = Path(args.dir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "trim.sp"
    path.write_text(deck(Path(args.header).resolve(), Path(args.netlist).resolve(),
                         top_level(args.top),
                         args.vdd, args.temp, args.hs))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "reltol" not in line:
            raise RuntimeError(f"ngspice reported: {line.strip()}")
    return figures(result.stdout)


def main(argv=None):
    env = os.environ
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=env.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=env.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", default=str(ROOT / "ip" / "loumir.spice"))
    parser.add_argument("--dir", default=env.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=env.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=env.get("SIGNOFF_TEMP"))
    parser.add_argument("--hs", type=int, default=env.get("SIGNOFF_HS"))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "dir", "vdd", "temp", "hs"):
        if getattr(args, name) is None:
            parser.error(f"--{name} (or its SIGNOFF_ variable) is required")
    try:
        result = run(args)
    except (RuntimeError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
