biasgen start-up on a 10 us supply ramp with the reference present

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param hs=1
.param vtopn=0.8

.include ../../ip/biasgen.spice

* hs follows the supply so that the logic level is valid during the ramp
Vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 10u
Rref iref 0 10Meg
Vhs hsdrive 0 pwl(0 0 10u {hs*vdd})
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
Vtopp vdd topp1 pwl(0 0 10u 0.5)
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
tran 10n 20u
let unitn = -i(vtopn)/4
let unitp = -i(vtopp)/6
let last = length(time) - 1
let unitn_end = unitn[last]
let unitp_end = unitp[last]
let ramp_end = 10u

* last time outside the band, from the end of the ramp
* A negative value means the signal was settled before the ramp ended.
let badn = abs(unitn - unitn_end) gt 0.01*unitn_end
let badp = abs(unitp - unitp_end) gt 0.01*unitp_end
let badvbn = abs(v(vbn) - v(vbn)[last]) gt 5m
let badvbnc = abs(v(vbnc) - v(vbnc)[last]) gt 5m
let badvbp = abs(v(vbp) - v(vbp)[last]) gt 5m
let badhsb = abs(v(hsb) - v(hsb)[last]) gt 5m
let settle_unitn = vecmax(badn*time) - ramp_end
let settle_unitp = vecmax(badp*time) - ramp_end
let settle_vbn = vecmax(badvbn*time) - ramp_end
let settle_vbnc = vecmax(badvbnc*time) - ramp_end
let settle_vbp = vecmax(badvbp*time) - ramp_end
let settle_hsb = vecmax(badhsb*time) - ramp_end

echo results
print unitn_end unitp_end
print settle_unitn settle_unitp settle_vbn settle_vbnc settle_vbp settle_hsb
.endc

.end
