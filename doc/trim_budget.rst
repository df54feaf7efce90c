Trim residual budget
====================

The trim code is found once, in the low-power range at 27 C and 3.3 V, and is
held in both ranges from -40 to 125 C. The common-mode-to-differential gain
that it leaves is budgeted at one sigma, one term for each group of devices.
scripts/trim_budget.py measures each term on the schematic CMFF core and its
bias (ip/cmff_core.spice with ip/trim.spice, and ip/cmff_bias.spice) by letting
one group of devices draw mismatch at a time.

Method
------

The kit's sg13_hv MOS and rppd subcircuits take the parameter mm_ok, and an
instance with mm_ok=0 draws no mismatch. The script copies the core's netlists
into its run folder unchanged and then writes one copy per group, in which
every MOS and rppd instance outside the group gets mm_ok=0. Groups are picked
by instance-name patterns, and every run prints the patterns and the instances
that they matched.

================================ ============================================== ========= ==========
Group                            Instances                                      Count     Budget (%)
================================ ============================================== ========= ==========
First-group transistors          XM17, XM18, XM3, XM4, XM5, XM6 (all units)     80        0.064
First-group source resistors     XR17, XR18, XR3, XR4, XR5, XR6 (all sections)  24        0.05
Range bypass switches            XM23 to XM28 (all units)                       48        0.02
Second group and trim segments   XM11, XM12, XM13 units, XM11B0 to XM11B4,      105       0.10
                                 XM47 to XM51
Everything at once               every MOS and rppd instance of core and bias   326       0.14
================================ ============================================== ========= ==========

The first-group budget is the root-sum-square of its threshold term (0.04 %)
and its current-factor and length term (0.05 %). The replica legs, the well
buffer and the output cascodes draw mismatch only in the last group.

Each seed of each group is one ngspice run with mos_tt_mismatch,
res_typ_mismatch and cap_typ. The core sits on ideal bias. A unit N and unit
NC stack is fed by an ideal I_U, DA and DB are pulled by ideal I_B sources into
a node held at 1 V, and each output is loaded by 1 kOhm and 0.2 pF to VDD/2
through a sensing source. The bench's own bias devices never draw mismatch.

The run first finds the code by the product's rule at hs = 0, 27 C and 3.3 V.
The common-mode current into DA and DB is set to +20 % and then to -20 % of
I_B (12.5 uA), and the response is the differential output current (into OUTA
minus into OUTB) at the upper step minus the one at the lower step. Bits are
tried from 16 down, and a bit is kept while the response exceeds -48.8 nA,
which is half an LSB of the expected 97.7 nA. The operating points use RELTOL
1e-6, VNTOL 1 nV and ABSTOL 1 fA. The code is then held, and A_cd and A_d are
read from AC at 100 kHz in both ranges at -40, 27 and 125 C. Conditions are
moved with alter and option temp, so every reading of a run shares one
mismatch draw.

The residual is the real part of A_cd / A_d in % of alpha. At the held code
the search leaves its own residue of up to half an LSB, which the worst-case
row of the budget carries separately. Each term is therefore compared with the
residual less that residue, which is the search response at the held code
divided by 0.4 I_B. What remains is the movement of the residual with range
and temperature and the difference between the 40 % step and the small-signal
gain, and this is what the one-sigma terms allocate. The worst sample of
everything at once is compared, residue included, with 0.69 %.

Every node carries a 1e12 Ohm shunt (option rshunt), which helps the
operating points at these tolerances converge at the internal nodes of the
rppd model. On seed 1 of everything at once, a run without the shunts found
the same code and moved A_cd by about 1e-8, which is 1e-6 % of alpha.

Running the script
------------------

The script is run from the repository root::

    python3 scripts/trim_budget.py --dir /tmp/work_budget/run

================ ======================================== =================
Option           Meaning                                  Default
================ ======================================== =================
``--dir``        run folder                               build/trim_budget
``--seeds``      number of seeds                          20
``--first-seed`` first seed                               1
``--jobs``       ngspice runs at a time (1 to 4)          4
================ ======================================== =================

The ip/ netlists are read at run time and never written. Each run leaves its
deck and log as GROUP/seed_K.sp and GROUP/seed_K.log in the run folder, and the
residual of every sample goes to residuals.csv. The script exits with 1 and
prints no table when an ngspice run reports an error or aborts an analysis, or
when a figure is missing or cannot be parsed. A term over budget is printed as
over and does not change the exit status. Twenty seeds took about 6 minutes
with four runs at a time.

Result
------

This is a block run of the schematic core at tt (3.3 V) with ideal bias, over
seeds 1 to 20, made with the command above (four runs at a time, 8 minutes) on
the netlists with per-side cascode bias and single-device low-weight trim
segments. The table gives the one-sigma spread of the
residual less the search's own residue, in % of alpha.

================================ ======== ======== ======== ======== ======== ======== ======== ======== ========
Group                            hs=0     hs=0     hs=0     hs=1     hs=1     hs=1     Worst    Budget   Status
                                 -40 C    27 C     125 C    -40 C    27 C     125 C
================================ ======== ======== ======== ======== ======== ======== ======== ======== ========
First-group transistors          0.0100   0.0013   0.0116   0.0260   0.0391   0.0575   0.0575   0.064    within
First-group source resistors     0.0004   0.0000   0.0005   0.0480   0.0469   0.0453   0.0480   0.05     within
Range bypass switches            0.0000   0.0000   0.0000   0.0114   0.0132   0.0162   0.0162   0.02     within
Second group and trim segments   0.0113   0.0005   0.0173   0.0449   0.0546   0.0655   0.0655   0.10     within
Everything at once               0.0202   0.0009   0.0281   0.0746   0.0850   0.1008   0.1008   0.14     within
================================ ======== ======== ======== ======== ======== ======== ======== ======== ========

Every term is within its budget, and everything at once is 0.101 % against
0.14 %. The first-group source resistors come closest, with 0.048 % against
0.05 %. Their term appears only in the high-speed range, where three of the
four sections of each leg are bypassed, so the code found through all four
sections in the low-power range does not correct the ratio of the single
section left in circuit. Note that a one-sigma figure from 20 seeds is known
to about 16 %, so this term may lie on either side of its budget.

The full residual of the held code, the search's residue included, is given
below for reference.

================================ ======== ======== ======== ======== ======== ========
Group                            hs=0     hs=0     hs=0     hs=1     hs=1     hs=1
                                 -40 C    27 C     125 C    -40 C    27 C     125 C
================================ ======== ======== ======== ======== ======== ========
First-group transistors          0.0857   0.0947   0.1068   0.1126   0.1256   0.1432
First-group source resistors     0.0391   0.0387   0.0382   0.0684   0.0671   0.0652
Range bypass switches            0.0000   0.0000   0.0000   0.0114   0.0132   0.0162
Second group and trim segments   0.0995   0.0924   0.0846   0.0918   0.0924   0.0936
Everything at once               0.0991   0.0920   0.0889   0.0976   0.1025   0.1128
Everything at once, mean         -0.0159  -0.0216  -0.0297  -0.0305  -0.0323  -0.0343
================================ ======== ======== ======== ======== ======== ========

The untrimmed spread at the search's conditions is 0.163 % for everything at
once, well under one LSB (0.39 %), so the search found codes 16 and 17 and
mostly leaves the untrimmed error in place. The mean of everything at once
moves by 0.018 % of alpha over both ranges and temperatures, against 0.095 %
with the one shared cascode bias of the first circuit. The worst sample of
everything at once is -0.210 % (seed 7, hs = 1, 125 C) against 0.69 %.

Two hundred samples
-------------------

make mc runs the trim bench (signoff sim, trim) on 200 mismatch samples at two
points: tt in the low-power range, where the code is found, and ff_125_3v6 in
the high-speed range, the worst corner of the sign-off runs. The core is its
extracted netlist and the other blocks are schematics. Every sample's code and
its held-code CMRR at 100 kHz, 1 MHz and 10 MHz and untrimmed CMRR are in
doc/mc_samples.csv, and the histogram of the trimmed CMRR at 100 kHz is
doc/cmrr_histogram.png.

=================================== ================== ==================
Figure                              tt, low power      ff_125_3v6, high
                                                       speed
=================================== ================== ==================
Codes found                         15 to 17           15 to 17
Worst trimmed CMRR at 100 kHz       53.0 dB (sample    47.4 dB (sample
                                    88)                67)
Samples under 50 dB at 100 kHz      0                  8
Worst trimmed CMRR at 1 MHz         52.9 dB            47.4 dB
Worst trimmed CMRR at 10 MHz        44.6 dB (sample    48.3 dB (sample
                                    32)                23)
Worst untrimmed CMRR                46.0 dB            47.7 dB
RMS residual with the held code     0.108 %            0.147 %
RMS residual before trim            0.167 %            0.157 %
=================================== ================== ==================

The residual is 10^(-CMRR/20) in % of the differential gain, at 100 kHz. In
the range where the code is found, the trim takes the RMS residual from 0.167
to 0.108 %, about the RMS of the search's own rounding over one LSB (0.39 %
divided by the square root of 12, 0.113 %). In the high-speed range at the
hot fast corner the same code leaves 0.147 %, because the part of the
mismatch whose weight changes with range is not seen by the search. Every
sample holds the 40 dB rows at 100 kHz, 1 MHz and 10 MHz, with 4.6 dB to
spare at 10 MHz in the low-power range, where the second group's pole is
lowest. 8 of the 200 miss the 50 dB stretch figure at ff_125_3v6, hs = 1,
which that row does not require there. 16 samples at tt and 17 at
ff_125_3v6 took code 15, which holds all three low-weight segments.

.. image:: cmrr_histogram.png
