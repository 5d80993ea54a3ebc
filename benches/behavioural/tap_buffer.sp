.subckt tap_buffer in out vleak vdd vss
Cin in vss 0.4f
Cgate vleak vss 0.1f

Bup vdd out I = 0.5m*(1-0.5*(1+tanh(15*(v(in,vss)-0.5*v(vdd,vss)))))*v(vdd,out)
Bdown out vss I = 0.5m*0.5*(1+tanh(15*(v(in,vss)-0.5*v(vdd,vss))))*v(out,vss)
Bleak out vss I = 2u*max(v(vleak,vss)-0.2, 0)*tanh(10*v(out,vss))

Cout out vss 3f
Cw_out out vss {cwire}
.ends tap_buffer
