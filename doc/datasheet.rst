Loumir datasheet
================

Loumir is a fully differential current buffer for the current-mode input of a
sensor chip in IHP SG13G2. Each input is a regulated common-gate stage that
holds its pad at one gate-source voltage and passes the pad current to a
diode node. Two groups of current mirrors copy the differential current to a
pair of high-impedance outputs with a gain of one and subtract the common-mode
current by feedforward. A 5-bit trim on side a's subtracting mirror cancels
the mismatch of every mirror at once. One code, found at 27 C and 3.3 V in the
low-power range, holds the common-mode rejection from -40 to 125 C in both
ranges. The HS pin switches every bias current by four between the high-speed
and the low-power range. The buffer is built from sg13_hv devices, rppd
resistors and cap_cmim capacitors on a 3.0 to 3.6 V supply.

The CMFF mirrors and the trim array form one drawn common-centroid core of
135,480 um2 (cmff_core.area_um2, sign-off run of the core's own
configuration). No limit applies to the area. The input stages, the bias
generator and the core's bias cell are schematics.

.. image:: cmff_core_layout.png
   :width: 60 %

Pins
----

============ ============== =========================================================
Pin          Type           Description
============ ============== =========================================================
VDD, VSS     supply         3.0 to 3.6 V
INA, INB     current input  held at one VGS of M7, 0.577 to 0.903 V over every corner,
                            both ranges and the full-scale peaks
OUTA, OUTB   current output high impedance, compliance from 0.63 V to VDD - 1.05 V
IREF         bias input     10 uA sunk into the pin
HS           logic input    1 selects the high-speed range, 0 the low-power range
TRIM4..TRIM0 logic input    trim code, 16 is midscale
============ ============== =========================================================

Every current is counted positive into its pin. The differential gain is +1,
so current pushed into INA comes out as current pushed into OUTA. Logic
inputs are static and swing from VSS to VDD, driven by the host through its
own level shifters. The input voltage range is from ``make headroom``
(schematic). The output compliance is from ``make compliance`` (extracted),
which sweeps both outputs together at every corner in both ranges, at rest
and at both full-scale peaks (0.6 I_B into one input and 0.2 I_B out of the
other). Within it each output current stays within 1 % of I_B of its value at
VDD/2. The narrowest range is at ss_125_3v0 in the high-speed range, from
0.63 V to 1.95 V on its 3.0 V supply.

Operating conditions
--------------------

==================================== =========================================
Condition                            Value
==================================== =========================================
Supply                               3.0 to 3.6 V
Temperature                          -40 to 125 C
Reference current                    10 uA into IREF, from 10 MOhm or more
Bias current I_B of each input       62.5 uA low power, 250 uA high speed
Signal range of each input           0.4 I_B differential plus 0.2 I_B common
                                     mode in phase
Source at each input                 current source with 1 MOhm and 2 pF
Load at each output                  1 kOhm and 0.2 pF to VDD/2
==================================== =========================================

Electrical characteristics
--------------------------

The table gives the minimum, typical and maximum of every row of the
specification, followed by the project's own rows from overload_peak on, over
the five corners (tt, ss_m40_3v0, ss_125_3v0, ff_m40_3v6,
ff_125_3v6, with worst-case passives at the slow corners and best-case at the
fast ones), in each range, and over the 30 mismatch samples of every corner
where the row has them. The typical figure is the one at tt, or the median of
its 30 samples. Every figure comes from the last sign-off run of the buffer
named in the table's first line. View "extracted" is the drawn core from its
extracted netlist (capacitance only) with the input stages, the bias generator
and the core's bias cell as schematics with the kit's junction areas and
estimated wire loads. The CMRR rows hold the trim code found by the rounding
search on each sample, except cmrr_untrimmed at code 16. The model row
compares the real-number model with the whole buffer's transistors over the 32
codes. Row startup counts from the end of a 10 us supply ramp with IREF
present before it and no input current, and after a faster ramp the buffer is
still settling when the ramp ends. Figures counts the runs behind each line.

.. include:: characteristics.rst

Differential gain against frequency at tt, from the ac bench of the same
sign-off run (extracted):

.. image:: gain_frequency.png

CMRR of 200 mismatch samples with the held code at tt and ff_125_3v6, from
``make mc`` (trim bench, extracted):

.. image:: cmrr_histogram.png

Ground bounce from the logic beside the buffer sits at the logic's clock and
its harmonics, so the held code's CMRR is also held at 1 MHz and 10 MHz (rows
cmrr_1mhz and cmrr_10mhz, every sample at every corner in both ranges, from
the same trim bench runs as cmrr). The second group subtracts the common-mode
current behind the pole of its gate node GN, which lies near 5.2 MHz in the
low-power range and 11.4 MHz in the high-speed range at tt, and between 4.4
and 12.8 MHz over the corners (rejection bench, extracted). Above that pole
each output carries the whole common-mode input current, and only the
symmetry of the two sides keeps it out of the differential output, so the
rejection falls by about 20 dB a decade there. The plot shows the CMRR with
the held code and the common-mode current at OUTA, as a fraction of the
common-mode current into each input, for the matched part and for sample 26
with its searched code, the lowest at 10 MHz in the low-power range of the 30
samples at tt (``make rejection SAMPLE=26``, tt, extracted).

.. image:: rejection.png

Trim
----

The trim adds binary weights of 1, 2, 4, 8 and 16 LSB to a fixed part of
240/256 of M13 in side a's subtracting mirror, so the LSB is 1/256 (0.39 %) of
the subtracted current and code 16 balances the two sides. The span is about
-6.2 % to +6.0 % of the differential gain (rows trim_span_low and
trim_span_high of the core's configuration, bench weights, extracted, worst
over its corners). The common-mode-to-differential
gain falls as the code rises. The plot shows it over the 32 codes at tt in
both ranges, from the transistors of the whole buffer and from the model, in
the model bench runs of the last sign-off run. The table of every corner and
range is doc/trim_sweep.csv.

.. image:: trim_sweep.png

Production trim procedure
~~~~~~~~~~~~~~~~~~~~~~~~~

The code is found once, at 27 C and 3.3 V with HS = 0, and is then held in
both ranges at every temperature and supply. The tester needs two matched
current sources, one on each input, that step the common-mode input current
by +20 % and -20 % of I_B (+12.5 uA and -12.5 uA in the low-power range), and
a reading of the differential output current OUTA minus OUTB, both counted
into the pins.

1. Power the buffer with IREF present, set HS = 0, and wait until it has
   settled.
2. Clear the code to 0. Take the bits from TRIM4 down to TRIM0.
3. Set the bit under test on top of the bits kept so far.
4. Apply +20 % of I_B on both inputs and read the differential output, then
   apply -20 % and read it again. The response is the reading at +20 % minus
   the reading at -20 %.
5. Swap the two step sources between the inputs, repeat step 4 and add the
   two responses. The mismatch of the sources reads as a differential input
   of opposite sign in the two orders, so it drops out of the sum.
6. Keep the bit if the sum exceeds minus one LSB of response, which is
   -1/2 LSB for each of the two orders (0.4 I_B/256 = 98 nA for one order in
   the low-power range, so the threshold of the sum is -98 nA). Otherwise
   clear it.
7. Repeat from step 3 for the next bit. After TRIM0 the code is final.

The response falls as the code rises, and deciding each bit against minus
half an LSB rounds the code, so the residual is at most half an LSB (0.2 %).
Without the swap, 0.5 % of mismatch between the step sources moves the code
by about 1.3 LSB.

Each reading must be settled within a tenth of an LSB of response (10 nA).
In the d_cosim run of the search logic against the transistors (make cosim,
tt, extracted, 30 mismatch samples, doc/cosim.rst), phases of 1.28 us left
every reading within 0.003 LSB of its settled value, and the logic found the
trim bench's code on every sample.

Trim search logic
~~~~~~~~~~~~~~~~~

rtl/trim_sar.sv runs this procedure as a successive-approximation controller
in the host's 1.2 V logic. It drives the trim code, asks the tester for each
step and source order through STEP, and samples the tester's decision on
COMPARE at the end of the last phase of each trial.

=========== ========= ============================================================
Port        Direction Description
=========== ========= ============================================================
clock       input     host clock, 50 MHz
reset_n     input     asynchronous reset, active low, TRIM = 16 and DONE = 0
start       input     a rising edge starts a search (synchronised)
compare     input     high while the tester's summed response of the current
                      trial exceeds -1/2 LSB for each order (synchronised)
step[0]     output    1 asks for the +20 % step, 0 for -20 %
step[1]     output    1 asks for the step sources swapped
trim[4:0]   output    TRIM4 to TRIM0
done        output    high once the code is final, until the next start
=========== ========= ============================================================

Each trial holds its code for four phases of SETTLE_CYCLES clocks (64 by
default, 1.28 us at 50 MHz): +20 % and -20 % in the normal order, then both in
the swapped order. With SWAP_SOURCES = 0 it holds two. A search of five trials
takes 20 phases, 25.6 us at the defaults. The tester must present its decision
on compare at least three clocks before the end of the trial's last phase,
because the input is synchronised by two flip-flops.

The logic is checked by a testbench around the model (sar_bench, 26 planted
mismatches with their expected codes, among them cases 0.4 and 0.6 LSB either
side of a code and two with 2 % between the step sources), a reset test in
Icarus that counts every unknown output bit (sar_reset), and the stock
OpenROAD flow of the kit at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners with a 5 % derate (sar_flow). Their figures are rows logic_bench,
logic_reset, logic_slack_slow, logic_slack_fast and logic_routing of the
table above.

Model
-----

model/loumir.sv is a real-number SystemVerilog model for top-level
simulation. Its ports are those of the buffer, with the input and output
currents as reals (A, into the pins), the input node voltages as real outputs,
and HS and the trim code as logic. Each diode carries I_B less its input
current after the input and diode poles. The first group copies it with
alpha_a or alpha_b to the outputs and with alpha_5 and alpha_6 to the second
group, which subtracts beta_a (with the trim segments) and beta_b times the
summed half current behind the pole of its gate node. Each trim segment has
its own weight and its own pole, both read from the core's block run, so a
segment that lagged the fixed part would show in the model too. The input
node follows a series resistance and inductance.

A card file sets every parameter in both ranges, one line for each:
the name, the value at low power and the value at high speed. The model bench
(benches/model.py) writes the card from block runs at the corner of each run.
The input stages are run alone with their pads, each loaded by its diode's
impedance. The core is run with its bias cell and the bias generator, each
diode node fed by the current and loaded by the capacitance that the input
stage showed, and is read at codes 0, 1, 2, 4, 8 and 16. The whole buffer is
then run over the 32 codes, and the worst difference of A_cd over the
differential gain is row model_agreement. The bandwidth of the model follows
its poles and is an estimate, because the input stage's transfer is not a
single pole. Its cards of the last sign-off run are in each run folder of the
model bench (loumir.card).

Absolute maximum ratings
------------------------

The supply must stay within 3.0 to 3.6 V, the range that every bench covers.
Each input pad still needs the chip's pad protection against discharge.

The input stage can sink at most I_B from each input. A current pushed into
an input beyond I_B turns M1 off, and M7 then pulls the M1 gate to VSS. A
PMOS clamp from the input to VSS, with its gate on the M1 gate and its well on
the input, turns on and carries the excess. In normal operation its gate sits
one VGS of M1 above the input, so it is off. The overload bench pushes 2 I_B
into INA for 2 us with 10 ns edges. The buffer has recovered once INA is back
within 5 mV and both outputs within 1 % of I_B of their values before the
pulse. The figures below are the worst over the five corners in both ranges,
from the overload and clamp benches of the sign-off run named in the table of
electrical characteristics (extracted core, schematic input stages).

=================================== ======================== ============================
Rating                              Value                    Run
=================================== ======================== ============================
Input current into one input        2 I_B for 2 us           overload bench
Peak of the input node at 2 I_B     1.36 V                   overload, ss_125_3v0, hs = 1
Recovery after the overload         0.25 us                  overload, ss_125_3v0, hs = 0
Clamp current in normal operation   9.3e-5 % of I_B          clamp, ff_125_3v6, hs = 0
=================================== ======================== ============================

The clamp bench places one copy of the clamp beside the buffer at the input
and M1 gate voltages of side a while the input current is swept over the
full scale, at ss_125_3v0 and ff_125_3v6, where the off current is largest.
The junction of the clamp's n-well to the substrate is not in the device
model and is not counted. Currents drawn out of the inputs are limited by the
signal range in the operating conditions.
