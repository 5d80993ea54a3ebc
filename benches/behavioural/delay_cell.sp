.subckt delay_cell in out vb vdd vss
Cin in vss 0.3f

* load current follows vsg of the pfet on vb, with its output resistance
Bload vdd out I = 30.9u*max(v(vdd,vb)-0.15, 0)*tanh(20*v(vdd,out))
Rlambda vdd out 10meg
Bpull out vss I = 100u*0.5*(1+tanh(15*(v(in,vss)-0.5*v(vdd,vss))))*tanh(10*v(out,vss))

Cout out vss 0.5f
Cw_out out vss {cwire}
.ends delay_cell
