.subckt output_buffer in out vdd vss
Np1 mid in vdd vdd pmos_lvt l=21n nfin=4 $ same fanout as the last stage, so rise and fall match at every corner
Nn1 mid in vss vss nmos_lvt l=21n nfin=4 $ same fanout as the last stage, so rise and fall match at every corner
Np2 out mid vdd vdd pmos_lvt l=21n nfin=40 $ 50 fF in about 30 ps
Nn2 out mid vss vss nmos_lvt l=21n nfin=40 $ 50 fF in about 30 ps

Cw_mid mid vss {cwire}
Cw_out out vss {cwire}
.ends output_buffer
