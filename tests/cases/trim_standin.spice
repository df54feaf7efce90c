* behavioural stand-in for the trim search tests
* beta_a = 1 + (code - 16 - planted)/256, so the ideal code is 16 + planted (set by the test header)

.subckt loumir VDD VSS INA INB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
rina INA ina_hold 10
vina ina_hold VSS 0.8
rinb INB inb_hold 10
vinb inb_hold VSS 0.8
rtie IREF VSS 100k
rhs HS VSS 1meg
bcode code VSS v = 16*u(v(TRIM4) - v(VDD)/2) + 8*u(v(TRIM3) - v(VDD)/2) + 4*u(v(TRIM2) - v(VDD)/2) + 2*u(v(TRIM1) - v(VDD)/2) + u(v(TRIM0) - v(VDD)/2)
rcode code VSS 1meg
bouta OUTA VSS i = i(vina) - (1 + (v(code) - 16 - planted)/256)*0.5*(i(vina) + i(vinb))
boutb OUTB VSS i = i(vinb) - 0.5*(i(vina) + i(vinb))
.ends loumir
