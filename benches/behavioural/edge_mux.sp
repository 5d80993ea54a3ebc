.subckt edge_mux ref fb sel out vdd vss
Cref ref vss 0.4f
Cfb fb vss 0.4f
Csel sel vss 0.4f

* one expression for both paths keeps their delays equal
Bpick pick vss V = 0.5*(1+tanh(15*(v(sel,vss)-0.5*v(vdd,vss))))*0.5*(1+tanh(15*(v(ref,vss)-0.5*v(vdd,vss))))
+ + (0.5-0.5*tanh(15*(v(sel,vss)-0.5*v(vdd,vss))))*0.5*(1+tanh(15*(v(fb,vss)-0.5*v(vdd,vss))))

* driver
Bup vdd out I = 0.5m*v(pick,vss)*v(vdd,out)
Bdown out vss I = 0.5m*(1-v(pick,vss))*v(out,vss)
Cout out vss 3f
Cw_out out vss {cwire}
.ends edge_mux
