#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN_CONFIG = FLOW / "config.mk"
STA_SCRIPT = FLOW / "sta.tcl"
THREADS = 2
CORNERS = ("slow", "fast")
FLOW_VARIABLES = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
FLOW_METRICS = {
    "cell_count": "finish__design__instance__count",
    "die_area_um2": "finish__design__die__area",
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
}
FINAL_RESULTS = ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds")

# A slack beyond this means that nothing was constrained, whether printed as INF or as a number.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_make_variables(text, names):
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.split()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow did not give {name}")
    return values


def read_route_violations(log_text, drc_text):
    counts = []
    for line in log_text.splitlines():
        if "Number of violations" not in line:
            continue
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", line.strip())
        if not match:
            raise FlowError(f"unreadable violation count: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    last_count = log_text.rfind("Number of violations")
    if log_text.rfind("[INFO DRT-0195]") > last_count:
        raise FlowError("the last routing iteration of the log has no violation count")
    if log_text.rfind("[INFO DRT-0198] Complete detail routing.") < last_count:
        raise FlowError("the detailed-route log ends before routing completed")
    listed = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    if listed != counts[-1]:
        raise FlowError(f"the log counts {counts[-1]} violations and the DRC report lists {listed}")
    return counts[-1]


def read_worst_slacks(text):
    slacks = {}
    for line in text.splitlines():
        if line.startswith("Error"):
            raise FlowError(f"timer error: {line}")
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise FlowError(f"unreadable slack: {line}")
        kind, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"unreadable slack: {line}") from None
        if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
            raise FlowError(f"no constrained path: {line}")
        if kind in slacks:
            raise FlowError(f"two {kind} slacks in one report")
        slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing report has no {kind} slack")
    return slacks["max"], slacks["min"]


def worst_slack(text):
    return min(read_worst_slacks(text))


def read_flow_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics: {error}") from None
    values = {}
    for name, key in FLOW_METRICS.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise FlowError(f"the flow's metrics have no {key}")
        values[name] = value
    return {
        "cell_count": values["cell_count"],
        "die_area_um2": values["die_area_um2"],
        "flow_slack_ns": min(values["setup_slack_ns"], values["hold_slack_ns"]),
    }


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def run(command, log, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} failed with exit code {result.returncode}, see {log}")


def text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main():
    output = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = output / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow in {flow_home}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    sta = tool("sta")
    make = [tool("make"), "-C", str(flow_home),
            f"DESIGN_CONFIG={DESIGN_CONFIG}", f"FLOW_HOME={flow_home}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}", f"OPENROAD_EXE={tool('openroad')}", f"OPENSTA_EXE={sta}",
            f"YOSYS_EXE={tool('yosys')}"]

    # fresh run
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run(make, output / "flow.log")

    run(make + ["-s"] + [f"print-{name}" for name in FLOW_VARIABLES], output / "variables.log")
    variables = read_make_variables(text(output / "variables.log"), FLOW_VARIABLES)
    results = Path(variables["RESULTS_DIR"][0])
    reports = Path(variables["REPORTS_DIR"][0])
    logs = Path(variables["LOG_DIR"][0])
    for name in FINAL_RESULTS:
        if not (results / name).is_file():
            raise FlowError(f"the flow did not write {results / name}")

    violations = read_route_violations(text(logs / "5_2_route.log"), text(reports / "5_route_drc.rpt"))
    flow_metrics = read_flow_metrics(text(logs / "6_report.json"))

    # one corner a session
    slacks = {}
    for corner in CORNERS:
        env = dict(os.environ,
                   SAR_LIBERTY=" ".join(variables[f"{corner.upper()}_LIB_FILES"]),
                   SAR_NETLIST=str(results / "6_final.v"),
                   SAR_SPEF=str(results / "6_final.spef"),
                   SAR_SDC=variables["SDC_FILE"][0])
        report = output / f"timing_{corner}.rpt"
        run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA_SCRIPT)], report, env)
        slacks[corner] = worst_slack(text(report))

    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {flow_metrics['cell_count']}")
    print(f"die_area_um2 = {flow_metrics['die_area_um2']:.1f}")
    print(f"flow_slack_ns = {flow_metrics['flow_slack_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
