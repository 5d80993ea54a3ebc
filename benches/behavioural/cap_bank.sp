.subckt cap_bank node b0 b1 b2 vdd vss
Cin0 b0 vss 0.3f
Cin1 b1 vss 0.3f
Cin2 b2 vss 0.3f

* unit, double and quadruple steps
C0 node m0 {0.4f*cfactor}
C1 node m1 {0.8f*cfactor}
C2 node m2 {1.6f*cfactor}
Bs0 m0 vss I = 2m*0.5*(1+tanh(100*(v(b0,vss)-0.5*v(vdd,vss))))*v(m0,vss)
Bs1 m1 vss I = 4m*0.5*(1+tanh(100*(v(b1,vss)-0.5*v(vdd,vss))))*v(m1,vss)
Bs2 m2 vss I = 8m*0.5*(1+tanh(100*(v(b2,vss)-0.5*v(vdd,vss))))*v(m2,vss)

* off plates need a dc path
Rleak0 m0 vss 1g
Rleak1 m1 vss 1g
Rleak2 m2 vss 1g
Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends cap_bank
