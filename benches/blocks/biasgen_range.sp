biasgen range change and hsb edges

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param vtopn=0.8

.include ../../ip/biasgen.spice

Vdd vdd 0 {vdd}
Iref 0 iref 10u
Rref iref 0 10Meg
Vhs hsdrive 0 pulse({vdd} 0 5u 1n 1n 20u 100u)
Rhs hsdrive hs 1k
X1 vdd 0 iref hs vbn vbnc vbp hsb biasgen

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

* unit p copies, drains 0.5 V under the supply
Vtopp vdd topp1 0.5
XP1 topp1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP2 topp1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP3 topp1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP4 topp1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP5 topp1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
XP6 topp1 vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1

* gate load of the other 56 stacks
CVBN vbn 0 3.1p
CVBNC vbnc 0 1.4p
CHSB hsb 0 2p

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 45u 0 10n
let unitn = -i(vtopn)/4
let unitp = -i(vtopp)/6

* hsb edges, 10 to 90 percent
meas tran hsb_rise_start when v(hsb)=0.1*vdd rise=1
meas tran hsb_rise_end when v(hsb)=0.9*vdd rise=1
meas tran hsb_fall_start when v(hsb)=0.9*vdd fall=1
meas tran hsb_fall_end when v(hsb)=0.1*vdd fall=1
let hsb_rise = hsb_rise_end - hsb_rise_start
let hsb_fall = hsb_fall_end - hsb_fall_start

* currents at the end of each range and the last time outside 1 percent
meas tran unitn_lp find unitn at=24.9u
meas tran unitp_lp find unitp at=24.9u
meas tran unitn_hs find unitn at=44.9u
meas tran unitp_hs find unitp at=44.9u
let window_lp = (time gt 5u) and (time lt 25u)
let window_hs = time gt 25u
let badn_lp = window_lp and (abs(unitn - unitn_lp) gt 0.01*unitn_lp)
let badp_lp = window_lp and (abs(unitp - unitp_lp) gt 0.01*unitp_lp)
let badn_hs = window_hs and (abs(unitn - unitn_hs) gt 0.01*unitn_hs)
let badp_hs = window_hs and (abs(unitp - unitp_hs) gt 0.01*unitp_hs)
let settle_n_to_lp = vecmax(badn_lp*time) - 5u
let settle_p_to_lp = vecmax(badp_lp*time) - 5u
let settle_n_to_hs = vecmax(badn_hs*time) - 25u
let settle_p_to_hs = vecmax(badp_hs*time) - 25u

echo results
print hsb_rise hsb_fall
let ratio_n = unitn_hs/unitn_lp
let ratio_p = unitp_hs/unitp_lp
print unitn_hs unitn_lp ratio_n
print unitp_hs unitp_lp ratio_p
print settle_n_to_lp settle_p_to_lp settle_n_to_hs settle_p_to_hs
.endc

.end
