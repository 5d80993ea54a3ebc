.subckt charge_pump up upb dn dnb en vctrl vdd vss
Cup up vss 0.5f
Cupb upb vss 0.5f
Cdn dn vss 0.5f
Cdnb dnb vss 0.5f
Cen en vss 0.3f

* 30 ua each way, off with en low
Bsource vdd vctrl I = 30u*0.5*(1+tanh(100*(v(en,vss)-max(0.5*v(vdd,vss), 0.2))))*0.5*(1+tanh(15*(v(up,vss)-0.5*v(vdd,vss))))*tanh(20*v(vdd,vctrl))
Bsink vctrl vss I = 30u*0.5*(1+tanh(100*(v(en,vss)-max(0.5*v(vdd,vss), 0.2))))*0.5*(1+tanh(15*(v(dn,vss)-0.5*v(vdd,vss))))*tanh(20*v(vctrl,vss))

Cout vctrl vss 2f
.ends charge_pump
