import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def run_bench(bench, workdir, params, standin="bench_standin.spice"):
    """Runs a product bench on a behavioural stand-in and returns its printed figures."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    text = text.replace(".include ../ip/loumir.spice", f".include {CASES / standin}")
    text = text.replace(".include fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}")
    return run_deck(text, bench, workdir, params)


def run_deck(text, name, workdir, params):
    """Runs a deck with the parameters after its title line and returns its printed figures."""
    lines = text.splitlines()
    header = ["* test header", ".temp 27"] + [f".param {key} = {value}" for key, value in params.items()]
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures
