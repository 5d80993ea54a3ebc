.subckt ref_buffer ref_in ref ref_clk vdd vss
Cin ref_in vss 1f

Blevel level vss V = 0.5*(1+tanh(15*(v(ref_in,vss)-0.5*v(vdd,vss))))

* ref drivers
Bup vdd ref I = 1m*v(level,vss)*v(vdd,ref)
Bdown ref vss I = 1m*(1-v(level,vss))*v(ref,vss)
Bclkup vdd ref_clk I = 0.5m*v(level,vss)*v(vdd,ref_clk)
Bclkdown ref_clk vss I = 0.5m*(1-v(level,vss))*v(ref_clk,vss)

Cref ref vss 4f
Cclk ref_clk vss 3f
Cw_ref ref vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
.ends ref_buffer
