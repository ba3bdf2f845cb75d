* band change while the ring runs, runt pulses on clk_out and clk

* supply and enables
vdd vdd 0 {vdd}
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vout_en out_en_drive 0 {vdd}
rout_en out_en_drive out_en 1k

* analog chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f

* divider input inverter as the load on clk
xdivider_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivider_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdivider_b clk_b 0 5f
cw_clk clk 0 10f $ wire estimate, route to the divider

* code state and its complement, low and high at band 7, fine 5; the control section moves them
* to band 8, fine 29 (the pair step) and back; two sources keep the skew between bits to that of
* one driver's rise and fall
vstate state_drive 0 pwl(0 0 1 0)
rstate state_drive state 500
vstate_b state_b_drive 0 pwl(0 {vdd} 1 {vdd})
rstate_b state_b_drive state_b 500

* every code pin has its own inv_1-sized driver, as from the logic's output cells
xband0 state band0 vdd 0 band_change_driver
xband1 state band1 vdd 0 band_change_driver
xband2 state band2 vdd 0 band_change_driver
xband3 state_b band3 vdd 0 band_change_driver
xfine3 state_b fine3 vdd 0 band_change_driver
xfine4 state_b fine4 vdd 0 band_change_driver

* static codes: fine bits 0 and 2 high, 1 and 5 low, and range 2 until the control section moves it
vhigh high_drive 0 {vdd}
rfine0 high_drive fine0 1k
rfine2 high_drive fine2 1k
rfine1 fine1 0 1k
rfine5 fine5 0 1k
vrange0 range0_drive 0 pwl(0 0 1 0)
vrange1 range1_drive 0 pwl(0 {vdd} 1 {vdd})
rrange0 range0_drive range0 1k
rrange1 range1_drive range1 1k

.subckt band_change_driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
cw y vss 10f $ wire estimate, logic to the dco
.ends

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* the run pauses before every change; the next change is placed at its phase after the last clk
* rise, and the pause after it leaves 8 ns for the ring and the fine dac to settle
stop when time > 30n
tran 40p 400n 0 40p
let supply = v(vdd)[0]
let half = supply/2
let now = time[length(time) - 1]

* range 2, or the neighbour that puts band 7, fine 5 within 320 to 640 MHz
let rise_first = 0
let rise_last = 0
meas tran rise_first when v(clk)=$&half rise=3
meas tran rise_last when v(clk)=$&half rise=5
let freq = 2/(rise_last - rise_first)
set range = 2
if freq > 640e6
  set range = 1
end
if freq < 320e6
  set range = 3
end
if $range <> 2
  let ramp_start = now + 0.5n
  let ramp_end = ramp_start + 100p
  alter vrange0 pwl = [ 0 0 $&ramp_start 0 $&ramp_end $&supply 1 $&supply ]
  if $range = 1
    alter vrange1 pwl = [ 0 $&supply $&ramp_start $&supply $&ramp_end 0 1 0 ]
  end
  let resume_at = now + 15n
  delete all
  stop when time > $&resume_at
  resume
end
echo "band_change_range $range $&freq"

* eight steps up and eight down, each pair at the middle of the next eighth of a period
foreach change 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let now = time[length(time) - 1]
  let before = now - 8n
  let rise_last = 0
  let rise_previous = 0
  meas tran rise_last when v(clk)=$&half rise=last from=$&before to=$&now
  let until = rise_last - 10p
  meas tran rise_previous when v(clk)=$&half rise=last from=$&before to=$&until
  let period = rise_last - rise_previous
  let phase = (floor($change/2) + 0.5)/8
  let start = rise_last + phase*period
  let start = start + period*ceil((now + 0.5n - start)/period)
  let finish = start + 100p
  let parity = $change - 2*floor($change/2)
  if parity = 0
    alter vstate pwl = [ 0 0 $&start 0 $&finish $&supply 1 $&supply ]
    alter vstate_b pwl = [ 0 $&supply $&start $&supply $&finish 0 1 0 ]
  else
    alter vstate pwl = [ 0 $&supply $&start $&supply $&finish 0 1 0 ]
    alter vstate_b pwl = [ 0 0 $&start 0 $&finish $&supply 1 $&supply ]
  end
  let pause = start + 8n
  delete all
  stop when time > $&pause
  resume
end

echo "range end" > band_change_setup.txt
echo "$range $&pause" >> band_change_setup.txt
wrdata band_change.txt v(vdd) v(band3) v(clk) v(clk_out)
.endc
.end
