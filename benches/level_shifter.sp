level shifter: duty cycle into the spine, gating without runt pulses, power

.param fosc=640e6
.param tosc={1/fosc}

* supplies, vreg at the regulator's nominal output
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vreg vreg 0 1.4

* ring-like source with real edges
vosc oscs 0 pulse(0 1.4 0.3n 120p 120p {tosc/2-120p} {tosc})
rosc oscs osc 1k
cosc osc 0 5f $ ring stage and wire estimate

* out_en from a standard cell, walking in phase against the clock
ven ens 0 pwl(0 {vdd} 44n {vdd} 44.1n 0 51.37n 0 51.47n {vdd} 58.81n {vdd}
+ 58.91n 0 66.48n 0 66.58n {vdd} 74.02n {vdd} 74.12n 0 81.89n 0
+ 81.99n {vdd} 89.66n {vdd} 89.76n 0 97.22n 0 97.32n {vdd} 104.59n {vdd}
+ 104.69n 0 112.43n 0 112.53n {vdd} 120.1n {vdd} 120.2n 0)
ren ens out_en 500

xls vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f $ spine wire estimate

* next stage on clk: a copy of the divider's clock buffer, the only part of the divider that clk
* drives, with its clock tree as wire and inputs, since the whole divider took over 90 % of the run
xclk_p clk_mid clk vdl vdl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_n clk_mid clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtree_p clk_tree clk_mid vdl vdl sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xtree_n clk_tree clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
ctree clk_tree 0 20f

.tran 20p 128n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* duty cycle at 320 MHz
alterparam fosc=320e6
reset
tran 20p 40n
wrdata level_shifter_320.txt v(vdd) v(clk_out)

* gating at 640 MHz, whose first 44 ns with the gate open give the duty cycle and power
alterparam fosc=640e6
reset
tran 20p 128n
wrdata level_shifter_gate.txt v(vdd) v(clk_out) i(vdd) i(vreg)
.endc
.end
