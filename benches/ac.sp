ac: differential gain and bandwidth
.include ../ip/loumir.spice
.include fixture.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
iina 0 ina dc 0 ac 0.5
iinb 0 inb dc 0 ac -0.5
xpada ina pad
xpadb inb pad
vsensea loada outa 0
vsenseb loadb outb 0
xloada loada mid load
xloadb loadb mid load
xdut vdd 0 ina inb outa outb iref hs trim4 trim3 trim2 trim1 trim0 loumir

.control
ac dec 50 10k 10g
let gain = i(vsensea) - i(vsenseb)
let gain_re = real(gain)
let gain_mag = mag(gain)
* the curve for the datasheet, in the run's own folder
wrdata gain.txt gain_mag
meas ac reference find gain_re at=100k
let gain_error_pct = 100*abs(reference - 1)
let relative = gain_mag*sqrt(2)/abs(reference)
meas ac bw when relative=1 fall=1
let bw_mhz = bw/1e6
echo "gain_error_pct = $&gain_error_pct"
echo "bw_mhz = $&bw_mhz"
.endc
.end
