.subckt trim_dac up dn t0 t1 t2 t3 t4 t5 i0 i1 vctrl vdd vss
Cup up vss 0.3f
Cdn dn vss 0.3f
Ct0 t0 vss 0.3f
Ct1 t1 vss 0.3f
Ct2 t2 vss 0.3f
Ct3 t3 vss 0.3f
Ct4 t4 vss 0.3f
Ct5 t5 vss 0.3f
Ci0 i0 vss 0.3f
Ci1 i1 vss 0.3f

* the unit scales with the pump's range
Bunits units vss V = 10 + 4*(v(i0,vss) > 0.5*v(vdd,vss)) + 10*(v(i1,vss) > 0.5*v(vdd,vss)) + 4*(v(i0,vss) > 0.5*v(vdd,vss))*(v(i1,vss) > 0.5*v(vdd,vss))
Runits units vss 1meg

Bcode code vss V = (v(t0,vss) > 0.5*v(vdd,vss)) + 2*(v(t1,vss) > 0.5*v(vdd,vss)) + 4*(v(t2,vss) > 0.5*v(vdd,vss))
+ + 8*(v(t3,vss) > 0.5*v(vdd,vss)) + 16*(v(t4,vss) > 0.5*v(vdd,vss)) + 32*(v(t5,vss) > 0.5*v(vdd,vss))
Rcode code vss 1meg

* codes above 32 add to up while up and dn overlap
Btrim vdd vctrl I = (v(code,vss)-32)*0.0115u*v(units,vss)*0.5*(1+tanh(15*(v(up,vss)-0.5*v(vdd,vss))))*0.5*(1+tanh(15*(v(dn,vss)-0.5*v(vdd,vss))))
.ends trim_dac
