core_weights: trim span and segment weights of the cmff core
.include ../ip/biasgen.spice
.include ../ip/cmff_bias.spice
.include ../ip/cmff_core.spice
.include fixture.spice

vsupply vdd 0 {vdd}
xbias vdd 0 iref hs vbn vbnc vbp hsb biasgen
xcorebias vdd 0 da db hs hsb vbn vbnc vnw vbpca vbpcb vbnc2 cmff_bias

* the input stages at rest, each drawing i_b from its diode node
isinka da 0 {ib}
isinkb db 0 {ib}
vouta outa 0 {vdd/2}
voutb outb 0 {vdd/2}
xcore vdd 0 da db outa outb hs hsb vnw vbpca vbpcb vbnc2 trim4 trim3 trim2 trim1 trim0 cmff_core

* a 1e12 ohm shunt on every node helps the rppd internal nodes converge at these tolerances
.option reltol=1e-6 vntol=1n abstol=1f rshunt=1e12
.control
* output difference per code; m13 carries i_b, so it reads as beta_a - beta_b
set betas = ( )
foreach code 0 1 2 4 8 16 31
  alterparam code = $code
  reset
  op
  let beta = (i(voutb) - i(vouta))/@isinka[dc]
  set betas = ( $betas $&beta )
end

* list order: codes 0, 1, 2, 4, 8, 16 and 31
let lsb = ($betas[7] - $betas[1])/31
let span_low_pct = 100*($betas[1] - $betas[6])
let span_high_pct = 100*($betas[7] - $betas[6])
let weight_error_lsb = 0
let index = 2
foreach bit 1 2 4 8 16
  let weight = ($betas[$&index] - $betas[1])/lsb
  echo "weight of the $bit lsb segment: $&weight"
  if abs(weight - $bit) > weight_error_lsb
    let weight_error_lsb = abs(weight - $bit)
  end
  let index = index + 1
end
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "weight_error_lsb = $&weight_error_lsb"
.endc
.end
