.subckt cap_bank node b0 b1 b2 vdd vss
* unit, double and quadruple steps
C0 node m0 {0.56f*cfactor} $ unit step; the sum holds the slowest band at ff under 2.85 ghz
C1 node m1 {1.12f*cfactor} $ twice the unit
C2 node m2 {2.24f*cfactor} $ four times the unit
N0 m0 b0 vss vss nmos_rvt l=21n nfin=2 $ on resistance well under the step's rc at 5 ghz
N1 m1 b1 vss vss nmos_rvt l=21n nfin=4 $ twice the unit switch, same rc
N2 m2 b2 vss vss nmos_rvt l=21n nfin=8 $ four times the unit switch, same rc

Cw_m0 m0 vss {cwire}
Cw_m1 m1 vss {cwire}
Cw_m2 m2 vss {cwire}
.ends cap_bank
