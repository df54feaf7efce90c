* behavioural stand-in for the bench measurement tests
* figures are set by the test header: gain, pole, zin_a, zin_b, zout_a, zout_b,
* loop_pole_a, loop_pole_b, idd_lp, idd_hs, settle_tau, start_level

.subckt loumir VDD VSS INA INB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
rtie IREF VSS 100k
rhs HS VSS 1meg
rbias VDD nbias 1k
cbias nbias VSS {settle_tau/1k}

rina INA ina_sense {zin_a}
vina ina_sense ina_src 0
bina ina_src VSS v = {start_level}*v(nbias)/{vdd}
rinb INB inb_sense {zin_b}
vinb inb_sense inb_src 0
binb inb_src VSS v = {start_level}*v(nbias)/{vdd}

bpa VSS na i = 0.5*(i(vina) - i(vinb))
rpa na VSS 1k
cpa na VSS {1/(6.283185307*1k*pole)}
bpb VSS nb i = 0.5*(i(vinb) - i(vina))
rpb nb VSS 1k
cpb nb VSS {1/(6.283185307*1k*pole)}

vmid_ref out_ref VSS {vdd/2}
bouta OUTA VSS i = gain*v(na)/1k
routa OUTA out_ref {zout_a}
boutb OUTB VSS i = gain*v(nb)/1k
routb OUTB out_ref {zout_b}

bsupply VDD VSS i = {idd_lp} + ({idd_hs} - {idd_lp})*v(HS)/{vdd}
.ends loumir

.subckt loumir_open VDD VSS INA INB FBA FBB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WELLD WELLG
rtie IREF VSS 100k
rhs HS VSS 1meg
routa OUTA VSS 1meg
routb OUTB VSS 1meg

gfa VSS la1 FBA VSS 1m
rla1 la1 VSS 100k
cla1 la1 VSS {1/(6.283185307*100k*1meg)}
gla VSS la2 la1 VSS 1m
rla2 la2 VSS 1k
cla2 la2 VSS {1/(6.283185307*1k*loop_pole_a)}
ela ina_src VSS la2 VSS -1
vsensea INA ina_in 0
rina ina_in ina_src {zin_a}

gfb VSS lb1 FBB VSS 1m
rlb1 lb1 VSS 100k
clb1 lb1 VSS {1/(6.283185307*100k*1meg)}
glb VSS lb2 lb1 VSS 1m
rlb2 lb2 VSS 1k
clb2 lb2 VSS {1/(6.283185307*1k*loop_pole_b)}
elb inb_src VSS lb2 VSS -1
vsenseb INB inb_in 0
rinb inb_in inb_src {zin_b}

* well loop: 100 well_gain (1 + well_ka i(INA) + well_kb i(INB)) over two poles
bwell VSS w1 i = 1m*{well_gain}*(1 + {well_ka}*i(vsensea) + {well_kb}*i(vsenseb))*v(WELLG)
rw1 w1 VSS 100k
cw1 w1 VSS {1/(6.283185307*100k*well_p1)}
gw2 VSS w2 w1 VSS 1m
rw2 w2 VSS 1k
cw2 w2 VSS {1/(6.283185307*1k*well_p2)}
ew3 WELLD VSS w2 VSS -1
.ends loumir_open
