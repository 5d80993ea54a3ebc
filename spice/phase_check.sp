.subckt phase_check up upb dn dnb phase_err vdd vss

* comparison edges
* The check reads the pump drive, not ref_q and fb_q: a gate on a flip-flop clock would move
* the PFD's edges by a picosecond, where up to dnb each carry well over a femtofarad already.
* up and dn rise with ref_q and fb_q, so the time that exactly one of them is high is the
* error of either sign, and a cycle with no partner keeps it high. Both pair members carry
* one nand input each in the same stack position, so no switch pair is unbalanced.
Nbn_pa both_n up vdd vdd pmos_rvt l=21n nfin=1 $ nand of up and dn, one fin to load up lightly
Nbn_pb both_n dn vdd vdd pmos_rvt l=21n nfin=1 $ nand of up and dn, one fin to load dn lightly
Nbn_na both_n up bn_m vss nmos_rvt l=21n nfin=1 $ up on top, as upb below
Nbn_nb bn_m dn vss vss nmos_rvt l=21n nfin=1 $ dn at the foot, as dnb below
Nan_pa any upb vdd vdd pmos_rvt l=21n nfin=1 $ nand of upb and dnb is up or dn, and loads upb as up
Nan_pb any dnb vdd vdd pmos_rvt l=21n nfin=1 $ loads dnb as dn
Nan_na any upb an_m vss nmos_rvt l=21n nfin=1 $ upb on top, as up above
Nan_nb an_m dnb vss vss nmos_rvt l=21n nfin=1 $ dnb at the foot, as dn above

* delay bias
* The PFD's own delta-vgs reference at the same values, so the window follows the corner as
* the reset pulse does.
Rstart vdd nb {40meg*rfactor}
Nb_ref nb nb vss vss nmos_slvt l=84n nfin=2 $ unit side of the delta-vgs pair
Nb_big pb nb sb vss nmos_slvt l=84n nfin=16 $ eight times the unit side
Rb sb vss {80k*rfactor}
Nb_lo nb pb vdd vdd pmos_slvt l=84n nfin=2 $ mirror feeding the unit side
Nb_dio pb pb vdd vdd pmos_slvt l=84n nfin=2 $ pmos reference diode

* error window
* timer falls through the starved stack while exactly one of up and dn is high. It is held
* while both are high, so the PFD's reset adds nothing, and is restored only when both have
* fallen, ahead of the next comparison.
Ntm_p timer any vdd vdd pmos_rvt l=21n nfin=1 $ restores the timer between comparisons
Ntm_a timer any tm_a vss nmos_rvt l=21n nfin=1 $ open from the first edge
Ntm_b tm_a both_n tm_s vss nmos_rvt l=21n nfin=1 $ closed by the partner edge
Ntm_s tm_s nb vss vss nmos_slvt l=84n nfin=6 $ starving source, sets the window with the timer's load
Nlt_p late timer vdd vdd pmos_rvt l=21n nfin=1 $ rises once the window has run out
Nlt_n late timer vss vss nmos_rvt l=21n nfin=1 $ rises once the window has run out
Nln_p late_n late vdd vdd pmos_rvt l=21n nfin=1 $ full-swing gate for the clear
Nln_n late_n late vss vss nmos_rvt l=21n nfin=1 $ full-swing gate for the clear

* flag
* From its first edge every comparison clears the flag until the window runs out, and then
* sets it. The last of the two holds until the next comparison. Clearing from the timer itself
* lost to the keeper with the timer part way down, and left 10 ps of hysteresis.
Nfl_p flag flag_n vdd vdd pmos_rvt l=42n nfin=1 $ keeper, long so set and clear win
Nfl_n flag flag_n vss vss nmos_rvt l=42n nfin=1 $ keeper, long so set and clear win
Nfn_p flag_n flag vdd vdd pmos_rvt l=42n nfin=1 $ keeper, long so set and clear win
Nfn_n flag_n flag vss vss nmos_rvt l=42n nfin=1 $ keeper, long so set and clear win
Nset flag_n late vss vss nmos_rvt l=21n nfin=2 $ sets the flag
Ncl_a flag any cl_m vss nmos_rvt l=21n nfin=2 $ clears the flag from the first edge
Ncl_b cl_m late_n vss vss nmos_rvt l=21n nfin=2 $ lets go as the window runs out
Nout_p phase_err flag_n vdd vdd pmos_rvt l=21n nfin=2 $ drives one logic input
Nout_n phase_err flag_n vss vss nmos_rvt l=21n nfin=2 $ drives one logic input

* wire loads
Cw_both_n both_n vss {cwire}
Cw_bn_m bn_m vss {cwire}
Cw_any any vss {cwire}
Cw_an_m an_m vss {cwire}
Cw_nb nb vss {cwire}
Cw_pb pb vss {cwire}
Cw_sb sb vss {cwire}
Cw_timer timer vss {cwire}
Cw_tm_a tm_a vss {cwire}
Cw_tm_s tm_s vss {cwire}
Cw_late late vss {cwire}
Cw_late_n late_n vss {cwire}
Cw_flag flag vss {cwire}
Cw_flag_n flag_n vss {cwire}
Cw_cl_m cl_m vss {cwire}
Cw_phase_err phase_err vss {cwire}
.ends phase_check
