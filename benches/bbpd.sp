bbpd offset, resolution and power

.param tdiv=0
.param predecide=0
.param period=25n
.param settle=0
.param tedge={200p + settle*1u}
.param tpreset={1n + (1 - settle)*1u}

* latch, flop and slow node voltages at the end of the ref low phase, from the settle run
.param ic_q=0 ic_qb=0 ic_sq=0 ic_sqb=0 ic_m=0 ic_mb=0 ic_mk=0
.param ic_s=0 ic_sb=0 ic_sk=0 ic_tail=0 ic_x1=0 ic_x2=0

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* ref driver: the settle run presets up with a short pulse and ends a ref low phase later,
* the other runs start there and give the edge under test at tedge
vref_settle ref_in ref_edge pwl(0 0 {tpreset} 0 {tpreset+100p} {settle*vdd} {tpreset+2n} {settle*vdd} {tpreset+2n+100p} 0)
vref_source ref_edge 0 pwl(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+period/2} {vdd} {tedge+period/2+100p} 0)
xref_drive1 ref_in 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_1
xref_drive2 ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4

* div driver, predecide sets its level at the preset edge
vdiv_settle div_in div_edge pwl(0 0 {tpreset-0.5n} 0 {tpreset-0.4n} {settle*predecide*vdd} {tpreset+1n} {settle*predecide*vdd} {tpreset+1.1n} 0)
vdiv_source div_edge 0 pwl(0 0 {tedge+tdiv} 0 {tedge+tdiv+100p} {vdd} {tedge+tdiv+3n} {vdd} {tedge+tdiv+3n+100p} 0)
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
* about 0.5 ps a nanosecond at 2 ns, so every run starts from the settle run's voltages.
.ic v(xdut.q)={ic_q} v(xdut.qb)={ic_qb} v(xdut.sq)={ic_sq} v(xdut.sqb)={ic_sqb}
.ic v(xdut.m)={ic_m} v(xdut.mb)={ic_mb} v(xdut.mk)={ic_mk} v(xdut.s)={ic_s} v(xdut.sb)={ic_sb}
.ic v(xdut.sk)={ic_sk} v(xdut.tail)={ic_tail} v(xdut.x1)={ic_x1} v(xdut.x2)={ic_x2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
set lead = -50e-12
set lag = 50e-12
set held = ( q qb sq sqb m mb mk s sb sk tail x1 x2 )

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

* 1 ps lead from the up = 1 preset
  let lead_delay = $balance - 1e-12
  set lead_delay = "$&lead_delay"
  alterparam tdiv = $lead_delay
  reset
  tran 1p 14.2n 0 1p
  wrdata bbpd_lead.txt v(vdd) v(ref) v(xdut.q) v(up)

* the same settling with div high at the settle edge, so up is preset to 0
  alterparam settle = 1
  alterparam predecide = 1
  reset
  tran 10p 15.3n 0 10p
  foreach node $held
    let state = v(xdut.$node)[length(time)-1]
    alterparam ic_$node = $&state
  end
  alterparam settle = 0

* 1 ps lag from the up = 0 preset
  let lag_delay = $balance + 1e-12
  set lag_delay = "$&lag_delay"
  alterparam tdiv = $lag_delay
  reset
  tran 1p 14.2n 0 1p
  wrdata bbpd_lag.txt v(vdd) v(ref) v(xdut.q) v(up)

* one 40 MHz cycle with up rising
  let power_delay = $balance + 20e-12
  set power_delay = "$&power_delay"
  alterparam tdiv = $power_delay
  reset
  tran 2p 25.2n 0 5p
  wrdata bbpd_power.txt v(vdd) i(vdut)
else
  echo "bbpd: no flip between -50 ps and 50 ps of div delay (sr latch $lead_up and $lag_up)"
end
.endc
.end
