* regulated common-gate input stage, one side
.subckt rgc VDD VSS IN FB D VBN VBNC VBP

* common gate
* gm1 of 3.4 mS at 250 uA, minimum l to keep cgs off the input
xm1 D gate IN VSS sg13_hv_nmos w=120u l=0.45u ng=12

* regulation amplifier
* vgs7 of 0.83 V at 25 uA, sized as one unit nc
xm7 gate FB VSS VSS sg13_hv_nmos w=10u l=1u ng=1
* two unit p, 2 iu
xm9_1 gate VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
xm9_2 gate VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1

* compensation
* returned to vss, the reference of the input node, to keep supply ripple off the m1 gate
* 0.3 pF for a 65 MHz crossover, a quarter of the input pole, because cgs1 adds lag there
xcc comp VSS cap_cmim w=14u l=14u
* about 7.8 kOhm, a zero near 70 MHz that gives back the lag of cgs1 and the clamp.
* it is set for the low-power loop, whose crossover sits lowest under the zero.
xrz gate comp VSS rppd w=1u l=30u

* overload clamp
xclamp IN gate VSS input_clamp

* bias sink
* 20 unit n for i_b
xm15_1 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_2 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_3 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_4 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_5 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_6 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_7 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_8 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_9 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_10 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_11 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_12 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_13 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_14 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_15 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_16 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_17 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_18 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_19 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
xm15_20 sink VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1

* sink cascode
* 20 unit nc on the shared sink node
xm15c_1 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_2 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_3 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_4 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_5 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_6 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_7 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_8 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_9 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_10 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_11 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_12 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_13 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_14 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_15 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_16 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_17 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_18 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_19 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
xm15c_20 IN VBNC sink VSS sg13_hv_nmos w=10u l=1u ng=1
.ends rgc

.subckt input_clamp IN GATE VSS
* 30/0.5 um holds i_b near 1.2 V slow and cold once GATE is at vss, and leaks under
* 0.1 nA at 125 C with GATE one vgs1 above IN. its gate capacitance to IN costs the
* loop about 0.1 degree. the well sits on IN, so there is no body effect.
xmclamp VSS GATE IN IN sg13_hv_pmos w=30u l=0.5u ng=3
.ends input_clamp
