overload: twice the input's sink current pushed into one input, then released
.include ../ip/loumir.spice
.include fixture.spice

.param pulse_start = 0.2u
.param pulse_length = 2u
.param pulse_end = {pulse_start + pulse_length}
* one still out of band when the run ends reads the whole window, past the 1 us limit
.param window = 1.5u
.csparam pulse_start = {pulse_start}
.csparam pulse_end = {pulse_end}
.csparam stop_time = {pulse_end + window}
.csparam band = {0.01*ib}

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 2 i_b pushed into ina for 2 us with 10 ns edges
iina 0 ina pwl(0 0 {pulse_start} 0 {pulse_start + 10n} {2*ib} {pulse_end} {2*ib} {pulse_end + 10n} 0)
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
save v(ina) i(vsensea) i(vsenseb)
tran 2n $&stop_time 0 5n

* a failed measure keeps its old value, so each starts from one that the run cannot give
let peak = -1
let rest_input = -1
meas tran peak max v(ina) from=$&pulse_start to=$&stop_time
meas tran rest_input find v(ina) at=$&pulse_start
meas tran rest_outa find i(vsensea) at=$&pulse_start
meas tran rest_outb find i(vsenseb) at=$&pulse_start
let ended = time[length(time) - 1]

if ended < stop_time - 1n or peak < 0 or rest_input < 0
  echo "overload: run ended at $&ended s or a measure failed, no figures"
else
  * recovered once ina is back within 5 mv and both outputs within 1 % of i_b of their rest values
  let drift = (abs(v(ina) - rest_input) gt 5m) + (abs(i(vsensea) - rest_outa) gt band) + (abs(i(vsenseb) - rest_outb) gt band)
  let late = time*(drift gt 0)*(time gt pulse_end)
  let recovery_us = 1e6*(vecmax(late) - pulse_end)
  if recovery_us < 0
    let recovery_us = 0
  end
  let peak_ina_v = peak
  let rest_ina_v = rest_input
  echo "peak_ina_v = $&peak_ina_v"
  echo "rest_ina_v = $&rest_ina_v"
  echo "recovery_us = $&recovery_us"
end
.endc
.end
