.subckt level_shifter_dff d clk q vdd vss
* input stage, transparent while clk is low
xp1 i1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the nmos
xp2 x clk i1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the nmos
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* precharged stage
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 1 GHz period
xn2 y x i2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack discharge of y
xn3 i2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack discharge of y

* output stage
xp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rise of z matched to the stack
xn4 z clk i3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack fall of z
xn5 i3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack fall of z
xp5 q z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffers the dynamic node z
xn6 q z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffers the dynamic node z
.ends

.subckt level_shifter_inv a y vdd vss wn=0.42 wp=0.84
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

.subckt level_shifter vreg vdd vss osc out_en clk clk_out
* complementary input on the ring supply
xpi oscb osc vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load on the ring
xni oscb osc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the ring

* cross-coupled pair
xn1 lsb osc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pmos at 1.4 V gate drive
xn2 ls oscb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the pmos at 1.4 V gate drive
xp1 lsb ls vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the nmos wins at the ss corner
xp2 ls lsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the nmos wins at the ss corner

* restoring stage, skewed to even out the slow pmos-driven rise of ls
xp3 ck0 ls vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skew sets the output duty cycle
xn3 ck0 ls vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skew sets the output duty cycle
xp4 ckd lsb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, equal load on lsb
xn4 ckd lsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, equal load on lsb
xi1 ck0 ck1 vdd vss level_shifter_inv wn=1.0 wp=2.0 $ fans out to the gate, the flops and the clk buffer

* divider clock
xc1 ck1 clkb vdd vss level_shifter_inv wn=0.84 wp=1.7 $ taper of three
xc2 clkb clk vdd vss level_shifter_inv wn=1.5 wp=3.2 $ drives the divider clock buffer and wire
cwclk clk vss 5f $ wire estimate, level shifter to divider

* enable retimed on the rising edge, then moved to the falling edge
xe1 out_en ck1 en1 vdd vss level_shifter_dff $ half a period to settle
xe2 en1 ck0 en2 vdd vss level_shifter_dff $ ck0 rises as the gate clock falls

* gate and spine driver
xp5 g ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ parallel pull-up
xp6 g en2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ parallel pull-up
xn5 g ck1 i1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two-stack, twice the inverter nmos
xn6 i1 en2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ two-stack, twice the inverter nmos
xd1 g d1 vdd vss level_shifter_inv wn=1.2 wp=2.6 $ taper of three
xd2 d1 d2 vdd vss level_shifter_inv wn=3.6 wp=7.8 $ taper of three
xd3 d2 clk_out vdd vss level_shifter_inv wn=11 wp=24 $ edges near 100 ps into 250 fF
.ends
