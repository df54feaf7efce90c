impedance: input and output impedance at 1 MHz
.include ../ip/loumir.spice
.include fixture.spice

.param drive_ina = 1
.param drive_inb = 0
.param drive_outa = 0
.param drive_outb = 0

vsupply vdd 0 {vdd}
iina 0 ina dc 0 ac {drive_ina}
iinb 0 inb dc 0 ac {drive_inb}
xpada ina pad
xpadb inb pad
voa outa 0 dc {vdd/2} ac {drive_outa}
vob outb 0 dc {vdd/2} ac {drive_outb}
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.control
ac lin 1 1meg 1meg
let zina = mag(v(ina))
set zina = "$&zina"

alterparam drive_ina = 0
alterparam drive_inb = 1
reset
ac lin 1 1meg 1meg
let zinb = mag(v(inb))
set zinb = "$&zinb"

alterparam drive_inb = 0
alterparam drive_outa = 1
reset
ac lin 1 1meg 1meg
let zouta = 1/mag(i(voa))
set zouta = "$&zouta"

alterparam drive_outa = 0
alterparam drive_outb = 1
reset
ac lin 1 1meg 1meg
let zoutb = 1/mag(i(vob))

let zin_ohm = $zina
if $zinb > $zina
  let zin_ohm = $zinb
end
let zout_kohm = zoutb/1e3
if $zouta < zoutb
  let zout_kohm = $zouta/1e3
end
echo "zin_ohm = $&zin_ohm"
echo "zout_kohm = $&zout_kohm"
.endc
.end
