loop: input loop gain and phase margin at rest and at the input-current extremes
.include ../ip/loumir.spice
.include fixture.spice

.param probe_a = 1
.param probe_b = 0
.param shift = 0

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
iina 0 ina dc {shift*ib}
iinb 0 inb dc {shift*ib}
xpada ina pad
xpadb inb pad
xloada outa mid load
xloadb outb mid load

* loop-gain probes in series with the M7 gates, which draw no dc current
vprobea fba ina dc 0 ac {probe_a}
vprobeb fbb inb dc 0 ac {probe_b}
xdut vdd 0 ina inb fba fbb outa outb iref hs trim4 trim3 trim2 trim1 trim0 welld welld loumir_open

.control
let pm_deg = 360
* at rest, then 0.6 i_b pushed into and drawn from both inputs
foreach shift 0 0.6 -0.6
  alterparam shift = $shift
  alterparam probe_a = 1
  alterparam probe_b = 0
  reset
  ac dec 50 10k 10g
  let loop = -v(ina)/v(fba)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_mag=1 fall=1
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  if margin < pm_deg
    let pm_deg = margin
  end

  alterparam probe_a = 0
  alterparam probe_b = 1
  reset
  ac dec 50 10k 10g
  let loop = -v(inb)/v(fbb)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_mag=1 fall=1
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  if margin < pm_deg
    let pm_deg = margin
  end
  echo "shift $shift: margin of side b $&margin"
end
echo "pm_deg = $&pm_deg"
.endc
.end
