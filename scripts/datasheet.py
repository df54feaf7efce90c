#!/usr/bin/env python3
"""Tables and plots of the datasheet from the last sign-off run."""

import argparse
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

import sweep
from typical import limit_text

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "loumir.limits.toml"
CONFIGURATION = ROOT / "signoff" / "loumir.toml"
CORNERS = sweep.CORNERS
RANGES = {0: "low power", 1: "high speed", None: ""}
VIEWS = {
    "sar_bench": "model",
    "sar_reset": "RTL",
    "sar_flow": "routed logic",
    "rules": "layout",
    "model": "model, extracted",
}
WHERE = re.compile(r"^(\w+)((?:\s+\S+)*)$")
# a figure of the drawing, such as the core's area, belongs to no corner
PLACE = "drawn"


def read_values(path):
    """Figures by row as (corner, hs, value, unit); every line must read."""
    values = {}
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        expected = ["row", "where", "value", "unit", "netlist"]
        if reader.fieldnames != expected:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {expected}")
        for line, row in enumerate(reader, start=2):
            if None in row or None in row.values():
                raise ValueError(f"{path}:{line}: {len(expected)} fields expected")
            match = WHERE.match(row["where"].strip())
            if not match:
                raise ValueError(f"{path}:{line}: unreadable place '{row['where']}'")
            corner = match.group(1) if match.group(1) in CORNERS else PLACE
            hs = re.search(r"\bhs=([01])(?:\.0)?\b", match.group(2))
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"{path}:{line}: value '{row['value']}' is not a number") from None
            values.setdefault(row["row"], []).append(
                (corner, int(hs.group(1)) if hs else None, value, row["unit"]))
    if not values:
        raise ValueError(f"{path} holds no figures")
    return values


def summary(figures):
    """Minimum, typical and maximum with the corners where the extremes fall.

    The typical figure is the median of the tt figures (one, or one per
    mismatch sample) or of the drawing's figures, or None where the row has
    neither."""
    low = min(figures, key=lambda item: item[0])
    high = max(figures, key=lambda item: item[0])
    typical = [value for value, corner in figures if corner in ("tt", PLACE)]
    return {
        "min": low[0], "min_at": low[1], "max": high[0], "max_at": high[1],
        "typ": statistics.median(typical) if typical else None,
        "count": len(figures),
    }


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"
    return f"{value:.3g}"


def read_specs(limits=LIMITS, configuration=CONFIGURATION):
    """The specification's rows, then the project's own rows of the sign-off configuration."""
    specs = list(tomllib.loads(Path(limits).read_text())["spec"])
    names = {spec["name"] for spec in specs}
    for spec in tomllib.loads(Path(configuration).read_text()).get("spec", []):
        if spec["name"] in names:
            raise ValueError(f"{configuration}: row {spec['name']} is also a row of {limits}")
        specs.append(spec)
    return specs


def characteristics(values, specs):
    """Rows of the electrical characteristics, one for each row of the specification and range."""
    lines = []
    for spec in specs:
        name = spec["name"]
        figures = values.get(name)
        if not figures:
            lines.append((name, spec, None, None))
            continue
        for hs in sorted({hs for _, hs, _, _ in figures}, key=lambda item: -1 if item is None else item):
            chosen = [(value, corner) for corner, range_hs, value, _ in figures if range_hs == hs]
            lines.append((name, spec, hs, summary(chosen)))
    return lines


def rst_table(lines, source, label=None):
    header = ("Row", "Range", "Min", "Typ", "Max", "Unit", "Limit", "Bench", "Min at", "Max at", "Figures", "View")
    rows = []
    for name, spec, hs, result in lines:
        bench = spec["figure"].split(".")[0]
        view = VIEWS.get(bench, "layout" if bench == "cmff_core" else "extracted")
        if result is None:
            rows.append((name, "", "", "", "", spec.get("unit", ""), limit_text(spec), bench,
                         "", "", "not run", view))
            continue
        rows.append((name, RANGES[hs], number(result["min"]), number(result["typ"]), number(result["max"]),
                     spec.get("unit", ""), limit_text(spec), bench, result["min_at"], result["max_at"],
                     str(result["count"]), view))
    widths = [max(len(str(row[column])) for row in rows + [header]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    origin = f"{source}, {label}" if label else str(source)
    text = [f".. generated by scripts/datasheet.py from {origin}", "", rule,
            " ".join(title.ljust(width) for title, width in zip(header, widths)), rule]
    for row in rows:
        text.append(" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def read_curve(path):
    """Frequency and magnitude pairs from a wrdata file; at least ten points, all positive."""
    points = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}: unreadable line '{line.strip()}'")
        frequency, magnitude = float(fields[0]), float(fields[1])
        if frequency <= 0 or magnitude <= 0:
            raise ValueError(f"{path}: point {frequency} Hz, {magnitude} is not positive")
        points.append((frequency, magnitude))
    if len(points) < 10:
        raise ValueError(f"{path}: {len(points)} points")
    return points


def run_folder(bench_folder, corner, hs):
    """A deck's run folder is named tt_hs_0, a command's tt_hs_0.0."""
    for name in (f"{corner}_hs_{hs}", f"{corner}_hs_{hs}.0"):
        if (bench_folder / name).is_dir():
            return bench_folder / name
    raise ValueError(f"no run of {bench_folder.name} at {corner} hs={hs} in {bench_folder}")


def plot_gain(curves, path):
    import math

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for hs, colour in ((0, "tab:blue"), (1, "tab:red")):
        points = curves[hs]
        axes.semilogx([point[0] for point in points], [20 * math.log10(point[1]) for point in points],
                      color=colour, label=RANGES[hs])
    axes.axhline(-3, color="grey", linewidth=0.5, linestyle="--")
    axes.set_ylim(-12, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Differential gain at tt, extracted core", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of the sign-off run")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    parser.add_argument("--label", help="words that name the sign-off run, for the generated files")
    args = parser.parse_args(argv)

    values_path = Path(args.values).resolve()
    spec_folder = values_path.parent
    try:
        source = values_path.relative_to(ROOT)
    except ValueError:
        source = values_path
    doc = Path(args.doc)
    try:
        values = read_values(values_path)
        specs = read_specs()
        table = rst_table(characteristics(values, specs), source, args.label)
        curves = {hs: read_curve(run_folder(spec_folder / "ac", "tt", hs) / "gain.txt") for hs in (0, 1)}
        sweeps = sweep.collect(spec_folder / "model")
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    (doc / "characteristics.rst").write_text(table)
    plot_gain(curves, doc / "gain_frequency.png")
    runs = Path(source).parent / "model"
    origin = f"{runs}, {args.label}" if args.label else str(runs)
    sweep.write_table(sweeps, doc / "trim_sweep.csv", f"the model bench runs in {origin}")
    sweep.plot(sweeps, doc / "trim_sweep.png")
    print(f"datasheet: tables and plots written to {doc} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
