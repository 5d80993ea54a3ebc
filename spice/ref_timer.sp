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

* timer
* A resistor charges the timer, in place of a mirrored current, because a mirror of one-fin
* devices at about 0.1 uA runs in weak inversion, where threshold mismatch moved the trip time
* from 5.5 ns to beyond 21 ns over eight seeds at tt.
Rt vdd timer {4.0meg*rfactor} $ trip time with the gate capacitance below
* The capacitance is all gate, with no ideal capacitor. Over the timer's range it falls at ss
* and rises at ff, against rfactor, so the time constant holds over corners.
Nc_gate vdd timer vdd vdd pmos_rvt l=84n nfin=24 $ gate capacitance, inverted over the timer's range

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
Cw_timer timer vss {cwire}
Cw_quiet_b quiet_b vss {cwire}
Cw_ref_quiet ref_quiet vss {cwire}
.ends ref_timer
