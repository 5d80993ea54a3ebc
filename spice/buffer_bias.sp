.subckt buffer_bias vctrl vleak vdd vss
Nmain vleak vctrl src vss nmos_rvt l=42n nfin=20 $ replica of the ring bias main device
Rdeg src vss {60k*rfactor} $ replica of the ring bias degeneration
Nclamp vleak vleak vss vss nmos_rvt l=42n nfin=2 $ replica of the ring bias clamp
Ndiode vleak vleak vdd vdd pmos_rvt l=42n nfin=2 $ replica of the ring bias diode

Cw_vleak vleak vss {cwire}
Cw_src src vss {cwire}
.ends buffer_bias
