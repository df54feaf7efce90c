startup: supply ramp with the reference already present
.include ../ip/loumir.spice
.include fixture.spice

.param ramp_start = 2u
.param ramp_end = 12u

vsupply vdd 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vdd})
vmid mid 0 {vdd/2}
vbias bias 0 {ib}
* after the settling window a known differential step shows the buffer working
.param step_start = 40u
iina 0 ina pwl(0 0 {step_start} 0 {step_start + 0.2u} {0.4*ib})
iinb 0 inb pwl(0 0 {step_start} 0 {step_start + 0.2u} {-0.4*ib})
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
tran 10n 44u 0 20n
* settling is judged against the state just before the step
meas tran rest_a find i(vsensea) at=39.9u
meas tran rest_b find i(vsenseb) at=39.9u
meas tran rest_ina find v(ina) at=39.9u
meas tran rest_inb find v(inb) at=39.9u
let last = length(time) - 1
let band = 0.01*v(bias)[0]
let drift_a = abs(i(vsensea) - rest_a)/band
let drift_b = abs(i(vsenseb) - rest_b)/band
let drift_ina = abs(v(ina) - rest_ina)/5m
let drift_inb = abs(v(inb) - rest_inb)/5m
let outside = ((drift_a gt 1) + (drift_b gt 1) + (drift_ina gt 1) + (drift_inb gt 1))*(time lt 39.9u)
let late = time*(outside gt 0)
let settle_us = (vecmax(late) - 12u)*1e6
if settle_us < 0
  let settle_us = 0
end

* a dead or reversed circuit also sits still, so check where it rested and
* that the step of 0.4 I_B into ina and out of inb reached both outputs
let rest_out = abs(rest_a)/v(bias)[0]
let step_a = (i(vsensea)[last] - rest_a)/(0.4*v(bias)[0])
let step_b = (i(vsenseb)[last] - rest_b)/(-0.4*v(bias)[0])
echo "step through the buffer, as a fraction of the input step: $&step_a $&step_b"
if rest_ina < 0.4 or rest_ina > 1.3 or rest_out > 0.25
  echo "startup: no operating state at the end of the settling window, ina $&rest_ina V"
else
  if abs(step_a - 1) > 0.05 or abs(step_b - 1) > 0.05
    echo "startup: the input step did not pass through the buffer"
  else
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
