.subckt delay_cell in out vb vdd vss
Nn out in vss vss nmos_rvt l=21n nfin=4 $ falls fast and holds the low level near ground against the load current
Np out vb vdd vdd pmos_rvt l=42n nfin=8 $ twice the bias diode, sets the rising edge with the node and bank capacitance

Cw_out out vss {cwire}
.ends delay_cell
