cmff core and bias, n-well buffer step response
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 hs=0
.param iu={hs > 0.5 ? 12.5u : 3.125u}
.param ib={20*iu}
.include ../../ip/cmff_bias.spice
.include ../../ip/cmff_core.spice

vdd VDD 0 {vdd}
vmid MID 0 {vdd/2}
vhs HS 0 {hs*vdd}
vhsb HSB 0 {(1-hs)*vdd}

* code 16
vt4 TRIM4 0 {vdd}
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0

* wide-swing bias, unit n drain near vdsat + 0.15 v
ibn VDD VBN {iu}
xbc VBN VBNC bm 0 sg13_hv_nmos w=10u l=1u
xbn bm VBN 0 0 sg13_hv_nmos w=10u l=2u
ibc VDD VBNC {iu}
xbd VBNC VBNC bd 0 sg13_hv_nmos w=10u l=1u
xbt bd VBNC 0 0 sg13_hv_nmos w=1.5u l=2u

* m1 drains
* common-gate stand-ins for m1. an ideal sink lets newton pull the diode node far
* below vss, and the op then failed at ff_m40_3v6.
xm1a DA VG1 SA 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b DB VG1 SB 0 sg13_hv_nmos w=120u l=0.45u ng=12
vg1 VG1 0 1.6
ida SA 0 {ib}
idb SB 0 {ib}

xcorebias VDD 0 DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 cmff_bias
xcore VDD 0 DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* loads
rla OUTA MID 1k
rlb OUTB MID 1k

* 1 ua is pulled from the well for 2 us, and a rebound above the settled level
* after the first dip would show ringing.
iprobe VNW 0 dc 0 pulse(0 1u 1u 1n 1n 2u 10u)

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 2n 5u
let well = v(VNW)
meas tran start find well at=0.99u
meas tran settled find well at=2.99u
meas tran extreme min well from=1u to=3u
meas tran rebound max well from=1.2u to=2.99u
let dc_ohm = (start - settled)/1u
let peak_mv = (start - extreme)*1000
let ring_mv = (rebound - settled)*1000
print dc_ohm peak_mv ring_mv
.endc
.end
