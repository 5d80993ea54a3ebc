.subckt charge_pump up upb dn dnb en i0 i1 vctrl dump vdd vss
Cup up vss 0.5f
Cupb upb vss 0.5f
Cdn dn vss 0.5f
Cdnb dnb vss 0.5f
Cen en vss 0.3f
Ci0 i0 vss 0.3f
Ci1 i1 vss 0.3f

* range: 10, 14, 20 and 28 units of 1.9 ua
Bunits units vss V = 10 + 4*(v(i0,vss) > 0.5*v(vdd,vss)) + 10*(v(i1,vss) > 0.5*v(vdd,vss)) + 4*(v(i0,vss) > 0.5*v(vdd,vss))*(v(i1,vss) > 0.5*v(vdd,vss))
Runits units vss 1meg
Bdump dump vss V = v(vctrl,vss)

* range current each way, off with en low
Bsource vdd vctrl I = 1.9u*v(units,vss)*0.5*(1+tanh(100*(v(en,vss)-max(0.5*v(vdd,vss), 0.2))))*0.5*(1+tanh(15*(v(up,vss)-0.5*v(vdd,vss))))*tanh(20*v(vdd,vctrl))
Bsink vctrl vss I = 1.9u*v(units,vss)*0.5*(1+tanh(100*(v(en,vss)-max(0.5*v(vdd,vss), 0.2))))*0.5*(1+tanh(15*(v(dn,vss)-0.5*v(vdd,vss))))*tanh(20*v(vctrl,vss))

Cout vctrl vss 2f
.ends charge_pump
