* rgc loop gain, input impedance and input transfer
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param hs=1

.param iu={3.125u*(1+3*hs)}
.param vcas=0.3
.param resistor_length={hs > 0.5 ? 7.5u : 30.5u}

.include ../../ip/rgc.spice

.subckt bias VDD VSS VBN VBNC VBP
iunitp VBP VSS {iu}
xp VBP VBP VDD VDD sg13_hv_pmos w=10u l=2u ng=1
iunitn VDD VBN {iu}
xnc VBN VBNC ref VSS sg13_hv_nmos w=10u l=1u ng=1
xn ref VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=1
icascode VDD VBNC {iu}
xc VBNC VBNC cas VSS sg13_hv_nmos w=10u l=1u ng=1
rcascode cas VSS {vcas/iu}
.ends bias

* first-group diode with its 1k or 4k source resistor and the gates it drives
.subckt diode VDD VSS D
xr VDD source VSS rppd w=2u l={resistor_length} b=0
xp D D source source sg13_hv_pmos w=100u l=0.5u ng=10
cgates D VSS 0.3p
.ends diode

vdd vdd 0 {vdd}

* open loop, probe between in and fb
xbiasopen vdd 0 vbnopen vbncopen vbpopen bias
iinopen 0 inopen dc 0
rpadopen inopen 0 1meg
cpadopen inopen 0 2p
cwireopen inopen 0 20f
vprobe fbopen inopen dc 0 ac 1
xopen vdd 0 inopen fbopen dopen vbnopen vbncopen vbpopen rgc
xdiodeopen vdd 0 dopen diode

* closed loop, ac current into in
xbias vdd 0 vbn vbnc vbp bias
iin 0 in dc 0 ac 1
rpad in 0 1meg
cpad in 0 2p
cwire in 0 20f
xdut vdd 0 in in d vbn vbnc vbp rgc
vsense dload d 0
xdiode vdd 0 dload diode

.control
set num_threads=1

* move vbnc until the unit n drain sits 0.15 V above its own vdsat
repeat 2
  op
  let vc = @n.xbias.xn.nsg13_hv_nmos[vdss] + 0.15
  alterparam vcas = $&vc
  reset
end

op
let vin = v(in)
let vgate = v(xdut.gate)
let vd = v(d)
let gm1 = @n.xdut.xm1.nsg13_hv_nmos[gm]
let gmb1 = @n.xdut.xm1.nsg13_hv_nmos[gmb]
let gm7 = @n.xdut.xm7.nsg13_hv_nmos[gm]
echo "op: in $&vin gate $&vgate d $&vd gm1 $&gm1 gmb1 $&gmb1 gm7 $&gm7"

ac dec 50 1k 10g

* loop gain
let loop = -v(inopen)/v(fbopen)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
meas ac loop_dc_db find loopdb at=1k
meas ac crossover when loopdb=0
meas ac phase_at_crossover find loopphase at=crossover
let phase_margin = 180 + phase_at_crossover
echo "phase margin $&phase_margin deg"

* input impedance, 1 A ac drive
let zin = mag(v(in))
meas ac zin_1meg find zin at=1meg

* input current to d, unity at low frequency
let transfer = mag(i(vsense))
meas ac transfer_100k find transfer at=100k
let relative = transfer/transfer_100k
meas ac bandwidth when relative=0.7071
meas ac peaking max relative
.endc
.end
