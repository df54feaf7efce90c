#!/usr/bin/env python3
"""Trim residual budget of the cmff core and its bias, measured one mismatch group at a time."""

import argparse
import csv
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

# the search rule is the product bench's own
from trim import LSB, MIDSCALE, SEARCH_TEMP, STEP, bias_current, lsb_response
from trim import SEARCH_VDD as VDD

NETLISTS = (ROOT / "ip" / "cmff_core.spice", ROOT / "ip" / "cmff_bias.spice")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

RANGES = (0, 1)
TEMPS = (-40, 27, 125)
CONDITIONS = [(hs, temp) for hs in RANGES for temp in TEMPS]
WORST_SAMPLE_LIMIT = 0.69
MAX_JOBS = 4

# kit devices that take mm_ok
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")
QUOTES = "'\""


class Group:
    def __init__(self, key, title, patterns, budget):
        self.key = key
        self.title = title
        self.patterns = patterns
        self.budget = budget

    def holds(self, instance):
        return any(re.fullmatch(pattern, instance, re.IGNORECASE) for pattern in self.patterns)


GROUPS = [
    Group("first_group", "first-group transistors",
          [r"XM(17|18|3|4|5|6)_\d+"], math.hypot(0.04, 0.05)),
    Group("resistors", "first-group source resistors",
          [r"XR(17|18|3|4|5|6)_\d+"], 0.05),
    Group("switches", "range bypass switches",
          [r"XM2[3-8]_\d+"], 0.02),
    Group("second_group", "second group and trim segments",
          [r"XM1[1-3]_\d+", r"XM11B\d_\d+", r"XM(47|48|49|50|51)"], 0.10),
    Group("everything", "everything at once",
          [r".*"], 0.14),
]


def bias_unit(hs):
    return bias_current(hs) / 20


# netlist copies

def logical_lines(text):
    """Physical lines grouped into SPICE statements (a '+' line continues the one above)."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    return statements


def statement_fields(statement):
    return " ".join([statement[0]] + [line[1:] for line in statement[1:]]).split()


def netlist_files(tops):
    """The given netlists and every file they include, in include order."""
    files = []
    for top in tops:
        top = Path(top).resolve()
        if top not in files:
            files.append(top)
    for path in files:
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                child = (path.parent / fields[1].strip(QUOTES)).resolve()
                if child not in files:
                    files.append(child)
    return files


def kit_model(fields):
    """The kit device an instance statement places, or None."""
    if not fields or not fields[0].lower().startswith("x"):
        return None
    names = [field for field in fields[1:] if "=" not in field]
    if names and names[-1].lower() in KIT_DEVICES:
        return names[-1].lower()
    return None


def kit_instances(text):
    """Names of the kit MOS and rppd instances in a netlist, each with its subcircuit."""
    found = []
    subckt = None
    for statement in logical_lines(text):
        fields = statement_fields(statement)
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            subckt = fields[1]
        elif head.startswith(".ends"):
            subckt = None
        elif kit_model(fields):
            found.append((subckt, fields[0]))
    return found


def silence(text, keep):
    """The netlist with mm_ok=0 on every kit instance whose name is not in keep."""
    lines = []
    for statement in logical_lines(text):
        fields = statement_fields(statement)
        if kit_model(fields) and fields[0] not in keep:
            statement = [re.sub(r"\s+mm_ok\s*=\s*\S+", "", line, flags=re.IGNORECASE) for line in statement]
            statement[-1] = statement[-1].rstrip() + " mm_ok=0"
        lines.extend(statement)
    return "\n".join(lines) + "\n"


def absolute_includes(text, folder):
    def replace(match):
        return f"{match.group(1)}{(folder / match.group(2).strip(QUOTES)).resolve()}"
    return re.sub(r"^(\.include\s+)(\S+)", replace, text, flags=re.IGNORECASE | re.MULTILINE)


def write_netlists(workdir, tops=NETLISTS):
    """Copies the netlists unchanged and once per group; returns each group's matched instances."""
    files = netlist_files(tops)
    if len({path.name for path in files}) != len(files):
        raise ValueError("two netlists share a file name, so their copies would overwrite each other")
    texts = {path: path.read_text() for path in files}
    instances = [item for text in texts.values() for item in kit_instances(text)]
    if not instances:
        raise ValueError(f"no kit devices found below {', '.join(str(top) for top in tops)}")
    names = [name for _, name in instances]
    if len(set(names)) != len(names):
        raise ValueError("an instance name appears in two subcircuits, so the groups are ambiguous")

    plain = workdir / "netlist"
    plain.mkdir(parents=True, exist_ok=True)
    for path, text in texts.items():
        shutil.copyfile(path, plain / path.name)

    members = {}
    for group in GROUPS:
        folder = workdir / group.key
        folder.mkdir(parents=True, exist_ok=True)
        keep = {name for name in names if group.holds(name)}
        if not keep:
            raise ValueError(f"group {group.key} matches no instance")
        for path, text in texts.items():
            (folder / path.name).write_text(absolute_includes(silence(text, keep), folder))
        members[group.key] = [(subckt, name) for subckt, name in instances if name in keep]
    return members


def describe(instances):
    """Instances folded by their stem (XM17_1 to XM17_16 read as XM17_* x16)."""
    stems = {}
    for subckt, name in instances:
        stem = re.sub(r"_\d+$", "_*", name)
        stems.setdefault((subckt, stem), 0)
        stems[(subckt, stem)] += 1
    return ", ".join(f"{subckt}.{stem}" + (f" x{count}" if count > 1 else "")
                     for (subckt, stem), count in stems.items())


# deck

def set_code(variable):
    lines = [f"let code_now = {variable}"]
    for bit in range(4, -1, -1):
        weight = 2 ** bit
        lines.append(f"let level = {VDD}*(floor(code_now/{weight}) - 2*floor(code_now/{2 * weight}))")
        lines.append(f"alter vt{bit} dc = $&level")
    return "\n".join(lines)


def set_range(hs):
    unit = bias_unit(hs)
    return "\n".join([
        f"alter vhs dc = {hs * VDD}",
        f"alter vhsb dc = {(1 - hs) * VDD}",
        f"alter ibn dc = {unit:.6e}",
        f"alter ibc dc = {unit:.6e}",
        f"alter ida dc = {20 * unit:.6e}",
        f"alter idb dc = {20 * unit:.6e}",
    ])


def measure_response(label):
    """Differential output at +20 % of I_B common-mode input minus the one at -20 %."""
    step = STEP * bias_current(0)
    return f"""alter iina dc = {step:.6e}
alter iinb dc = {step:.6e}
op
let up = i(vsensea) - i(vsenseb)
set upplot = $curplot
alter iina dc = {-step:.6e}
alter iinb dc = {-step:.6e}
op
let down = i(vsensea) - i(vsenseb)
let response = {{$upplot}}.up - down
echo "{label} $&response"
"""


def held_code_runs():
    runs = []
    for hs, temp in CONDITIONS:
        runs.append(set_range(hs))
        runs.append(f"option temp = {temp}")
        for kind, drive_a, drive_b in (("differential", 0.5, -0.5), ("common", 1, 1)):
            runs.append(f"""alter iina acmag = {drive_a}
alter iinb acmag = {drive_b}
ac lin 1 100k 100k
let gain = i(vsensea) - i(vsenseb)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "ac {hs} {temp} {kind} $&gain_re $&gain_im"
""")
    return "\n".join(runs)


def deck(netlists, seed, group):
    unit = bias_unit(0)
    threshold = -0.5 * lsb_response()
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"""trim residual budget, {group}, seed {seed}
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.option seed={seed}
.temp {SEARCH_TEMP}
{includes}

vdd VDD 0 {VDD}
vmid MID 0 {VDD / 2}
vhs HS 0 0
vhsb HSB 0 {VDD}

vt4 TRIM4 0 0
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* ideal bias, kept free of mismatch
ibn VDD VBN {unit:.6e}
xbc VBN VBNC bm 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xbn bm VBN 0 0 sg13_hv_nmos w=10u l=2u mm_ok=0
ibc VDD VBNC {unit:.6e}
xbd VBNC VBNC bd 0 sg13_hv_nmos w=10u l=1u mm_ok=0
xbt bd VBNC 0 0 sg13_hv_nmos w=1.5u l=2u mm_ok=0

* m1 drains and input current, positive into the pins
ida DA pa {20 * unit:.6e}
idb DB pa {20 * unit:.6e}
vpa pa 0 1
iina 0 DA dc 0 ac 0
iinb 0 DB dc 0 ac 0

xcorebias VDD 0 DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 cmff_bias
xcore VDD 0 DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* loads, sensed into the pins
vsensea la OUTA 0
rla la MID 1k
cla la MID 0.2p
vsenseb lb OUTB 0
rlb lb MID 1k
clb lb MID 0.2p

.control
set num_threads=1
* rshunt helps the tight-tolerance operating points converge at the rppd internal nodes.
* the 1e12 ohm shunts move a_cd by about 1e-6 % of alpha.
option reltol=1e-6 vntol=1e-9 abstol=1e-15 rshunt=1e12

* search at hs = 0, 27 c
set code = 0
foreach bit 16 8 4 2 1
let trial = $code + $bit
{set_code("trial")}
{measure_response("step $&trial response")}
if response > {threshold:.6e}
set code = "$&trial"
end
end
echo "trim_code = $code"
{set_code("$code")}
{measure_response("held_response")}
alter iina dc = 0
alter iinb dc = 0

* held code, both ranges and temperatures
{held_code_runs()}
.endc
.end
"""


# results

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINES = {
    "step": re.compile(rf"^step (\d+) response ({NUMBER})$"),
    "trim_code": re.compile(r"^trim_code = (\d+)$"),
    "held_response": re.compile(rf"^held_response ({NUMBER})$"),
    "ac": re.compile(rf"^ac ([01]) (-?\d+) (differential|common) ({NUMBER}) ({NUMBER})$"),
}


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"non-finite value {text}")
    return value


def parse(log):
    """Code, search responses and held-code gains from one run; anything missing or garbled raises."""
    result = {"code": None, "steps": {}, "held_response": None, "gains": {}}
    for line in log.splitlines():
        line = line.strip()
        keyword = line.split(" ", 1)[0]
        if keyword not in LINES:
            continue
        match = LINES[keyword].match(line)
        if not match:
            raise ValueError(f"garbled line: {line}")
        if keyword == "step":
            result["steps"][int(match.group(1))] = number(match.group(2))
        elif keyword == "trim_code":
            result["code"] = int(match.group(1))
        elif keyword == "held_response":
            result["held_response"] = number(match.group(1))
        else:
            hs, temp, kind, real, imag = match.groups()
            result["gains"][(int(hs), int(temp), kind)] = complex(number(real), number(imag))

    if result["code"] is None:
        raise ValueError("no trim code in the ngspice output")
    if not 0 <= result["code"] <= 31:
        raise ValueError(f"trim code {result['code']} out of range")
    if len(result["steps"]) != 5 or MIDSCALE not in result["steps"]:
        raise ValueError(f"expected five search steps, found {sorted(result['steps'])}")
    if result["held_response"] is None:
        raise ValueError("no response at the held code in the ngspice output")
    for hs, temp in CONDITIONS:
        for kind in ("differential", "common"):
            if (hs, temp, kind) not in result["gains"]:
                raise ValueError(f"no {kind} gain at hs = {hs}, {temp} C in the ngspice output")
    return result


def residual_pct(differential, common):
    """Common-mode-to-differential gain in % of the differential gain, with its sign."""
    if differential.real <= 0:
        raise ValueError(f"differential gain {differential} is not positive")
    return 100 * (common / differential).real


def search_residual_pct(response):
    """The residual as the search sees it, from the +-20 % step response in the low-power range."""
    return 100 * response / (2 * STEP * bias_current(0))


def residuals(result):
    """Residual of the held code at each condition, in full and less the search's own residue."""
    own = search_residual_pct(result["held_response"])
    full = {}
    drift = {}
    for hs, temp in CONDITIONS:
        value = residual_pct(result["gains"][(hs, temp, "differential")],
                             result["gains"][(hs, temp, "common")])
        full[(hs, temp)] = value
        drift[(hs, temp)] = value - own
    return full, drift


def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(items):
    """The (key, value) pair of largest magnitude; the first one wins a tie."""
    items = list(items)
    if not items:
        raise ValueError("nothing to pick the worst of")
    best = items[0]
    for item in items[1:]:
        if abs(item[1]) > abs(best[1]):
            best = item
    return best


# runs

# gmin stepping warns of singular matrices on its way and still converges, so only final failures count
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|iteration limit", re.IGNORECASE)


def simulate(workdir, group, seed):
    folder = workdir / group.key
    path = folder / f"seed_{seed}.sp"
    path.write_text(deck([folder / top.name for top in NETLISTS], seed, group.key))
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, env=env,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"seed_{seed}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"{group.key} seed {seed}: ngspice exited with {done.returncode}")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise RuntimeError(f"{group.key} seed {seed}: ngspice reported: {line.strip()}")
    try:
        return parse(done.stdout)
    except ValueError as error:
        raise ValueError(f"{group.key} seed {seed}: {error}") from None


def label(condition):
    hs, temp = condition
    return f"hs{hs} {temp:>4}C"


def table(title, rows):
    """Rows of (name, value at each condition, budget or None)."""
    print(title)
    print(f"{'group':<32}" + "".join(f"{label(condition):>11}" for condition in CONDITIONS)
          + f"{'worst':>19}{'budget':>9}  status")
    for name, values, budget in rows:
        condition, value = worst(values.items())
        line = f"{name:<32}" + "".join(f"{values[key]:>11.4f}" for key in CONDITIONS)
        line += f"{value:>8.4f} ({label(condition)})"
        if budget is not None:
            line += f"{budget:>9.3f}  {'over' if abs(value) > budget else 'within'}"
        print(line)
    print()


def report(samples, seeds):
    spreads = {}
    full_mean = {}
    for group in GROUPS:
        full = {condition: [] for condition in CONDITIONS}
        drift = {condition: [] for condition in CONDITIONS}
        for seed in seeds:
            sample_full, sample_drift = residuals(samples[(group.key, seed)])
            for condition in CONDITIONS:
                full[condition].append(sample_full[condition])
                drift[condition].append(sample_drift[condition])
        spreads[group.key] = (
            {condition: sigma(drift[condition]) for condition in CONDITIONS},
            {condition: sigma(full[condition]) for condition in CONDITIONS},
        )
        full_mean[group.key] = {condition: sum(full[condition]) / len(seeds) for condition in CONDITIONS}

    print(f"search codes over {len(seeds)} seeds")
    for group in GROUPS:
        codes = [samples[(group.key, seed)]["code"] for seed in seeds]
        untrimmed = [search_residual_pct(samples[(group.key, seed)]["steps"][MIDSCALE]) for seed in seeds]
        print(f"  {group.title:<32} codes {min(codes)} to {max(codes)}, "
              f"untrimmed one sigma {sigma(untrimmed):.4f} % at code {MIDSCALE}")
    print()
    table("residual less the search's own rounding, one sigma, % of alpha",
          [(group.title, spreads[group.key][0], group.budget) for group in GROUPS])
    table("residual of the held code, one sigma, % of alpha",
          [(group.title, spreads[group.key][1], None) for group in GROUPS]
          + [("everything at once, mean", full_mean["everything"], None)])

    everything = [(seed, condition, value)
                  for seed in seeds
                  for condition, value in residuals(samples[("everything", seed)])[0].items()]
    seed, condition, value = max(everything, key=lambda item: abs(item[2]))
    verdict = "over" if abs(value) > WORST_SAMPLE_LIMIT else "within"
    print(f"worst sample of everything at once: {value:+.4f} % (seed {seed}, {label(condition)}) "
          f"against {WORST_SAMPLE_LIMIT} %, {verdict}")


def write_csv(path, samples, seeds):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", "code", "hs", "temp", "residual_pct", "drift_pct"])
        for group in GROUPS:
            for seed in seeds:
                result = samples[(group.key, seed)]
                full, drift = residuals(result)
                for hs, temp in CONDITIONS:
                    writer.writerow([group.key, seed, result["code"], hs, temp,
                                     f"{full[(hs, temp)]:.6g}", f"{drift[(hs, temp)]:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=str(ROOT / "build" / "trim_budget"))
    parser.add_argument("--seeds", type=int, default=20)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    if args.seeds < 2:
        parser.error("--seeds must be at least 2 for a spread")

    workdir = Path(args.dir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        shutil.copyfile(spiceinit, workdir / ".spiceinit")
        members = write_netlists(workdir)
    except (OSError, ValueError) as error:
        print(f"trim_budget: {error}", file=sys.stderr)
        return 1

    for path in sorted((workdir / "netlist").iterdir()):
        print(f"{path.name}: sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:12]}")
    for group in GROUPS:
        print(f"{group.key}: patterns {' '.join(group.patterns)}")
        print(f"  {len(members[group.key])} instances: {describe(members[group.key])}")
    print()

    seeds = list(range(args.first_seed, args.first_seed + args.seeds))
    jobs = [(group, seed) for group in GROUPS for seed in seeds]
    samples = {}
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(simulate, workdir, *job) for job in jobs}
        for (group, seed), future in futures.items():
            try:
                samples[(group.key, seed)] = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(str(error))
    if failures:
        for failure in failures:
            print(f"trim_budget: {failure}", file=sys.stderr)
        return 1

    try:
        write_csv(workdir / "residuals.csv", samples, seeds)
        report(samples, seeds)
    except ValueError as error:
        print(f"trim_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
