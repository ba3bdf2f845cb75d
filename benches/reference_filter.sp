* regulator reference filter: bypass release and residual error after a start from 0 V

* tile rail without ripple
vdd vdd 0 dc {vdd}

* bias_en from a standard-cell-like driver
vbias_en bias_en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
rbias_en bias_en_drive bias_en 1k
cbias_en bias_en 0 5f

* blocks
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco_diode iref_dco iref_dco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* 2 mA load at the high-resistance corner, poly
xload vreg 0 0 sky130_fd_pr__res_high_po w=5.73 l=11.2

* the bypass opens by 15 us at every corner, so 20 us leave a settled window after it
.tran 2n 20u 0 2n

.control
set num_threads=1
run

* waveforms for the post script
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata reference_filter.txt v(vdd) v(bias_en) v(iref_reg) v(xregulator.vref) v(xregulator.clean_b)
.endc

.end
