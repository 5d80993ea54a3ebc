.subckt ring_bias vctrl vb vdd vss
Cin vctrl vss 1f

* vsg of the load rises with vctrl, clamped above cut-off
Bbias drive vss V = v(vdd,vss) - max(0.35 + 0.199*(v(vctrl,vss) - 0.35), 0.2)
Rout drive vb 1k
Cout vb vss 2f
.ends ring_bias
