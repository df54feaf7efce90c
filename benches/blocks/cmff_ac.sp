cmff core and bias, differential and common-mode ac
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 hs=1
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

* m1 drains and signal
ida DA pa {ib}
vpa pa 0 1
idb DB pb {ib}
vpb pb 0 1
iina 0 DA dc 0 ac 0.5
iinb 0 DB dc 0 ac 0.5 180
cwa DA 0 50f
cwb DB 0 50f

* the ideal sinks can drag the diode nodes far below vss while newton searches,
* which stopped the op in the low-power range, so the search starts near the answer.
.nodeset v(DA)=2.2 v(DB)=2.2

xcorebias VDD 0 DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 cmff_bias
xcore VDD 0 DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* loads
vsa OUTA oa 0
rla oa MID 1k
cla oa MID 0.2p
vsb OUTB ob 0
rlb ob MID 1k
clb ob MID 0.2p

.control
set num_threads=1
op
let vddv = v(vdd)
set vddvar = $&vddv
print v(DA) v(DB) v(OUTA) v(OUTB) v(xcore.gn) v(xcore.xsecond.xa) v(VNW) v(VBPCA) v(VBPCB) v(VBNC2)

* differential
ac dec 20 1k 3g
let ipin = i(vsb) - i(vsa)
let iload = (v(ob) - v(oa))/1k
let gain = real(ipin)
let mload = mag(iload)
let half = mload[0]/sqrt(2)
meas ac gain_diff find gain at=100k
meas ac bw_load when mload=$&half fall=1
let mpin = mag(ipin)
let halfpin = mpin[0]/sqrt(2)
meas ac bw_pin when mpin=$&halfpin fall=1

* common mode at codes 0, 16 and 31
alter iina acmag=1
alter iinb acmag=1
alter iinb acphase=0
alter vt4 dc=0
ac lin 1 100k 100k
let acd_0 = real(i(vsb) - i(vsa))
print acd_0
alter vt4 dc=$vddvar
ac lin 1 100k 100k
let acd_16 = real(i(vsb) - i(vsa))
print acd_16
alter vt3 dc=$vddvar
alter vt2 dc=$vddvar
alter vt1 dc=$vddvar
alter vt0 dc=$vddvar
ac lin 1 100k 100k
let acd_31 = real(i(vsb) - i(vsa))
print acd_31

* diode node admittance, wire load removed
alter vt3 dc=0
alter vt2 dc=0
alter vt1 dc=0
alter vt0 dc=0
alter iinb acmag=0
alter cwa c=1e-18
ac dec 20 1k 3g
let zda = mag(v(DA))
let zhalf = zda[0]/sqrt(2)
meas ac pole_da when zda=$&zhalf fall=1
meas ac z_da find zda at=1k
let cda = imag(1/v(DA))/(2*pi*frequency)
meas ac c_da_100meg find cda at=100meg
let c_da_pole = 1/(2*pi*z_da*pole_da)
print c_da_pole
.endc
.end
