#!/usr/bin/env python3
"""Real-number model of Loumir against its transistors over the 32 trim codes.

The model's card comes from block runs alone, never from the whole-buffer
sweep that it is compared with.
"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import trim

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "loumir.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
FIXTURE = ROOT / "benches" / "fixture.spice"
FREQUENCY = 100e3
IMPEDANCE_FREQUENCY = 1e6
CODES = range(32)
SEGMENT_CODES = (0, 1, 2, 4, 8, 16)
LSB = 1 / 256
# a segment that does not lag the fixed part gets a pole far beyond every other
NO_POLE = 1e12
TOLERANCES = "option reltol=1e-6 vntol=1e-9 abstol=1e-15"
# a 1e12 ohm shunt on every node helps the rppd internal nodes of the core converge at these tolerances
CORE_TOLERANCES = TOLERANCES + " rshunt=1e12"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CARD_ORDER = ("bias_a", "bias_b", "gain_a", "gain_b", "input_pole", "diode_pole", "second_pole",
              "input_resistance", "input_inductance", "input_voltage", "alpha_a", "alpha_b", "alpha_5",
              "alpha_6", "beta_a", "beta_b", "weight_0", "weight_1", "weight_2",
              "weight_3", "weight_4", "segment_pole_0", "segment_pole_1", "segment_pole_2",
              "segment_pole_3", "segment_pole_4")


def blocks(netlist, names):
    """Include lines for the schematic blocks that the netlist does not already define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(),
                             re.IGNORECASE | re.MULTILINE))
    lines = []
    for name in names:
        path = ROOT / "ip" / f"{name}.spice"
        inside = set(re.findall(r"^\.subckt\s+(\S+)", path.read_text(), re.IGNORECASE | re.MULTILINE))
        if not inside & defined:
            lines.append(f".include {path}")
    return "\n".join(lines)


def range_lines(vdd, hs):
    return f"alter @ehs[gain] = {hs}\nalter vsupply dc = {vdd}"


# block decks

def block_preamble(title, header, netlist, names, solver=""):
    """Title, models, cells and the bias generator of a block deck."""
    return f"""{title}
.include {header}
.include {netlist}
{blocks(netlist, names)}
.include {FIXTURE}
{solver}

vsupply vdd 0 {{vdd}}
xbias vdd 0 iref hs vbn vbnc vbp hsb biasgen
"""


def core_operating_deck(header, netlist, vdd, hs, start, probe):
    """Diode node voltages with the nominal i_b, where the input stages are held, and
    the node voltages that start the core block's operating points, at midscale and
    then at the probe code, which tell the nodes that the code moves."""
    return block_preamble("core operating point", header, netlist, ("biasgen", "cmff_bias"), trim.SOLVER) + f"""
xcorebias vdd 0 da db hs hsb vbn vbnc vnw vbpca vbpcb vbnc2 cmff_bias
isinka da 0 {trim.bias_current(hs):.6e}
isinkb db 0 {trim.bias_current(hs):.6e}
idrivea 0 da dc 0 ac 1
vouta outa 0 {{vdd/2}}
voutb outb 0 {{vdd/2}}
xcore vdd 0 da db outa outb hs hsb vnw vbpca vbpcb vbnc2 trim4 trim3 trim2 trim1 trim0 cmff_core

.control
{CORE_TOLERANCES}
{range_lines(vdd, hs)}
alter vouta dc = {vdd / 2}
alter voutb dc = {vdd / 2}
op
let diode_a = v(da)
let diode_b = v(db)
echo "diode $&diode_a $&diode_b"
print all > {start}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let diode_impedance = real(v(da))
echo "load $&diode_impedance"
{trim.set_code(str(trim.PROBE_CODE))}
op
print all > {probe}
.endc
.end
"""


def input_deck(header, netlist, vdd, hs, diode_a, diode_b, diode_impedance):
    """Both input stages with their pads, each loaded by its diode's impedance and held at its voltage."""
    held_a = diode_a + trim.bias_current(hs) * diode_impedance
    held_b = diode_b + trim.bias_current(hs) * diode_impedance
    return block_preamble("input stage block", header, netlist, ("biasgen", "rgc")) + f"""
iina 0 ina dc 0 ac 0
iinb 0 inb dc 0 ac 0
xpada ina pad
xpadb inb pad
xwirea ina 0 cparasitic c=20f
xwireb inb 0 cparasitic c=20f
xinputa vdd 0 ina ina da vbn vbnc vbp rgc
xinputb vdd 0 inb inb db vbn vbnc vbp rgc
vda helda 0 dc {held_a:.6f} ac 0
vdb heldb 0 dc {held_b:.6f} ac 0
rda helda da {diode_impedance:.6e}
rdb heldb db {diode_impedance:.6e}

.control
{TOLERANCES}
{range_lines(vdd, hs)}
op
let current_a = i(vda)
let current_b = i(vdb)
let voltage_a = v(ina)
let voltage_b = v(inb)
echo "rest $&current_a $&current_b $&voltage_a $&voltage_b"

alter @iina[acmag] = 1
alter @iinb[acmag] = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gain_a = i(vda)
let gain_b = i(vdb)
let gain_a_re = real(gain_a)
let gain_a_im = imag(gain_a)
let gain_b_re = real(gain_b)
let gain_b_im = imag(gain_b)
echo "gain $&gain_a_re $&gain_a_im $&gain_b_re $&gain_b_im"

ac lin 1 {IMPEDANCE_FREQUENCY:g} {IMPEDANCE_FREQUENCY:g}
* a unit current into each pad, whose own impedance is 80 kohm here
let impedance_re = real(v(ina))
let impedance_im = imag(v(ina))
echo "impedance $&impedance_re $&impedance_im"

ac dec 20 {FREQUENCY:g} 100g
let relative = abs(i(vda))/abs(i(vda)[0])
meas ac input_pole when relative=0.70710678 fall=1
echo "pole $&input_pole"

alter @iina[acmag] = 0
alter @iinb[acmag] = 0
alter @vda[acmag] = 1
ac lin 1 {IMPEDANCE_FREQUENCY:g} {IMPEDANCE_FREQUENCY:g}
let admittance = -i(vda)/v(da)
let capacitance = imag(admittance)/(2*pi*{IMPEDANCE_FREQUENCY:g})
echo "capacitance $&capacitance"
.endc
.end
"""


def core_deck(header, netlist, vdd, hs, sink_a, sink_b, load_a, load_b, nodeset):
    """The core fed like the input stages feed it. Its own vss source carries the second group's current."""
    measures = []
    for code in SEGMENT_CODES:
        measures.append(trim.set_code(str(code)) + "\n")
        for side, drive_a, drive_b in (("a", 1, 0), ("b", 0, 1)):
            measures.append(f"""alter @idrivea[acmag] = {drive_a}
alter @idriveb[acmag] = {drive_b}
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let outa = -i(vouta)
let outb = -i(voutb)
let supply = -i(vsscore)
let outa_re = real(outa)
let outa_im = imag(outa)
let outb_re = real(outb)
let outb_im = imag(outb)
let supply_re = real(supply)
let supply_im = imag(supply)
echo "side {side} {code} $&outa_re $&outa_im $&outb_re $&outb_im $&supply_re $&supply_im"
""")
    return block_preamble("core block", header, netlist, ("biasgen", "cmff_bias"), trim.SOLVER) + f"""
xcorebias vdd 0 da db hs hsb vbn vbnc vnw vbpca vbpcb vbnc2 cmff_bias
isinka da 0 {sink_a:.9e}
isinkb db 0 {sink_b:.9e}
idrivea 0 da dc 0 ac 0
idriveb 0 db dc 0 ac 0
cloada da 0 {load_a:.6e}
cloadb db 0 {load_b:.6e}
vouta outa 0 {{vdd/2}}
voutb outb 0 {{vdd/2}}
vsscore vsscore 0 0
xcore vdd vsscore da db outa outb hs hsb vnw vbpca vbpcb vbnc2 trim4 trim3 trim2 trim1 trim0 cmff_core
.include {nodeset}

.control
{CORE_TOLERANCES}
{range_lines(vdd, hs)}
alter vouta dc = {vdd / 2}
alter voutb dc = {vdd / 2}
{"".join(measures)}
alter @idrivea[acmag] = 0.5
alter @idriveb[acmag] = -0.5
ac dec 20 {FREQUENCY:g} 100g
let difference = i(voutb) - i(vouta)
let relative = abs(difference)/abs(difference[0])
meas ac diode_pole when relative=0.70710678 fall=1
echo "pole $&diode_pole"

* side b's output carries only the second group's copy of side a's half current
alter @idrivea[acmag] = 1
alter @idriveb[acmag] = 0
ac dec 20 {FREQUENCY:g} 100g
let copy = abs(i(voutb))/abs(i(voutb)[0])
meas ac second_pole when copy=0.70710678 fall=1
echo "second pole $&second_pole"
.endc
.end
"""


# block readings

def lines_of(log, label, count):
    """Numbers of every line that starts with label; each must hold count numbers."""
    rows = []
    pattern = re.compile(rf"^{label}((?:\s+{NUMBER})+)$")
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(label + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line}")
        values = [float(value) for value in match.group(1).split()]
        if len(values) != count:
            raise ValueError(f"{count} numbers expected in: {line}")
        rows.append(values)
    if not rows:
        raise ValueError(f"no '{label}' line in the ngspice output")
    return rows


def one_line(log, label, count):
    rows = lines_of(log, label, count)
    if len(rows) != 1:
        raise ValueError(f"{len(rows)} '{label}' lines, one expected")
    return rows[0]


def read_input(log):
    current_a, current_b, voltage_a, voltage_b = one_line(log, "rest", 4)
    gain_a, _, gain_b, _ = one_line(log, "gain", 4)
    resistance, reactance = one_line(log, "impedance", 2)
    pole, = one_line(log, "pole", 1)
    capacitance, = one_line(log, "capacitance", 1)
    # the held node feeds the drain of m1, so its source current reads as minus i_b
    bias_a, bias_b = -current_a, -current_b
    if bias_a <= 0 or bias_b <= 0:
        raise ValueError(f"input stage currents {bias_a:g} and {bias_b:g} A are not positive")
    if pole <= 0 or capacitance <= 0:
        raise ValueError(f"input pole {pole:g} Hz or diode node load {capacitance:g} F not positive")
    return {
        "bias_a": bias_a, "bias_b": bias_b, "gain_a": gain_a, "gain_b": gain_b,
        "input_pole": pole, "input_resistance": resistance,
        "input_inductance": reactance / (2 * math.pi * IMPEDANCE_FREQUENCY),
        "input_voltage": (voltage_a + voltage_b) / 2, "load": capacitance,
    }


def mirror_gains(side_a, side_b):
    """alpha and beta of both sides from the core's response to each diode node.

    side_a holds outa, outb and the second group's supply current per unit of
    current pushed into DA, and side_b the same for DB. The second group's
    current is the summed half current times 1 + beta_a + beta_b.
    """
    outa_a, outb_a, supply_a = side_a
    outa_b, outb_b, supply_b = side_b
    share_a = -outa_b / supply_b
    share_b = -outb_a / supply_a
    total = 1 / (1 - share_a - share_b)
    beta_a = share_a * total
    beta_b = share_b * total
    alpha_5 = supply_a / (1 + beta_a + beta_b)
    alpha_6 = supply_b / (1 + beta_a + beta_b)
    return {
        "alpha_a": outa_a + beta_a * alpha_5,
        "alpha_b": outb_b + beta_b * alpha_6,
        "alpha_5": alpha_5, "alpha_6": alpha_6,
        "beta_a": beta_a, "beta_b": beta_b,
    }


def read_core(log):
    """Card values of the core from its complex responses at 100 kHz.

    The second group's pole is taken out of every beta before its real part is
    kept. Each segment's weight comes from the change of the output difference
    that it makes. What phase a segment keeps after the diode and second-group
    poles are taken out is its own lag, and it becomes the segment's pole, or
    no pole where the segment does not lag.
    """
    sides = {}
    for label in ("side a", "side b"):
        for values in lines_of(log, label, 7):
            code = int(values[0])
            if code in sides.get(label, {}):
                raise ValueError(f"code {code} read twice for {label}")
            sides.setdefault(label, {})[code] = [complex(values[index], values[index + 1])
                                                 for index in (1, 3, 5)]
    pole, = one_line(log, "pole", 1)
    second, = one_line(log, "second pole", 1)
    if pole <= 0 or second <= 0:
        raise ValueError(f"diode pole {pole:g} Hz or second-group pole {second:g} Hz is not positive")
    late = 1 / (1 + 1j * FREQUENCY / second)
    diode = 1 / (1 + 1j * FREQUENCY / pole)

    gains = {}
    for code in SEGMENT_CODES:
        if code not in sides.get("side a", {}) or code not in sides.get("side b", {}):
            raise ValueError(f"no core reading at code {code}")
        gains[code] = mirror_gains(sides["side a"][code], sides["side b"][code])
    base = gains[0]
    if abs(base["alpha_5"].real + base["alpha_6"].real - 1) > 0.1:
        raise ValueError(f"alpha_5 + alpha_6 of {(base['alpha_5'] + base['alpha_6']).real:g} is far from 1")

    card = {name: value.real for name, value in base.items()}
    card["beta_a"] = (base["beta_a"] / late).real
    card["beta_b"] = (base["beta_b"] / late).real
    card["diode_pole"] = pole
    card["second_pole"] = second
    # a segment's weight is read from the output difference, which is what the trim moves
    common = {code: side_a[0] + side_b[0] - side_a[1] - side_b[1]
              for code, (side_a, side_b) in ((code, (sides["side a"][code], sides["side b"][code]))
                                             for code in SEGMENT_CODES)}
    for bit in range(5):
        segment = -(common[2 ** bit] - common[0]) / ((card["alpha_5"] + card["alpha_6"]) * late * diode)
        lag = -math.atan2(segment.imag, segment.real)
        own_pole = FREQUENCY / math.tan(lag) if lag > 0 else NO_POLE
        card[f"segment_pole_{bit}"] = min(own_pole, NO_POLE)
        card[f"weight_{bit}"] = (segment * (1 + 1j * FREQUENCY / card[f"segment_pole_{bit}"])).real / LSB
    return card


def card_text(ranges):
    """One line a parameter: the value at low power, then at high speed."""
    lines = []
    for name in CARD_ORDER:
        low, high = ranges[0][name], ranges[1][name]
        lines.append(f"{name} {low:.12e} {high:.12e}")
    return "\n".join(lines) + "\n"


# transistors over the codes

def sweep_start_deck(header, netlist, top, vdd, temp, hs):
    """Midscale at the run's conditions, solved from nothing, then a code ramp to the probe code."""
    return f"""whole buffer start point
{trim.ramped_circuit(header, netlist, top, vdd, temp, hs)}
{trim.SOLVER}

.control
{TOLERANCES}
set filetype=ascii
{trim.own_conditions(temp)}
{trim.set_targets(str(trim.PROBE_CODE))}
dc vpath 0 1 {1 / trim.RAMP_STEPS:g}
write start.raw
.endc
.end
"""


def sweep_deck(header, netlist, top, vdd, temp, hs, start, codes, ramp_to=None):
    """Each ac analysis finds its own operating point, from the nodesets in start.

    With a code in ramp_to, a DC sweep of path last moves midscale to that code."""
    runs = []
    for code in codes:
        runs.append(f"""{trim.set_targets(str(code))}
alter vpath dc = {0 if code == trim.MIDSCALE else 1}
alter @iina[acmag] = 0.5
alter @iinb[acmag] = -0.5
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gain = i(vsensea) - i(vsenseb)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "transistors differential {code} $&gain_re $&gain_im"
alter @iina[acmag] = 1
alter @iinb[acmag] = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gain = i(vsensea) - i(vsenseb)
let gain_re = real(gain)
let gain_im = imag(gain)
echo "transistors common {code} $&gain_re $&gain_im"
""")
    ramp = ""
    if ramp_to is not None:
        ramp = f"""set filetype=ascii
{trim.set_targets(str(ramp_to))}
dc vpath 0 1 {1 / trim.RAMP_STEPS:g}
write first_bit.raw
"""
    return f"""whole buffer over the trim codes
{trim.ramped_circuit(header, netlist, top, vdd, temp, hs)}
{trim.SOLVER}
.include {start}

.control
{TOLERANCES}
{trim.own_conditions(temp)}
{"".join(runs)}{ramp}.endc
.end
"""


def read_gains(log, source):
    """Complex differential and common-mode gains of every code, from 'source kind code re im' lines."""
    gains = {}
    pattern = re.compile(rf"^{source} (differential|common) (\d+) ({NUMBER}) ({NUMBER})$")
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith(source + " "):
            continue
        match = pattern.match(line)
        if not match:
            raise ValueError(f"unreadable line: {line}")
        kind, code, real, imag = match.groups()
        key = (kind, int(code))
        if key in gains:
            raise ValueError(f"{kind} gain at code {code} read twice")
        gains[key] = complex(float(real), float(imag))
    for code in CODES:
        for kind in ("differential", "common"):
            if (kind, code) not in gains:
                raise ValueError(f"no {source} {kind} gain at code {code}")
    return gains


def cm_errors(model, transistors):
    """|A_cd(model) - A_cd(transistors)| over the transistors' differential gain, in percent, per code."""
    errors = {}
    for code in CODES:
        differential = transistors[("differential", code)]
        if differential.real <= 0:
            raise ValueError(f"differential gain {differential} at code {code} is not positive")
        if model[("differential", code)].real <= 0:
            raise ValueError(f"model differential gain at code {code} is not positive")
        difference = model[("common", code)] - transistors[("common", code)]
        errors[code] = 100 * abs(difference) / abs(differential)
    return errors


def worst(errors):
    """The code with the largest error, and that error."""
    code = max(errors, key=lambda key: errors[key])
    return code, errors[code]


# runs

def simulate_model(workdir, card, hs):
    binary = workdir / "model_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), f"-Pmodel_tb.CARD=\"{card}\"",
         f"-Pmodel_tb.HS={hs}", str(MODEL), str(TESTBENCH)],
        capture_output=True, text=True)
    (workdir / "model_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise RuntimeError(f"iverilog exited with {compile_run.returncode}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=workdir, capture_output=True, text=True)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model run failed, see {workdir / 'model.log'}")
    return result.stdout


def printed_voltages(text):
    """Node voltages from print all lines; names with a '#' are left out."""
    return {line[len(".nodeset v("):line.index(")=")]: float(line.split(")=")[1])
            for line in trim.nodesets(text).splitlines()}


def block_card(workdir, header, netlist, vdd, hs):
    start = workdir / f"core_start_{hs}.txt"
    probe = workdir / f"core_probe_{hs}.txt"
    start.unlink(missing_ok=True)
    probe.unlink(missing_ok=True)
    log = trim.simulate(workdir, f"core_operating_{hs}",
                        core_operating_deck(header, netlist, vdd, hs, start.name, probe.name))
    diode_a, diode_b = one_line(log, "diode", 2)
    diode_impedance, = one_line(log, "load", 1)
    if diode_impedance <= 0:
        raise ValueError(f"diode impedance {diode_impedance:g} Ohm is not positive")
    if not start.exists() or not probe.exists():
        raise RuntimeError("the core's operating point run printed no node voltages")
    # the midscale print also holds the diode vectors of the let lines, which are not nodes
    midscale = printed_voltages(start.read_text())
    probed = printed_voltages(probe.read_text())
    midscale = {node: value for node, value in midscale.items() if node in probed}
    moved = trim.code_nodes([midscale, probed])
    nodeset = workdir / f"core_nodeset_{hs}.spice"
    nodeset.write_text(trim.nodeset_lines(midscale, moved))
    log = trim.simulate(workdir, f"input_{hs}", input_deck(header, netlist, vdd, hs, diode_a, diode_b,
                                                                 diode_impedance))
    inputs = read_input(log)
    log = trim.simulate(workdir, f"core_{hs}", core_deck(header, netlist, vdd, hs, inputs["bias_a"],
                                                          inputs["bias_b"], inputs["load"], inputs["load"],
                                                          nodeset))
    card = read_core(log)
    card.update({name: value for name, value in inputs.items() if name != "load"})
    return card


def run(args):
    workdir, header, netlist, top = trim.bench_files(args)

    ranges = [block_card(workdir, header, netlist, args.vdd, hs) for hs in (0, 1)]
    card = workdir / "loumir.card"
    card.write_text(card_text(ranges))
    model = read_gains(simulate_model(workdir, card, args.hs), "model")

    # At some corners an odd code's operating point falls back to gmin stepping unless the
    # nodes of the first bit's segment start where that bit is on, so odd and even codes
    # run apart, the odd ones from a ramp of the first bit.
    for name in ("start.raw", "first_bit.raw"):
        (workdir / name).unlink(missing_ok=True)
    trim.simulate(workdir, "start", sweep_start_deck(header, netlist, top, args.vdd, args.temp, args.hs))
    ramp = trim.read_raw(workdir, "start.raw")
    moved = trim.code_nodes(ramp)
    even = workdir / "nodeset_even.spice"
    even.write_text(trim.nodeset_lines(ramp[0], moved))
    conditions = (args.vdd, args.temp, args.hs)
    log = trim.simulate(workdir, "sweep_even",
                        sweep_deck(header, netlist, top, *conditions, even, CODES[::2], trim.MIDSCALE + 1))
    first_bit = trim.read_raw(workdir, "first_bit.raw")
    odd = workdir / "nodeset_odd.spice"
    odd.write_text(trim.nodeset_lines(first_bit[-1], moved - trim.code_nodes(first_bit)))
    log += trim.simulate(workdir, "sweep_odd", sweep_deck(header, netlist, top, *conditions, odd, CODES[1::2]))
    transistors = read_gains(log, "transistors")

    errors = cm_errors(model, transistors)
    with open(workdir / "sweep.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code", "a_cd_model_pct", "a_cd_transistors_pct", "error_pct"])
        for code in CODES:
            differential = transistors[("differential", code)].real
            writer.writerow([code, f"{100 * model[('common', code)].real / differential:.5f}",
                             f"{100 * transistors[('common', code)].real / differential:.5f}",
                             f"{errors[code]:.5f}"])
    code, error = worst(errors)
    return {"cm_error_pct": error, "worst_code": code}


def main(argv=None):
    return trim.bench_main("model", __doc__.splitlines()[0], run, argv)


if __name__ == "__main__":
    sys.exit(main())
