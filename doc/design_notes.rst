Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures
name the run that gave them: bench, corner and view (all schematic so far).

Input stage
-----------

Phase margin of 61 degrees with the crossover at 0.29 of the input pole
   Cgs1 of a 160 um M1 couples the input node into the M1 gate node, which adds
   about 13 degrees of lag near the input pole. M1 was cut to 120/0.45 um and Cc
   set for a crossover at a quarter of the input pole (block bench rgc_ac, tt).

Input bandwidth fell as M1 grew (240 um: 166 MHz, 160 um: 185 MHz)
   The added gate and source capacitance at the input outweighs the gain in gm
   in moderate inversion. M1 stays at minimum length and 120 um (rgc_ac, tt).

Phase margin of 58.8 degrees at ff_m40_3v6 with 0.45 I_B into the input
   M1 at 0.55 I_B has less gm, which pulls the input pole toward the crossover.
   Cc was raised from 0.26 to 0.296 pF, giving 61.0 degrees there (rgc_ac).

Sink short of Vdsat + 0.15 V with a fixed cascode voltage in the block bench
   PSP gives a unit N Vdsat of 0.22 V at tt and 0.26 V at 125 C, well above the
   hand estimate. The block benches set the cascode bias from the reference
   device's own Vdsat, which the bias generator now reproduces.

Input node at 5.74 V with 1.5 I_B pushed in
   An input sinks at most I_B. Beyond it M1 is off and the excess charges the
   pad, past the gate rating of M7 (overload bench, tt, hs = 0, extracted core). A
   diode clamp cannot hold 2 I_B below 1.5 V and also stay under 0.05 % of I_B
   at 125 C, because its threshold sits at VGS7. Each input stage now has a
   30/0.5 um PMOS from the input to VSS, well on the input and gate on the M1
   gate. It is off while M1 conducts and turns on once M7 pulls the M1 gate to
   VSS. Its off current is at most 9.3e-5 % of I_B (clamp bench, ss_125_3v0 and
   ff_125_3v6, both ranges, extracted core).

Overload peak of 1.43 V at ss_m40_3v0, hs = 1, with the clamp alone
   The input settles at 1.24 V, but the clamp waits for M7 to pull the M1 gate
   and its 0.3 pF down, and the pad rises by 125 mV/ns in the meantime. The
   series resistor of the compensation (next entry) lets the gate fall at once,
   which gives 1.35 V there. With it in, a 45 um clamp lowered the peak by 7 mV
   only (overload bench, extracted core).

Phase margin of 56.2 degrees at ff_m40_3v6, hs = 1, with the clamp in
   The margin is held at 60 degrees for the wiring of the drawn input pair. An
   rppd in series with Cc puts a left-half-plane zero near the crossover. At
   ff_m40_3v6, hs = 1, lengths of 4, 8 and 12 um (1 um wide) gave 60.1, 63.4
   and 66.3 degrees, but 10 um left 59.2 degrees at ff_125_3v6, hs = 0, where
   the crossover sits far below the zero. 20, 30 and 40 um gave 61.9, 64.4 and
   66.7 degrees there and 70.3, 70.6 and 66.5 degrees at ff_m40_3v6, hs = 1
   (loop bench with the resistor length changed, extracted core). 30 um, about
   7.8 kOhm, is used. The worst margin is now 64.5 degrees at ff_125_3v6,
   hs = 0, and bandwidth_hs rose from 123 to 155 MHz at ss_125_3v0 (loop and ac
   benches, extracted core).

Bias generator
--------------

Unit N drain only 40 mV above Vdsat in the low-power range
   The cascode bias diode was fed by a range-scaled current. The cascode in
   moderate inversion loses 0.145 V of VGS over the factor of four, the square-law
   diode 0.31 V. The diode now runs at I_U plus a fixed 5 uA and is 4/5 um
   (biasgen_dc, all corners).

Cascode bias at 2.2 V, unit NC in triode
   The first bias diode (1/10 um) was far too weak. It was resized by a sweep of
   size and current at all five corners.

Range switches with 0.1 V of overdrive
   NMOS switches gated by an internal copy of HS sat near the VBP node (2.2 V)
   and, with the body effect, were nearly off at ff_125_3v6. PMOS switches gated
   by HSB now have at least 1.85 V of drive and drop 11 to 30 mV (operating
   point of the whole buffer at every corner, hs = 1).

Stack NC 41 mV and sink cascodes 65 mV above Vdsat at ff_125_3v6, hs = 0
   The VBNC diode (4/5 um at I_U plus 5 uA) was in strong inversion and nearly
   flat with temperature, while the VGS of the unit NC cascodes falls. The sink
   node therefore rose with temperature as the input node fell. A uniform cut
   of 60 mV on VBNC (a 5/5 um diode) gave only 88 mV on the stack NC, because
   the stack node follows VBNC by about 0.78, and the cold corners have about
   50 mV to give. The diode is now 3.5/5 um at 3/4 I_U plus 2.8 uA, nearer weak
   inversion, so VBNC falls faster with temperature. The unit N drains and the
   cascodes of the stack and the sinks keep 102 mV or more at every corner and
   both passive crossings (make headroom, schematic).

CMFF mirrors
------------

M3 in triode at tt in the first cut
   A triode replica alone gives only about 0.4 of the overdrive for VBPC. The
   VBPC replica leg gained an extra resistor drop (cmff_op, tt).

Low-power margins near zero at 1.45 I_B
   The model's Vdsat has a floor at low overdrive, so bias that tracks the
   overdrive alone falls short. Both cascode replicas got range-switched
   resistor offsets (cmff_headroom, ss_125_3v0).

Well buffer rang with 7 to 11 degrees of phase margin
   A shunt device of 370 uS moved the crossover past the pole of the well
   node. The shunt is now 4/2 um with 1.35 pF at its internal node. A 1 uA
   step into the well then dips it by 16 mV (hs = 0) and 6 mV (hs = 1) and
   rebounds by 0.05 mV at most (cmff_well, tt).

Diode and output drains at different VSD
   The first cut left M17 at VSD 0.94 V against 0.61 V for M3 (tt), and the
   output compliance leaves no room to lift M3 to the diode's level. The
   diodes M17 and M18 got cascodes M52 and M53, copies of M19 and M20 on
   VBPC, so each diode drain sits with its output drain. M5 and M6 got the
   cascodes M54 and M55 for the same reason.

Second-group diode and copies at different VDS
   The M13 diode sat a VGS above VSS while the M11 and M12 drains sat at XA.
   A range-switched resistor string in the diode (R13 with bypass M56) drops
   0.35 V at high speed and 0.26 V at low power, which brings the M13 drain
   near XA.

Half-leg resistors off the 2:1 ratio
   The kit's rppd model adds an offset to the drawn width and a fixed end
   resistance, so the 4 um R5 and R6 sections at 30.5 um were not exactly
   twice the 1 kOhm sections. Their length was set to 30.58 um for an exact
   2:1, which holds within 0.02 % against the 1 kOhm sections of both sizes
   below.

Diode cascodes short of Vdsat + 100 mV at ss_125_3v0
   make headroom (schematic) gives M52 and M53 77 mV (hs = 1) and 52 mV
   (hs = 0) at rest at ss_125_3v0, and -217 mV and -176 mV on the side that
   carries 0.55 I_B at the differential peak (-6 mV and 45 mV on that side
   at ss_m40_3v0). The diode's VSG is shared by
   M17 and its cascode, so moving VBPC trades M52 at rest against M17 at
   1.45 I_B one for one. The VSD of M17 at 1.45 I_B and of M52 at I_B add up
   to VSG17 at I_B less 0.45 of the resistor drop (0.11 V) and less the rise
   of VSG52 from I_B to 1.45 I_B, whatever VBPC is. At ss_125_3v0 the two
   margins add up to 205 mV at hs = 1 and 195 mV at hs = 0 against the
   200 mV needed. This is attempt 1 on the margin, which stays on the
   pending list. Rows function and bandwidth_hs are met at ss_125_3v0 in
   the sign-off run with M53 in triode at the trough, because the cascode
   lies inside the diode loop.

Diode cascodes held by one static VBPC at the in-phase peaks
   With the full scale at 0.4 and 1.6 I_B per side, VBPC stays put while
   each side's source node moves by R (I_hi - I_lo). The margin of M17 at
   the high current plus that of M53 at the low current does not depend on
   VBPC, and make headroom gave about -250 mV for it at the in-phase peaks
   at ss_125_3v0. Attempt 2 gives each side its own cascode gate. A copy of
   the diode current at 1/20 (M57A, M57B) runs through sections of 20 times
   the leg's resistance, so its source follows S17 or S18, and an NMOS mirror
   feeds the same current to a bias leg on the same sections with a triode
   device (M37A, M37B) and a diode at a tenth of the M52 density (M38A,
   M38B). The bias leg has a fifth section that stays in at low power only.
   make headroom (schematic, every corner and both crossings) then keeps
   M17 and M18 at 53 mV or more (ff_125_3v6, hs = 0, 0.4 I_B), M52 and M53
   at 56 mV (ff_125_3v6 with worst-case passives, hs = 0, 0.4 I_B), M3 and
   M4 at 59 mV and M5 and M6 at 61 mV (ss_125_3v0, hs = 0, 0.4 I_B), and
   M19 and M20 at 72 mV (ss_125_3v0, hs = 1, 1.6 I_B). The cross sum is at
   least 159 mV, at ff_125_3v6 with worst-case passives, hs = 0. There the
   M17 and M52 margins of one side add up to only 130 mV at 0.4 I_B, because
   the diode's VSG is little more than the threshold at the hot fast corner
   and low current, so no split of the VSG meets 100 mV on both. The
   bandwidth at ss_125_3v0, hs = 1, moved from 118.8 to 118.1 MHz with the
   copy's gate on DA (ac, schematic). The two copy and bias legs of a side
   draw 26.0 uA at high speed and 6.7 uA at low power (operating point of
   the headroom deck, tt, at rest), a branch that the plan's current budget
   does not hold. The supply current at tt is 1.444 mA and 0.372 mA (idd,
   sign-off run), against 1.45 mA and 0.36 mA in that budget and the
   specification's 2.0 mA and 0.5 mA.

   Attempt 3 raises the diode's VSG, which the two margins share, through
   the body effect. The well buffer M30 is half the width of the replica
   M29, so VNW settles above the sources by the extra VSG of M30. At a
   quarter of the width VNW came so close to VDD at hs = 1 that the shunt
   M31 could no longer carry the buffer's current, and M35 fell 350 mV into
   triode at ss_125_3v0 and ff_125_3v6. A sixth bias section in the
   low-power range moved 25 mV from M52 to M17 at 0.4 I_B but took M52 to
   18 mV at 1.6 I_B. With half the width and five sections, make headroom
   (schematic, every corner and both crossings) gives M17 and M18 57 mV
   (ff_125_3v6, hs = 0, 0.4 I_B), M52 and M53 83 mV (ff_125_3v6 with
   worst-case passives, hs = 0, 0.4 I_B), M3 and M4 62 mV and M5 and M6
   64 mV (ss_125_3v0, hs = 0, 0.4 I_B), M19 and M20 66 mV (ss_125_3v0,
   hs = 1, 1.6 I_B), and a cross sum of at least 185 mV. The well loop keeps
   70.9 deg (well, ff_m40_3v6, hs = 0, extracted core). At 0.4 I_B and the
   hot fast corner the diode's VSG still leaves about 160 mV for the M17
   and M52 margins together, against the 200 mV that 100 mV on each needs,
   so the margin stays on the pending list with these figures.

Source-resistor term of the trim residual over budget
   The block run of the residual budget (make budget, 20 seeds, tt,
   schematic) gave 0.060 % against 0.05 % for the first-group source
   resistors, in the high-speed range only. The low-power code corrects the
   ratio of all four sections, while at high speed three of them are
   bypassed and one section's ratio is left. Attempt 1 gave the R5 and R6
   sections four times the area and left the term at 0.060 %, because
   alpha5 + alpha6 multiplies only the beta mismatch, so it was taken back.
   Attempt 2 took the R17, R18, R3 and R4 sections from 980 to 1530 um2
   (20/76.68 um, the same resistance and 2:1 ratio), which gives 0.048 %
   in the same run and costs 1 MHz of bandwidth_hs at tt.

Low-weight trim segments slower than the fixed part
   The 4, 2 and 1 LSB segments were two, four and eight 7.5 um units in
   series, whose delay grows with the square of the string's length. On the
   second group alone (benches/blocks/second_ac.sp, GN driven by I_B plus an
   ac current, outputs held, tt, schematic), beta_a over beta_b stepped by
   0.312 % from code 15 to 16 at 100 kHz and by 2.215 % at 10 MHz in the
   low-power range, against 0.391 % for one LSB. Each of these segments is
   now a single device at the unit's length, so it keeps the unit's delay.
   At the scaled widths of 2.5, 1.25 and 0.63 um the segments read 3.87,
   1.84 and 0.89 LSB in the same bench, because a narrow device carries
   less current for its width. Widths of 2.58, 1.35 and 0.70 um bring every
   step from code 14 to 18 to 0.388 to 0.395 % at 100 kHz and 10 MHz in both
   ranges, within 3 deg of phase at 10 MHz. The weights bench (extracted
   core, tt, ss_125_3v0 and ff_m40_3v6, both ranges) then gives a largest
   segment error of 0.076 LSB (ff_m40_3v6, hs = 0) and spans of -6.26 to
   -6.22 % and 5.78 to 5.89 %. The narrow devices sit in the middle row of
   the unit array beside the 16 and 8 LSB units, and the eleven places that
   the strings freed hold dummies.

Gate lines of side a beside the drains
   The extracted core turned about 1 % of the common-mode current into
   differential current at 10 MHz, almost wholly in quadrature, and CMRR at
   10 MHz fell from 54.8 dB on the schematic to 39.9 dB (hs = 0, rejection
   bench, tt, code 16). Averaging the extracted capacitance of every pair of
   mirrored nets in a copy of the netlist brought it to 51.1 dB, and
   averaging those on DA and DB alone to 52.3 dB. In the first group's unit
   array the gate line of each side runs at one end of every unit, and its
   pad sits beside the end of the strip that passes it. Side a had its pads
   at the drain end of every row and side b at the source end, so DA coupled
   30.0 fF to N17 and 3.0 fF to S17, and DB 19.1 fF to N18 and 14.0 fF to
   S18. The lower two rows keep that order and the upper two swap it, which
   gives DA 24.0 fF to N17 and DB 25.7 fF to N18, with the other couplings
   of DA and DB within 1.3 fF of each other. CMRR at 10 MHz is now 51.7 dB
   at hs = 0 and 60.2 dB at hs = 1 (54.8 and 61.8 dB on the schematic).
   Two smaller terms are left. The source straps of side b are larger (S4
   548 um2 against 398 um2 for S3), because the section-4 heads of legs 4
   and 18 sit 21.4 um further out than a mirror of side a, and averaging the
   source nets' capacitance moves the 10 MHz residual from 0.0022 - 0.0015j
   to 0.0024 + 0.0001j (hs = 0). A wider space of 4 um between the top
   source level (S4) and the VDD rail took S4's coupling to VDD from 6.2 to
   3.2 fF, but moved CMRR at 10 MHz only from 51.7 to 52.2 dB at hs = 0 and
   from 60.2 to 59.6 dB at hs = 1, so it was taken back. The wiring of the
   trim nets, on side a only, adds an in-phase 0.0013, since with every
   mirrored capacitance averaged and the trim nets' wiring left out the
   residual is 0.0015. The schematic core itself leaves 0.0019 + 0.0003j at
   10 MHz, from the trim switches and segments on XA.

Trim net beside GN in the trim row
   In the middle row of the second group, which holds only trim segments
   and dummies, the 2 LSB net took the free track next to the GN gate track
   and coupled 8.9 fF to GN, so GN reached XA through that segment at every
   code that uses it. VSS now takes that track in this row and shields GN,
   which leaves B1 3.1 fF to GN. CMRR at 10 MHz moved from 51.7 to 52.0 dB
   (hs = 0) and from 60.2 to 60.5 dB (hs = 1) on the matched part, and from
   47.8 to 48.4 dB (hs = 0) on sample 6, which holds code 15 (rejection
   bench, tt, extracted).

Bypass-switch tracks of matched legs of unequal length
   The Metal3 tracks from each leg's fourth section to its bypass switch
   were all 3 um wide, but the fourth sections sit at different distances
   from the switches on either side, and their current is in series with
   the 30 to 60 Ohm switches in the high-speed range. Measured from the
   fourth section's drop to the switch's drain contacts (legs, extracted
   core), T17_3 and T18_3 had 3.33 and 2.42 Ohm, T3_3 and T4_3 1.88 and
   1.01 Ohm, and T5_3 and T6_3 7.77 and 7.77 Ohm, a worst difference of
   0.91 Ohm. The stretch from the switch to the drop, with the drop down to
   the section's head, now has the same squares for both legs of a pair:
   the longer leg keeps 3 um, the other is narrowed (T18_3 1.94 um, T4_3
   0.84 um, T6_3 2.98 um), and the via rows keep the full band. The same
   bench then gives 3.33 and 3.19, 1.88 and 1.86, and 7.77 and 7.78 Ohm, and
   its figure leg_mismatch_ohm, which now covers these tracks, stays at
   0.197 Ohm from the source straps.

Whole buffer
------------

Function error of 6.30 % (hs = 1) and 4.28 % (hs = 0)
   Bench tran, tt, schematic, against a limit of 3 %. A fit of the error of one
   output gives a dc offset of 3.37 uA on both outputs, a differential gain
   error of 1.5 to 2.3 %, a common-mode leak of 0.6 uA and a second harmonic of
   0.4 uA. The first-group devices sat at different VSD (M17 0.94 V, M3 0.61 V,
   M5 1.95 V at tt), so channel-length modulation skewed alpha and alpha/2.
   This is attempt 1 on the function rows.

Function rows met after the CMFF second pass
   With the diode cascodes, the M13 level shift and the exact half-leg
   ratio, bench tran gives 1.34 % (hs = 0) and 0.51 % (hs = 1) at tt on the
   schematic. This is attempt 2 on the function rows.

Trim bench of 33 to 46 s a run
   Every operating point of the whole buffer met a singular matrix in the
   NMOS cascode bias replica and fell back to gmin stepping (974 iterations),
   and each reset re-read the whole netlist. The search now moves its
   conditions with alter instead of a reset.

Trim bench still near 40 s a run with alter
   Each of the fourteen operating points still started from zero and fell
   back to gmin stepping. A short run now finds the operating point at
   midscale and the search conditions, and its node voltages are the
   nodesets of the search run, which brings one sample to 15 s (trim, tt,
   hs = 0, two samples at once). Nodesets on device-internal nodes are
   refused by ngspice and are left out.

Trim bench without the input stage and bias generator
   signoff hands a command bench the netlist of its own cell only. The search
   driver includes the other blocks from the top level's own includes when the
   netlist does not define them.

Comparisons in ngspice let lines
   A ">" inside a let line is read as output redirection, which silently wrote
   files and returned wrong settling times. Comparisons in let lines use gt.

Startup bench stopped at ff_m40_3v6 with a time step too small
   In the sign-off run the supply ramp stopped near 2 V (7.05 us, hs = 1)
   with ngspice reporting trouble at IREF, while the bias stacks were
   turning on. A maximum step of 10 ns moved the stop to the other range
   (7.59 us, hs = 0), and rshunt or a lower gmin did not remove it. With
   RELTOL 1e-4 both ranges settle at every corner (startup, schematic), so
   the startup deck now runs at that tolerance.

Startup bench gave a figure for a buffer with VBN tied to VSS
   Its end check asked only that ina rest between 0.4 and 1.3 V and that the
   output carry less than 0.25 I_B, and with no input current a buffer
   whose sinks never turn on rests there too: the copy with VBN tied to VSS
   printed 0 us (startup, ss_m40_3v0, low power, extracted). At 40 us the
   bench now steps 0.4 I_B into ina and out of inb, and prints a figure only
   when both outputs follow within 5 %. The copy with VBN tied then passed
   0.03 of the step at outa and prints no figure, while the design passes
   0.9999 at both outputs (same run).

Per-side cascode bias with the triode device at the old size
   The first cut of the per-side bias kept M37A and M37B at 7.2 um by
   0.5 um with a diode at the M52 density. Deep in triode, M37A dropped
   almost nothing, so VBPCA sat too high and M17 fell 138 to 211 mV into
   triode at ff_125_3v6 (make headroom, schematic). A narrower triode device
   alone moved the margin from M52 to M17 far more at high speed than at
   low power, because its drop grows with the current. The diode went to a
   tenth of the M52 density, whose extra overdrive grows like Vdsat17, the
   triode device to 2 um by 0.5 um, and the bias leg got a fifth section
   that stays in at low power only.

Segment weights lost between operating points
   The weights bench kept each code's output in a vector, but every op
   opens a new plot, and the vectors of earlier codes were no longer found.
   The readings are now kept in a list variable, which lives outside the
   plots.

Own layout measurements not read by the sign-off
   The rule and leg-metal scripts printed "name value", which the sign-off
   does not read as a figure. They now print "name = value", like the decks.

Well loop reversed in a stand-in read as a pass
   With the loop's sign reversed in a behavioural stand-in, the well bench
   read 227.7 deg at the unity crossing. A bias point now counts only when a
   crossing was found and its margin is 180 deg or less, and the bench prints
   its figure only when all three bias points count.

Core weights bench without an operating point at the IREF crossings
   make crossings found no operating point for the weights bench at tt with
   IREF at 8 uA (hs = 1) and 12 uA (both ranges). Gmin and source stepping
   met a singular matrix at the internal nodes of the rppd sections at the
   bench's tight tolerances. A 1e12 Ohm shunt on every node (option rshunt),
   as in the trim bench, lets all twelve crossing runs converge, and the
   three rows are met there (weights, extracted core).

Headroom operating point lost at ss_m40_3v0 with best-case passives
   After the bias cell was split into its open variant and a wrapper, the
   headroom deck found no operating point at ss_m40_3v0 with best-case
   passives, hs = 1, at rest (singular matrix at the rppd internal nodes,
   then gmin and source stepping failed). The deck now sets a 1e12 Ohm
   shunt on every node, as the trim and weights benches do, and every
   corner, crossing and case converges.

Leg metal figures refused by the sign-off
   The first sign-off run refused the leg-metal figures, because the bench
   names the core as its cell while the script read only the GDS, so the
   figures could belong to another drawing. Both layout scripts now read the
   extracted netlist that the sign-off hands over and fail unless it holds
   the GDS's top cell, and the leg-metal script also unless every leg's node
   is one of its nets.

Layout build lost a PCell module when two faults were built at once
   In a sign-off run the two planted layout faults were built side by side,
   and one build stopped in the kit's PCell loader with a missing file. The
   loader writes each PCell module to the temporary folder under a fixed
   name and deletes it after the import, so the two builds raced on one
   file. Each build now loads the library through its own temporary folder,
   and three builds at once gave the same GDS as one.

Typical table and crossings report stopped by a sweep over both ranges
   make sim and make crossings run each bench in both ranges, and signoff sim
   then judges a row of one range in the other (bandwidth_hs at hs = 0) and
   exits with 1, which stopped both scripts before they wrote anything. The
   scripts no longer read the exit status. The typical table fails unless
   every bench printed its figures in both ranges, and the crossings report
   fails when a run gave no value.

CMRR above 100 kHz on the extracted core
   The held-code CMRR of the matched part at tt with code 16 (rejection
   bench) was, before the gate lines of the first group were drawn
   symmetric and after that and the GN shield in the trim row:

   ==========  ===================  ========  ========  ========
   Range       Core                 100 kHz   1 MHz     10 MHz
   ==========  ===================  ========  ========  ========
   low power   schematic            96.2 dB   76.0 dB   54.8 dB
   low power   extracted, before    84.9 dB   64.2 dB   39.9 dB
   low power   extracted, after     97.1 dB   77.8 dB   52.0 dB
   high speed  schematic            100.4 dB  84.0 dB   61.8 dB
   high speed  extracted, before    92.9 dB   73.3 dB   51.1 dB
   high speed  extracted, after     99.5 dB   82.3 dB   60.5 dB
   ==========  ===================  ========  ========  ========

   Both extracted rows hold the single-device trim segments. The common-mode
   current at one output reaches 1/sqrt(2) of the input's at 5.20 MHz in the
   low-power range and 11.38 MHz at high speed (second group's pole,
   extracted, tt), and above it the symmetry of the two sides alone keeps it
   out of the differential signal. At the other corners in the low-power
   range the matched part gives 50.7 dB (ss_125_3v0) to 53.1 dB
   (ff_m40_3v6) at 10 MHz, and 58.7 dB (ss_125_3v0) or more at high
   speed, where the second group's pole lies between 9.3 and 12.8 MHz.
   Mismatch samples 1 to 6 at tt (rejection bench, extracted) give 48.4 dB
   or more at 10 MHz in the low-power range (sample 6, which holds code 15)
   and 51.7 dB or more at high speed.

Rejection sweep stopped by the trim bench's sign check
   The first rejection run at hs = 0 failed, because the differential gain
   turns past 90 deg within the sweep to 100 MHz and the trim bench's CMRR
   refuses a gain with a negative real part. The rejection bench now holds
   only the sweep's first point, at 10 kHz, to a positive real part, which
   still fails a reversed differential path.

Trim bench of 21 to 75 s a run
   The clean-clone CI run spent 20,881 s of ngspice time on the trim
   bench's 300 runs. One run alone (trim, tt, hs = 0, sample 1, extracted
   core) took 21.3 s: 4.6 s for the start point and 16.7 s for the search
   run, where three of the ten operating points (codes 20 and 18) fell back
   to dynamic gmin stepping at 3.4 to 4.6 s each, against 0.3 s for the
   others. At the other corners each held-code operating point also started
   from the 27 C nodesets and fell back. Every operating point now starts
   from a converged neighbour. Each search step is one DC sweep from
   midscale, where the
   nodesets hold, through a ramp of the trim pins to the trial code and
   then the common-mode step, with both inputs fed from one swept source.
   The start run solves the run's own conditions too, and the AC runs start
   from there. KLU solves every matrix in half the time. The codes and the
   100 kHz figures of samples 1 to 30 at tt, hs = 0, and at ff_125_3v6,
   hs = 1, equal those of the design's 200-sample table within 0.005 dB
   (trim, extracted core), and samples 6, 15 and 16 at tt (hs = 1),
   ss_125_3v0 and ff_m40_3v6 (both ranges) equal the old bench's within
   0.0002 dB.

   ============  ==  ==============  =============  ======================
   corner        hs  before, alone   after, alone   after, three at once
   ============  ==  ==============  =============  ======================
   tt            0   21.3 s          8.0 s          9.9 s, at most 12.2 s
   tt            1   34.2 s          9.1 s          16.2 s, at most 23.6 s
   ss_125_3v0    0   24.9 s          8.6 s
   ss_125_3v0    1   34.7 s          10.1 s
   ff_125_3v6    0                                  9.8 s, at most 11.5 s
   ff_125_3v6    1                                  12.7 s, at most 21.5 s
   ============  ==  ==============  =============  ======================

   Times are one run's ngspice time (trim, sample 1, extracted core), one
   thread a run on a machine shared with other work. The last column is
   the mean and the longest of samples 1 to 30, and the mean of those 120
   runs is 12.2 s. Before, three runs at once took 23 to 75 s.

Code ramp of eight steps fell back to gmin stepping
   With the trim pins ramped in eight steps, four of the five search steps
   of sample 6 (trim, tt, hs = 0), those that turn the top bit off and the
   lower bits on, fell back to gmin stepping inside the sweep and took
   13.6 s. Sixteen steps need no fallback (3.0 s for the search run), and
   thirty-two took 4.1 s.

KLU refused nodesets between rppd sections
   With KLU, every sweep of the search stopped at its first point because
   KLU cannot add the matrix entry that a nodeset needs on some nodes
   between rppd sections of the bias cell (T29_1, T37A_1 and others). KLU
   also found the start point of sample 16 (tt, hs = 0) singular, and gmin,
   true gmin and source stepping all failed. A 1e12 Ohm shunt on every node
   (option rshunt), as the weights and headroom decks have, cures both, and
   the 1 MHz figure of sample 1 moved by 0.0003 dB.

Range switch folds the operating point
   A DC sweep of the range pin from the low-power to the high-speed range
   fell back to gmin stepping twice in every run in the high-speed range,
   with 16, 32 or 64 steps and with itl2 at 200 or 500. The HS inverter and
   the range switches make the solution jump, so no sweep crosses them. A
   run in the high-speed range solves its own conditions from nothing, as
   the start point does, and a run in the low-power range carries the start
   point to its temperature and supply in eight steps.

Held-code operating points at another code fell back to gmin stepping
   From the midscale nodesets at the run's conditions, the AC operating
   point at a held code of 15 or 17 fell back to gmin stepping in every
   sample tried (tt hs = 1 samples 15 and 16, ff_m40_3v6 hs = 0 sample 6).
   The trim segments' own nodes swing by up to 0.7 V when a bit flips, and
   the nodeset held them at midscale. Nodes that move by more than 10 mV
   between midscale and code 15, which flips every bit, now get no nodeset,
   and those operating points converge directly with the same gains to six
   digits. The model bench's sweep and core block use the same rule.

One search serves both ranges only in one run
   The search runs at 27 C, 3.3 V and hs = 0 for both ranges of a corner
   and sample, so a run in each range repeats it. A run's figures are
   judged under the range of that run, and the rows cmrr, cmrr_untrimmed
   and cmrr_own_code ask for trim.cmrr_db and trim.cmrr_untrimmed_db in
   both ranges, so an hs = 0 run cannot print the high-speed figures in
   their place. Runs in separate folders, at once, cannot share a search
   without one waiting for the other. Both runs keep their own search.

Model bench of 450 s a run
   The clean-clone CI run spent 4,500 s of ngspice time on the model
   bench's 10 runs. The sweep's 64 operating points all started from the
   midscale nodesets, and those at codes far from midscale fell back to
   gmin stepping, as did the core block's at its segment codes. Both now
   leave out the nodes that the code moves, the whole buffer's start point
   takes the trim bench's ramp, and the core block decks use KLU with the
   shunt. A run alone took 305 s before and takes 69 s now (model, tt,
   hs = 0, extracted core), and 77 to 81 s with two or three at once (tt,
   ss_125_3v0 and ff_m40_3v6 at hs = 0, tt and ss_125_3v0 at hs = 1). Of
   that, about 21 s go to the block runs, 23 s to the real-number model's
   own run in Icarus, 4 s to the start point and 30 s to the sweep.
   model_agreement reads 0.035613 % against 0.035614 % before at tt,
   hs = 0, and 0.041426 % against 0.041370 % at ss_125_3v0, hs = 0.

Odd codes of the model sweep fell back to gmin stepping at ss_125_3v0
   With every segment's nodes left free, the sweep at ss_125_3v0, hs = 1,
   fell back to gmin stepping at all 16 odd codes, twice each, and took
   144 s. With the first bit's segment at its on-state voltages the odd
   codes converge directly and the even ones fall back. The sweep now runs
   the even codes first, ends that run with a ramp from midscale to code 17,
   and runs the odd codes from that point, with the nodes that only the
   other bits move still left free. Neither run falls back at tt or
   ss_125_3v0 in the high-speed range (model, extracted core), and the
   sweep takes 30 s.

Model and search logic
----------------------

Model 0.18 % off the transistors at code 31 with two poles
   The first model had only the input and diode poles, and its A_cd missed the
   whole buffer's by 0.18 % of the differential gain at code 31 (model bench,
   tt, low power, extracted core). The real parts agreed within 0.005 %, while
   the transistors' A_cd carried an imaginary part of 1.3e-3 to 2.0e-3 at
   100 kHz. It comes from the second group, whose 64 large units load GN with
   a pole near 6.5 MHz in the low-power range, so the subtracted half current
   lags. The model now mirrors the summed half currents behind a second-group
   pole, measured in the core's block run from side b's copy of a current
   pushed into DA, and the error fell to 0.088 % (same bench and corner).

Segment weights from the second group's supply current
   The core's block run splits the first and second groups through the second
   group's current in its own VSS source. That current also moves a little
   with the code in ways the mirror equations do not hold, and the 1 LSB
   segment came out 3.5 % heavy (1.067 against 1.031 LSB from the output
   difference, model bench's core block run, tt, low power, extracted core). Each segment's weight is now read from the
   change of the output difference that it makes, which is what the trim
   moves. The 1 LSB segment, eight units in series, also lags the fixed part
   with a pole near 0.9 MHz, so each segment got its own pole.

Diode pole counted twice in the segment lag
   The segment readings of the block run already hold the diode node's pole,
   and the model applied it again, which left an error that grew with the
   code to 0.054 % at code 31 (model bench, tt, low power, extracted core).
   The diode pole is now taken out of the segment readings with the
   second-group pole, and the worst error there is 0.036 %.

Core area read as a corner in the first datasheet table
   The first table from the sign-off run's values.csv listed the core's area
   as measured at the corner "the", because the sign-off places that figure
   at "the bounding box of cmff_core" and the generator took the first word
   of every place as its corner. A place that names no corner now counts as
   the drawing's own figure, which is also its typical value.
