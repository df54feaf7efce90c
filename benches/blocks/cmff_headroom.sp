cmff core and bias, headroom at the 1.45 ib and 0.55 ib peaks
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=3.0 hs=1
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

.control
set num_threads=1
op
let ibv = @ida[dc]
set ib_typ = $&ibv
set side_a = ( 1.45 0.55 1.45 )
set side_b = ( 1.45 0.55 0.55 )

* margin is vds - vdss, a negative margin fails. switches and the
* triode replicas m31, m37a, m37b and m45 are left out.
foreach case 1 2 3
  let ia = $ib_typ*$side_a[$case]
  let ib = $ib_typ*$side_b[$case]
  alter ida dc=$&ia
  alter idb dc=$&ib
  op
  echo
  echo "m17 at $side_a[$case] ib, m18 at $side_b[$case] ib"
  let upper = v(VDD) - v(xcore.xfirst.d3) + @n.xcore.xfirst.xm19.nsg13_hv_pmos[vdss] + 0.1
  let lower = v(xcore.xsecond.xa) + @n.xcore.xsecond.xm21.nsg13_hv_nmos[vdss] + 0.1
  echo "output compliance, vdd - $&upper to $&lower"
  foreach dev xcore.xfirst.xm17_1 xcore.xfirst.xm52 xcore.xfirst.xm3_1 xcore.xfirst.xm19 xcore.xfirst.xm5_1 xcore.xfirst.xm54 xcore.xfirst.xm18_1 xcore.xfirst.xm53 xcore.xfirst.xm4_1 xcore.xfirst.xm20 xcore.xfirst.xm6_1 xcore.xfirst.xm55 xcorebias.xopen.xm29 xcorebias.xopen.xm30 xcorebias.xopen.xm57a xcorebias.xopen.xm38a xcorebias.xopen.xm57b xcorebias.xopen.xm38b xcorebias.xopen.xm42
    let margin = abs(@n.{$dev}.nsg13_hv_pmos[vds]) - @n.{$dev}.nsg13_hv_pmos[vdss]
    echo "$dev $&margin"
  end
  foreach dev xcore.xsecond.xm13_1 xcore.xsecond.xm11_1 xcore.xsecond.xtrim.xm11b4_1 xcore.xsecond.xm12_1 xcore.xsecond.xm21 xcore.xsecond.xm22 xcorebias.xopen.xm59a xcorebias.xopen.xm60a xcorebias.xopen.xm59b xcorebias.xopen.xm60b xcorebias.xopen.xm44 xcorebias.xopen.xm33 xcorebias.xopen.xm34 xcorebias.xopen.xm35 xcorebias.xopen.xm36
    let margin = abs(@n.{$dev}.nsg13_hv_nmos[vds]) - @n.{$dev}.nsg13_hv_nmos[vdss]
    echo "$dev $&margin"
  end
end
.endc
.end
