.subckt tap_buffer in out vleak vdd vss
Nn out in vss vss nmos_rvt l=21n nfin=2 $ drives two clock pins and the wire
Np out in vdd vdd pmos_rvt l=21n nfin=3 $ one fin over the nfet, balances rise and fall into the divider clock
Nleak out vleak vss vss nmos_rvt l=42n nfin=1 $ weak pull-down, holds the output level when the cell swing is low

Cw_out out vss {cwire}
.ends tap_buffer
