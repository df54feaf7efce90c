* behavioural stand-in for the overload bench tests
* set by the test header: rest_level, zin, cin, gain_a, gain_b, tau_a, tau_b

.subckt loumir VDD VSS INA INB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
rtie IREF VSS 100k
rhs HS VSS 1meg
vrest rest VSS {rest_level}

* input node: zin to the rest level, with cin beside the pad
rina INA ina_sense {zin}
vina ina_sense rest 0
cina INA VSS {cin}
rinb INB rest {zin}

* each output copies the input current through its own first-order lag
bla VSS la i = i(vina)
rla la VSS 1k
cla la VSS {tau_a/1k}
blb VSS lb i = i(vina)
rlb lb VSS 1k
clb lb VSS {tau_b/1k}
bouta OUTA VSS i = {gain_a}*v(la)/1k
boutb OUTB VSS i = {gain_b}*v(lb)/1k
.ends loumir
