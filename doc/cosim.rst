Trim search against the transistors
===================================

The search logic rtl/trim_sar.sv is run once against the transistor-level
buffer at the typical corner, outside CI, by benches/trim_cosim.py. ngspice
runs the logic in Icarus through its d_cosim code model (simulation "ivlng"),
and the logic sets the trim pins of the subcircuit loumir of ip/loumir.spice
while the tester's step sources and comparison close the loop. The core is the
extracted netlist (capacitance only) of the drawn core, build/gds/cmff_core.gds,
as the sign-off hands it over. The input stages, the bias generator and the
core's bias cell are schematics, so the sign-off names the view schematic. Each
sample uses the mismatch draw of the same sample of the sign-off's trim bench,
and the code found by the logic is compared with the code that the trim bench
finds from DC operating points.

Bench
-----

The fixture is that of the trim bench. Each input is driven by a current
source with 1 MOhm and 2 pF, each output is loaded by 1 kOhm and 0.2 pF to
VDD/2 through a sensing source, and IREF comes from 10 uA with 10 MOhm. The
search runs in the low-power range (HS = 0) at 27 C and 3.3 V, set with alter
inside the run. As in the trim bench, a short run first finds the operating
point at midscale, and its node voltages are the nodesets of the search run.
The parts outside the IP are ideal:

================== ==============================================================
Part               Bench model
================== ==============================================================
Logic              trim_sar with SETTLE_CYCLES = 64 and SWAP_SOURCES = 1, inside
                   benches/cosim_tester.sv, compiled by ``iverilog -g2012``
Clock and start    50 MHz clock, reset for 2.25 clocks, start one phase later, all
                   from cosim_tester.sv in the same Icarus run
Logic levels       dac_bridge from 0 to 1.2 V with 1 ns edges
Level shifter      B-source that scales the 1.2 V level to VDD, then 1 kOhm into
                   each trim pin
Step sources       B current sources into INA and INB, +12.5 uA (20 % of I_B)
                   while step[0] is high and -12.5 uA while it is low, with the
                   two sources exchanged while step[1] is high
Readings           1 V per mA of the current into OUTA minus the current into
                   OUTB, held in one slot for each step (a 1 mS gate into 1 pF)
Comparator         B-source, high while the held sum exceeds -97.7 nA, then an
                   adc_bridge at 0.6 V into compare
================== ==============================================================

The held sum is the reading at +20 % minus the reading at -20 %, added over
the normal and the swapped order of the sources. Its threshold is -1/2 LSB of
the expected response (48.8 nA, with 1 LSB = 0.4 I_B / 256) for each of the
two orders.

A phase is 64 clocks (1.28 us) and a trial is four phases. The search takes 20
phases, and done rises at 27.0 us. The tester times each phase from the change
of step and samples for two clocks that end six clocks before the phase does.
The margin is needed because the logic samples compare at the end of the
trial's last phase through a two-stage synchroniser, and because the logic's
outputs reach the analog side 25 ns after their time in Icarus. Because every
output is delayed alike, the reading is taken 120 ns before the end of each
phase on the analog side too. The settling figure is the change of the reading
over the fifth of a phase (256 ns) before it, in LSB of the response.

The transient uses method=gear, RELTOL 1e-4, VNTOL 1 nV and ABSTOL 1 fA, with
a largest step of 20 ns. At RELTOL 1e-5 the transient of the nominal draw
stopped with "timestep too small" at the first or second change of code (at an
internal node of a trim segment that was off, at HS or at the reading node),
with and without a 1e12 Ohm shunt on every node and with ABSTOL 1 fA or 1 pA. The agreement of every
trial's response with the operating points of the trim bench (RELTOL 1e-6)
below shows the accuracy at RELTOL 1e-4.

The output delay of d_cosim is 25 ns, longer than the largest step. With the
default of 1 ns, d_cosim cuts an accepted step back to each output of the
logic, and where ngspice then landed before that output, the Icarus shim
reported "time reversal". The bench fails on that message, and it failed two
of the 30 runs of a first pass (samples 15 and 22, at 6.41 and 12.81 us). With
the longer delay no step is cut, and every output of the logic reaches the
analog side exactly 25 ns late.

Runs
----

crossings/cosim.toml includes signoff/loumir.toml and adds the command benches
cosim, cosim_sources and cosim_unswapped with their rows. The runs were::

    signoff sim crossings/cosim.toml cosim --corner tt --samples 30 -j 3
    signoff sim crossings/cosim.toml trim --corner tt --samples 30 -j 3
    signoff sim crossings/cosim.toml cosim_sources cosim_unswapped --corner tt --samples 3 -j 3

Every run's header loads mos_tt_mismatch with ``.option seed=N``, where N is
the sample number, in both benches, and the cosim bench printed the same N
from SIGNOFF_SEED. The trim bench ran each sample in both ranges, and both
runs of every sample found the same code, since the search always runs in the
low-power range. The cosim runs took 42 to 69 s of ngspice CPU time each (the
start point and the search), and 8.8 min of wall time for the 30 samples on
three cores. The 60 runs of the trim bench took 12.8 min of wall time.

Results
-------

The logic found the same code as the trim bench on every sample. The closest
margin is the summed response of the trial nearest to its threshold, less the
threshold, in LSB for each pair of steps, and a positive margin keeps the bit.
The response difference is the largest difference over the five trials between
the logic's reading (normal order) and the trim bench's operating points at
the same trial code.

====== ==== ============ ============ ====== ============== ===================
Sample Seed Code, logic  Code, trim   Agree  Closest        Largest response
            (d_cosim)    bench               margin (LSB)   difference (LSB)
====== ==== ============ ============ ====== ============== ===================
1      1    16           16           yes    0.250          0.0017
2      2    16           16           yes    -0.155         0.0016
3      3    16           16           yes    -0.112         0.0015
4      4    16           16           yes    0.197          0.0017
5      5    16           16           yes    0.201          0.0014
6      6    15           15           yes    0.258          0.0014
7      7    16           16           yes    -0.328         0.0015
8      8    16           16           yes    0.059          0.0018
9      9    16           16           yes    -0.136         0.0014
10     10   16           16           yes    0.228          0.0016
11     11   16           16           yes    -0.444         0.0016
12     12   16           16           yes    0.157          0.0018
13     13   16           16           yes    0.304          0.0014
14     14   16           16           yes    -0.234         0.0015
15     15   15           15           yes    -0.035         0.0015
16     16   17           17           yes    0.100          0.0014
17     17   15           15           yes    -0.115         0.0014
18     18   17           17           yes    0.198          0.0014
19     19   16           16           yes    -0.170         0.0017
20     20   16           16           yes    0.212          0.0017
21     21   16           16           yes    0.448          0.0015
22     22   16           16           yes    0.104          0.0017
23     23   15           15           yes    -0.096         0.0017
24     24   16           16           yes    -0.012         0.0015
25     25   16           16           yes    -0.477         0.0016
26     26   16           16           yes    -0.257         0.0016
27     27   16           16           yes    -0.203         0.0016
28     28   16           16           yes    0.110          0.0016
29     29   15           15           yes    -0.228         0.0013
30     30   16           16           yes    0.411          0.0016
====== ==== ============ ============ ====== ============== ===================

The nearest decision is sample 24 at code 17, whose response was -49.97 nA in
the logic's run and -50.00 nA in the trim bench, both about 1.1 nA below the
threshold of -48.8 nA, and both dropped the bit. Every closest margin is at
least six times the largest response difference (0.0018 LSB), which leaves no
decision that the two benches could take differently. On every sample the readings changed by at most 0.0028 LSB over
the last fifth of a phase (row cosim_settling, at most 0.1 LSB), and the bit
kept by the logic matched the tester's comparison in every trial (row
cosim_decisions). The 28 samples that ran in the first pass found the same
codes there.

Step-source mismatch
--------------------

The benches cosim_sources and cosim_unswapped give the first step source a
gain of 1.005 and the second 0.995. The mismatch puts 2 x 12.5 uA x 0.005 of
differential current into the inputs at each step, which moves the response
of one order by 250 nA (2.56 LSB).

====== ===================== ====================== ======================
Sample Equal sources         1 % apart, swapped     1 % apart, not swapped
====== ===================== ====================== ======================
1      16                    16                     18
2      16                    16                     19
3      16                    16                     19
====== ===================== ====================== ======================

With the sources swapped, the first trial of sample 1 read +225.6 nA in the
normal order and -274.5 nA in the swapped order, against -24.4 nA in each
order with equal sources. The two shifts of 250.1 nA cancel in the sum, and
the closest margins are those of equal sources within 0.00001 LSB. Without the swap
the code moves up by two or three, as the shift of 2.56 LSB predicts.

Not run
-------

The search ran at tt only, with the extracted core and schematic blocks, and
never on the all-schematic view. No other corner, supply or temperature was
run, because the search is defined at 27 C and 3.3 V in the low-power range,
and the held-code CMRR of these codes is the trim bench's. The logic ran as
RTL in Icarus, not as the gate-level netlist of its flow, and the level
shifter, step sources, sample-and-hold and comparator are ideal bench parts.
Equal sources were not run without the swap, and the mismatched sources ran
on samples 1 to 3 only. Clock rates other than 50 MHz, settling times other
than 64 clocks, samples beyond 30 and the Verilator route of d_cosim were not
run.
