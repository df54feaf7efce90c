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
   by HSB now have at least 1.85 V of drive and drop 11 to 30 mV.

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
   node. The shunt is now 4/2 um with 1.35 pF at its internal node, giving at
   least 71 degrees at every corner.

Whole buffer
------------

Function error of 6.30 % (hs = 1) and 4.28 % (hs = 0)
   Bench tran, tt, schematic, against a limit of 3 %. A fit of the error of one
   output gives a dc offset of 3.37 uA on both outputs, a differential gain
   error of 1.5 to 2.3 %, a common-mode leak of 0.6 uA and a second harmonic of
   0.4 uA. The first-group devices sat at different VSD (M17 0.94 V, M3 0.61 V,
   M5 1.95 V at tt), so channel-length modulation skewed alpha and alpha/2.
   This is attempt 1 on the function rows.

Trim bench of 33 to 46 s a run
   Every operating point of the whole buffer met a singular matrix in the
   NMOS cascode bias replica and fell back to gmin stepping (974 iterations),
   and each reset re-read the whole netlist. The search now moves its
   conditions with alter instead of a reset.

Trim bench without the input stage and bias generator
   signoff hands a command bench the netlist of its own cell only. The search
   driver includes the other blocks from the top level's own includes when the
   netlist does not define them.

Comparisons in ngspice let lines
   A ">" inside a let line is read as output redirection, which silently wrote
   files and returned wrong settling times. Comparisons in let lines use gt.
