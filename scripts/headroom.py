#!/usr/bin/env python3
"""VDS - Vdsat of every transistor of Loumir at the given corners and signal peaks."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# input current of each side as a share of I_B, positive into the pins
CASES = {
    "rest": (0.0, 0.0),
    "dm_peak": (-0.45, 0.45),
    "cm_peak": (-0.45, -0.45),
}
SWITCH = re.compile(r"sw|switch|bypass|inv", re.IGNORECASE)
OFF_CURRENT = 1e-9


def corner_lines(name):
    limits = tomllib.loads((ROOT / "signoff" / "loumir.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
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
        ".control",
        "op",
        "show n : vds vdss ids",
        ".endc",
        ".end",
    ]) + "\n"


def parse_show(text):
    """Reads ngspice's 'show' columns into {device: {vds, vdss, ids}}; devices without these are left out."""
    devices = {}
    names = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            names = []
            continue
        if fields[0] == "device":
            names = fields[1:]
            continue
        if names and fields[0] in ("vds", "vdss", "ids"):
            if len(fields) != len(names) + 1:
                raise ValueError(f"garbled show line: {line.strip()}")
            for name, value in zip(names, fields[1:]):
                if set(value) == {"?"}:
                    continue
                devices.setdefault(name, {})[fields[0]] = float(value)
    devices = {name: values for name, values in devices.items() if len(values) == 3}
    if not devices:
        raise ValueError("no transistor in the ngspice output")
    return devices


def simulate(corner, hs, case, workdir):
    share_a, share_b = CASES[case]
    path = Path(workdir) / f"headroom_{corner}_{hs}_{case}.sp"
    path.write_text(deck(corner, hs, share_a, share_b))
    (Path(workdir) / ".spiceinit").write_text((MODELS / ".spiceinit").read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {corner} hs={hs} {case}: {result.stdout[-1500:]}{result.stderr[-1500:]}")
    return parse_show(result.stdout)


def short_name(device):
    return device.removeprefix("n.").rsplit(".", 1)[0]


def table(corner, hs, results):
    names = sorted(results["rest"], key=short_name)
    lines = [f"{corner}, hs = {hs}: VDS - Vdsat in mV (rest, differential peak, common-mode peak)"]
    worst = None
    for name in names:
        margins = [1e3 * (results[case][name]["vds"] - results[case][name]["vdss"]) for case in CASES]
        off = all(abs(results[case][name]["ids"]) < OFF_CURRENT for case in CASES)
        switch = bool(SWITCH.search(name)) or off
        note = "off" if off else "switch" if SWITCH.search(name) else ("LOW" if min(margins) < 100 else "")
        lines.append(f"  {short_name(name):40s} " + " ".join(f"{margin:8.0f}" for margin in margins) + f"  {note}")
        if not switch and (worst is None or min(margins) < worst[1]):
            worst = (short_name(name), min(margins))
    lines.append(f"  worst non-switch device: {worst[0]} at {worst[1]:.0f} mV")
    return "\n".join(lines), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--hs", action="append", type=int, choices=(0, 1))
    args = parser.parse_args(argv)
    failures = 0
    with tempfile.TemporaryDirectory() as workdir:
        for corner in args.corner:
            for hs in args.hs or (1, 0):
                results = {case: simulate(corner, hs, case, workdir) for case in CASES}
                text, worst = table(corner, hs, results)
                print(text)
                failures += worst[1] < 100
    print(f"headroom: {failures} corner and range combinations below Vdsat + 100 mV")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
