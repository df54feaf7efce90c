compliance: output voltage range at rest and at the full-scale peaks
.include ../ip/loumir.spice
.include fixture.spice

* full scale per input is 0.4 i_b differential plus 0.2 i_b common mode in phase
.param peak = 1

vsupply vdd 0 {vdd}
vbias bias 0 {ib}
iina 0 ina {peak*0.6*ib}
iinb 0 inb {-peak*0.2*ib}
xpada ina pad
xpadb inb pad
* both outputs follow one swept source, each through its own sensing source
vout out 0 {vdd/2}
vsensea out outa 0
vsenseb out outb 0
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.option rshunt=1e12
.control
set wr_singlescale
foreach drive 1 0 -1
  alterparam peak = $drive
  reset
  op
  let stop = v(vdd) - 0.2
  dc vout 0.2 $&stop 10m
  wrdata compliance_$drive i(vsensea) i(vsenseb) v(bias)
end
.endc
.end
