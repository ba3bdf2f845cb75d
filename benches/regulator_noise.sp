* regulator noise and output impedance with the dco's current as load

* tile rail, the noise analysis's input
vdd vdd 0 dc {vdd} ac 1
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k

* blocks
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco_diode iref_dco iref_dco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* the ring's 1 mA at 640 mhz as poly, since its operating point is not the oscillating ring
vload vreg vload 0
xload vload 0 0 sky130_fd_pr__res_high_po w=5.73 l=22.4

* test current for the output impedance
iprobe 0 vreg dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

op
let vreg_op = v(vreg)
let iload_op = i(vload)*1e3
echo "vreg_v iload_ma" > regulator_noise_op.txt
echo "$&vreg_op $&iload_op" >> regulator_noise_op.txt

* one point a decade lands on 10 khz, 100 khz, 1 mhz and 10 mhz
noise v(vreg) vdd dec 10 1k 100meg 1
setplot noise1
wrdata regulator_noise.txt all

* output impedance with the rail quiet
setplot const
alter vdd ac=0
alter iprobe ac=1
ac dec 40 10k 100meg
let zout = mag(v(vreg))
wrdata regulator_impedance.txt zout
.endc

.end
