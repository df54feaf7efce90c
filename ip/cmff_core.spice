.include cmff.spice
.include trim.spice

.subckt cmff_core VDD VSS DA DB OUTA OUTB HS HSB VBN VBNC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
XCMFF VDD VSS DA DB OUTA OUTB XA GN HS HSB VBN VBNC cmff
XTRIM VSS XA GN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim
.ends cmff_core
