.subckt sampler ref fb early vdd vss
Cref ref vss 0.5f
Cfb fb vss 0.5f

* flop on the rising edge of ref with fb as data
Blow low vss V = 0.5*(1-tanh(30*(v(ref,vss)-0.4*v(vdd,vss))))
Bhigh high vss V = 0.5*(1+tanh(30*(v(ref,vss)-0.6*v(vdd,vss))))
Bdata data vss V = 0.5*(1+tanh(15*(v(fb,vss)-0.5*v(vdd,vss))))
Bmaster vss master I = 1m*v(low,vss)*(v(data,vss)-v(master,vss))
Bslave vss state I = 1m*v(high,vss)*(v(master,vss)-v(state,vss))
Cmaster master vss 1f
Cstate state vss 1f
Rmaster master vss 1g
Rstate state vss 1g

* driver
Blevel level vss V = 0.5*(1+tanh(10*(v(state,vss)-0.5)))
Bup vdd early I = 0.5m*v(level,vss)*v(vdd,early)
Bdown early vss I = 0.5m*(1-v(level,vss))*v(early,vss)
Cout early vss 3f
Cw_early early vss {cwire}
.ends sampler
