* regulator load step from the largest dco code change

* vreg returns within 5 mV in under 0.1 us and within 0.5 mV by about 0.3 us, so each load holds
* for 0.45 us
.param tup=0.25u tdown=0.7u tedge=100p

* supply and enables
vdd vdd 0 {vdd}
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vout_en out_en_drive 0 {vdd}
rout_en out_en_drive out_en 1k

* chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
vdco_probe vreg vreg_dco 0
xdco vreg_dco 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f

* divider input inverter as the load on clk
xdivider_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivider_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdivider_b clk_b 0 5f
cw_clk clk 0 10f

* band 15, fine 0, range 0 steps to band 0, fine 63, range 3 and back, all bits on one edge
vup up_drive 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tdown} {vdd} {tdown+tedge} 0)
vdown down_drive 0 pwl(0 {vdd} {tup} {vdd} {tup+tedge} 0 {tdown} 0 {tdown+tedge} {vdd})
rband0 down_drive band0 1k
rband1 down_drive band1 1k
rband2 down_drive band2 1k
rband3 down_drive band3 1k
rfine0 up_drive fine0 1k
rfine1 up_drive fine1 1k
rfine2 up_drive fine2 1k
rfine3 up_drive fine3 1k
rfine4 up_drive fine4 1k
rfine5 up_drive fine5 1k
rrange0 up_drive range0 1k
rrange1 up_drive range1 1k

* The running ring draws more than the ring held still at the operating point, which left vreg in a
* tail of about 100 ns from the regulator's compensation zero. This source draws the difference,
* measured in a short first run, at the operating point only.
istart vreg 0 pwl(0 0 1n 0)

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

.options klu

.control
set num_threads=1
stop when time > 10n
tran 30p 1.15u 0 30p
let start_current = i(vdco_probe)[0]
meas tran running_current avg i(vdco_probe) from=4n to=10n
let extra = running_current - start_current
alter istart pwl = [ 0 $&extra 1n 0 ]
destroy all
delete all
tran 30p 1.15u 0 30p
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata load_step.txt v(vdd) v(vreg) v(clk) v(range1)
.endc

.end
