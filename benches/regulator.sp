* bias and regulator: output, start-up, reference currents, power and rail rejection

* tile rail, with a 20 mV, 10 MHz sine from 4 us on
vdd vdd 0 dc {vdd} sin({vdd} 20m 10meg 4u)

* bias_en from a standard-cell-like driver
vbias_en bias_en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
rbias_en bias_en_drive bias_en 1k
cbias_en bias_en 0 5f

* blocks
xbias vdd 0 bias_en iref_reg iref_dco bias
viref_reg iref_reg iref_reg_in 0
xregulator vdd 0 iref_reg_in vreg regulator

* dco input diode on iref_dco
viref_dco iref_dco iref_dco_in 0
xdco_diode iref_dco_in iref_dco_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* 2 mA load at the high-resistance corner, poly
vload vreg vload 0
xload vload 0 0 sky130_fd_pr__res_high_po w=5.73 l=11.2

.tran 0.5n 5u 0 0.5n

.control
set num_threads=1
run

* waveforms for the post script
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata regulator.txt v(vdd) v(bias_en) v(vreg) v(iref_reg_in) i(viref_reg) i(viref_dco) i(vdd) i(vload)
.endc

.end
