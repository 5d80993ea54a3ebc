.subckt ring_bias vctrl vb vdd vss
Nmain vb vctrl msrc vss nmos_lvt l=42n nfin=20 $ low threshold, so vctrl steers the load current from near the window bottom
Rmain msrc src {10k*rfactor} $ main branch alone, sets each band's span without moving the floor
Rdeg src vss {20k*rfactor} $ degeneration of both branches, sets the slope of load current against vctrl
Nclamp vb vb src vss nmos_lvt l=42n nfin=2 $ one tenth of the main device; its source on the degeneration keeps the floor current low when hot
Ndiode vb vb vdd vdd pmos_rvt l=42n nfin=4 $ mirror reference, half a cell load, low in impedance so vb holds against the loads' kicks

Cw_vb vb vss {cwire}
Cw_msrc msrc vss {cwire}
Cw_src src vss {cwire}
.ends ring_bias
