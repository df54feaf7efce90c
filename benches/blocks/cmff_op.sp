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

* m1 drains, nominal ib
ida DA pa {ib}
vpa pa 0 1
idb DB pb {ib}
vpb pb 0 1

xcore VDD 0 DA DB OUTA OUTB HS HSB VBN VBNC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* loads
rla OUTA MID 1k
rlb OUTB MID 1k

.control
set num_threads=1
op
print v(DA) v(OUTA) v(xcore.gn) v(xcore.xa) v(xcore.xcmff.s17) v(xcore.xcmff.d3) v(xcore.xcmff.vnw)
print v(xcore.xcmff.vbpc) v(xcore.xcmff.vbnc2) v(xcore.xcmff.g29) v(xcore.xcmff.f30) v(VBN) v(VBNC)
print i(vdd)

* per instance, margin = vds - vdss
let m17_id = abs(@n.xcore.xcmff.xm17_1.nsg13_hv_pmos[ids])
let m17_vds = abs(@n.xcore.xcmff.xm17_1.nsg13_hv_pmos[vds])
let m17_vdss = @n.xcore.xcmff.xm17_1.nsg13_hv_pmos[vdss]
let m17_margin = m17_vds - m17_vdss
print m17_id m17_vds m17_vdss m17_margin
let m3_id = abs(@n.xcore.xcmff.xm3_1.nsg13_hv_pmos[ids])
let m3_vds = abs(@n.xcore.xcmff.xm3_1.nsg13_hv_pmos[vds])
let m3_vdss = @n.xcore.xcmff.xm3_1.nsg13_hv_pmos[vdss]
let m3_margin = m3_vds - m3_vdss
print m3_id m3_vds m3_vdss m3_margin
let m5_id = abs(@n.xcore.xcmff.xm5_1.nsg13_hv_pmos[ids])
let m5_vds = abs(@n.xcore.xcmff.xm5_1.nsg13_hv_pmos[vds])
let m5_vdss = @n.xcore.xcmff.xm5_1.nsg13_hv_pmos[vdss]
let m5_margin = m5_vds - m5_vdss
print m5_id m5_vds m5_vdss m5_margin
let m19_id = abs(@n.xcore.xcmff.xm19.nsg13_hv_pmos[ids])
let m19_vds = abs(@n.xcore.xcmff.xm19.nsg13_hv_pmos[vds])
let m19_vdss = @n.xcore.xcmff.xm19.nsg13_hv_pmos[vdss]
let m19_margin = m19_vds - m19_vdss
print m19_id m19_vds m19_vdss m19_margin
let m29_id = abs(@n.xcore.xcmff.xm29.nsg13_hv_pmos[ids])
let m29_vds = abs(@n.xcore.xcmff.xm29.nsg13_hv_pmos[vds])
let m29_vdss = @n.xcore.xcmff.xm29.nsg13_hv_pmos[vdss]
let m29_margin = m29_vds - m29_vdss
print m29_id m29_vds m29_vdss m29_margin
let m30_id = abs(@n.xcore.xcmff.xm30.nsg13_hv_pmos[ids])
let m30_vds = abs(@n.xcore.xcmff.xm30.nsg13_hv_pmos[vds])
let m30_vdss = @n.xcore.xcmff.xm30.nsg13_hv_pmos[vdss]
let m30_margin = m30_vds - m30_vdss
print m30_id m30_vds m30_vdss m30_margin
let m31_id = abs(@n.xcore.xcmff.xm31.nsg13_hv_pmos[ids])
let m31_vds = abs(@n.xcore.xcmff.xm31.nsg13_hv_pmos[vds])
let m31_vdss = @n.xcore.xcmff.xm31.nsg13_hv_pmos[vdss]
let m31_margin = m31_vds - m31_vdss
print m31_id m31_vds m31_vdss m31_margin
let m37_id = abs(@n.xcore.xcmff.xm37.nsg13_hv_pmos[ids])
let m37_vds = abs(@n.xcore.xcmff.xm37.nsg13_hv_pmos[vds])
let m37_vdss = @n.xcore.xcmff.xm37.nsg13_hv_pmos[vdss]
let m37_margin = m37_vds - m37_vdss
print m37_id m37_vds m37_vdss m37_margin
let m38_id = abs(@n.xcore.xcmff.xm38.nsg13_hv_pmos[ids])
let m38_vds = abs(@n.xcore.xcmff.xm38.nsg13_hv_pmos[vds])
let m38_vdss = @n.xcore.xcmff.xm38.nsg13_hv_pmos[vdss]
let m38_margin = m38_vds - m38_vdss
print m38_id m38_vds m38_vdss m38_margin
let m42_id = abs(@n.xcore.xcmff.xm42.nsg13_hv_pmos[ids])
let m42_vds = abs(@n.xcore.xcmff.xm42.nsg13_hv_pmos[vds])
let m42_vdss = @n.xcore.xcmff.xm42.nsg13_hv_pmos[vdss]
let m42_margin = m42_vds - m42_vdss
print m42_id m42_vds m42_vdss m42_margin
let m23_id = abs(@n.xcore.xcmff.xm23_1.nsg13_hv_pmos[ids])
let m23_vds = abs(@n.xcore.xcmff.xm23_1.nsg13_hv_pmos[vds])
let m23_vdss = @n.xcore.xcmff.xm23_1.nsg13_hv_pmos[vdss]
let m23_margin = m23_vds - m23_vdss
print m23_id m23_vds m23_vdss m23_margin
let m13_id = abs(@n.xcore.xcmff.xm13_1.nsg13_hv_nmos[ids])
let m13_vds = abs(@n.xcore.xcmff.xm13_1.nsg13_hv_nmos[vds])
let m13_vdss = @n.xcore.xcmff.xm13_1.nsg13_hv_nmos[vdss]
let m13_margin = m13_vds - m13_vdss
print m13_id m13_vds m13_vdss m13_margin
let m11_id = abs(@n.xcore.xcmff.xm11_1.nsg13_hv_nmos[ids])
let m11_vds = abs(@n.xcore.xcmff.xm11_1.nsg13_hv_nmos[vds])
let m11_vdss = @n.xcore.xcmff.xm11_1.nsg13_hv_nmos[vdss]
let m11_margin = m11_vds - m11_vdss
print m11_id m11_vds m11_vdss m11_margin
let m11b4_id = abs(@n.xcore.xtrim.xm11b4_1.nsg13_hv_nmos[ids])
let m11b4_vds = abs(@n.xcore.xtrim.xm11b4_1.nsg13_hv_nmos[vds])
let m11b4_vdss = @n.xcore.xtrim.xm11b4_1.nsg13_hv_nmos[vdss]
let m11b4_margin = m11b4_vds - m11b4_vdss
print m11b4_id m11b4_vds m11b4_vdss m11b4_margin
let m21_id = abs(@n.xcore.xcmff.xm21.nsg13_hv_nmos[ids])
let m21_vds = abs(@n.xcore.xcmff.xm21.nsg13_hv_nmos[vds])
let m21_vdss = @n.xcore.xcmff.xm21.nsg13_hv_nmos[vdss]
let m21_margin = m21_vds - m21_vdss
print m21_id m21_vds m21_vdss m21_margin
let m44_id = abs(@n.xcore.xcmff.xm44.nsg13_hv_nmos[ids])
let m44_vds = abs(@n.xcore.xcmff.xm44.nsg13_hv_nmos[vds])
let m44_vdss = @n.xcore.xcmff.xm44.nsg13_hv_nmos[vdss]
let m44_margin = m44_vds - m44_vdss
print m44_id m44_vds m44_vdss m44_margin
let m45_id = abs(@n.xcore.xcmff.xm45.nsg13_hv_nmos[ids])
let m45_vds = abs(@n.xcore.xcmff.xm45.nsg13_hv_nmos[vds])
let m45_vdss = @n.xcore.xcmff.xm45.nsg13_hv_nmos[vdss]
let m45_margin = m45_vds - m45_vdss
print m45_id m45_vds m45_vdss m45_margin
let m47_id = abs(@n.xcore.xtrim.xm47.nsg13_hv_nmos[ids])
let m47_vds = abs(@n.xcore.xtrim.xm47.nsg13_hv_nmos[vds])
let m47_vdss = @n.xcore.xtrim.xm47.nsg13_hv_nmos[vdss]
let m47_margin = m47_vds - m47_vdss
print m47_id m47_vds m47_vdss m47_margin
let m33_id = abs(@n.xcore.xcmff.xm33.nsg13_hv_nmos[ids])
let m33_vds = abs(@n.xcore.xcmff.xm33.nsg13_hv_nmos[vds])
let m33_vdss = @n.xcore.xcmff.xm33.nsg13_hv_nmos[vdss]
let m33_margin = m33_vds - m33_vdss
print m33_id m33_vds m33_vdss m33_margin
let m34_id = abs(@n.xcore.xcmff.xm34.nsg13_hv_nmos[ids])
let m34_vds = abs(@n.xcore.xcmff.xm34.nsg13_hv_nmos[vds])
let m34_vdss = @n.xcore.xcmff.xm34.nsg13_hv_nmos[vdss]
let m34_margin = m34_vds - m34_vdss
print m34_id m34_vds m34_vdss m34_margin
.endc
.end
