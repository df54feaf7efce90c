cmff core and bias, untrimmed common-mode-to-differential gain of five mismatch samples
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.temp 27
.option seed=11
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

* every copy draws its own mismatch. common-gate stand-ins for m1 keep the
* diode nodes bounded while the op is found.
xm1a1 DA1 VG1 SA1 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b1 DB1 VG1 SB1 0 sg13_hv_nmos w=120u l=0.45u ng=12
ida1 SA1 0 {ib}
idb1 SB1 0 {ib}
iina1 0 DA1 dc 0 ac 1
iinb1 0 DB1 dc 0 ac 1
xcorebias1 VDD 0 DA1 DB1 HS HSB VBN VBNC VNW1 VBPCA1 VBPCB1 VBNC2_1 cmff_bias
xcore1 VDD 0 DA1 DB1 OUTA1 OUTB1 HS HSB VNW1 VBPCA1 VBPCB1 VBNC2_1 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core
vsa1 OUTA1 oa1 0
rla1 oa1 MID 1k
vsb1 OUTB1 ob1 0
rlb1 ob1 MID 1k

xm1a2 DA2 VG1 SA2 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b2 DB2 VG1 SB2 0 sg13_hv_nmos w=120u l=0.45u ng=12
ida2 SA2 0 {ib}
idb2 SB2 0 {ib}
iina2 0 DA2 dc 0 ac 1
iinb2 0 DB2 dc 0 ac 1
xcorebias2 VDD 0 DA2 DB2 HS HSB VBN VBNC VNW2 VBPCA2 VBPCB2 VBNC2_2 cmff_bias
xcore2 VDD 0 DA2 DB2 OUTA2 OUTB2 HS HSB VNW2 VBPCA2 VBPCB2 VBNC2_2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core
vsa2 OUTA2 oa2 0
rla2 oa2 MID 1k
vsb2 OUTB2 ob2 0
rlb2 ob2 MID 1k

xm1a3 DA3 VG1 SA3 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b3 DB3 VG1 SB3 0 sg13_hv_nmos w=120u l=0.45u ng=12
ida3 SA3 0 {ib}
idb3 SB3 0 {ib}
iina3 0 DA3 dc 0 ac 1
iinb3 0 DB3 dc 0 ac 1
xcorebias3 VDD 0 DA3 DB3 HS HSB VBN VBNC VNW3 VBPCA3 VBPCB3 VBNC2_3 cmff_bias
xcore3 VDD 0 DA3 DB3 OUTA3 OUTB3 HS HSB VNW3 VBPCA3 VBPCB3 VBNC2_3 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core
vsa3 OUTA3 oa3 0
rla3 oa3 MID 1k
vsb3 OUTB3 ob3 0
rlb3 ob3 MID 1k

xm1a4 DA4 VG1 SA4 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b4 DB4 VG1 SB4 0 sg13_hv_nmos w=120u l=0.45u ng=12
ida4 SA4 0 {ib}
idb4 SB4 0 {ib}
iina4 0 DA4 dc 0 ac 1
iinb4 0 DB4 dc 0 ac 1
xcorebias4 VDD 0 DA4 DB4 HS HSB VBN VBNC VNW4 VBPCA4 VBPCB4 VBNC2_4 cmff_bias
xcore4 VDD 0 DA4 DB4 OUTA4 OUTB4 HS HSB VNW4 VBPCA4 VBPCB4 VBNC2_4 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core
vsa4 OUTA4 oa4 0
rla4 oa4 MID 1k
vsb4 OUTB4 ob4 0
rlb4 ob4 MID 1k

xm1a5 DA5 VG1 SA5 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b5 DB5 VG1 SB5 0 sg13_hv_nmos w=120u l=0.45u ng=12
ida5 SA5 0 {ib}
idb5 SB5 0 {ib}
iina5 0 DA5 dc 0 ac 1
iinb5 0 DB5 dc 0 ac 1
xcorebias5 VDD 0 DA5 DB5 HS HSB VBN VBNC VNW5 VBPCA5 VBPCB5 VBNC2_5 cmff_bias
xcore5 VDD 0 DA5 DB5 OUTA5 OUTB5 HS HSB VNW5 VBPCA5 VBPCB5 VBNC2_5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core
vsa5 OUTA5 oa5 0
rla5 oa5 MID 1k
vsb5 OUTB5 ob5 0
rlb5 ob5 MID 1k

vg1 VG1 0 1.6

.control
set num_threads=1
op
ac lin 1 100k 100k
let acd_1 = real(i(vsb1) - i(vsa1))
let acd_2 = real(i(vsb2) - i(vsa2))
let acd_3 = real(i(vsb3) - i(vsa3))
let acd_4 = real(i(vsb4) - i(vsa4))
let acd_5 = real(i(vsb5) - i(vsa5))
print acd_1 acd_2 acd_3 acd_4 acd_5
.endc
.end
