bbpd offset, resolution and power

.param tdiv=0
.param predecide=0
.param tfirst=1n
.param tsecond=5n
.param period=25n

* supplies
vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* ref driver, a short first pulse presets up
vref_source ref_in 0 pwl(0 0 {tfirst} 0 {tfirst+100p} {vdd} {tfirst+2n} {vdd} {tfirst+2n+100p} 0
+ {tsecond} 0 {tsecond+100p} {vdd} {tsecond+period/2} {vdd} {tsecond+period/2+100p} 0)
xref_drive1 ref_in 0 0 vdd vdd ref_mid sky130_fd_sc_hd__inv_1
xref_drive2 ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4

* div driver, predecide sets its level at the first ref edge
vdiv_source div_in 0 pwl(0 0 {tfirst-0.5n} 0 {tfirst-0.5n+100p} {predecide*vdd} {tfirst+1n} {predecide*vdd} {tfirst+1n+100p} 0
+ {tsecond+tdiv} 0 {tsecond+tdiv+100p} {vdd} {tsecond+tdiv+3n} {vdd} {tsecond+tdiv+3n+100p} 0)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
set lead = -50e-12
set lag = 50e-12

* Each search step decides from the sr latch 1.5 ns after the second ref edge, to keep the run
* at 6.5 ns with a 1 ps step. A 5 ps step moves the flip by about 3 ps.
echo "phase delay_s up" > bbpd_search.txt
alterparam tdiv = $lead
reset
tran 1p 6.5n 0 1p
let half = v(vdd)[0]/2
set half = "$&half"
let lead_up = v(xdut.q)[length(time)-1] gt $half
set lead_up = "$&lead_up"
echo "lead $lead $lead_up" >> bbpd_search.txt
alterparam tdiv = $lag
reset
tran 1p 6.5n 0 1p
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
    tran 1p 6.5n 0 1p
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
  tran 1p 6.5n 0 1p
  wrdata bbpd_balance.txt v(vdd) v(ref) v(div)

* 1 ps lead and lag, up preset to the opposite answer
  let lead_delay = $balance - 1e-12
  set lead_delay = "$&lead_delay"
  alterparam tdiv = $lead_delay
  alterparam predecide = 0
  reset
  tran 1p 19n 0 1p
  wrdata bbpd_lead.txt v(vdd) v(ref) v(xdut.q) v(up)
  let lag_delay = $balance + 1e-12
  set lag_delay = "$&lag_delay"
  alterparam tdiv = $lag_delay
  alterparam predecide = 1
  reset
  tran 1p 19n 0 1p
  wrdata bbpd_lag.txt v(vdd) v(ref) v(xdut.q) v(up)

* one 40 MHz cycle with up rising
  let power_delay = $balance + 20e-12
  set power_delay = "$&power_delay"
  alterparam tdiv = $power_delay
  alterparam predecide = 1
  reset
  tran 2p 30n 0 5p
  wrdata bbpd_power.txt v(vdd) i(vdut)
else
  echo "bbpd: no flip between -50 ps and 50 ps of div delay (sr latch $lead_up and $lag_up)"
end
.endc
.end
