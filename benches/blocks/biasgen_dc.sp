biasgen operating point and copied currents, both ranges

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param vtopn=0.8

.include ../../ip/biasgen.spice

Vdd vdd 0 {vdd}
Vddcell vddcell 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10Meg
Vhs hsdrive 0 {vdd}
Rhs hsdrive hs 1k
X1 vddcell 0 iref hs vbn vbnc vbp hsb biasgen

* unit n stacks under test
Vtopn topn 0 {vtopn}
XNC1 topn vbnc n1 0 sg13_hv_nmos w=10u l=1u ng=1
XN1 n1 vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1
XNC2 topn vbnc n2 0 sg13_hv_nmos w=10u l=1u ng=1
XN2 n2 vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1
XNC3 topn vbnc n3 0 sg13_hv_nmos w=10u l=1u ng=1
XN3 n3 vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1
XNC4 topn vbnc n4 0 sg13_hv_nmos w=10u l=1u ng=1
XN4 n4 vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1

* unit p copies, drains at vdd - 0.5 V
Vtopp topp 0 {vdd-0.5}
XP1 topp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP2 topp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP3 topp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP4 topp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP5 topp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP6 topp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1

* gate load of the other 56 stacks
CVBN vbn 0 3.1p
CVBNC vbnc 0 1.4p
CHSB hsb 0 2p

.csparam vddrange={vdd}

.control
set num_threads=1

* point 0 is the low-power range, point 1 the high-speed range
dc vhs 0 $&vddrange $&vddrange
let unitn = -i(vtopn)/4
let unitp = i(vtopp)/6
let idd = -i(vddcell)
print v(iref) v(vbn) v(vbnc) v(vbp) v(hsb) v(n1)

echo results
let unitn_hs = unitn[1]
let unitp_hs = unitp[1]
let idd_hs = idd[1]
let unitn_lp = unitn[0]
let unitp_lp = unitp[0]
let idd_lp = idd[0]
let ratio_n = unitn_hs/unitn_lp
let ratio_p = unitp_hs/unitp_lp
print unitn_hs unitp_hs idd_hs
print unitn_lp unitp_lp idd_lp
print ratio_n ratio_p
.endc

.end
