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

let vsup = v(vdd)[0]
let half = vsup/2
meas tran t_en when v(bias_en)=$&half rise=1

* settled values, before the ripple
meas tran vreg_v avg v(vreg) from=3.5u to=4u
meas tran vref_v avg v(iref_reg_in) from=3.5u to=4u
meas tran iref_reg_a avg i(viref_reg) from=3.5u to=4u
meas tran iref_dco_a avg i(viref_dco) from=3.5u to=4u
meas tran ivdd avg i(vdd) from=3.5u to=4u
meas tran iload avg i(vload) from=3.5u to=4u

* last exit from the 1 % band around the settled output
let band = abs(v(vreg) - vreg_v) - 0.01*vreg_v
meas tran t_settle when band=0 fall=last from=0 to=4u
let startup_ns = (t_settle - t_en)*1e9

* ripple amplitudes by correlation over eight periods
let omega = 2*pi*10e6
let out_sin = (v(vreg) - vreg_v)*sin(omega*time)
let out_cos = (v(vreg) - vreg_v)*cos(omega*time)
let rail_sin = (v(vdd) - vsup)*sin(omega*time)
let rail_cos = (v(vdd) - vsup)*cos(omega*time)
meas tran out_s integ out_sin from=4.2u to=5.0u
meas tran out_c integ out_cos from=4.2u to=5.0u
meas tran rail_s integ rail_sin from=4.2u to=5.0u
meas tran rail_c integ rail_cos from=4.2u to=5.0u
let psrr_db = 20*log10(sqrt(rail_s^2 + rail_c^2)/sqrt(out_s^2 + out_c^2))

let iref_reg_ua = iref_reg_a*1e6
let iref_dco_ua = iref_dco_a*1e6
let power_mw = (-ivdd - iload)*vsup*1e3
let iload_ma = iload*1e3
echo "vreg_v = $&vreg_v"
echo "vref_v = $&vref_v"
echo "startup_ns = $&startup_ns"
echo "iref_reg_ua = $&iref_reg_ua"
echo "iref_dco_ua = $&iref_dco_ua"
echo "power_mw = $&power_mw"
echo "psrr_db = $&psrr_db"
echo "iload_ma = $&iload_ma"
.endc

.end
