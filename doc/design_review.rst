Design review
=============

The plan was reviewed before design work. The table holds each fault that the
review found, how the plan was changed, and what in this project covers it now.
A second reading of the changed plan added the cases R1 to R3, which were found
by reading alone and are checked here where a short run can show them. A
review of the signed-off buffer, from runs on a copy of it with the extracted
core, added DR24 to DR29. The figures of the failing cases are the review's
estimates from the plan or its runs, and figures from this project's runs
name their bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With 40 um2 alpha devices and 400 um2 beta devices the threshold term
       of A_cd is 0.94 to 1.07 % (one sigma) in the low-power range. A
       truncating search adds up to 0.39 %, and the worst of 30 samples
       reaches 39.4 dB.
     - serious
     - Degenerated first group, second group of 1200 um2 or more per device,
       a rounding search and a budget at 3.5 sigma.
     - Row cmrr (trim bench, 30 samples, every corner, both ranges), and the
       200-sample run outside CI (make mc, extracted core): 53.0 dB worst at
       tt, low power, and 47.4 dB at ff_125_3v6, high speed.
   * - DR2
     - One code for each range breaks the single trim. With plain mirrors a
       low-power code used at high speed and 125 C leaves about 1.4 %
       (37 dB).
     - serious
     - First-group legs with rppd degeneration of four sections, three of
       them bypassed at high speed, so the error is set by resistor ratios.
       One code from the low-power search at 27 C and 3.3 V.
     - The trim bench finds the code at hs = 0 and holds it in the hs = 1
       runs of rows cmrr and cmrr_own_code.
   * - DR3
     - A configuration of kind models runs no DRC, LVS or extraction, so
       the drawn core would never be checked.
     - serious
     - The core gets its own configuration of kind analog.
     - Not built yet. The drawn core and its configuration are on the
       pending list.
   * - DR4
     - An alpha mirror at 0.6 V overdrive leaves M1 in triode at ss_125_3v0
       and 1.45 I_B, which halves gm1 and takes the bandwidth below 100 MHz.
     - serious
     - Alpha overdrive of about 0.3 V plus 0.25 V of degeneration, M7 in
       moderate inversion, headroom checked at both slow corners.
     - ``make headroom`` prints VDS - Vdsat of every transistor at
       ss_m40_3v0 and ss_125_3v0, at rest and at the 1.45 I_B peaks, into
       doc/headroom.txt. Rows function and bandwidth_hs run at ss_125_3v0.
       The diode cascodes M52 and M53 fall short and are on the pending
       list.
   * - DR5
     - A top level that joins the M7 gate to the input inside the
       subcircuit can only be probed on a copy, so the phase margin could be
       met on a netlist that is not the product.
     - minor
     - loumir_open brings out FBA and FBB, and loumir only joins them to the
       inputs.
     - Loop bench on loumir_open.
   * - DR6
     - An AC current into an output with its 1 kOhm load attached reads the
       load (999.0 Ohm for a 1 MOhm output).
     - minor
     - Each output is held at VDD/2 by a voltage source with 1 V AC and no
       load.
     - Impedance bench and its measurement tests on a stand-in of known
       impedance (tests/test_benches.py).
   * - DR7
     - 1.2 V logic gives a trim switch 0.6 V of gate drive at the slow
       corner, so every code acts as code 0.
     - minor
     - Trim and range pins swing from VSS to VDD, driven through the host's
       level shifters. The testbench drives them at VDD levels.
     - The d_cosim run of the search logic (make cosim, tt, extracted core,
       30 samples), which drives the trim pins at VDD levels through 1 kOhm
       and found the trim bench's code on every sample (doc/cosim.rst).
   * - DR8
     - A one-LSB segment at the same length as a 400 um2 device is about
       0.33 um wide, and the width offset makes the midscale step 1.5 LSB.
     - minor
     - One unit device of 8 LSB for the whole second group. The 4, 2 and
       1 LSB segments were first 2, 4 and 8 units in series, and are now
       single devices at the unit's length (2.58, 1.35 and 0.70 um), widened
       for their narrow-width loss (DR24).
     - The trim array is built that way. Rows trim_span_low, trim_span_high
       and segment_weight of the core's configuration (extracted), and the
       model bench, which reads each segment's weight and pole from the
       extracted core at every corner for row model_agreement.
   * - DR9
     - About 120 CPU-minutes of benches, and a fault judged on row cmrr
       would rerun all 300 trim runs.
     - minor
     - Faults are aimed at short benches, and CI prints the time of each
       bench.
     - ``make test`` prints the summed ngspice time of each bench after the
       sign-off run.
   * - DR10
     - A truncating sign search leaves up to 0.39 %, and 19 % of samples
       miss 50 dB.
     - minor
     - Each bit is decided against half an LSB of the expected response.
     - Stretch row cmrr_own_code and the search's known-answer tests.
   * - DR11
     - The mismatch of the two tester step sources reads as common-mode
       gain (0.5 % of mismatch at a 10 % step is 1.3 LSB).
     - minor
     - A step of 40 % of I_B, and the production procedure swaps the two
       sources and adds the readings.
     - The production trim procedure of the datasheet, the swapped phases of
       the search logic, and two cases of sar_bench with 2 % between the
       step sources in either order, which would move the code by 5 LSB
       without the swap (row logic_bench).
   * - DR12
     - IREF entered a cascode whose gate is made from VDD, so at the start
       of the ramp the pin is driven toward 100 V.
     - minor
     - IREF enters a plain diode-connected NMOS.
     - Startup bench, with IREF present before the supply ramp.
   * - DR13
     - The length spread is drawn once for each instance, the bypass
       switch's spread is never seen by the low-power search, and the search
       read a one-sided step. Total 0.275 %, worst case 38.7 dB.
     - serious
     - Each first-group device and bypass switch from at least eight
       instances, switches of 30 Ohm or less, a symmetric step of
       +-20 % of I_B, second group of 1200 um2 or more.
     - Row cmrr, and a block run of each term of the residual budget
       (``make budget``, 20 seeds, tt, schematic), recorded in the trim
       budget note.
   * - DR14
     - With 0.49 V of resistor drop and the n-well at VDD, M1 keeps 0.25 to
       0.3 V at ss_125_3v0 and 1.45 I_B, and the output stack needs 1.40 V
       from VDD.
     - serious
     - A drop of about 0.25 V, the n-well held at the sources' potential by
       a replica, VBPC from a replica leg, output cascodes of 0.2 V Vdsat or
       less, compliance of 1.25 V to VDD - 1.3 V.
     - ``make headroom`` at both slow corners at 1.45 I_B, and row function
       at ss_125_3v0. The M52 and M53 shortfall is on the pending list.
       ``make compliance`` (extracted, every corner, both ranges, at rest and
       at both peaks) measures the output range as 0.63 V to VDD - 1.05 V.
   * - DR15
     - The degenerated diode looks like 1/gm + n R with n of about 1.37, so
       the M17 pole is 196 MHz rather than 250 MHz.
     - minor
     - The pole table uses 1/gm + n V_R/I, and the diode node is held to
       0.4 pF.
     - Bandwidth rows. The D-node capacitance of the extracted core is not
       built yet.
   * - DR16
     - Half an LSB (about 49 nA at low power) is below ngspice's default
       tolerance, and the sign of the decision was not defined.
     - minor
     - The search keeps a bit while the response exceeds -1/2 LSB, reads
       DC operating points with RELTOL 1e-6, VNTOL 1 nV and ABSTOL 1 fA, and
       defines every current as positive into its pin.
     - Known-answer tests of the search at planted offsets of +-0.4 and
       +-0.6 LSB (tests/test_trim.py), and the same offsets planted in the
       model around the search logic (sar_bench, row logic_bench).
   * - R1
     - Every acceptance row runs on the schematic core with estimated wire
       loads. A drawn resistor array that brings the M17 diode node to
       1.2 pF would take the high-speed bandwidth below 100 MHz while DRC,
       LVS and the trim span still pass.
     - serious
     - Once the core is drawn, every loumir deck uses its extracted netlist
       without the core's estimated wire loads, and the D-node capacitance
       gets a row of its own.
     - Every loumir row runs on the extracted core, whose wiring on DA and
       DB is held by rows diode_wiring and diode_coupling (see DR23). The
       case was shown on the schematic by adding 0.8 pF at DA and DB (about
       1.15 pF in all), which took bandwidth_hs from 147.8 to 78.9 MHz
       (bench ac, tt, hs = 1).
   * - R2
     - With currents taken out of the outputs, the output at +20 % minus the
       output at -20 % rises with the code, so the rule "keep while the
       response exceeds -1/2 LSB" walks a matched part to code 31.
     - serious
     - One definition everywhere: every current is positive into its pin,
       and the response is the differential output at +20 % minus the one
       at -20 %, which falls as the code rises.
     - The trim bench and its known-answer tests, which plant offsets of
       +-0.4 and +-0.6 LSB and expect codes 16, 16, 17 and 15. The search
       logic (sar_bench, row logic_bench, and the planted fault
       search_compare, which inverts its comparison) and the datasheet
       procedure use the same definition.
   * - R3
     - The model's trim weights come from the same trim netlist as the
       transistor runs, so a segment of the wrong weight (4 and 2 LSB
       swapped) passes the model row and leaves up to 0.94 %.
     - serious
     - A row in the core's own configuration holds each segment's measured
       weight to its binary design value, and the planted trim-weight fault
       aims at that row.
     - Row segment_weight of the core's configuration (bench weights on the
       extracted core), and the planted fault trim_weight, which joins the
       4 LSB units in parallel in schematic and layout alike and fails that
       row.
   * - DR17
     - The function bench put the common-mode sine in quadrature, so each
       input peaked at 0.447 I_B and M1 saw 0.55 to 1.45 I_B. Ground bounce
       has no fixed phase to the signal, and in phase M1 carries 0.4 to
       1.6 I_B.
     - serious
     - The full scale is 0.4 I_B differential plus 0.2 I_B common mode in
       phase. The function bench runs both phases and prints the worse, and
       the headroom table is taken at 0.4 and 1.6 I_B on each side in both
       orders.
     - Rows function and function_typical (tran, both phases). make headroom
       at every corner and both passive crossings, whose remaining shortfalls
       are on the pending list.
   * - DR18
     - The headroom table covered the slow corners only, while M52 and M53
       are tightest at ff_125_3v6 and with fast MOS and worst-case passives.
     - serious
     - The table covers all five corners and both passive crossings. The
       remedies of this finding were replaced by those of DR21.
     - make headroom (schematic). The figures that still miss Vdsat +
       100 mV are on the pending list with the attempts in the design notes.
   * - DR19
     - The loop bench measured at rest only, and 0.6 I_B into each input
       took the margin at ff_m40_3v6, hs = 0, from 64.5 to 57.9 deg.
     - moderate
     - The loop bench reads the worst of rest and 0.6 I_B into and out of
       both inputs.
     - Row phase_margin (loop, three bias points).
   * - DR20
     - The untrimmed error of a sample differs between the ranges, so the
       low-power code loses some rejection at high speed, down to 49.1 dB at
       ff_125_3v6 on the schematic.
     - observation
     - None needed for the 40 dB row. The residual is recorded per range.
     - Row cmrr (trim bench, 30 samples). The 200-sample run (make mc, extracted
       core) gives an RMS residual of 0.108 % at tt, low power, and 0.147 % at
       ff_125_3v6, high speed, in the trim budget note.
   * - DR21
     - One static VBPC served both sides, so the margin of M17 at the high
       current and that of M53 at the low current had to hold together,
       and their sum, from which VBPC cancels, was about -250 mV at the
       in-phase peaks at ss_125_3v0.
     - serious
     - Each side's cascode gates come from its own bias leg, fed by a copy of
       that side's current through sections like the leg's.
     - make headroom prints the cross sum at every corner and crossing. The
       remaining shortfall at the hot fast corner is on the pending list.
   * - DR22
     - Series metal between a source resistor and its sources is not seen by
       a capacitance-only extraction, and 10 Ohm in one high-speed leg took
       the worst held-code CMRR from 49.1 to 41.4 dB at ff_125_3v6.
     - serious
     - The source straps are drawn with equal geometry, and the series metal
       of each leg is measured from the drawn geometry.
     - Row leg_metal of the core's configuration (scripts/leg_metal.py,
       0.5 Ohm or less between legs that must match).
   * - DR23
     - The diode node's capacitance is mostly the first group's gates
       (0.405 pF with no wiring), so a limit on the whole node fails for any
       layout. The bandwidth can afford about 150 fF of wiring on each node
       and 50 fF between them.
     - moderate
     - The core's rows hold the extracted wiring of DA and DB, and the DA and
       DB straps run on opposite sides of the unit array.
     - Rows diode_wiring and diode_coupling of the core's configuration
       (extracted netlist), and row bandwidth_hs on the extracted core.
   * - DR24
     - The 4, 2 and 1 LSB segments were strings of two, four and eight
       units in series, far slower than the fixed part. A code that uses
       them loses the trim above a few hundred kHz (sample 6 at tt, low
       power, code 15: 58.8 dB at 100 kHz, 44.6 dB at 1 MHz, 34.3 dB at
       10 MHz).
     - serious
     - Each low-weight segment is one device at the unit's length (2.58,
       1.35 and 0.70 um wide), so it keeps the unit's delay.
     - Rows cmrr_1mhz and cmrr_10mhz (trim bench, 30 samples, every corner,
       both ranges, extracted core) and segment_weight of the core's
       configuration. On the second group alone every step from code 14 to
       18 is 0.388 to 0.395 % at 100 kHz and 10 MHz (benches/blocks/second_ac.sp,
       tt, schematic).
   * - DR25
     - The drawn core added about 1 % of common-mode-to-differential gain
       at 10 MHz, almost wholly in quadrature, and the matched part read
       40 dB at 10 MHz at low power against 55 dB with the schematic core.
     - serious
     - The gate pads of the first group's two sides alternate between the
       drain and source ends of the unit rows, so DA and DB couple alike,
       and VSS shields GN from the trim nets in the trim row.
     - Row cmrr_10mhz on the extracted core. The rejection bench (make
       rejection, tt, code 16, extracted) gives 52.0 dB at low power and
       60.5 dB at high speed on the matched part.
   * - DR26
     - An input can sink at most I_B, and 1.5 I_B for 2 us took the input
       node to 5.74 V, past the M7 gate rating.
     - serious
     - A clamp in each input stage (DR27).
     - Rows overload_peak (at most 1.5 V) and overload_recovery (at most
       1 us) of the overload bench, 2 I_B for 2 us into one input, every
       corner, both ranges.
   * - DR27
     - A diode clamp from the input to VSS cannot hold 2 I_B below 1.5 V
       and also draw at most 0.05 % of I_B at 125 C in the normal range.
     - serious
     - A 30/0.5 um PMOS from the input to VSS with its well on the input
       and its gate on the M1 gate, off while M1 conducts.
     - Row clamp_leakage (clamp bench, ss_125_3v0 and ff_125_3v6, both
       ranges), and rows phase_margin and phase_margin_reserve with the
       clamp's capacitance in the loop.
   * - DR28
     - Code 15 replaced the fast 16 LSB segment by the three slow strings,
       so on the second group alone beta_a moved 0.30 % from code 16 to 15
       at 100 kHz and 1.40 % at 10 MHz, and 22 of the 200 samples of make mc
       took code 15.
     - serious
     - As DR24.
     - Row cmrr_10mhz. Sample 6, which holds code 15, reads 48.4 dB at
       10 MHz at low power (rejection bench, tt, extracted).
   * - DR29
     - A half-LSB segment on side a for an on-chip search would set the
       search's threshold at +1/2 LSB, and the code would end 0.5 to 1.5 LSB
       high.
     - moderate
     - The on-chip search's half-LSB segment goes on side b's M12.
     - Not built. The design has no on-chip search yet, and the host-side
       search logic's bench holds the +-0.4 and +-0.6 LSB cases (row
       logic_bench). The segment and its case in that bench come with the
       on-chip search.
