* loumir top level
.include biasgen.spice
.include rgc.spice
.include cmff_core.spice
.include cmff_bias.spice

.subckt loumir_open VDD VSS INA INB FBA FBB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WELLD WELLG
xbias VDD VSS IREF HS VBN VBNC VBP HSB biasgen
xinputa VDD VSS INA FBA DA VBN VBNC VBP rgc
xinputb VDD VSS INB FBB DB VBN VBNC VBP rgc
xcorebias VDD VSS DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 WELLD WELLG cmff_bias_open
xcore VDD VSS DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core

* estimated wire loads between blocks that are not drawn yet
xwire_ina INA VSS cparasitic c=20f
xwire_inb INB VSS cparasitic c=20f
xwire_vbn VBN VSS cparasitic c=80f
xwire_vbnc VBNC VSS cparasitic c=80f
xwire_vbp VBP VSS cparasitic c=40f
xwire_hsb HSB VSS cparasitic c=60f
.ends loumir_open

.subckt loumir VDD VSS INA INB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xopen VDD VSS INA INB INA INB OUTA OUTB IREF HS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 WELLD WELLD loumir_open
.ends loumir
