#!/usr/bin/env python3
"""VDS - Vdsat of every transistor of Loumir at the given corners and signal peaks."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# input current of each side as a share of I_B, positive into the pins: the in-phase
# full scale (0.4 differential plus 0.2 common mode) puts M1 at 0.4 and 1.6 I_B
CASES = {
    "rest": (0.0, 0.0),
    "a_low": (0.6, -0.2),
    "a_high": (-0.6, 0.2),
    "b_low": (-0.2, 0.6),
    "b_high": (0.2, -0.6),
}

# passive crossings, outside the locked corners
CROSSINGS = {
    "ff_125_3v6_wcs": {"process": "ff", "vdd": 3.6, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ss_m40_3v0_bcs": {"process": "ss", "vdd": 3.0, "temp": -40, "res": "bcs", "cap": "bcs"},
}

# diode units and the other side's diode cascode, whose margins share the diode's vsg
CROSS_PAIRS = (("xm17_1", "xm53"), ("xm18_1", "xm52"))
CROSS_SUM_NEEDED = 200
LOGIC_NETS = {"hs", "hsb", "trim4", "trim3", "trim2", "trim1", "trim0"}
OFF_CURRENT = 1e-9


def corner_lines(name):
    corners = all_corners()
    if name not in corners:
        raise ValueError(f"unknown corner {name}")
    corner = corners[name]
    models = MODELS / "models"
    passive = {"tt": "typ", "ss": "wcs", "ff": "bcs"}[corner["process"]]
    lines = [
        f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
        f".lib {models / 'cornerRES.lib'} res_{corner.get('res', passive)}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.get('cap', passive)}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}",
    ]
    return lines


def all_corners():
    limits = tomllib.loads((ROOT / "signoff" / "loumir.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    corners.update(CROSSINGS)
    return corners


KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def subcircuits(path, found=None):
    """Instances of each subcircuit in a netlist and the files it includes."""
    found = {} if found is None else found
    current = None
    comment = ""
    for line in Path(path).read_text().splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0].startswith("*"):
            comment = line.lower()
            continue
        if fields[0] == ".include":
            subcircuits(Path(path).parent / line.split()[1], found)
        elif fields[0] == ".subckt":
            current = found.setdefault(fields[1], [])
        elif fields[0].startswith(".ends"):
            current = None
        elif current is not None and fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            current.append((fields[0], nodes[-1], nodes[:-1], "triode" in comment))
        comment = ""
    return found


def transistors(top="loumir", prefix="xdut", found=None):
    """ngspice names of every kit MOS below an instance of the top level, with its role.

    A device whose gate is a logic net is a switch, and one whose comment says
    triode is used as a resistor; neither is held to Vdsat + 100 mV.
    """
    found = subcircuits(ROOT / "ip" / "loumir.spice") if found is None else found
    names = {}
    for instance, model, nodes, triode in found[top]:
        path = f"{prefix}.{instance}"
        if model in KIT_MOS:
            names[f"n.{path}.n{model}"] = "switch" if nodes[1] in LOGIC_NETS else "triode" if triode else ""
        elif model in found:
            names.update(transistors(model, path, found))
    return names


def deck(corner, hs, share_a, share_b):
    return "\n".join([
        "headroom operating point",
        *corner_lines(corner),
        f".param hs = {hs}",
        f".include {ROOT / 'ip' / 'loumir.spice'}",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        "vsupply vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        f"iina 0 ina dc {{{share_a}*ib}}",
        f"iinb 0 inb dc {{{share_b}*ib}}",
        "xpada ina pad",
        "xpadb inb pad",
        "xloada outa mid load",
        "xloadb outb mid load",
        "xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir",
        ".option rshunt=1e12",
        ".control",
        "op",
        "print v(ina) v(inb)",
        *(f"print @{name}[vds] @{name}[vdss] @{name}[ids]" for name in transistors()),
        ".endc",
        ".end",
    ]) + "\n"


PRINTED = re.compile(r"^@(\S+)\[(vds|vdss|ids)\]\s*=\s*(\S+)$")
INPUT = re.compile(r"^v\((ina|inb)\)\s*=\s*(\S+)$")


def parse_inputs(text):
    """Both input node voltages from ngspice's 'print v(ina) v(inb)'."""
    found = {}
    for line in text.splitlines():
        match = INPUT.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled value: {line.strip()}") from None
    if set(found) != {"ina", "inb"}:
        raise ValueError("no input node voltage in the output")
    return found


def parse_print(text, expected):
    """Reads ngspice's 'print @device[param]' lines; every expected device needs all three."""
    devices = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            name, parameter, value = match.groups()
            try:
                devices.setdefault(name, {})[parameter] = float(value)
            except ValueError:
                raise ValueError(f"garbled value: {line.strip()}") from None
    missing = [name for name in expected if len(devices.get(name, {})) != 3]
    if missing or not expected:
        raise ValueError(f"no operating point for {len(missing)} transistors, first {missing[:1]}")
    return {name: devices[name] for name in expected}


def simulate(corner, hs, case, workdir):
    share_a, share_b = CASES[case]
    path = Path(workdir) / f"headroom_{corner}_{hs}_{case}.sp"
    path.write_text(deck(corner, hs, share_a, share_b))
    (Path(workdir) / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner} hs={hs} {case}: {result.stdout[-1500:]}{result.stderr[-1500:]}")
    return parse_print(result.stdout, transistors()), parse_inputs(result.stdout)


def short_name(device):
    return device.removeprefix("n.").rsplit(".", 1)[0]


def cross_sum(results):
    """Worst sum of a diode unit's margin and the other side's cascode margin, over the cases."""
    worst = None
    for case, devices in results.items():
        margins = {short_name(name).rsplit(".", 1)[1]: 1e3 * (values["vds"] - values["vdss"])
                   for name, values in devices.items()}
        for diode, cascode in CROSS_PAIRS:
            if diode not in margins or cascode not in margins:
                raise ValueError(f"no operating point for {diode} or {cascode}")
            total = margins[diode] + margins[cascode]
            if worst is None or total < worst[0]:
                worst = (total, f"{diode} + {cascode}, {case}")
    return worst


def table(corner, hs, results, roles):
    names = sorted(results["rest"], key=short_name)
    lines = [f"{corner}, hs = {hs}: VDS - Vdsat in mV ({', '.join(CASES)})"]
    worst = None
    for name in names:
        margins = [1e3 * (results[case][name]["vds"] - results[case][name]["vdss"]) for case in results]
        off = all(abs(results[case][name]["ids"]) < OFF_CURRENT for case in results)
        role = roles.get(name, "")
        switch = bool(role) or off
        note = "off" if off else role if role else ("LOW" if min(margins) < 100 else "")
        lines.append(f"  {short_name(name):40s} " + " ".join(f"{margin:8.0f}" for margin in margins) + f"  {note}")
        if not switch and (worst is None or min(margins) < worst[1]):
            worst = (short_name(name), min(margins))
    lines.append(f"  worst device in saturation: {worst[0]} at {worst[1]:.0f} mV")
    total, where = cross_sum(results)
    lines.append(f"  cross sum: {total:.0f} mV ({where}), {CROSS_SUM_NEEDED} mV needed")
    return "\n".join(lines), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner or crossing (default: every one)")
    parser.add_argument("--hs", action="append", type=int, choices=(0, 1))
    parser.add_argument("--case", action="append", choices=list(CASES))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    corners = args.corner or list(all_corners())
    cases = args.case or list(CASES)
    failures = 0
    print("Generated by scripts/headroom.py (make headroom): operating points of the schematic with "
          "estimated wire loads, outputs loaded by 1 kOhm to VDD/2.")
    runs = [(corner, hs, case) for corner in corners for hs in args.hs or (1, 0) for case in cases]
    with tempfile.TemporaryDirectory() as workdir, ThreadPoolExecutor(args.jobs) as pool:
        done = dict(zip(runs, pool.map(lambda run: simulate(*run, workdir), runs)))
        inputs = [value for run in runs for value in done[run][1].values()]
        for corner in corners:
            for hs in args.hs or (1, 0):
                results = {case: done[(corner, hs, case)][0] for case in cases}
                text, worst = table(corner, hs, results, transistors())
                print(text)
                levels = [value for case in cases for value in done[(corner, hs, case)][1].values()]
                print(f"  input nodes: {min(levels):.3f} to {max(levels):.3f} V")
                failures += worst[1] < 100 or cross_sum(results)[0] < CROSS_SUM_NEEDED
    print(f"input nodes over every run: {min(inputs):.3f} to {max(inputs):.3f} V")
    print(f"headroom: {failures} corner and range combinations below Vdsat + 100 mV")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
