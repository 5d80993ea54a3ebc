.subckt delay_cell in out vb vdd vss
Nn out in vss vss nmos_rvt l=21n nfin=4 $ falls fast and holds the low level well under the load current
Np out vb vdd vdd pmos_rvt l=42n nfin=12 $ six times the bias diode, charges the node in about 40 ps

Cw_out out vss {cwire}
.ends delay_cell
