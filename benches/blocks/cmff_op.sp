cmff core, operating point
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 hs=1
.param iu={hs > 0.5 ? 12.5u : 3.125u}
.param ib={20*iu}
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

xcore VDD 0 DA DB OUTA OUTB HS HSB VBN VBNC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* loads
vsa OUTA oa 0
rla oa MID 1k
vsb OUTB ob 0
rlb ob MID 1k

.control
set num_threads=1
op
print v(DA) v(xcore.xcmff.n17) v(xcore.xcmff.d3) v(xcore.xcmff.n5) v(xcore.xcmff.s17) v(xcore.xcmff.vnw)
print v(xcore.gn) v(xcore.xcmff.d13) v(xcore.xa) v(xcore.xcmff.vbpc) v(xcore.xcmff.vbnc2)
print i(vsa) i(vsb) i(vdd)

* copy ratios against the diodes
let i17 = abs(@n.xcore.xcmff.xm17_1.nsg13_hv_pmos[ids])
let alpha3 = abs(@n.xcore.xcmff.xm3_1.nsg13_hv_pmos[ids])/i17
let alpha5 = 2*abs(@n.xcore.xcmff.xm5_1.nsg13_hv_pmos[ids])/i17
let beta11 = @n.xcore.xcmff.xm11_1.nsg13_hv_nmos[ids]/@n.xcore.xcmff.xm13_1.nsg13_hv_nmos[ids]
print alpha3 alpha5 beta11

* one instance of each device: id, vds, vdss and vds - vdss
echo "device id vds vdss margin"
foreach dev xcmff.xm17_1 xcmff.xm52 xcmff.xm3_1 xcmff.xm19 xcmff.xm5_1 xcmff.xm54 xcmff.xm23_1 xcmff.xm25_1 xcmff.xm27_1 xcmff.xm29 xcmff.xm30 xcmff.xm31 xcmff.xm32 xcmff.xm37 xcmff.xm38 xcmff.xm39 xcmff.xm42 xcmff.xm43
  let id = abs(@n.xcore.{$dev}.nsg13_hv_pmos[ids])
  let vds = abs(@n.xcore.{$dev}.nsg13_hv_pmos[vds])
  let vdss = @n.xcore.{$dev}.nsg13_hv_pmos[vdss]
  let margin = vds - vdss
  echo "$dev $&id $&vds $&vdss $&margin"
end
foreach dev xcmff.xm13_1 xcmff.xm56 xcmff.xm11_1 xtrim.xm11b4_1 xtrim.xm47 xcmff.xm12_1 xcmff.xm21 xcmff.xm44 xcmff.xm45 xcmff.xm46 xcmff.xm33 xcmff.xm34 xcmff.xm35 xcmff.xm36 xcmff.xm40 xcmff.xm41
  let id = abs(@n.xcore.{$dev}.nsg13_hv_nmos[ids])
  let vds = abs(@n.xcore.{$dev}.nsg13_hv_nmos[vds])
  let vdss = @n.xcore.{$dev}.nsg13_hv_nmos[vdss]
  let margin = vds - vdss
  echo "$dev $&id $&vds $&vdss $&margin"
end
.endc
.end
