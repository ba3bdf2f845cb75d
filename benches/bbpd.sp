bbpd offset, resolution and power

.param tdiv=0
.param predecide=0
.param period=25n
.param tstart=200p
.param tread=1.7n

* run kind: settle (preset and a ref low phase), decision (edge under test at tstart,
* latch read at tread), or hold (the rest of that ref cycle from the decision's end)
.param settle=0
.param hold=0
.param tpreset={1n + (1 - settle)*1u}
.param tedge={tstart + (settle + hold)*1u}
.param tref_hold={tstart + period/2 - tread + (1 - hold)*1u}
.param tdiv_hold={tstart + tdiv + 3n - tread + (1 - hold)*1u}

* latch, flop, strongarm and slow node voltages at the start of a run
.param ic_q=0 ic_qb=0 ic_sq=0 ic_sqb=0 ic_m=0 ic_mb=0 ic_mk=0 ic_s=0
.param ic_sb=0 ic_sk=0 ic_tail=0 ic_x1=0 ic_x2=0 ic_lead_b=0 ic_lag_b=0

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* ref driver, one source for each kind of run
vref_settle ref_in ref_edge pwl(0 0 {tpreset} 0 {tpreset+100p} {settle*vdd} {tpreset+2n} {settle*vdd} {tpreset+2n+100p} 0)
vref_source ref_edge ref_high pwl(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+period/2} {vdd} {tedge+period/2+100p} 0)
vref_hold ref_high 0 pwl(0 {hold*vdd} {tref_hold} {hold*vdd} {tref_hold+100p} 0)
xref_drive1 ref_in 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_1
xref_drive2 ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4

* div driver, predecide sets its level at the preset edge
vdiv_settle div_in div_edge pwl(0 0 {tpreset-0.5n} 0 {tpreset-0.4n} {settle*predecide*vdd} {tpreset+1n} {settle*predecide*vdd} {tpreset+1.1n} 0)
vdiv_source div_edge div_high pwl(0 0 {tedge+tdiv} 0 {tedge+tdiv+100p} {vdd} {tedge+tdiv+3n} {vdd} {tedge+tdiv+3n+100p} 0)
vdiv_hold div_high 0 pwl(0 {hold*vdd} {tdiv_hold} {hold*vdd} {tdiv_hold+100p} 0)
xdiv_drive1 div_in 0 0 vdd vdd div_mid sky130_fd_sc_hd__inv_1
xdiv_drive2 div_mid 0 0 vdd vdd div sky130_fd_sc_hd__inv_4

* device under test
xdut vdd_dut 0 ref div up bbpd

* loads: logic inputs and wire estimates
xref_load ref 0 0 vdd vdd ref_logic sky130_fd_sc_hd__inv_1
xdiv_load div 0 0 vdd vdd div_logic sky130_fd_sc_hd__inv_1
xup_load up 0 0 vdd vdd up_logic sky130_fd_sc_hd__inv_1
cref_wire ref 0 10f
cdiv_wire div 0 10f
cup_wire up 0 10f

* The tail creeps up through the input pair for the whole ref low phase and moves the offset by
* about 0.5 ps a nanosecond at 2 ns, so a decision run starts from the settle run's voltages.
* A hold run starts from the decision run's last voltages, with a coarser step.
.ic v(xdut.q)={ic_q} v(xdut.qb)={ic_qb} v(xdut.sq)={ic_sq} v(xdut.sqb)={ic_sqb}
.ic v(xdut.m)={ic_m} v(xdut.mb)={ic_mb} v(xdut.mk)={ic_mk} v(xdut.s)={ic_s} v(xdut.sb)={ic_sb}
.ic v(xdut.sk)={ic_sk} v(xdut.tail)={ic_tail} v(xdut.x1)={ic_x1} v(xdut.x2)={ic_x2}
.ic v(xdut.lead_b)={ic_lead_b} v(xdut.lag_b)={ic_lag_b}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
set lead = -50e-12
set lag = 50e-12
set held = ( q qb sq sqb m mb mk s sb sk tail x1 x2 lead_b lag_b )

* preset to up = 1, then a whole ref low phase
alterparam settle = 1
alterparam predecide = 0
reset
tran 10p 15.3n 0 10p
foreach node $held
  let state = v(xdut.$node)[length(time)-1]
  alterparam ic_$node = $&state
end
alterparam settle = 0

* Each search step decides from the sr latch 1.5 ns after the ref edge. A 5 ps step moves the
* flip by about 3 ps, so the decision runs keep a 1 ps step.
echo "phase delay_s up" > bbpd_search.txt
alterparam tdiv = $lead
reset
tran 1p 1.7n 0 1p
let half = v(vdd)[0]/2
set half = "$&half"
let lead_up = v(xdut.q)[length(time)-1] gt $half
set lead_up = "$&lead_up"
echo "lead $lead $lead_up" >> bbpd_search.txt
alterparam tdiv = $lag
reset
tran 1p 1.7n 0 1p
let lag_up = v(xdut.q)[length(time)-1] gt $half
set lag_up = "$&lag_up"
echo "lag $lag $lag_up" >> bbpd_search.txt

if ($lead_up = 0) and ($lag_up = 1)

* bisect to 0.05 ps
  repeat 11
    let middle = ($lead + $lag)/2
    set middle = "$&middle"
    alterparam tdiv = $middle
    reset
    tran 1p 1.7n 0 1p
    let decision = v(xdut.q)[length(time)-1] gt $half
    set decision = "$&decision"
    echo "search $middle $decision" >> bbpd_search.txt
    if decision
      set lag = "$middle"
    else
      set lead = "$middle"
    end
    destroy all
  end
  let balance = ($lead + $lag)/2
  set balance = "$&balance"

* pins at the balance
  alterparam tdiv = $balance
  reset
  tran 1p 1.7n 0 1p
  wrdata bbpd_balance.txt v(vdd) v(ref) v(div)

* 1 ps lead from the up = 1 preset, then the rest of the cycle
  let lead_delay = $balance - 1e-12
  set lead_delay = "$&lead_delay"
  alterparam tdiv = $lead_delay
  reset
  tran 1p 1.7n 0 1p
  wrdata bbpd_lead.txt v(vdd) v(ref) v(xdut.q) v(up)
  foreach node $held
    let state = v(xdut.$node)[length(time)-1]
    alterparam ic_$node = $&state
  end
  alterparam hold = 1
  reset
  tran 10p 12.5n 0 10p
  wrdata bbpd_lead_hold.txt v(vdd) v(ref) v(xdut.q) v(up)
  alterparam hold = 0

* the same settling with div high at the preset edge, so up is preset to 0
  alterparam settle = 1
  alterparam predecide = 1
  reset
  tran 10p 15.3n 0 10p
  foreach node $held
    let state = v(xdut.$node)[length(time)-1]
    alterparam ic_$node = $&state
  end
  alterparam settle = 0

* one 40 MHz cycle with up rising
  let power_delay = $balance + 20e-12
  set power_delay = "$&power_delay"
  alterparam tdiv = $power_delay
  reset
  tran 2p 25.2n 0 5p
  wrdata bbpd_power.txt v(vdd) i(vdut)

* 1 ps lag from the up = 0 preset, then the rest of the cycle
  let lag_delay = $balance + 1e-12
  set lag_delay = "$&lag_delay"
  alterparam tdiv = $lag_delay
  reset
  tran 1p 1.7n 0 1p
  wrdata bbpd_lag.txt v(vdd) v(ref) v(xdut.q) v(up)
  foreach node $held
    let state = v(xdut.$node)[length(time)-1]
    alterparam ic_$node = $&state
  end
  alterparam hold = 1
  reset
  tran 10p 12.5n 0 10p
  wrdata bbpd_lag_hold.txt v(vdd) v(ref) v(xdut.q) v(up)
else
  echo "bbpd: no flip between -50 ps and 50 ps of div delay (sr latch $lead_up and $lag_up)"
end
.endc
.end
