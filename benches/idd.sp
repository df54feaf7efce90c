idd: supply current at rest
.include ../ip/loumir.spice
.include fixture.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
iina 0 ina dc 0
iinb 0 inb dc 0
xpada ina pad
xpadb inb pad
xloada outa mid load
xloadb outb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.option method=gear
.control
tran 5n 4u
meas tran supply avg i(vsupply) from=2u to=4u
let idd_ma = -supply*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
