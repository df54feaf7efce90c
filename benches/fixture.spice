* product testbench fixture
.param iref_current = 10u
* i_b follows iref, 62.5 ua at low power with the nominal 10 ua
.param ib = {6.25*iref_current*(1 + 3*hs)}
.param code = 16

iref 0 iref {iref_current}
riref iref 0 10meg

ehs hs_drive 0 vdd 0 {hs}
rhs hs_drive hs 1k

etrim4 trim4_drive 0 vdd 0 {floor(code/16)}
etrim3 trim3_drive 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
etrim2 trim2_drive 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
etrim1 trim1_drive 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
etrim0 trim0_drive 0 vdd 0 {code - 2*floor(code/2)}
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

.subckt pad in
cpad in 0 2p
rpad in 0 1meg
.ends pad

.subckt load out mid
rload out mid 1k
cload out mid 0.2p
.ends load
