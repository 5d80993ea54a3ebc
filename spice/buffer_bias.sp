.subckt buffer_bias vctrl vleak vdd vss
Nmain vleak vctrl msrc vss nmos_lvt l=42n nfin=20 $ replica of the ring bias main device
Rmain msrc src {10k*rfactor} $ replica of the ring bias main branch resistor
Rdeg src vss {20k*rfactor} $ replica of the ring bias degeneration
Nclamp vleak vleak src vss nmos_lvt l=42n nfin=2 $ replica of the ring bias clamp
Ndiode vleak vleak vdd vdd pmos_rvt l=42n nfin=4 $ replica of the ring bias diode

Cw_vleak vleak vss {cwire}
Cw_msrc msrc vss {cwire}
Cw_src src vss {cwire}
.ends buffer_bias
