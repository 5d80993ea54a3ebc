.subckt loop_filter vctrl park p0 p1 vdd vss
Cpark park vss 0.3f
Cp0 p0 vss 0.3f
Cp1 p1 vss 0.3f

Cf vctrl vss {2p*cfactor}
Rleak vctrl vss 1t

* presets: 01 mid, 10 top, 11 bottom
Bp0 s0 vss V = 0.5*(1+tanh(100*(v(p0,vss)-0.5*v(vdd,vss))))
Bp1 s1 vss V = 0.5*(1+tanh(100*(v(p1,vss)-0.5*v(vdd,vss))))
Btarget target vss V = v(s0,vss)*(1-v(s1,vss))*0.5*v(vdd,vss) + v(s1,vss)*(1-v(s0,vss))*(v(vdd,vss)-0.15) + v(s1,vss)*v(s0,vss)*0.15
Bpreset vss vctrl I = 1m*(1-(1-v(s0,vss))*(1-v(s1,vss)))*(v(target,vss)-v(vctrl,vss))
.ends loop_filter
