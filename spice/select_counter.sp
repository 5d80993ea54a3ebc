.subckt select_counter clk ref fb n0 n1 n2 hold inj_en sel ref_q fb_q ring_div vdd vss
* tap select, decoded from n (static)
Nnb0n n0b n0 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nnb0p n0b n0 vdd vdd pmos_rvt l=21n nfin=1 $ static decode
Nnb1n n1b n1 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nnb1p n1b n1 vdd vdd pmos_rvt l=21n nfin=1 $ static decode
Nt6a t6 n2 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt6b t6 n1 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt6c t6 n0 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt6d t6 n0 t6u vdd pmos_rvt l=21n nfin=1 $ static decode
Nt6e t6u n1 t6v vdd pmos_rvt l=21n nfin=1 $ static decode
Nt6f t6v n2 vdd vdd pmos_rvt l=21n nfin=1 $ static decode
Nt7a t7 n2 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt7b t7 n1 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt7c t7 n0b vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt7d t7 n0b t7u vdd pmos_rvt l=21n nfin=1 $ static decode
Nt7e t7u n1 t7v vdd pmos_rvt l=21n nfin=1 $ static decode
Nt7f t7v n2 vdd vdd pmos_rvt l=21n nfin=1 $ static decode
Nt8a t8 n2 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt8b t8 n1b vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt8c t8 n0 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt8d t8 n0 t8u vdd pmos_rvt l=21n nfin=1 $ static decode
Nt8e t8u n1b t8v vdd pmos_rvt l=21n nfin=1 $ static decode
Nt8f t8v n2 vdd vdd pmos_rvt l=21n nfin=1 $ static decode
Nt9a t9 n2 vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt9b t9 n1b vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt9c t9 n0b vss vss nmos_rvt l=21n nfin=1 $ static decode
Nt9d t9 n0b t9u vdd pmos_rvt l=21n nfin=1 $ static decode
Nt9e t9u n1b t9v vdd pmos_rvt l=21n nfin=1 $ static decode
Nt9f t9v n2 vdd vdd pmos_rvt l=21n nfin=1 $ static decode

* hold and resync force
Nhbn holdb hold vss vss nmos_rvt l=21n nfin=1 $ static control
Nhbp holdb hold vdd vdd pmos_rvt l=21n nfin=1 $ static control
Nhfa keep hold vss vss nmos_rvt l=21n nfin=1 $ nor of hold and dec
Nhfb keep dec vss vss nmos_rvt l=21n nfin=1 $ nor of hold and dec
Nhfc keep hold hf vdd pmos_rvt l=21n nfin=1 $ nor pull-up
Nhfd hf dec vdd vdd pmos_rvt l=21n nfin=1 $ nor pull-up
Nhf2n force keep vss vss nmos_rvt l=21n nfin=2 $ drives eight clocked input stages
Nhf2p force keep vdd vdd pmos_rvt l=21n nfin=2 $ drives eight clocked input stages

* feedback tap, one-hot select of q6 to q10
Nma0t a t6 ma0 vss nmos_rvt l=21n nfin=2 $ tap branch
Nma0q ma0 q6 vss vss nmos_rvt l=21n nfin=2 $ tap branch
Nma1t a t7 ma1 vss nmos_rvt l=21n nfin=2 $ tap branch
Nma1q ma1 q7 vss vss nmos_rvt l=21n nfin=2 $ tap branch
Nma2t a t8 ma2 vss nmos_rvt l=21n nfin=2 $ tap branch
Nma2q ma2 q8 vss vss nmos_rvt l=21n nfin=2 $ tap branch
Nmap0 a t6 pa1 vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmap1 a q6 pa1 vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmap2 pa1 t7 pa2 vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmap3 pa1 q7 pa2 vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmap4 pa2 t8 vdd vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmap5 pa2 q8 vdd vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmb0t b t9 mb0 vss nmos_rvt l=21n nfin=2 $ tap branch
Nmb0q mb0 q9 vss vss nmos_rvt l=21n nfin=2 $ tap branch
Nmb1t b n2 mb1 vss nmos_rvt l=21n nfin=2 $ tap branch
Nmb1q mb1 q10 vss vss nmos_rvt l=21n nfin=2 $ tap branch
Nmbp0 b t9 pb1 vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmbp1 b q9 pb1 vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmbp2 pb1 n2 vdd vdd pmos_rvt l=21n nfin=2 $ tap select pull-up
Nmbp3 pb1 q10 vdd vdd pmos_rvt l=21n nfin=2 $ tap select pull-up

* stage 1, input is the inverted tap
Nf1c u1 clk vdd vdd pmos_rvt l=21n nfin=2 $ clocked pull-up of x1, carries all three inputs
Nf1a x1 a u1 vdd pmos_rvt l=21n nfin=1 $ x1 high when the tap is high
Nf1b x1 b u1 vdd pmos_rvt l=21n nfin=1 $ x1 high when the tap is high
Nf1h x1 holdb u1 vdd pmos_rvt l=21n nfin=1 $ x1 high under hold, so q1 clears
Nf1na x1 a k1 vss nmos_rvt l=21n nfin=2 $ three-high pull-down, settles within the cycle
Nf1nb k1 b k2 vss nmos_rvt l=21n nfin=2 $ three-high pull-down
Nf1nh k2 holdb vss vss nmos_rvt l=21n nfin=2 $ three-high pull-down
Nf1y y1 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf1ya y1 x1 e1 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf1yb e1 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf1qp qb1 y1 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf1qa qb1 clk r1 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf1qb r1 y1 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf1on q1 qb1 vss vss nmos_rvt l=21n nfin=2 $ static q, drives decode and ring_div
Nf1op q1 qb1 vdd vdd pmos_rvt l=21n nfin=2 $ static q, equal rise and fall

* stage 2
Nf2f s2 hold vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf2d w2 q1 s2 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf2c x2 clk w2 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf2n x2 q1 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf2m x2 hold vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold
Nf2y y2 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf2ya y2 x2 e2 vss nmos_lvt l=21n nfin=2 $ first step of the sel release; lvt, y is static while clk is low
Nf2yb e2 clk vss vss nmos_lvt l=21n nfin=2 $ clocked foot of the y discharge
Nf2qp qb2 y2 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf2qa qb2 clk r2 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf2qb r2 y2 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf2on q2 qb2 vss vss nmos_rvt l=21n nfin=2 $ static q, drives decode and ring_div
Nf2op q2 qb2 vdd vdd pmos_rvt l=21n nfin=2 $ static q, equal rise and fall

* stage 3
Nf3f s3 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf3d w3 q2 s3 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf3c x3 clk w3 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf3n x3 q2 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf3m x3 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf3y y3 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf3ya y3 x3 e3 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf3yb e3 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf3qp qb3 y3 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf3qa qb3 clk r3 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf3qb r3 y3 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf3on q3 qb3 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf3op q3 qb3 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 4
Nf4f s4 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf4d w4 q3 s4 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf4c x4 clk w4 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf4n x4 q3 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf4m x4 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf4y y4 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf4ya y4 x4 e4 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf4yb e4 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf4qp qb4 y4 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf4qa qb4 clk r4 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf4qb r4 y4 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf4on q4 qb4 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf4op q4 qb4 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 5
Nf5f s5 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf5d w5 q4 s5 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf5c x5 clk w5 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf5n x5 q4 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf5m x5 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf5y y5 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf5ya y5 x5 e5 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf5yb e5 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf5qp qb5 y5 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf5qa qb5 clk r5 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf5qb r5 y5 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf5on q5 qb5 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf5op q5 qb5 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 6
Nf6f s6 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf6d w6 q5 s6 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf6c x6 clk w6 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf6n x6 q5 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf6m x6 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf6y y6 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf6ya y6 x6 e6 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf6yb e6 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf6qp qb6 y6 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf6qa qb6 clk r6 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf6qb r6 y6 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf6on q6 qb6 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf6op q6 qb6 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 7
Nf7f s7 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf7d w7 q6 s7 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf7c x7 clk w7 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf7n x7 q6 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf7m x7 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf7y y7 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf7ya y7 x7 e7 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf7yb e7 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf7qp qb7 y7 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf7qa qb7 clk r7 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf7qb r7 y7 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf7on q7 qb7 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf7op q7 qb7 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 8
Nf8f s8 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf8d w8 q7 s8 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf8c x8 clk w8 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf8n x8 q7 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf8m x8 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf8y y8 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf8ya y8 x8 e8 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf8yb e8 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf8qp qb8 y8 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf8qa qb8 clk r8 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf8qb r8 y8 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf8on q8 qb8 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf8op q8 qb8 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 9
Nf9f s9 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf9d w9 q8 s9 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf9c x9 clk w9 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf9n x9 q8 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf9m x9 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf9y y9 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf9ya y9 x9 e9 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf9yb e9 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf9qp qb9 y9 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf9qa qb9 clk r9 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf9qb r9 y9 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf9on q9 qb9 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf9op q9 qb9 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* stage 10
Nf10f s10 force vdd vdd pmos_rvt l=21n nfin=2 $ top of the three-high input pull-up
Nf10d w10 q9 s10 vdd pmos_rvt l=21n nfin=2 $ data pull-up
Nf10c x10 clk w10 vdd pmos_rvt l=21n nfin=2 $ clocked pull-up next to x
Nf10n x10 q9 vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Nf10m x10 force vss vss nmos_rvt l=21n nfin=1 $ forces q high under hold or on the last count
Nf10y y10 clk vdd vdd pmos_rvt l=21n nfin=1 $ precharges y while clk is low, a whole half period
Nf10ya y10 x10 e10 vss nmos_rvt l=21n nfin=2 $ discharges y early in the high phase, ahead of the qb stage
Nf10yb e10 clk vss vss nmos_rvt l=21n nfin=2 $ clocked foot of the y discharge
Nf10qp qb10 y10 vdd vdd pmos_rvt l=21n nfin=2 $ raises qb; rvt keeps qb through a 4 ns stall
Nf10qa qb10 clk r10 vss nmos_rvt l=21n nfin=2 $ clocked half of the qb pull-down; rvt for the stall
Nf10qb r10 y10 vss vss nmos_rvt l=21n nfin=2 $ lower half of the qb pull-down
Nf10on q10 qb10 vss vss nmos_rvt l=21n nfin=1 $ static q for the next stage
Nf10op q10 qb10 vdd vdd pmos_rvt l=21n nfin=1 $ static q, equal rise and fall

* last count decode
Ndn1 dec q1 vss vss nmos_lvt l=21n nfin=2 $ dec falls fast when q1 rises
Ndn2 dec qb2 vss vss nmos_lvt l=21n nfin=2 $ starts the sel fall on count 0
Ndp1 dec q1 dp vdd pmos_lvt l=21n nfin=2 $ nor pull-up
Ndp2 dp qb2 vdd vdd pmos_lvt l=21n nfin=2 $ nor pull-up

* sel set, falling edge of clk
Npnn1 pd dec pn vss nmos_rvt l=21n nfin=1 $ nand of dec and inj_en
Npnn2 pn inj_en vss vss nmos_rvt l=21n nfin=1 $ nand of dec and inj_en
Npnp1 pd dec vdd vdd pmos_rvt l=21n nfin=1 $ nand pull-up
Npnp2 pd inj_en vdd vdd pmos_rvt l=21n nfin=1 $ nand pull-up
Npxa px clk pxs vss nmos_rvt l=21n nfin=1 $ clocked pull-down of px, transparent while clk is high
Npxb pxs pd vss vss nmos_rvt l=21n nfin=1 $ data pull-down
Npxp px pd vdd vdd pmos_rvt l=21n nfin=1 $ data pull-up
Npyn py clk vss vss nmos_rvt l=21n nfin=2 $ predischarges py while clk is high
Npya py px pys vdd pmos_lvt l=21n nfin=2 $ charges py on the falling edge
Npyb pys clk vdd vdd pmos_lvt l=21n nfin=2 $ clocked top of the py charge
Npqn p py vss vss nmos_rvt l=21n nfin=2 $ clears p; rvt holds p through clk high
Npqa p clk pqs vdd pmos_lvt l=21n nfin=2 $ raises p right after clk falls, sets sel early in the low phase
Npqb pqs py vdd vdd pmos_lvt l=21n nfin=2 $ upper half of the p pull-up

* sel driver
Nsan1 selb p san vss nmos_lvt l=21n nfin=2 $ sel set path
Nsan2 san dec vss vss nmos_lvt l=21n nfin=2 $ sel set path
Nsan3 selb hold vss vss nmos_lvt l=21n nfin=2 $ hold forces sel
Nsap1 selb hold sap vdd pmos_lvt l=21n nfin=2 $ aoi pull-up, hold in series
Nsap2 sap p vdd vdd pmos_lvt l=21n nfin=2 $ aoi pull-up
Nsap3 sap dec vdd vdd pmos_lvt l=21n nfin=2 $ releases sel on count 0
Nsdn sel selb vss vss nmos_lvt l=21n nfin=4 $ drives the mux select; lvt release path keeps sel early at ss
Nsdp sel selb vdd vdd pmos_lvt l=21n nfin=4 $ drives the mux select
Nsrn sel_ref selb vss vss nmos_lvt l=21n nfin=1 $ own copy of sel for the ref qualifier
Nsrp sel_ref selb vdd vdd pmos_lvt l=21n nfin=1 $ keeps the fb gate's kick off the ref gate
Nsfn sel_fb selb vss vss nmos_lvt l=21n nfin=1 $ identical copy for the fb qualifier
Nsfp sel_fb selb vdd vdd pmos_lvt l=21n nfin=1 $ keeps the ref gate's kick off the fb gate

* pfd qualifiers, identical gates and loads
Nqrn1 ref_qb ref qrs vss nmos_rvt l=21n nfin=2 $ edge input on top, next to the output
Nqrn2 qrs sel_ref vss vss nmos_rvt l=21n nfin=2 $ enable settled long before the edge
Nqrp1 ref_qb ref vdd vdd pmos_rvt l=21n nfin=2 $ nand pull-up
Nqrp2 ref_qb sel_ref vdd vdd pmos_rvt l=21n nfin=2 $ nand pull-up
Nqron ref_q ref_qb vss vss nmos_rvt l=21n nfin=2 $ drives one pfd flip-flop
Nqrop ref_q ref_qb vdd vdd pmos_rvt l=21n nfin=2 $ drives one pfd flip-flop
Nqfn1 fb_qb fb qfs vss nmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqfn2 qfs sel_fb vss vss nmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqfp1 fb_qb fb vdd vdd pmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqfp2 fb_qb sel_fb vdd vdd pmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqfon fb_q fb_qb vss vss nmos_rvt l=21n nfin=2 $ copy of the ref gate
Nqfop fb_q fb_qb vdd vdd pmos_rvt l=21n nfin=2 $ copy of the ref gate

* ring_div, toggles on counts 0 and N/2
Nrdn ring_div q2 vss vss nmos_rvt l=21n nfin=1 $ one kit flip-flop input
Nrdp ring_div q2 vdd vdd pmos_rvt l=21n nfin=1 $ one kit flip-flop input

Cw_n0b n0b vss {cwire}
Cw_n1b n1b vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t6u t6u vss {cwire}
Cw_t6v t6v vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t7u t7u vss {cwire}
Cw_t7v t7v vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t8u t8u vss {cwire}
Cw_t8v t8v vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t9u t9u vss {cwire}
Cw_t9v t9v vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_keep keep vss {cwire}
Cw_dec dec vss {cwire}
Cw_hf hf vss {cwire}
Cw_force force vss {cwire}
Cw_a a vss {cwire}
Cw_ma0 ma0 vss {cwire}
Cw_q6 q6 vss {cwire}
Cw_ma1 ma1 vss {cwire}
Cw_q7 q7 vss {cwire}
Cw_ma2 ma2 vss {cwire}
Cw_q8 q8 vss {cwire}
Cw_pa1 pa1 vss {cwire}
Cw_pa2 pa2 vss {cwire}
Cw_b b vss {cwire}
Cw_mb0 mb0 vss {cwire}
Cw_q9 q9 vss {cwire}
Cw_mb1 mb1 vss {cwire}
Cw_q10 q10 vss {cwire}
Cw_pb1 pb1 vss {cwire}
Cw_u1 u1 vss {cwire}
Cw_x1 x1 vss {cwire}
Cw_k1 k1 vss {cwire}
Cw_k2 k2 vss {cwire}
Cw_y1 y1 vss {cwire}
Cw_e1 e1 vss {cwire}
Cw_qb1 qb1 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_q1 q1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_w2 w2 vss {cwire}
Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_e2 e2 vss {cwire}
Cw_qb2 qb2 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_q2 q2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_w3 w3 vss {cwire}
Cw_x3 x3 vss {cwire}
Cw_y3 y3 vss {cwire}
Cw_e3 e3 vss {cwire}
Cw_qb3 qb3 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_q3 q3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_w4 w4 vss {cwire}
Cw_x4 x4 vss {cwire}
Cw_y4 y4 vss {cwire}
Cw_e4 e4 vss {cwire}
Cw_qb4 qb4 vss {cwire}
Cw_r4 r4 vss {cwire}
Cw_q4 q4 vss {cwire}
Cw_s5 s5 vss {cwire}
Cw_w5 w5 vss {cwire}
Cw_x5 x5 vss {cwire}
Cw_y5 y5 vss {cwire}
Cw_e5 e5 vss {cwire}
Cw_qb5 qb5 vss {cwire}
Cw_r5 r5 vss {cwire}
Cw_q5 q5 vss {cwire}
Cw_s6 s6 vss {cwire}
Cw_w6 w6 vss {cwire}
Cw_x6 x6 vss {cwire}
Cw_y6 y6 vss {cwire}
Cw_e6 e6 vss {cwire}
Cw_qb6 qb6 vss {cwire}
Cw_r6 r6 vss {cwire}
Cw_s7 s7 vss {cwire}
Cw_w7 w7 vss {cwire}
Cw_x7 x7 vss {cwire}
Cw_y7 y7 vss {cwire}
Cw_e7 e7 vss {cwire}
Cw_qb7 qb7 vss {cwire}
Cw_r7 r7 vss {cwire}
Cw_s8 s8 vss {cwire}
Cw_w8 w8 vss {cwire}
Cw_x8 x8 vss {cwire}
Cw_y8 y8 vss {cwire}
Cw_e8 e8 vss {cwire}
Cw_qb8 qb8 vss {cwire}
Cw_r8 r8 vss {cwire}
Cw_s9 s9 vss {cwire}
Cw_w9 w9 vss {cwire}
Cw_x9 x9 vss {cwire}
Cw_y9 y9 vss {cwire}
Cw_e9 e9 vss {cwire}
Cw_qb9 qb9 vss {cwire}
Cw_r9 r9 vss {cwire}
Cw_s10 s10 vss {cwire}
Cw_w10 w10 vss {cwire}
Cw_x10 x10 vss {cwire}
Cw_y10 y10 vss {cwire}
Cw_e10 e10 vss {cwire}
Cw_qb10 qb10 vss {cwire}
Cw_r10 r10 vss {cwire}
Cw_dp dp vss {cwire}
Cw_pd pd vss {cwire}
Cw_pn pn vss {cwire}
Cw_px px vss {cwire}
Cw_pxs pxs vss {cwire}
Cw_py py vss {cwire}
Cw_pys pys vss {cwire}
Cw_p p vss {cwire}
Cw_pqs pqs vss {cwire}
Cw_selb selb vss {cwire}
Cw_san san vss {cwire}
Cw_sap sap vss {cwire}
Cw_sel_ref sel_ref vss {cwire}
Cw_sel_fb sel_fb vss {cwire}
Cw_sel sel vss {cwire}
Cw_ref_qb ref_qb vss {cwire}
Cw_qrs qrs vss {cwire}
Cw_fb_qb fb_qb vss {cwire}
Cw_qfs qfs vss {cwire}
Cw_ref_q ref_q vss {cwire}
Cw_fb_q fb_q vss {cwire}
Cw_ring_div ring_div vss {cwire}
.ends select_counter
