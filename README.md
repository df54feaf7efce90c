# Loumir

Loumir is a fully differential current buffer for the current-mode input of a sensor chip in IHP SG13G2, built from sg13_hv devices on a 3.0 to 3.6 V supply. Each input is a regulated common-gate stage that holds its pad at one gate-source voltage. Two groups of current mirrors copy the differential current to a pair of high-impedance outputs with a gain of one and subtract the common-mode current by feedforward. A 5-bit trim on side a's subtracting mirror cancels the mismatch of all mirrors at once, and one code, found at 27 C and 3.3 V in the low-power range, is held at every corner in both ranges. The HS pin switches every bias current by four between the high-speed and the low-power range.

```
            VDD
             |
     +-------+-------------------------------------------+
     |  cmff_core                                         |
     |   first group: M17 diode -> M3 (alpha)  -> OUTA    |
     |                           -> M5 (alpha/2)-+        |
     |                M18 diode -> M4 (alpha)  -> OUTB    |
     |                           -> M6 (alpha/2)-+-> GN   |
     |   second group: M13 diode at GN -> M11 + trim -> OUTA
     |                                 -> M12       -> OUTB
     +------^----------------------^-------------^--------+
            | DA                   | DB          | TRIM4..0
     +------+------+        +------+------+
     | rgc (a)     |        | rgc (b)     |      biasgen: IREF, HS ->
     | M1, M7, M9, |        | M2 side     |      VBN, VBNC, VBP, HSB
     | sink M15,   |        |             |
     | clamp       |        |             |
     +------^------+        +------^------+
            INA                    INB
```

The bias generator makes VBN, VBNC, VBP and HSB. The core's bias cell makes the rest from replica legs with resistor sections like the core's own, so they follow its resistor drops in both ranges: a PMOS cascode bias for each side (VBPCA, VBPCB), fed by a copy of that side's current so that the cascode gates follow that side's source node, the NMOS cascode bias VBNC2, and the n-well potential of the first group, held a little above the sources' potential by a small feedback loop so that the body effect adds to the diode's VSG.

Each input stage holds a PMOS clamp from its input to VSS, with its gate on the M1 gate and its well on the input. It is off while M1 conducts, and once an input current beyond I_B turns M1 off and M7 pulls the M1 gate to VSS, it carries the excess, so the input node stays below 1.5 V with 2 I_B pushed in. A resistor in series with each stage's compensation capacitor adds a left-half-plane zero, which keeps 60 deg of input-loop margin on the schematic for the wiring that the drawn input stage will add.

The CMFF mirrors and the trim array are drawn as one common-centroid core by `layout/cmff_core.py` (klayout.db and the kit's PCells). The first group's units of both sides are interdigitated in one n-well with dummies at the row ends, under one interleaved array of all the source-resistor sections. Below it, the second group and the trim units form one array with a ring of dummies, and the two units of the 16 LSB segment sit on either side of the centre. The 4, 2 and 1 LSB segments are single narrow devices at the unit's length in the array's middle row, so every segment has the unit's delay and the trim holds above 100 kHz. The gate pads of the two sides alternate between the drain and source ends of the first group's rows, so DA and DB couple alike to their own drains and sources. The core is 258 um by 525 um, 135,480 um2 by the figure cmff_core.area_um2 of the sign-off run of its configuration. The input stages, the bias generator and the core's bias cell stay schematic.

![Layout of the core](doc/cmff_core_layout.png)

## Results

Every figure simulates the drawn core from its extracted netlist (capacitance only), with the input stages, the bias generator and the core's bias cell as schematics with the kit's junction areas and estimated wire loads on the nets between them. The sign-off prints such runs as "on the schematic", because some of their cells are schematics. The two typical columns (tt, 3.3 V, 27 C) and the last column come from one sign-off run of `make test` (`.ci/run` on a clean clone of commit f767a46), which writes its table to `build/signoff/loumir/spec/table.md`. The CMRR rows of the typical columns are the worst of 30 mismatch samples at tt, and the last column is the worst over the five corners, both ranges and 30 mismatch samples a corner.

| Row | Bench | Limit | tt, low power | tt, high speed | Worst at any corner |
|---|---|---|---|---|---|
| function_typical | tran | at most 3 % | 1.35 % | 0.48 % | tt only |
| function | tran | at most 5 % | 1.35 % | 0.48 % | 1.77 % (ff_m40_3v6, low power) |
| gain_error | ac | at most 3 % | 0.010 % | 0.022 % | 0.050 % (ff_125_3v6, low power) |
| bandwidth_lp | ac | at least 20 MHz | 58.4 MHz | | 47.4 MHz (ss_125_3v0) |
| bandwidth_hs | ac | at least 100 MHz | | 187.0 MHz | 154.8 MHz (ss_125_3v0) |
| zin_lp | impedance | at most 800 Ohm | 51.1 Ohm | | 80.2 Ohm (ss_125_3v0) |
| zin_hs | impedance | at most 250 Ohm | | 8.3 Ohm | 12.6 Ohm (ss_125_3v0) |
| zout | impedance | reported | 1379 kOhm | 1347 kOhm | 1274 kOhm, the least |
| phase_margin | loop | at least 55 deg | 68.8 deg | 74.2 deg | 64.5 deg (ff_125_3v6, low power) |
| well_stability | well | at least 55 deg | 73.1 deg | 89.9 deg | 68.5 deg (ss_m40_3v0, low power) |
| supply_lp | idd | at most 0.5 mA | 0.369 mA | | tt only |
| supply_hs | idd | at most 2.0 mA | | 1.439 mA | tt only |
| startup | startup | at most 10 us | 0 us | 0 us | 0 us |
| cmrr | trim | at least 40 dB | 54.3 dB | 49.2 dB | 48.2 dB (ss_125_3v0, high speed) |
| cmrr_own_code | trim | at least 50 dB (stretch) | 54.3 dB | 49.2 dB, missed | tt only |
| cmrr_untrimmed | trim | reported | 48.5 dB | 49.2 dB | 47.8 dB, the least |
| rule_latchup | rules | no violation | | | 0 |
| rule_wide_metal | rules | no violation | | | 0 |
| core_area | layout | reported | | | 135,480 um2 |
| model_agreement | model | at most 0.2 % | 0.025 % | 0.011 % | 0.029 % (ss_125_3v0, low power) |
| logic_bench | sar_bench | no failure | | | 0 of 26 planted cases |
| logic_reset | sar_reset | no unknown output | | | 0 |
| logic_slack_slow | sar_flow | at least 0 ns | | | 0.380 ns (hold, slow corner of the flow) |
| logic_slack_fast | sar_flow | at least 0 ns | | | 0.131 ns (hold, fast corner of the flow) |
| logic_routing | sar_flow | no violation | | | 0 |

The phase margin is the worst of three bias points (at rest and 0.6 I_B into and out of both inputs), and the function rows are the worse of the common mode in quadrature and in phase. The search found codes 15 to 17 over the 200 samples of `make mc`. The settling time is measured from the end of the startup bench's 10 us supply ramp, with IREF present before the ramp and no input current, and 0 us means that both outputs and both inputs were settled when that ramp ended. After a faster supply ramp the buffer is still settling when the ramp ends. The model row compares the real-number model with the transistors of the whole buffer over the 32 codes, and the logic rows come from the search logic's testbench around the model, its reset test in Icarus and its run through the stock OpenROAD flow at the flow's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate. The stretch row cmrr_own_code is missed by one sample in the high-speed range (sample 20, 49.2 dB), because the code found in the low-power range leaves a little more residual at high speed, and a stretch row gates nothing. Both configurations gave `SIGNOFF PASS` in that run.

The buffer's configuration also holds rows of the project's own, beyond the specification, from the same run:

| Row | Bench | Limit | tt, low power | tt, high speed | Worst at any corner |
|---|---|---|---|---|---|
| cmrr_1mhz | trim | at least 40 dB | 54.4 dB | 49.2 dB | 48.2 dB (ss_125_3v0, high speed) |
| cmrr_10mhz | trim | at least 40 dB | 45.4 dB | 49.9 dB | 44.4 dB (ss_125_3v0, low power) |
| phase_margin_reserve | loop | at least 60 deg | 68.8 deg | 74.2 deg | 64.5 deg (ff_125_3v6, low power) |
| overload_peak | overload | at most 1.5 V | 1.03 V | 1.28 V | 1.36 V (ss_125_3v0, high speed) |
| overload_recovery | overload | at most 1 us | 0.22 us | 0.09 us | 0.25 us (ss_125_3v0, low power) |
| clamp_leakage | clamp | at most 0.05 % of I_B | | | 9.3e-5 % (ff_125_3v6, low power) |

The two CMRR rows hold the same code and mismatch draw as row cmrr, from the same trim bench runs, because ground bounce from the logic beside the buffer sits at the logic's clock and its harmonics. The phase margin is held 5 deg above the specification's limit on the schematic input stage, for the wiring that the drawn input stage will add. The overload bench pushes 2 I_B into INA for 2 us, and recovery counts from the pulse's end until INA is within 5 mV and both outputs within 1 % of I_B of their values before the pulse. The clamp's off current is read at 125 C, at ss_125_3v0 and ff_125_3v6, over the normal input range. The figures not yet met that no sign-off row judges stand in `signoff/pending`, each with its reason. The datasheet, doc/datasheet.rst, holds the minimum, typical and maximum of every row, the pins of the search logic and the production trim procedure.

The core's own configuration holds rows on the core alone, with the project's limits, on its extracted netlist and drawn geometry (same sign-off run, every row met):

| Row | Bench | Limit | Worst |
|---|---|---|---|
| trim_span_low | weights | -6.75 to -5.75 % (16/256 below code 16) | -6.22 % (ff_m40_3v6, low power) |
| trim_span_high | weights | 5.35 to 6.35 % (15/256 above code 16) | 5.78 % (ff_m40_3v6, low power) |
| segment_weight | weights | at most 0.25 LSB | 0.076 LSB (ff_m40_3v6, low power) |
| diode_wiring | wiring | at most 150 fF | 100.0 fF |
| diode_coupling | wiring | at most 50 fF | 2.8 fF |
| leg_metal | legs | at most 0.5 Ohm | 0.20 Ohm |

## Set-up

```
make sim
make test
```

Both targets first check for ngspice, the `signoff` command, Icarus, Yosys, OpenROAD, the OpenROAD flow scripts under `FLOW_HOME` and the kit under `PDK_ROOT`, and say which is missing. They create `build/venv` with the packages of `requirements.txt` when it is absent, which needs `python3` with its venv module (`apt-get install make python3-venv` on a fresh machine). `make sim` runs the main benches at tt (or `CORNER=...`) in both ranges, on the extracted core, and prints the rows as a table. `make test` runs the measurement tests (pytest), draws the core (`make layout`) and then runs `signoff run` on each configuration in `signoff/`. The project needs the `signoff` command, the sign-off tool installed on the design machines, which runs DRC, LVS and extraction on the drawn core and the benches at every corner and mismatch sample, and holds each figure to the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. A row listed in `signoff/pending` leaves the verdict at `SIGNOFF OPEN`. After the sign-off, `make test` writes the datasheet's generated tables and plots from the run (`make datasheet`). CI runs `bash .ci/run`, which installs what the project uses and calls `make test`.

After the sign-off, `make test` prints the ngspice time of every bench, summed over its runs, and the total (scripts/cpu_times.py). On a clean clone of commit f767a46 with an empty HOME, `.ci/run` took 14.6 minutes on 8 cores, and the total was 5,536 s of ngspice time over 402 runs, of which the trim bench's 300 runs took 3,234 s and the model bench's 10 runs 662 s. On a machine with 2 cores the same ngspice time takes about 46 minutes, so the whole run should end within about an hour.

Other targets run outside CI and record their results in doc/:

| Target | Result |
|---|---|
| `make headroom` | VDS - Vdsat of every transistor at every corner and both passive crossings, at rest and at the in-phase peaks, in doc/headroom.txt |
| `make crossings` | the main benches at corners outside the locked set, in doc/crossings.rst |
| `make mc` | the 200-sample trim run, in doc/mc_samples.csv and doc/cmrr_histogram.png |
| `make budget` | the block measurement of the trim residual budget |
| `make picture` | the layout picture doc/cmff_core_layout.png |
| `make sweep` | the 32-code trim sweep of the model and the transistors at every corner in both ranges, in doc/trim_sweep.csv and doc/trim_sweep.png |
| `make datasheet` | the generated tables and plots of doc/datasheet.rst, from the last sign-off run in build/signoff/loumir |
| `make overload` | the overload bench of the sign-off, 2 I_B into one input for 2 us, at tt in the low-power range |
| `make rejection` | the held-code CMRR and the common-mode current at OUTA from 10 kHz to 100 MHz at tt, on the matched part and one mismatch sample (`SAMPLE=N`, default 6), in doc/rejection.png |
| `make compliance` | the output voltage range at rest and at the full-scale peaks, at every corner in both ranges |
| `make flow` | the trim search logic through the stock OpenROAD flow, in build/flow |
| `make cosim` | the search logic through d_cosim against the transistors at tt on 30 mismatch samples, beside the trim bench's codes, in doc/cosim.rst |

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INA, INB | current input | held at one VGS of M7, 0.577 to 0.903 V over every corner, both ranges and the full-scale peaks (make headroom, schematic) |
| OUTA, OUTB | current output | compliance from 0.63 V to VDD - 1.05 V over every corner and both ranges, at rest and at both full-scale peaks, within which each output current stays within 1 % of I_B of its value at VDD/2 (make compliance, extracted) |
| IREF | bias input | 10 uA sunk into the pin |
| HS | logic input | 1 selects the high-speed range, 0 the low-power range |
| TRIM4 to TRIM0 | logic input | trim code, 16 is midscale |

Logic inputs are static and swing from VSS to VDD. Every current is counted positive into its pin. The differential gain is +1, so current pushed into INA comes out as current pushed into OUTA.

## Trim

The trim search steps the common-mode input current by +20 % and then -20 % of I_B in the low-power range at 27 C and 3.3 V. Its response is the differential output current (OUTA minus OUTB, into the pins) at +20 % minus the one at -20 %. The response falls by 0.4 I_B/256 for each code step, and the search keeps a bit, from TRIM4 down, while the response exceeds minus half of that step. The code is thus rounded, and the residual is at most half an LSB (0.2 %). The bench `benches/trim.py` runs this search and then the held-code AC at 100 kHz in one ngspice run for each corner, range and mismatch sample, so every reading shares one mismatch draw. A short run before it finds the operating point at midscale, whose node voltages start every later operating point.

## Layout of the project

| Folder | Contents |
|---|---|
| ip/ | one hand-written SPICE file a block, and the top level `loumir.spice` |
| layout/ | the script that draws the core, one file for each group and the shared helpers |
| benches/ | the product benches (ngspice decks), their fixture, the trim search, the model bench, the search logic's testbench and reset test, and the core's own benches |
| benches/blocks/ | block benches used while sizing, one corner each |
| model/ | the real-number SystemVerilog model of the buffer |
| rtl/ | the trim search logic in SystemVerilog |
| flow/ | the script, configuration and constraints that take the search logic through the kit's stock OpenROAD flow |
| signoff/ | the sign-off configurations of the buffer and of the drawn core, the specification's locked limits and the pending list |
| crossings/ | configurations outside CI: the corners outside the locked set, the d_cosim run, and the compliance and rejection benches |
| scripts/ | the headroom table, the layout rule and leg-metal measurements, the trim residual budget, the crossing and Monte Carlo runs and the bench time report |
| tests/ | measurement tests on behavioural stand-ins, and the planted faults |
| doc/ | datasheet, design notes, design review, trim residual budget, headroom table, crossings, the d_cosim record, the trim sweep and the plots |
