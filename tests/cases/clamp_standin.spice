* behavioural stand-in for the clamp bench tests
* set by the test header: zin, clamp_g
* the input rests at 0.7 V and the gate at 1.7 V, falling twice as fast as the input
* rises, so the clamp current g (v(IN) - v(GATE) + 1) is 3 g (v(IN) - 0.7)

.subckt loumir VDD VSS INA INB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xopen VDD VSS INA INB IREF standin_open
routa OUTA VSS 1meg
routb OUTB VSS 1meg
rhs HS VSS 1meg
.ends loumir

.subckt standin_open VDD VSS INA INB IREF
rtie IREF VSS 100k
xinputa VSS INA standin_input
xinputb VSS INB standin_input
.ends standin_open

.subckt standin_input VSS IN
vrest rest VSS 0.7
rin IN rest {zin}
bgate gate_standin VSS v = 1.7 - 2*(v(IN) - 0.7)
rgate gate_standin gate 1
rload gate VSS 1meg
.ends standin_input

.subckt input_clamp IN GATE VSS
bclamp IN VSS i = {clamp_g}*(v(IN) - v(GATE) + 1)
.ends input_clamp
