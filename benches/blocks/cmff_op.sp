cmff core and bias, operating point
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

* common-gate stand-ins for m1, nominal ib
xm1a DA VG1 SA 0 sg13_hv_nmos w=120u l=0.45u ng=12
xm1b DB VG1 SB 0 sg13_hv_nmos w=120u l=0.45u ng=12
vg1 VG1 0 1.6
ida SA 0 {ib}
idb SB 0 {ib}

xcorebias VDD 0 DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 cmff_bias
xcore VDD 0 DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* loads
vsa OUTA oa 0
rla oa MID 1k
vsb OUTB ob 0
rlb ob MID 1k

.control
set num_threads=1
op
print v(DA) v(xcore.xfirst.n17) v(xcore.xfirst.d3) v(xcore.xfirst.n5) v(xcore.xfirst.s17) v(VNW)
print v(xcore.gn) v(xcore.xsecond.d13) v(xcore.xsecond.xa) v(VBPCA) v(VBPCB) v(VBNC2)
print i(vsa) i(vsb) i(vdd)

* copy ratios against the diodes
let i17 = abs(@n.xcore.xfirst.xm17_1.nsg13_hv_pmos[ids])
let alpha3 = abs(@n.xcore.xfirst.xm3_1.nsg13_hv_pmos[ids])/i17
let alpha5 = abs(@n.xcore.xfirst.xm5_1.nsg13_hv_pmos[ids])/(2*i17)
let beta11 = @n.xcore.xsecond.xm11_1.nsg13_hv_nmos[ids]/@n.xcore.xsecond.xm13_1.nsg13_hv_nmos[ids]
print alpha3 alpha5 beta11

* one instance of each device: id, vds, vdss and vds - vdss
echo "device id vds vdss margin"
foreach dev xcore.xfirst.xm17_1 xcore.xfirst.xm52 xcore.xfirst.xm3_1 xcore.xfirst.xm19 xcore.xfirst.xm5_1 xcore.xfirst.xm54 xcore.xfirst.xm23_1 xcore.xfirst.xm25_1 xcore.xfirst.xm27_1 xcorebias.xopen.xm29 xcorebias.xopen.xm30 xcorebias.xopen.xm31 xcorebias.xopen.xm32 xcorebias.xopen.xm57a xcorebias.xopen.xm58a xcorebias.xopen.xm37a xcorebias.xopen.xm38a xcorebias.xopen.xm39a xcorebias.xopen.xm57b xcorebias.xopen.xm58b xcorebias.xopen.xm37b xcorebias.xopen.xm38b xcorebias.xopen.xm39b xcorebias.xopen.xm42 xcorebias.xopen.xm43
  let id = abs(@n.{$dev}.nsg13_hv_pmos[ids])
  let vds = abs(@n.{$dev}.nsg13_hv_pmos[vds])
  let vdss = @n.{$dev}.nsg13_hv_pmos[vdss]
  let margin = vds - vdss
  echo "$dev $&id $&vds $&vdss $&margin"
end
foreach dev xcore.xsecond.xm13_1 xcore.xsecond.xm56 xcore.xsecond.xm11_1 xcore.xsecond.xtrim.xm11b4_1 xcore.xsecond.xtrim.xm47 xcore.xsecond.xm12_1 xcore.xsecond.xm21 xcorebias.xopen.xm59a xcorebias.xopen.xm60a xcorebias.xopen.xm59b xcorebias.xopen.xm60b xcorebias.xopen.xm44 xcorebias.xopen.xm45 xcorebias.xopen.xm46 xcorebias.xopen.xm33 xcorebias.xopen.xm34 xcorebias.xopen.xm35 xcorebias.xopen.xm36
  let id = abs(@n.{$dev}.nsg13_hv_nmos[ids])
  let vds = abs(@n.{$dev}.nsg13_hv_nmos[vds])
  let vdss = @n.{$dev}.nsg13_hv_nmos[vdss]
  let margin = vds - vdss
  echo "$dev $&id $&vds $&vdss $&margin"
end
.endc
.end
