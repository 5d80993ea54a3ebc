.subckt ref_timer ref_clk ref_quiet vdd vss

* edge delay
Nd1_n delay_1 ref_clk vss vss nmos_rvt l=84n nfin=1 $ long channel, the three stages set the reset width
Nd1_p delay_1 ref_clk vdd vdd pmos_rvt l=84n nfin=1 $ long channel, reset width
Nd2_n delay_2 delay_1 vss vss nmos_rvt l=84n nfin=1 $ long channel, reset width
Nd2_p delay_2 delay_1 vdd vdd pmos_rvt l=84n nfin=1 $ long channel, reset width
Nd3_n late_b delay_2 vss vss nmos_rvt l=84n nfin=1 $ long channel, reset width
Nd3_p late_b delay_2 vdd vdd pmos_rvt l=84n nfin=1 $ long channel, reset width
Cd_1 delay_1 vss {3f*cfactor} $ stretches the pulse to empty the timer from the rail at ff
Cd_2 delay_2 vss {3f*cfactor} $ as Cd_1

* reset on the rising edge
* The stack conducts only while ref_clk is high and its delayed complement has not yet fallen,
* so a reference that stops at either level leaves the timer free to charge.
Nr_a timer ref_clk reset_mid vss nmos_rvt l=21n nfin=2 $ empties the timer from the rail within the pulse at ff
Nr_b reset_mid late_b vss vss nmos_rvt l=21n nfin=2 $ as Nr_a

* charge current
Rb bias vss {3.6meg*rfactor} $ sets about 0.1 uA, the trip time with the timer's capacitance
Nb_dio bias bias vdd vdd pmos_rvt l=84n nfin=1 $ mirror diode, long for output resistance
Nb_out timer bias vdd vdd pmos_rvt l=84n nfin=1 $ mirror output, as the diode

* timer capacitance
* The gate capacitance falls at ss and rises at ff, against the mirror current, which falls
* with rfactor at ss and rises at ff. Most of the capacitance is gate, so the trip time holds
* over corners, and the ideal part sets the balance.
Nc_gate vdd timer vdd vdd pmos_rvt l=84n nfin=16 $ gate capacitance, inverted over the timer's range
Ct timer vss {1f*cfactor} $ share of the capacitance that scales with cfactor

* threshold
Nt1_n quiet_b timer vss vss nmos_rvt l=21n nfin=1 $ trip point near mid-supply
Nt1_p quiet_b timer vdd vdd pmos_rvt l=21n nfin=1 $ matches the nfet
Nt2_n ref_quiet quiet_b vss vss nmos_rvt l=21n nfin=1 $ output inverter
Nt2_p ref_quiet quiet_b vdd vdd pmos_rvt l=21n nfin=1 $ output inverter

* wire loads
Cw_ref_clk ref_clk vss {cwire}
Cw_delay_1 delay_1 vss {cwire}
Cw_delay_2 delay_2 vss {cwire}
Cw_late_b late_b vss {cwire}
Cw_reset_mid reset_mid vss {cwire}
Cw_bias bias vss {cwire}
Cw_timer timer vss {cwire}
Cw_quiet_b quiet_b vss {cwire}
Cw_ref_quiet ref_quiet vss {cwire}
.ends ref_timer
