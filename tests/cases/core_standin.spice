* behavioural stand-ins for the blocks of the core weights bench
* side a's subtracting copy weighs each trim bit by its own weight in lsb of 1/256

.subckt biasgen VDD VSS IREF HS VBN VBNC VBP HSB
rtie IREF VSS 100k
rhs HS VSS 1meg
rvbn VBN VSS 1meg
rvbnc VBNC VSS 1meg
rvbp VBP VSS 1meg
rhsb HSB VSS 1meg
.ends biasgen

.subckt cmff_bias VDD VSS DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2
rvnw VNW VSS 1meg
rvbpca VBPCA VSS 1meg
rvbpcb VBPCB VSS 1meg
rvbnc2 VBNC2 VSS 1meg
.ends cmff_bias

.subckt cmff_core VDD VSS DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
rda VDD DA 1k
rdb VDD DB 1k
bouta VSS OUTA i = -{sign}*{ib}*({w0}*v(TRIM0) + {w1}*v(TRIM1) + {w2}*v(TRIM2) + {w3}*v(TRIM3) + {w4}*v(TRIM4) - 16*v(VDD))/(256*v(VDD))
routb OUTB VSS 1meg
.ends cmff_core
