.subckt output_buffer in out vdd vss
Cin in vss 0.5f

Blevel level vss V = 0.5*(1+tanh(15*(v(in,vss)-0.5*v(vdd,vss))))

* second inverter sized for 50 ff
Bup vdd out I = 7m*v(level,vss)*v(vdd,out)
Bdown out vss I = 7m*(1-v(level,vss))*v(out,vss)
Cout out vss 2f
Cw_out out vss {cwire}
.ends output_buffer
