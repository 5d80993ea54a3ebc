.subckt divider clk q qb vdd vss
* input stage
Np1 s1 y vdd vdd pmos_lvt l=21n nfin=1 $ a only has to settle within the low half of clk
Np2 a clk s1 vdd pmos_lvt l=21n nfin=1 $ a only has to settle within the low half of clk
Nn1 a y vss vss nmos_lvt l=21n nfin=1 $ a only has to settle within the low half of clk

* evaluate stage
Np3 b clk vdd vdd pmos_lvt l=21n nfin=2 $ precharges b within the low half at 6 GHz
Nn2 b a s2 vss nmos_lvt l=21n nfin=3 $ fast b fall, first half of the slow y rise path
Nn3 s2 clk vss vss nmos_lvt l=21n nfin=3 $ fast b fall, first half of the slow y rise path

* state node
Np4 y b vdd vdd pmos_lvt l=21n nfin=4 $ y rise in two stages matched to y fall plus the q inverter
Nn4 y clk s3 vss nmos_lvt l=21n nfin=2 $ held slower than the rise path, balances q rise against q fall
Nn5 s3 b vss vss nmos_lvt l=21n nfin=2 $ held slower than the rise path, balances q rise against q fall
Npk y q vdd vdd pmos_sram l=84n nfin=1 $ weak keeper, holds y through a clock stall
Nnk y q vss vss nmos_sram l=84n nfin=1 $ weak keeper, holds y through a clock stall

* outputs
Np6 q y vdd vdd pmos_lvt l=21n nfin=2 $ drives the output buffer input at fanout 2
Nn6 q y vss vss nmos_lvt l=21n nfin=2 $ drives the output buffer input at fanout 2
Np7 qb q vdd vdd pmos_lvt l=21n nfin=1 $ complement, light load on q
Nn7 qb q vss vss nmos_lvt l=21n nfin=1 $ complement, light load on q

Cw_s1 s1 vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_y y vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends divider
