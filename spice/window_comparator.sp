.subckt window_comparator vctrl vc_high vc_low vdd vss

* reference ladder
* The preset taps of the loop filter sit below and above their resistor ratios by the drop
* across its enable switches, which grows at ss and shrinks at ff. The ends here are the same
* sram devices, fully on and in triode at about the same share of the supply, so the
* thresholds follow the taps over corners. Long devices in pairs give the drop at 1 uA.
* The nodes beside the triode pairs have time constants of a picosecond on wire load alone,
* which trap does not damp at a long step, so each carries a capacitor. Without them trap
* stopped at the release of vc_high (time step too small).
Nrp_a rp_m vss vdd vdd pmos_sram l=84n nfin=1 $ replica of the top enable, first of two
Nrp_b lad_top vss rp_m vdd pmos_sram l=84n nfin=1 $ replica of the top enable, second of two
Cd_rp_m rp_m vss {100f*cfactor} $ damps the replica node for trap
Cd_lad_top lad_top vss {100f*cfactor} $ damps the replica node for trap
Rl_top lad_top ref_high {96.6k*rfactor} $ fitted to the filter's taps at tt, ss and ff
Rl_hyst_high ref_high hyst_high {20k*rfactor} $ about 5 mV of hysteresis, shorted while vc_high is set
Rl_mid hyst_high hyst_low {299.3k*rfactor} $ fitted to the filter's taps at tt, ss and ff
Rl_hyst_low hyst_low ref_low {20k*rfactor} $ about 5 mV of hysteresis, shorted while vc_low is set
Rl_bot ref_low lad_bot {101.4k*rfactor} $ fitted to the filter's taps at tt, ss and ff
Nrn_a lad_bot vdd rn_m vss nmos_sram l=84n nfin=1 $ replica of the bottom enable, first of two
Nrn_b rn_m vdd vss vss nmos_sram l=84n nfin=1 $ replica of the bottom enable, second of two
Cd_lad_bot lad_bot vss {100f*cfactor} $ damps the replica node for trap
Cd_rn_m rn_m vss {100f*cfactor} $ damps the replica node for trap

* hysteresis
* Each switch shorts a ladder resistor on the far side of its own tap once its output is set,
* so the ladder current rises and the tap moves back into the window.
* The switches follow their outputs through 100 ns, so an output has switched before its tap
* moves. With each gate on its output directly the transient solver stops at the first toggle
* (time step too small).
Rsw_high high_b high_sw {5meg*rfactor} $ 100 ns with Csw_high
Csw_high high_sw vss {20f*cfactor} $ 100 ns with Rsw_high
Nsw_high hyst_high high_sw ref_high vdd pmos_lvt l=21n nfin=2 $ lvt for a low on resistance beside 20k
Rsw_low vc_low low_sw {5meg*rfactor} $ 100 ns with Csw_low
Csw_low low_sw vss {20f*cfactor} $ 100 ns with Rsw_low
Nsw_low hyst_low low_sw ref_low vss nmos_lvt l=21n nfin=2 $ lvt for a low on resistance beside 20k

* bias
Rb_n vdd bias_n {1.6meg*rfactor} $ about 0.25 uA into the diode
Nb_n bias_n bias_n vss vss nmos_rvt l=84n nfin=2 $ unit sink diode
Nb_p bias_p bias_p vdd vdd pmos_rvt l=84n nfin=2 $ unit source diode
Rb_p bias_p vss {1.6meg*rfactor} $ about 0.25 uA out of the diode

* high comparator
* vctrl drives the diode side of the mirror, whose node moves least when the output switches.
Nh_tail high_s bias_n vss vss nmos_rvt l=84n nfin=4 $ two units
Nh_in high_d vctrl high_s vss nmos_rvt l=84n nfin=32 $ input pair, area for the offset
Nh_ref high_o ref_high high_s vss nmos_rvt l=84n nfin=32 $ input pair, area for the offset
Nh_dio high_d high_d vdd vdd pmos_rvt l=84n nfin=16 $ mirror diode, area for the offset
Nh_mir high_o high_d vdd vdd pmos_rvt l=84n nfin=16 $ mirror output, area for the offset
Nh_gain high_b high_o vdd vdd pmos_rvt l=84n nfin=16 $ matches the mirror, one unit at balance
Nh_sink high_b bias_n vss vss nmos_rvt l=84n nfin=2 $ one unit
* Without this load the ff run stops at the release of vc_high (time step too small).
Ch_out high_o vss {10f*cfactor} $ trap load at the release of vc_high
Nh_inv_p vc_high high_b vdd vdd pmos_rvt l=21n nfin=1 $ output inverter
Nh_inv_n vc_high high_b vss vss nmos_rvt l=21n nfin=1 $ output inverter

* low comparator
* The second stage already has the polarity of vc_low, so it drives the output directly.
Nl_tail low_s bias_p vdd vdd pmos_rvt l=84n nfin=4 $ two units
Nl_in low_d vctrl low_s vdd pmos_rvt l=84n nfin=32 $ input pair, area for the offset
Nl_ref low_o ref_low low_s vdd pmos_rvt l=84n nfin=32 $ input pair, area for the offset
Nl_dio low_d low_d vss vss nmos_rvt l=84n nfin=16 $ mirror diode, area for the offset
Nl_mir low_o low_d vss vss nmos_rvt l=84n nfin=16 $ mirror output, area for the offset
Nl_gain vc_low low_o vss vss nmos_rvt l=84n nfin=16 $ matches the mirror, one unit at balance
Nl_source vc_low bias_p vdd vdd pmos_rvt l=84n nfin=2 $ one unit
Cl_out low_o vss {10f*cfactor} $ as on the high comparator

* wire loads
Cw_rp_m rp_m vss {cwire}
Cw_lad_top lad_top vss {cwire}
Cw_ref_high ref_high vss {cwire}
Cw_hyst_high hyst_high vss {cwire}
Cw_hyst_low hyst_low vss {cwire}
Cw_ref_low ref_low vss {cwire}
Cw_lad_bot lad_bot vss {cwire}
Cw_rn_m rn_m vss {cwire}
Cw_bias_n bias_n vss {cwire}
Cw_bias_p bias_p vss {cwire}
Cw_high_s high_s vss {cwire}
Cw_high_d high_d vss {cwire}
Cw_high_o high_o vss {cwire}
Cw_high_b high_b vss {cwire}
Cw_high_sw high_sw vss {cwire}
Cw_low_s low_s vss {cwire}
Cw_low_d low_d vss {cwire}
Cw_low_o low_o vss {cwire}
Cw_low_sw low_sw vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_vc_high vc_high vss {cwire}
Cw_vc_low vc_low vss {cwire}
.ends window_comparator
