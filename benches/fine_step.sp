* dco fine step through bias, regulator and level shifter

* the model bench sets the corner's 640 MHz code and the step, up from the code or back to it
.param range_code=1 band_code=3 fine_code=39 step_codes=8
.param tedge=300n tafter=2.01u tslew=50p
.param tstep=78p
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

* supply and enables
vdd vdd 0 {vdd}
ven enable_source 0 {vdd}
ren enable_source bias_en 1k
vout_en out_en_source 0 {vdd}
rout_en out_en_source out_en 1k

* chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
xspine clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xdivider_input clk 0 0 vdd vdd divider_input sky130_fd_sc_hd__inv_2

* range and band hold, every fine bit moves on one edge through the 1 kohm of a flop's drive
vrange0 range0_source 0 {vdd * bit(range_code, 1)}
vrange1 range1_source 0 {vdd * bit(range_code, 2)}
vband0 band0_source 0 {vdd * bit(band_code, 1)}
vband1 band1_source 0 {vdd * bit(band_code, 2)}
vband2 band2_source 0 {vdd * bit(band_code, 4)}
vband3 band3_source 0 {vdd * bit(band_code, 8)}
vfine0 fine0_source 0 pwl(0 {vdd * bit(fine_code, 1)} {tedge} {vdd * bit(fine_code, 1)} {tedge + tslew} {vdd * bit(fine_code + step_codes, 1)})
vfine1 fine1_source 0 pwl(0 {vdd * bit(fine_code, 2)} {tedge} {vdd * bit(fine_code, 2)} {tedge + tslew} {vdd * bit(fine_code + step_codes, 2)})
vfine2 fine2_source 0 pwl(0 {vdd * bit(fine_code, 4)} {tedge} {vdd * bit(fine_code, 4)} {tedge + tslew} {vdd * bit(fine_code + step_codes, 4)})
vfine3 fine3_source 0 pwl(0 {vdd * bit(fine_code, 8)} {tedge} {vdd * bit(fine_code, 8)} {tedge + tslew} {vdd * bit(fine_code + step_codes, 8)})
vfine4 fine4_source 0 pwl(0 {vdd * bit(fine_code, 16)} {tedge} {vdd * bit(fine_code, 16)} {tedge + tslew} {vdd * bit(fine_code + step_codes, 16)})
vfine5 fine5_source 0 pwl(0 {vdd * bit(fine_code, 32)} {tedge} {vdd * bit(fine_code, 32)} {tedge + tslew} {vdd * bit(fine_code + step_codes, 32)})
rrange0 range0_source range0 1k
rrange1 range1_source range1 1k
rband0 band0_source band0 1k
rband1 band1_source band1 1k
rband2 band2_source band2 1k
rband3 band3_source band3 1k
rfine0 fine0_source fine0 1k
rfine1 fine1_source fine1 1k
rfine2 fine2_source fine2 1k
rfine3 fine3_source fine3 1k
rfine4 fine4_source fine4 1k
rfine5 fine5_source fine5 1k

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

.tran {tstep} {tedge + tafter} 0 {tstep}
.options method=trap klu

.control
set num_threads=1
run
set wr_singlescale
option numdgt=9
wrdata fine_step.txt v(osc)
.endc

.end
