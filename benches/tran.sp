tran: full-scale differential sine with a common-mode sine in quadrature and in phase
.include ../ip/loumir.spice
.include fixture.spice

.param frequency = 100k
.param cm_phase = 90

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vbias bias 0 {ib}
iina_dm 0 ina sin(0 {0.4*ib} {frequency} 0 0 0)
iina_cm 0 ina sin(0 {0.2*ib} {frequency} 0 0 {cm_phase})
iinb_dm 0 inb sin(0 {-0.4*ib} {frequency} 0 0 0)
iinb_cm 0 inb sin(0 {0.2*ib} {frequency} 0 0 {cm_phase})
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.option method=gear
.control
let error_pct = 0
* ground bounce has no fixed phase to the signal
foreach phase 90 0
  alterparam cm_phase = $phase
  reset
  tran 10n 20u 0 10n
  let amplitude = 0.4*v(bias)
  let ideal = amplitude*sin(2*pi*1e5*time)
  let error_a = abs(i(vsensea) - ideal)/amplitude
  let error_b = abs(i(vsenseb) + ideal)/amplitude
  meas tran worst_a max error_a from=10u to=20u
  meas tran worst_b max error_b from=10u to=20u
  if 100*worst_a > error_pct
    let error_pct = 100*worst_a
  end
  if 100*worst_b > error_pct
    let error_pct = 100*worst_b
  end
  echo "common mode at $phase deg: $&worst_a $&worst_b"
end
echo "error_pct = $&error_pct"
.endc
.end
