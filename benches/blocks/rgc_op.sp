* rgc operating point and headroom
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param hs=1
* diode node level, 1.5 V at the slow corners
.param vdiode=2.0

.param iu={3.125u*(1+3*hs)}
.param ib={20*iu}
.param vcas=0.3
* input current as a fraction of i_b, positive into in
.param fraction=0

.include ../../ip/rgc.spice

vdd vdd 0 {vdd}

* bias
iunitp vbp 0 {iu}
xp vbp vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
iunitn vdd vbn {iu}
xnc vbn vbnc ref 0 sg13_hv_nmos w=10u l=1u ng=1
xn ref vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1
icascode vdd vbnc {iu}
xc vbnc vbnc cas 0 sg13_hv_nmos w=10u l=1u ng=1
rcascode cas 0 {vcas/iu}

* input and pad
iin 0 in {fraction*ib}
rpad in 0 1meg
cpad in 0 2p

vsense vdd vdut 0
xdut vdut 0 in in d vbn vbnc vbp rgc
vd d 0 {vdiode}

.control
set num_threads=1

* move vbnc until the unit n drain sits 0.15 V above its own vdsat
repeat 2
  op
  let vc = @n.xn.nsg13_hv_nmos[vdss] + 0.15
  alterparam vcas = $&vc
  reset
end
echo "vcas $&vc"

* m1 at 1.45, 1 and 0.55 i_b
foreach step -0.45 0 0.45
  alterparam fraction = $step
  reset
  op
  let vin = v(in)
  let vgate = v(xdut.gate)
  let vsink = v(xdut.sink)
  let id = -i(vd)
  let idd = i(vsense)
  echo "input $step i_b: in $&vin gate $&vgate sink $&vsink d current $&id vdd current $&idd"
  let vds1 = @n.xdut.xm1.nsg13_hv_nmos[vds]
  let sat1 = @n.xdut.xm1.nsg13_hv_nmos[vdss]
  let margin1 = vds1 - sat1
  let gm1 = @n.xdut.xm1.nsg13_hv_nmos[gm]
  let vds7 = @n.xdut.xm7.nsg13_hv_nmos[vds]
  let sat7 = @n.xdut.xm7.nsg13_hv_nmos[vdss]
  let margin7 = vds7 - sat7
  let gm7 = @n.xdut.xm7.nsg13_hv_nmos[gm]
  let vds9 = @n.xdut.xm9_1.nsg13_hv_pmos[vds]
  let sat9 = @n.xdut.xm9_1.nsg13_hv_pmos[vdss]
  let margin9 = vds9 - sat9
  let vds15 = @n.xdut.xm15_1.nsg13_hv_nmos[vds]
  let sat15 = @n.xdut.xm15_1.nsg13_hv_nmos[vdss]
  let margin15 = vds15 - sat15
  let vds15c = @n.xdut.xm15c_1.nsg13_hv_nmos[vds]
  let sat15c = @n.xdut.xm15c_1.nsg13_hv_nmos[vdss]
  let margin15c = vds15c - sat15c
  echo "  m1 vds $&vds1 vdsat $&sat1 margin $&margin1 gm $&gm1"
  echo "  m7 vds $&vds7 vdsat $&sat7 margin $&margin7 gm $&gm7"
  echo "  m9 vds $&vds9 vdsat $&sat9 margin $&margin9"
  echo "  m15 vds $&vds15 vdsat $&sat15 margin $&margin15"
  echo "  m15c vds $&vds15c vdsat $&sat15c margin $&margin15c"
end
.endc
.end
