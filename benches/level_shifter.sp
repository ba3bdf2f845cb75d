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

* next stage on clk
xdiv vdl 0 clk vdl vdl vdl 0 vdl rstd 0 vdl div efm_clk divider
vrstd rstd 0 pwl(0 0 5n 0 5.1n {vdd})
cdiv div 0 10f
cefm efm_clk 0 20f

.tran 20p 128n

.control
set num_threads=1

* duty cycle and power at 640 MHz, gate open
alterparam fosc=640e6
reset
tran 20p 32n
let vsup = v(vdd)[0]
let half = vsup/2
let quarter = vsup/4
set half = "$&half"
set quarter = "$&quarter"
set vsup = "$&vsup"
meas tran th trig v(clk_out) val=$half rise=10 targ v(clk_out) val=$half fall=10
meas tran tp trig v(clk_out) val=$half rise=10 targ v(clk_out) val=$half rise=18
meas tran t0 when v(clk_out)=$half rise=10
let t1 = t0 + tp
meas tran ivdd avg i(vdd) from=$&t0 to=$&t1
meas tran ivreg avg i(vreg) from=$&t0 to=$&t1
let duty = 100*th/(tp/8)
let power = -(ivdd+ivreg)*vsup*1e3
set duty640 = "$&duty"
set power = "$&power"

* duty cycle at 320 MHz
alterparam fosc=320e6
reset
tran 20p 40n
meas tran th trig v(clk_out) val=$half rise=5 targ v(clk_out) val=$half fall=5
meas tran tp trig v(clk_out) val=$half rise=5 targ v(clk_out) val=$half rise=9
let duty = 100*th/(tp/4)
set duty320 = "$&duty"

* gating at 640 MHz, every pulse timed at a low threshold
alterparam fosc=640e6
reset
tran 20p 128n
let hi = v(clk_out) gt $quarter
let n = length(hi)
let late = time gt 40n
let edges = ((hi[1,n-1] - hi[0,n-2]) gt 0.5) * late[1,n-1]
let pulses = mean(edges)*length(edges)
let runts = 0
let shortest = 1
let k = 1
while k le pulses
  meas tran trise when v(clk_out)=$quarter td=40n rise=$&k
  meas tran tfall when v(clk_out)=$quarter td=$&trise fall=1
  let width = tfall - trise
  if width lt 0.4/640e6
    let runts = runts + 1
  end
  if width lt shortest
    let shortest = width
  end
  let k = k + 1
end
let shortest_pct = 100*shortest*640e6

echo "duty_pct = $duty640"
echo "duty_320_pct = $duty320"
echo "power_mw = $power"
echo "runt_pulses = $&runts"
echo "gated_pulses = $&pulses"
echo "shortest_pulse_pct = $&shortest_pct"
.endc
.end
