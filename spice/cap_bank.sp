.subckt cap_bank node b0 b1 b2 vdd vss
* unit, double and quadruple steps
C0 node m0 {0.756f*cfactor} $ unit step; the sum holds the slowest band under 2.85 ghz at ff, 125 c and 0.735 v
C1 node m1 {1.512f*cfactor} $ twice the unit
C2 node m2 {3.024f*cfactor} $ four times the unit
N0 m0 b0 vss vss nmos_rvt l=21n nfin=2 $ on resistance well under the step's rc at 5 ghz
N1 m1 b1 vss vss nmos_rvt l=21n nfin=4 $ twice the unit switch, same rc
N2 m2 b2 vss vss nmos_rvt l=21n nfin=8 $ four times the unit switch, same rc

Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends cap_bank
