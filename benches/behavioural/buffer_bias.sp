.subckt buffer_bias vctrl vleak vdd vss
Cin vctrl vss 1f

* replica of the ring bias
Bbias drive vss V = v(vdd,vss) - max(0.35 + 0.199*(v(vctrl,vss) - 0.35), 0.2)
Rout drive vleak 1k
Cout vleak vss 2f
.ends buffer_bias
