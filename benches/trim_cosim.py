#!/usr/bin/env python3
"""Trim search of Loumir by its own search logic, run in Icarus through d_cosim against the transistors.

The tester's step sources, readings and comparator are ideal bench parts, and
every current is positive into its pin.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import trim

ROOT = trim.ROOT
CLOCK_PERIOD = 20e-9
SETTLE_CYCLES = 64
READ_MARGIN = 6
READ_WIDTH = 2
LOGIC_HIGH = 1.2
OUTPUT_DELAY = 25e-9
READ_SCALE = 1e3
EARLY_FRACTION = 0.2
LARGEST_STEP = 20e-9
BITS = 5
LOGIC_FILE = "tester.vvp"
OPTIONS = "reltol=1e-4 vntol=1e-9 abstol=1e-15 method=gear"

OUTPUTS = ["step1", "step0", "code4", "code3", "code2", "code1", "code0", "done",
           "strobe3", "strobe2", "strobe1", "strobe0"]
STEP_ORDER = [(1, 0), (0, 0), (1, 1), (0, 1)]


def phases(swap):
    return 4 if swap else 2


def threshold(swap):
    """Threshold of a trial's summed response, -1/2 LSB for each pair of step phases."""
    return -0.5 * trim.lsb_response() * (phases(swap) // 2)


def stop_time(settle_cycles, swap):
    """The logic idles for one phase at midscale before its start."""
    search = BITS * phases(swap) * settle_cycles * CLOCK_PERIOD
    return (settle_cycles + 30) * CLOCK_PERIOD + search


def compile_logic(workdir, settle_cycles, swap):
    command = ["iverilog", "-g2012", "-s", "cosim_tester", "-o", str(workdir / LOGIC_FILE),
               f"-Pcosim_tester.SETTLE_CYCLES={settle_cycles}",
               f"-Pcosim_tester.SWAP_SOURCES={int(swap)}",
               f"-Pcosim_tester.READ_MARGIN={READ_MARGIN}",
               f"-Pcosim_tester.READ_WIDTH={READ_WIDTH}",
               f"-Pcosim_tester.START_CYCLES={settle_cycles}",
               f"-Pcosim_tester.CLOCK_PERIOD={CLOCK_PERIOD * 1e9:g}",
               str(ROOT / "benches" / "cosim_tester.sv"), str(ROOT / "rtl" / "trim_sar.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (workdir / LOGIC_FILE).exists():
        raise RuntimeError(f"iverilog failed with {result.returncode}: {result.stderr.strip()}")


def circuit(header, netlist, top, nodeset, swap, sources):
    step = trim.STEP * trim.bias_current(trim.SEARCH_HS)
    first, second = sources
    pins = " ".join(f"pin{bit}" for bit in range(BITS - 1, -1, -1))
    levels = " ".join(f"level_{name}" for name in OUTPUTS)

    shifters = []
    for bit in range(BITS - 1, -1, -1):
        shifters.append(f"bshift{bit} shift{bit} 0 v = v(vdd)*min(max(v(level_code{bit})/{LOGIC_HIGH}, 0), 1)")
        shifters.append(f"rpin{bit} shift{bit} pin{bit} 1k")

    # A smooth gate in place of a switch, because a switch's hard edge stops the transient.
    holds = []
    for slot in range(4):
        gate = f"1/(1 + exp(({LOGIC_HIGH / 2} - v(level_strobe{slot}))/0.02))"
        holds.append(f"bhold{slot} read hold{slot} i = 1e-3*(v(read) - v(hold{slot}))*{gate}")
        holds.append(f"chold{slot} hold{slot} 0 1p")
    held = "v(hold1) - v(hold0) + v(hold3) - v(hold2)" if swap else "v(hold1) - v(hold0)"

    shifter_lines = "\n".join(shifters)
    hold_lines = "\n".join(holds)
    return f""".include {header}
.include {netlist}
{top}
.include {ROOT / 'benches' / 'fixture.spice'}
.include {nodeset}

vsupply vdd 0 {{vdd}}
vmid mid 0 {{vdd/2}}
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
* the fixture's static trim drivers are left open
xdut vdd 0 ina inb outa outb iref hs {pins} loumir

* logic and tester timing
acompare [level_compare] [compare] compare_bridge
atester [compare] [{' '.join(OUTPUTS)}] null tester
alevels [{' '.join(OUTPUTS)}] [{levels}] logic_levels
.model compare_bridge adc_bridge in_low={LOGIC_HIGH / 2} in_high={LOGIC_HIGH / 2}
* The logic's outputs wait longer than the largest time step. A shorter wait makes d_cosim cut
* an accepted step back to the output, and Icarus cannot return if ngspice then lands earlier.
.model tester d_cosim simulation="ivlng" sim_args=["{LOGIC_FILE}"] delay={OUTPUT_DELAY:.6e}
.model logic_levels dac_bridge out_low=0 out_high={LOGIC_HIGH} t_rise=1n t_fall=1n

* level shifters and pin drive
{shifter_lines}

* step sources
* the normal order puts the first source on ina
bplus plus 0 v = 2*v(level_step0)/{LOGIC_HIGH} - 1
bswap swap 0 v = v(level_step1)/{LOGIC_HIGH}
bstepa 0 ina i = {step:.6e}*v(plus)*({first}*(1 - v(swap)) + {second}*v(swap))
bstepb 0 inb i = {step:.6e}*v(plus)*({second}*(1 - v(swap)) + {first}*v(swap))

* readings and comparator
bread read 0 v = {READ_SCALE:g}*(i(vsensea) - i(vsenseb))
{hold_lines}
bsum sum 0 v = {held}
bcompare level_compare 0 v = v(sum) > {READ_SCALE * threshold(swap):.6e} ? {LOGIC_HIGH} : 0
breading reading 0 v = v(level_strobe0) + v(level_strobe1) + v(level_strobe2) + v(level_strobe3)
"""


def measures(settle_cycles, swap):
    """Each reading at the fall of its strobe, with the reading a fifth of a phase earlier,
    and the held sum and comparison one clock later."""
    early = EARLY_FRACTION * settle_cycles * CLOCK_PERIOD
    lines = []
    for index in range(1, BITS * phases(swap) + 1):
        lines.append(f"meas tran time_{index} when v(reading)={LOGIC_HIGH / 2} fall={index}")
        lines.append(f"let early_time = time_{index} - {early:.6e}")
        lines.append(f"let held_time = time_{index} + {CLOCK_PERIOD:.6e}")
        lines.append(f"meas tran read_{index} find v(read) at=$&time_{index}")
        lines.append(f"meas tran early_{index} find v(read) at=$&early_time")
        lines.append(f"meas tran sum_{index} find v(sum) at=$&held_time")
        lines.append(f"meas tran compare_{index} find v(level_compare) at=$&held_time")
        fields = [f"$&time_{index}", f"$&read_{index}", f"$&early_{index}", f"$&sum_{index}",
                  f"$&compare_{index}"]
        for name in ("step0", "step1", "code4", "code3", "code2", "code1", "code0"):
            lines.append(f"meas tran {name}_{index} find v(level_{name}) at=$&time_{index}")
            fields.append(f"$&{name}_{index}")
        lines.append(f"echo \"reading {index} {' '.join(fields)}\"")

    lines.append(f"meas tran done_time when v(level_done)={LOGIC_HIGH / 2} rise=1")
    lines.append(f"let final_time = done_time + {4 * CLOCK_PERIOD:.6e}")
    fields = ["$&done_time"]
    for bit in range(BITS - 1, -1, -1):
        lines.append(f"meas tran final{bit} find v(level_code{bit}) at=$&final_time")
        fields.append(f"$&final{bit}")
    lines.append(f"echo \"finished {' '.join(fields)}\"")
    return "\n".join(lines)


def deck(header, netlist, top, nodeset, settle_cycles, swap, sources, options):
    saved = " ".join(f"v(level_{name})" for name in OUTPUTS[:8])
    return f"""trim search by the search logic through d_cosim
{circuit(header, netlist, top, nodeset, swap, sources)}
.control
option {options}
{trim.set_conditions(trim.SEARCH_VDD, trim.SEARCH_TEMP, trim.SEARCH_HS)}
save v(read) v(sum) v(reading) v(level_compare) {saved}
tran 1n {stop_time(settle_cycles, swap):.6e} 0 {LARGEST_STEP:.6e}
{measures(settle_cycles, swap)}
.endc
.end
"""


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
READING_LINE = re.compile(rf"^reading (\d+)((?: {NUMBER}){{12}})$")
FINISHED_LINE = re.compile(rf"^finished((?: {NUMBER}){{6}})$")


def level(value, what):
    """A logic level of the bench's 1.2 V nodes. A value between the rails is garbled."""
    if value < 0.2 * LOGIC_HIGH:
        return 0
    if value > 0.8 * LOGIC_HIGH:
        return 1
    raise ValueError(f"{what} reads {value} V, neither low nor high")


def code_of(values, what):
    code = 0
    for bit, value in zip(range(BITS - 1, -1, -1), values):
        code |= level(value, f"{what}, bit {bit}") << bit
    return code


def parse(log):
    """Readings in phase order, and the time of done with the code that it left."""
    readings = {}
    finished = None
    for line in log.splitlines():
        line = line.strip()
        match = READING_LINE.match(line)
        if match:
            index = int(match.group(1))
            values = [float(text) for text in match.group(2).split()]
            time, read, early, held, compare, step0, step1 = values[:7]
            what = f"reading {index}"
            readings[index] = {
                "time": time,
                "read": read / READ_SCALE,
                "early": early / READ_SCALE,
                "held": held / READ_SCALE,
                "compare": level(compare, f"compare after {what}"),
                "plus": level(step0, f"step0 of {what}"),
                "swapped": level(step1, f"step1 of {what}"),
                "code": code_of(values[7:], f"code of {what}"),
            }
            continue
        match = FINISHED_LINE.match(line)
        if match:
            values = [float(text) for text in match.group(1).split()]
            finished = (values[0], code_of(values[1:], "final code"))
    if finished is None:
        raise ValueError("the search never finished (no done in the ngspice output)")
    if not readings:
        raise ValueError("no readings in the ngspice output")
    if sorted(readings) != list(range(1, len(readings) + 1)):
        raise ValueError(f"readings are missing: {sorted(readings)}")
    return [readings[index] for index in sorted(readings)], finished


def trials(readings, swap):
    """Readings grouped by trial, each checked for its order of steps and for one code."""
    count = phases(swap)
    order = STEP_ORDER[:count]
    if len(readings) != BITS * count:
        raise ValueError(f"{len(readings)} readings, expected {BITS * count}")
    grouped = []
    for number in range(BITS):
        group = readings[number * count:(number + 1) * count]
        steps = [(reading["plus"], reading["swapped"]) for reading in group]
        if steps != order:
            raise ValueError(f"trial {number + 1} stepped {steps}, expected {order}")
        if len({reading["code"] for reading in group}) != 1:
            raise ValueError(f"trial {number + 1} changed its code within the trial")
        grouped.append(group)
    return grouped


def figures(log, swap):
    """The code, each trial's responses, and the closest margin and worst settling in LSB."""
    readings, (done_time, final_code) = parse(log)
    grouped = trials(readings, swap)
    lsb = trim.lsb_response()
    limit = threshold(swap)
    pairs = phases(swap) // 2
    codes = [group[0]["code"] for group in grouped] + [final_code]

    result = {"trim_code": final_code}
    disagree = 0
    margins = []
    prefix = 0
    for number, group in enumerate(grouped):
        bit = 1 << (BITS - 1 - number)
        if codes[number] != prefix | bit:
            raise ValueError(f"trial {number + 1} tried code {codes[number]} after code {prefix}")
        kept = bool(codes[number + 1] & bit)
        prefix |= bit if kept else 0
        if codes[number + 1] & ~(bit - 1) != prefix:
            raise ValueError(f"code {codes[number + 1]} does not follow trial {number + 1}")

        total = sum(reading["read"] if reading["plus"] else -reading["read"] for reading in group)
        if abs(total - group[-1]["held"]) > 0.01 * lsb:
            raise ValueError(f"trial {number + 1}: held sum {group[-1]['held']} against readings {total}")
        if kept != (total > limit) or kept != bool(group[-1]["compare"]):
            disagree += 1
        margins.append((total - limit) / (pairs * lsb))

        trial = number + 1
        result[f"code_{trial}"] = codes[number]
        result[f"response_{trial}"] = group[0]["read"] - group[1]["read"]
        if swap:
            result[f"swapped_response_{trial}"] = group[2]["read"] - group[3]["read"]

    result["margin_lsb"] = min(margins, key=abs)
    result["settle_lsb"] = max(abs(reading["read"] - reading["early"]) for reading in readings) / lsb
    result["decisions_disagree"] = disagree
    result["done_us"] = done_time * 1e6
    return result


def child_cpu_seconds():
    """CPU time of the finished ngspice runs of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(args):
    workdir, header, netlist, top = trim.bench_files(args)
    swap = bool(args.swap)

    compile_logic(workdir, args.settle_cycles, swap)

    before = child_cpu_seconds()
    nodeset = trim.start_point(workdir, header, netlist, top)

    text = deck(header, netlist, top, nodeset, args.settle_cycles, swap, args.sources, args.options)
    log = trim.simulate(workdir, "cosim", text)
    result = figures(log, swap)
    result["cpu_s"] = child_cpu_seconds() - before
    return result


def main(argv=None):
    parser = trim.bench_parser(__doc__.splitlines()[0])
    parser.add_argument("--seed", default=os.environ.get("SIGNOFF_SEED"))
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--swap", type=int, choices=(0, 1), default=1)
    parser.add_argument("--sources", type=float, nargs=2, default=(1.0, 1.0),
                        help="gains of the first and the second step source")
    parser.add_argument("--options", default=OPTIONS)
    args = parser.parse_args(argv)
    trim.require(parser, args, ("header", "netlist", "dir"))
    try:
        result = run(args)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim_cosim: {error}", file=sys.stderr)
        return 1
    if args.seed is not None:
        print(f"seed = {args.seed}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
