.subckt divider clk q qb vdd vss
Cclk clk vss 0.5f

* toggle flop on the rising edge
Blow low vss V = 0.5*(1-tanh(200*(v(clk,vss)-0.4*v(vdd,vss))))
Bhigh high vss V = 0.5*(1+tanh(200*(v(clk,vss)-0.6*v(vdd,vss))))
Bmaster vss master I = 1m*v(low,vss)*(1-v(state,vss)-v(master,vss))
Bslave vss state I = 1m*v(high,vss)*(v(master,vss)-v(state,vss))
Cmaster master vss 1f
Cstate state vss 1f
Rmaster master vss 1g
Rstate state vss 1g

* drivers
Blevel level vss V = 0.5*(1+tanh(50*(v(state,vss)-0.5)))
Bqup vdd q I = 0.5m*v(level,vss)*v(vdd,q)
Bqdown q vss I = 0.5m*(1-v(level,vss))*v(q,vss)
Bqbup vdd qb I = 0.5m*(1-v(level,vss))*v(vdd,qb)
Bqbdown qb vss I = 0.5m*v(level,vss)*v(qb,vss)
Cq q vss 3f
Cqb qb vss 3f
Cw_q q vss {cwire}
Cw_qb qb vss {cwire}
.ends divider
