loop: input loop gain and phase margin
.include ../ip/loumir.spice
.include fixture.spice

.param probe_a = 1
.param probe_b = 0

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
iina 0 ina dc 0
iinb 0 inb dc 0
xpada ina pad
xpadb inb pad
xloada outa mid load
xloadb outb mid load

* loop-gain probes in series with the M7 gates, which draw no dc current
vprobea fba ina dc 0 ac {probe_a}
vprobeb fbb inb dc 0 ac {probe_b}
xdut vdd 0 ina inb fba fbb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir_open

.control
ac dec 50 10k 10g
let loop = -v(ina)/v(fba)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing when loop_mag=1 fall=1
meas ac phase find loop_phase at=crossing
let margin_a = 180 + phase
set margin_a = "$&margin_a"

alterparam probe_a = 0
alterparam probe_b = 1
reset
ac dec 50 10k 10g
let loop = -v(inb)/v(fbb)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing when loop_mag=1 fall=1
meas ac phase find loop_phase at=crossing
let pm_deg = 180 + phase
if $margin_a < pm_deg
  let pm_deg = $margin_a
end
echo "pm_deg = $&pm_deg"
.endc
.end
