startup: supply ramp with the reference already present
.include ../ip/loumir.spice
.include fixture.spice

.param ramp_start = 2u
.param ramp_end = 12u

vsupply vdd 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
vmid mid 0 {vdd/2}
vbias bias 0 {ib}
iina 0 ina dc 0
iinb 0 inb dc 0
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

* the default reltol stops the ramp with a time step too small at ff_m40_3v6, where the
* bias stacks turn on near 2 v, so the ramp runs at 1e-4.
.option method=gear reltol=1e-4
.control
tran 10n 40u 0 20n
let last = length(time) - 1
let band = 0.01*v(bias)[0]
let drift_a = abs(i(vsensea) - i(vsensea)[last])/band
let drift_b = abs(i(vsenseb) - i(vsenseb)[last])/band
let drift_ina = abs(v(ina) - v(ina)[last])/5m
let drift_inb = abs(v(inb) - v(inb)[last])/5m
let outside = (drift_a gt 1) + (drift_b gt 1) + (drift_ina gt 1) + (drift_inb gt 1)
let late = time*(outside gt 0)
let settle_us = (vecmax(late) - 12u)*1e6
if settle_us < 0
  let settle_us = 0
end

* a circuit stuck in a dead state also sits still, so check where it ended
let final_ina = v(ina)[last]
let final_out = abs(i(vsensea)[last])/v(bias)[0]
if final_ina < 0.4 or final_ina > 1.3 or final_out > 0.25
  echo "startup: no operating state at the end of the run, ina $&final_ina V"
else
  echo "settle_us = $&settle_us"
end
.endc
.end
