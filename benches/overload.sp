overload: input current beyond i_b into one pad without protection
.include ../ip/loumir.spice
.include fixture.spice

.param pulse_start = 2u
.param pulse_length = 2u
.param pulse_end = {pulse_start + pulse_length}

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vbias bias 0 {ib}
* 1.5 i_b pushed into ina for 2 us with 10 ns edges
iina 0 ina pwl(0 0 {pulse_start} 0 {pulse_start + 10n} {1.5*ib} {pulse_end} {1.5*ib} {pulse_end + 10n} 0)
iinb 0 inb dc 0
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.option method=gear reltol=1e-4
.control
tran 2n 20u 0 5n
let last = length(time) - 1
meas tran peak_v max v(ina) from=2u to=4.1u
meas tran rest_v find v(ina) at=1.9u

* recovered once ina is within 5 mv and both outputs within 1 % of i_b of their final values
let band = 0.01*v(bias)[0]
let drift = (abs(v(ina) - v(ina)[last]) gt 5m) + (abs(i(vsensea) - i(vsensea)[last]) gt band) + (abs(i(vsenseb) - i(vsenseb)[last]) gt band)
let late = time*(drift gt 0)
let recovery_us = (vecmax(late) - 4.01u)*1e6
let peak_ina_v = peak_v
let rest_ina_v = rest_v
echo "peak_ina_v = $&peak_ina_v"
echo "rest_ina_v = $&rest_ina_v"
echo "recovery_us = $&recovery_us"
.endc
.end
