clamp: off current of the input clamp over the normal input range
.include ../ip/loumir.spice
.include fixture.spice

.csparam bias_current = {ib}

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* ina swept over the in-phase full scale, 0.6 i_b each way, so the input node covers its range
vsweep sweep 0 0
gina 0 ina sweep 0 {ib}
iinb 0 inb dc 0
xpada ina pad
xpadb inb pad
xloada outa mid load
xloadb outb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

* lone clamp copy
* it is driven at the input and m1-gate voltages of side a, read by net name, so the
* figure does not depend on device names inside a drawn input stage
eclamp_in clamp_in 0 ina 0 1
eclamp_gate clamp_gate 0 xdut.xopen.xinputa.gate 0 1
vclamp_sense clamp_drain 0 0
xclamp clamp_in clamp_gate clamp_drain input_clamp

.control
save v(ina) v(xdut.xopen.xinputa.gate) i(vclamp_sense)
dc vsweep -0.6 0.6 0.02
let leakage = abs(i(vclamp_sense))
let leakage_pct = 100*vecmax(leakage)/bias_current
let input_low_v = vecmin(v(ina))
let input_high_v = vecmax(v(ina))
let gate_above_input_v = vecmin(v(xdut.xopen.xinputa.gate) - v(ina))
echo "leakage_pct = $&leakage_pct"
echo "input_low_v = $&input_low_v"
echo "input_high_v = $&input_high_v"
echo "gate_above_input_v = $&gate_above_input_v"
.endc
.end
