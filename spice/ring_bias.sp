.subckt ring_bias vctrl vb vdd vss
Nmain vb vctrl src vss nmos_rvt l=42n nfin=20 $ sets the load current from vctrl
Rdeg src vss {100k*rfactor} $ degenerates the main device so K stays near 0.75 per volt
Nclamp vb vb vss vss nmos_rvt l=42n nfin=2 $ one tenth of the main device, keeps the load on at the window bottom
Ndiode vb vb vdd vdd pmos_rvt l=42n nfin=2 $ mirror reference for the cell loads

Cw_vb vb vss {cwire}
Cw_src src vss {cwire}
.ends ring_bias
