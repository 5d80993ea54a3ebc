.subckt ring ref sel vctrl b0 b1 b2 mux_out c1 fb tap vdd vss
* loop
xmux ref fb sel mux_out vdd vss edge_mux
xcell1 mux_out c1 vb vdd vss delay_cell
xbank1 c1 b0 b1 b2 vdd vss cap_bank
xtap1 c1 tap vleak vdd vss tap_buffer
xcell2 c1 c2 vb vdd vss delay_cell
xbank2 c2 b0 b1 b2 vdd vss cap_bank
xtap2 c2 fb vleak vdd vss tap_buffer

* bias
xbias vctrl vb vdd vss ring_bias
xleak vctrl vleak vdd vss buffer_bias

Cw_c1 c1 vss {cwire}
Cw_c2 c2 vss {cwire}
Cw_vb vb vss {cwire}
Cw_vleak vleak vss {cwire}
.ends ring
