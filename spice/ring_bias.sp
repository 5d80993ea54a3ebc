.subckt ring_bias vctrl vb vdd vss
Nmain vb vctrl src vss nmos_rvt l=42n nfin=20 $ sets the load current from vctrl
Rdeg src vss {60k*rfactor} $ degeneration, sets the slope of load current against vctrl
Nclamp vb vb vss vss nmos_rvt l=42n nfin=2 $ one tenth of the main device, keeps the load on at the window bottom
Ndiode vb vb vdd vdd pmos_rvt l=42n nfin=2 $ mirror reference, one fifth of a cell load

Cw_vb vb vss {cwire}
Cw_src src vss {cwire}
.ends ring_bias
