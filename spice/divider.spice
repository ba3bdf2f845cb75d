.subckt divider_dff d clk rb set q vdd vss
* input stage, transparent while clk is low
xp1 i1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the nmos
xp2 x clk i1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the nmos
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* precharged stage
xp3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a 1 GHz period
xn2 y x i2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack discharge of y
xn3 i2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack discharge of y

* output stage with asynchronous clear (rb low) and set (set high)
xp4 z y i5 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack rise of z
xp7 i5 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack rise of z
xp5 z rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pull-up, not timing
xn4 z clk i3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack fall of z
xn5 i3 y i4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack fall of z
xn6 i4 rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack fall of z
xn8 z set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set pull-down, not timing

* z floats while clk is low, so it is buffered before any use
xp6 q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives a gate and the next cell's clocks
xn7 q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives a gate and the next cell's clocks
.ends

.subckt divider_inv a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos for equal edges
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt divider_buf a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small first stage
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small first stage
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives about 20 fF of wire and inputs
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives about 20 fF of wire and inputs
.ends

.subckt divider_nand2 a b y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xn1 y a i1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack, twice minimum
xn2 i1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack, twice minimum
.ends

.subckt divider_nand3 a b c y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xn1 y a i1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack in the 1 GHz path
xn2 i1 b i2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack in the 1 GHz path
xn3 i2 c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three-stack in the 1 GHz path
.ends

.subckt divider_nor2 a b y vdd vss
xp1 y a i1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack pmos, three times the nmos
xp2 i1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack pmos, three times the nmos
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt divider_nor3 a b c y vdd vss
xp1 y a i1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three-stack pmos, off the fast path
xp2 i1 b i2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three-stack pmos, off the fast path
xp3 i2 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ three-stack pmos, off the fast path
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt divider_aoi21 a1 a2 b y vdd vss
xp1 i1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack pmos
xp2 i1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack pmos
xp3 y b i1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-stack pmos
xn1 y a1 i2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack nmos
xn2 i2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-stack nmos
xn3 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single device
.ends

.subckt divider_cell fin modin p rb rst mrb mset fout modout vdd vss
* a toggles, b holds a for the swallowed period, m passes the mod pulse down
xna fout b na vdd vss divider_nor2
xnb fout modin p nb vdd vss divider_nand3
xib nb db vdd vss divider_inv
xnm fout modin nm vdd vss divider_nand2
xim nm dm vdd vss divider_inv

* reset loads b with p, the state of the chain as the end-of-cycle pulse leaves it
xip p pb vdd vss divider_inv
xrb rst pb brb vdd vss divider_nand2
xsb rb pb bset vdd vss divider_nor2

xfa na fin rb vss fout vdd vss divider_dff
xfb db fin brb bset b vdd vss divider_dff
xfm dm fin mrb mset modout vdd vss divider_dff
.ends

.subckt divider vdd vss clk p0 p1 p2 p3 ext rstb efm_sel0 efm_sel1 div efm_clk
* clock buffer
xck clk ck vdd vss divider_buf
cwck ck vss 8f $ wire estimate, clock to 14 flops

* reset released while clk is low
* the second flop acts on the falling edge, so the chain leaves reset before the rising
* edge that starts it. released in the high phase, every flop loaded its sampled state
* late, and at 1 GHz at ss and -40 C the next edge caught some of them half done
xckn ck ckn vdd vss divider_inv
xr1 vdd ck rstb vss r1 vdd vss divider_dff
xr2 r1 ckn rstb vss rr vdd vss divider_dff
xrrb rr rrb vdd vss divider_inv
xr3 rrb ext rb3 vdd vss divider_nor2
xr4 rb3 rst3 vdd vss divider_inv

* 2/3 chain, held in the state that the end-of-cycle pulse leaves, so the first
* division after the release is already N
xc0 ck mod1 p0 rr rrb rr vss a0 mod0 vdd vss divider_cell
xc1 a0 mod2 p1 rr rrb vdd rrb a1 mod1 vdd vss divider_cell
xc2 a1 modin2 p2 rr rrb vdd rrb a2 mod2 vdd vss divider_cell
xc3 a2 vdd p3 rb3 rst3 vdd rst3 a3 mod3 vdd vss divider_cell

* range extension
xe1 mod3 ext modin2b vdd vss divider_nor2
xe2 modin2b modin2 vdd vss divider_inv

* div is held high for five clk periods so that the detector reads a lead of
* up to five periods and a lag of up to N - 5 with the right sign
xs1 mod0 ck rr vss s1 vdd vss divider_dff
xs2 s1 ck rr vss s2 vdd vss divider_dff
xs3 s2 ck rr vss s3 vdd vss divider_dff
xs4 s3 ck rr vss s4 vdd vss divider_dff
xo1 mod0 s1 s2 o1 vdd vss divider_nor3
xo2 s3 s4 o2 vdd vss divider_nor2
xo3 o1 o2 stretch vdd vss divider_nand2
xdv stretch ck rr vss dv vdd vss divider_dff
xdvb dv div vdd vss divider_buf

* modulator prescaler, never reset
xq0 efm_sel0 ck vdd vss sel0 vdd vss divider_dff
xq1 efm_sel1 ck vdd vss sel1 vdd vss divider_dff
xq2 sel0 sel1 notdiv2b vdd vss divider_nor2
xq3 notdiv2b notdiv2 vdd vss divider_inv
xq4 sel1 div4b vdd vss divider_inv
xpa0 pa div4b pb pan vdd vss divider_aoi21
xpb0 pa notdiv2 pbn vdd vss divider_nand2
xpb1 pbn pbd vdd vss divider_inv
xpa pan ck vdd vss pa vdd vss divider_dff
xpb pbd ck vdd vss pb vdd vss divider_dff
xefm pa efm_clk vdd vss divider_buf
.ends
