.subckt select_counter clk c1 ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss
Cclk clk vss 0.5f
Cc1 c1 vss 0.3f
Cref ref vss 0.4f
Cfb fb vss 0.4f
Cn0 n0 vss 0.3f
Cn1 n1 vss 0.3f
Cn2 n2 vss 0.3f
Chold hold vss 0.3f
Cinj inj_en vss 0.3f

* clock phases, kept apart so that master and slave never conduct together
Blow low vss V = 0.5*(1-tanh(30*(v(clk,vss)-0.4*v(vdd,vss))))
Bhigh high vss V = 0.5*(1+tanh(30*(v(clk,vss)-0.6*v(vdd,vss))))
Bhold held vss V = 0.5*(1+tanh(100*(v(hold,vss)-0.5*v(vdd,vss))))
Binj inject vss V = 0.5*(1+tanh(100*(v(inj_en,vss)-0.5*v(vdd,vss))))
Blast last vss V = 11 + 2*((v(n0,vss) > 0.5*v(vdd,vss)) + 2*(v(n1,vss) > 0.5*v(vdd,vss)) + 4*(v(n2,vss) > 0.5*v(vdd,vss)))

* count held as a voltage, one volt a count
Bnext next vss V = v(count,vss) > v(last,vss) - 0.5 ? 0 : v(count,vss) + 1
Bmaster vss master I = 1m*((1-v(held,vss))*v(low,vss)*(v(next,vss)-v(master,vss)) + v(held,vss)*(v(last,vss)-v(master,vss)))
Bslave vss count I = 1m*((1-v(held,vss))*v(high,vss)*(v(master,vss)-v(count,vss)) + v(held,vss)*(v(last,vss)-v(count,vss)))
Cmaster master vss 1f
Ccount count vss 1f
Rmaster master vss 1g
Rcount count vss 1g

* select, set in the low phase after the last count
Bfull full vss V = v(count,vss) > v(last,vss) - 0.5 ? 1 : 0
Bselm vss selm I = 1m*((1-v(held,vss))*v(high,vss)*(v(full,vss)-v(selm,vss)) + v(held,vss)*(1-v(selm,vss)))
Bsels vss sels I = 1m*((1-v(held,vss))*v(low,vss)*(v(selm,vss)-v(sels,vss)) + v(held,vss)*(1-v(sels,vss)))
Cselm selm vss 1f
Csels sels vss 1f
Rselm selm vss 1g
Rsels sels vss 1g

* the rc sets the 40 ps from the injected edge to the fall of sel
Rlate full late 48k
Clate late vss 1f
Bsel sellevel vss V = v(inject,vss)*(v(held,vss) + (1-v(held,vss))*0.5*(1+tanh(10*(v(sels,vss)-0.5)))*0.5*(1+tanh(10*(v(late,vss)-0.5))))

* qualified edges, one expression each so the delays match
Brefq refqlevel vss V = 0.5*(1+tanh(15*(v(ref,vss)-0.5*v(vdd,vss))))*0.5*(1+tanh(15*(v(sel,vss)-0.5*v(vdd,vss))))
Bfbq fbqlevel vss V = 0.5*(1+tanh(15*(v(fb,vss)-0.5*v(vdd,vss))))*0.5*(1+tanh(15*(v(sel,vss)-0.5*v(vdd,vss))))
Bdiv divlevel vss V = v(count,vss) > 0.5*(v(last,vss)+1) - 0.5 ? 1 : 0

* drivers
Bselup vdd sel I = 0.5m*v(sellevel,vss)*v(vdd,sel)
Bseldown sel vss I = 0.5m*(1-v(sellevel,vss))*v(sel,vss)
Brefqup vdd ref_q I = 0.5m*v(refqlevel,vss)*v(vdd,ref_q)
Brefqdown ref_q vss I = 0.5m*(1-v(refqlevel,vss))*v(ref_q,vss)
Bfbqup vdd fb_q I = 0.5m*v(fbqlevel,vss)*v(vdd,fb_q)
Bfbqdown fb_q vss I = 0.5m*(1-v(fbqlevel,vss))*v(fb_q,vss)
Bdivup vdd ring_div I = 0.5m*v(divlevel,vss)*v(vdd,ring_div)
Bdivdown ring_div vss I = 0.5m*(1-v(divlevel,vss))*v(ring_div,vss)
Csel sel vss 3f
Crefq ref_q vss 3f
Cfbq fb_q vss 3f
Cdiv ring_div vss 3f
Cw_sel sel vss {cwire}
Cw_ref_q ref_q vss {cwire}
Cw_fb_q fb_q vss {cwire}
Cw_ring_div ring_div vss {cwire}
.ends select_counter
