second group alone, beta_a against beta_b over codes 14 to 18
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 hs=0 code=16
.param iu={hs > 0.5 ? 12.5u : 3.125u}
.param ib={20*iu}
.include ../../ip/cmff_core.spice

vdd VDD 0 {vdd}
vhs HS 0 {hs*vdd}

* trim pins from the code
.param b4={floor(code/16)} b3={floor(code/8) - 2*floor(code/16)} b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)} b0={code - 2*floor(code/2)}
vt4 TRIM4 0 {b4*vdd}
vt3 TRIM3 0 {b3*vdd}
vt2 TRIM2 0 {b2*vdd}
vt1 TRIM1 0 {b1*vdd}
vt0 TRIM0 0 {b0*vdd}

* half-leg current into gn, cascode gate at the core bias cell's value at tt
ign 0 GN dc {ib} ac 1
vbnc2 VBNC2 0 {hs > 0.5 ? 1.638 : 1.281}

* outputs held at mid-supply, so the cascodes hold xa and xb
vouta OUTA 0 {vdd/2}
voutb OUTB 0 {vdd/2}

xsecond 0 GN OUTA OUTB HS VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_second

.control
set num_threads=1

* step of beta_a over beta_b from each code to the next, one lsb is 0.391 %
foreach hsv 0 1
  let count = 0
  foreach code 14 15 16 17 18
    alterparam hs = $hsv
    alterparam code = $code
    reset
    op
    ac dec 1 100k 10meg
    let ratio = i(vouta)/i(voutb)
    if count > 0
      let step = 100*(ratio - {$previous}.ratio)
      let step_pct = mag(step)
      let step_deg = 180/pi*ph(step)
      let point = 0
      while point < length(step)
        let f = real(frequency[point])
        let magnitude = step_pct[point]
        let phase = step_deg[point]
        echo "hs $hsv step to code $code at $&f Hz: $&magnitude % $&phase deg"
        let point = point + 1
      end
    end
    set previous = $curplot
    let count = count + 1
  end
end
.endc
.end
