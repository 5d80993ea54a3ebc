.subckt counter_stage clk d clear q qb vdd vss
* input latch, open while clk is low
Nip s d vdd vdd pmos_rvt l=21n nfin=1 $ x only has to settle within the low phase
Nic x clk s vdd pmos_rvt l=21n nfin=1 $ x only has to settle within the low phase
Nin x d vss vss nmos_rvt l=21n nfin=1 $ x only has to settle within the low phase

* evaluate
Nyp y clk vdd vdd pmos_rvt l=21n nfin=1 $ precharge has the whole low phase
Nyn y x e vss nmos_rvt l=21n nfin=2 $ y falls well ahead of the q pull-down, so q barely dips when it stays high
Nye e clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge

* output
Nqp q y vdd vdd pmos_rvt l=21n nfin=1 $ rvt, q floats through a clock stall
Nqc q clk r vss nmos_rvt l=21n nfin=1 $ one fin keeps the dip small while y falls
Nqy r y vss vss nmos_rvt l=21n nfin=1 $ lower half of the q pull-down
Nclr q clear vss vss nmos_rvt l=21n nfin=1 $ clears q while the clock is held low

* static complement
Nbn qb q vss vss nmos_rvt l=21n nfin=1 $ drives the next stage and the decode
Nbp qb q vdd vdd pmos_rvt l=21n nfin=1 $ drives the next stage and the decode

Cw_s s vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_e e vss {cwire}
Cw_r r vss {cwire}
.ends counter_stage
