.subckt pfd ref_q fb_q ref_clk rst up upb dn dnb vdd vss
* ref_clk is a load only: the stand-in has no per-cycle clear
Cref ref_q vss 0.5f
Cref_clk ref_clk vss 0.3f
Cfb fb_q vss 0.5f
Crst rst vss 0.3f

* clock phases
Breflow reflow vss V = 0.5*(1-tanh(30*(v(ref_q,vss)-0.4*v(vdd,vss))))
Brefhigh refhigh vss V = 0.5*(1+tanh(30*(v(ref_q,vss)-0.6*v(vdd,vss))))
Bfblow fblow vss V = 0.5*(1-tanh(30*(v(fb_q,vss)-0.4*v(vdd,vss))))
Bfbhigh fbhigh vss V = 0.5*(1+tanh(30*(v(fb_q,vss)-0.6*v(vdd,vss))))

* reset from rst or from both flops after the delay
Bclear clear vss V = 1 - (1-0.5*(1+tanh(15*(v(rst,vss)-0.5*v(vdd,vss)))))*(1-0.5*(1+tanh(10*(v(delayed,vss)-0.5))))
Bboth both vss V = 0.5*(1+tanh(10*(v(upstate,vss)-0.5)))*0.5*(1+tanh(10*(v(dnstate,vss)-0.5)))
Rdelay both delayed 53k
Cdelay delayed vss 1f

* up and dn flops, d tied high
Bupm vss upm I = 1m*((1-v(clear,vss))*v(reflow,vss)*(1-v(upm,vss)) - v(clear,vss)*v(upm,vss))
Bups vss upstate I = 1m*((1-v(clear,vss))*v(refhigh,vss)*(v(upm,vss)-v(upstate,vss)) - v(clear,vss)*v(upstate,vss))
Bdnm vss dnm I = 1m*((1-v(clear,vss))*v(fblow,vss)*(1-v(dnm,vss)) - v(clear,vss)*v(dnm,vss))
Bdns vss dnstate I = 1m*((1-v(clear,vss))*v(fbhigh,vss)*(v(dnm,vss)-v(dnstate,vss)) - v(clear,vss)*v(dnstate,vss))
Cupm upm vss 1f
Cups upstate vss 1f
Cdnm dnm vss 1f
Cdns dnstate vss 1f
Rupm upm vss 1g
Rups upstate vss 1g
Rdnm dnm vss 1g
Rdns dnstate vss 1g

* drivers
Bul uplevel vss V = 0.5*(1+tanh(10*(v(upstate,vss)-0.5)))
Bdl dnlevel vss V = 0.5*(1+tanh(10*(v(dnstate,vss)-0.5)))
Bupup vdd up I = 0.5m*v(uplevel,vss)*v(vdd,up)
Bupdown up vss I = 0.5m*(1-v(uplevel,vss))*v(up,vss)
Bupbup vdd upb I = 0.5m*(1-v(uplevel,vss))*v(vdd,upb)
Bupbdown upb vss I = 0.5m*v(uplevel,vss)*v(upb,vss)
Bdnup vdd dn I = 0.5m*v(dnlevel,vss)*v(vdd,dn)
Bdndown dn vss I = 0.5m*(1-v(dnlevel,vss))*v(dn,vss)
Bdnbup vdd dnb I = 0.5m*(1-v(dnlevel,vss))*v(vdd,dnb)
Bdnbdown dnb vss I = 0.5m*v(dnlevel,vss)*v(dnb,vss)
Cup up vss 3f
Cupb upb vss 3f
Cdn dn vss 3f
Cdnb dnb vss 3f
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends pfd
