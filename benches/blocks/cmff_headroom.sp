cmff core, headroom at the 1.45 ib and 0.55 ib peaks
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=3.0 hs=1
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

* m1 drains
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
let ibv = @ida[dc]
set ib_typ = $&ibv
set side_a = ( 1.45 0.55 1.45 )
set side_b = ( 1.45 0.55 0.55 )

* margins are vds - vdss, a negative margin fails
foreach case 1 2 3
  let ia = $ib_typ*$side_a[$case]
  let ib = $ib_typ*$side_b[$case]
  alter ida dc=$&ia
  alter idb dc=$&ib
  op
  echo m17 at $side_a[$case] ib, m18 at $side_b[$case] ib
  print v(OUTA) v(OUTB) v(DA) v(xcore.xa)
  let m17 = abs(@n.xcore.xcmff.xm17_1.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm17_1.nsg13_hv_pmos[vdss]
  let m18 = abs(@n.xcore.xcmff.xm18_1.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm18_1.nsg13_hv_pmos[vdss]
  let m3 = abs(@n.xcore.xcmff.xm3_1.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm3_1.nsg13_hv_pmos[vdss]
  let m4 = abs(@n.xcore.xcmff.xm4_1.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm4_1.nsg13_hv_pmos[vdss]
  let m5 = abs(@n.xcore.xcmff.xm5_1.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm5_1.nsg13_hv_pmos[vdss]
  let m6 = abs(@n.xcore.xcmff.xm6_1.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm6_1.nsg13_hv_pmos[vdss]
  let m19 = abs(@n.xcore.xcmff.xm19.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm19.nsg13_hv_pmos[vdss]
  let m20 = abs(@n.xcore.xcmff.xm20.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm20.nsg13_hv_pmos[vdss]
  let m29 = abs(@n.xcore.xcmff.xm29.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm29.nsg13_hv_pmos[vdss]
  let m30 = abs(@n.xcore.xcmff.xm30.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm30.nsg13_hv_pmos[vdss]
  let m38 = abs(@n.xcore.xcmff.xm38.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm38.nsg13_hv_pmos[vdss]
  let m42 = abs(@n.xcore.xcmff.xm42.nsg13_hv_pmos[vds]) - @n.xcore.xcmff.xm42.nsg13_hv_pmos[vdss]
  let m13 = abs(@n.xcore.xcmff.xm13_1.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm13_1.nsg13_hv_nmos[vdss]
  let m12 = abs(@n.xcore.xcmff.xm12_1.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm12_1.nsg13_hv_nmos[vdss]
  let m11 = abs(@n.xcore.xcmff.xm11_1.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm11_1.nsg13_hv_nmos[vdss]
  let m11b4 = abs(@n.xcore.xtrim.xm11b4_1.nsg13_hv_nmos[vds]) - @n.xcore.xtrim.xm11b4_1.nsg13_hv_nmos[vdss]
  let m21 = abs(@n.xcore.xcmff.xm21.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm21.nsg13_hv_nmos[vdss]
  let m22 = abs(@n.xcore.xcmff.xm22.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm22.nsg13_hv_nmos[vdss]
  let m44 = abs(@n.xcore.xcmff.xm44.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm44.nsg13_hv_nmos[vdss]
  let m33 = abs(@n.xcore.xcmff.xm33.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm33.nsg13_hv_nmos[vdss]
  let m34 = abs(@n.xcore.xcmff.xm34.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm34.nsg13_hv_nmos[vdss]
  let m35 = abs(@n.xcore.xcmff.xm35.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm35.nsg13_hv_nmos[vdss]
  let m36 = abs(@n.xcore.xcmff.xm36.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm36.nsg13_hv_nmos[vdss]
  let m40 = abs(@n.xcore.xcmff.xm40.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm40.nsg13_hv_nmos[vdss]
  let m41 = abs(@n.xcore.xcmff.xm41.nsg13_hv_nmos[vds]) - @n.xcore.xcmff.xm41.nsg13_hv_nmos[vdss]
  print m17 m18 m3 m4 m5 m6 m19 m20 m29 m30 m38 m42
  print m13 m12 m11 m11b4 m21 m22 m44 m33 m34 m35 m36 m40 m41

  * switches and the two triode replicas, vds only
  let m23 = abs(@n.xcore.xcmff.xm23_1.nsg13_hv_pmos[vds])
  let m25 = abs(@n.xcore.xcmff.xm25_1.nsg13_hv_pmos[vds])
  let m27 = abs(@n.xcore.xcmff.xm27_1.nsg13_hv_pmos[vds])
  let m31 = abs(@n.xcore.xcmff.xm31.nsg13_hv_pmos[vds])
  let m37 = abs(@n.xcore.xcmff.xm37.nsg13_hv_pmos[vds])
  let m45 = abs(@n.xcore.xcmff.xm45.nsg13_hv_nmos[vds])
  let m47 = abs(@n.xcore.xtrim.xm47.nsg13_hv_nmos[vds])
  print m23 m25 m27 m31 m37 m45 m47
end
.endc
.end
