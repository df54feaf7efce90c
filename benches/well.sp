well: n-well regulator loop gain and phase margin at rest and at the in-phase peaks
.include ../ip/loumir.spice
.include fixture.spice

.param share_a = 0
.param share_b = 0

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
iina 0 ina dc {share_a*ib}
iinb 0 inb dc {share_b*ib}
xpada ina pad
xpadb inb pad
xloada outa mid load
xloadb outb mid load

* loop-gain probe in series with the m31 gate, which draws no dc current
vprobe wellg welld dc 0 ac 1
xdut vdd 0 ina inb ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 welld wellg loumir_open

.control
* at rest, then 0.6 i_b into one input with 0.2 i_b drawn from the other
set label = ( rest peak_a peak_b )
set side_a = ( 0 0.6 -0.2 )
set side_b = ( 0 -0.2 0.6 )
let pm_deg = 360
let measured = 0
foreach case 1 2 3
  alterparam share_a = $side_a[$case]
  alterparam share_b = $side_b[$case]
  reset
  ac dec 50 10k 10g
  let loop = -v(welld)/v(wellg)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let dc_gain = loop_mag[0]

  * a failed meas leaves these values in place and a reversed loop reads above 180 degrees,
  * so neither is counted and the deck then prints no figure
  let crossing = 0
  let phase = 1000
  meas ac crossing when loop_mag=1 fall=1
  meas ac phase find loop_phase at=crossing
  let margin = 180 + phase
  if crossing gt 0 and margin le 180
    let measured = measured + 1
    if margin lt pm_deg
      let pm_deg = margin
    end
  end
  echo "$label[$case]: loop gain $&dc_gain at 10 kHz, crossing $&crossing Hz, margin $&margin deg"
end
if measured eq 3
  echo "pm_deg = $&pm_deg"
end
.endc
.end
