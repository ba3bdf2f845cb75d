* range, band and fine code of the supply bench at 640 and 320 MHz, found at the corner

.param ripple=0 tripple=1u
.param rcode=1 bcode=8 fcode=32
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* tile rail, with the sine from tripple on
vdd vdd 0 dc {vdd} sin({vdd} {ripple} 10meg {tripple})

* enables through a driver impedance
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vout_en out_en_drive 0 {vdd}
rout_en out_en_drive out_en 1k

* chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
xdco vreg 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f

* divider input inverter as the load on clk
xdivider_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivider_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdivider_b clk_b 0 5f
cw_clk clk 0 10f

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

* static codes through a driver impedance
vband0 band0_drive 0 {vdd*bit(bcode, 0)}
vband1 band1_drive 0 {vdd*bit(bcode, 1)}
vband2 band2_drive 0 {vdd*bit(bcode, 2)}
vband3 band3_drive 0 {vdd*bit(bcode, 3)}
vfine0 fine0_drive 0 {vdd*bit(fcode, 0)}
vfine1 fine1_drive 0 {vdd*bit(fcode, 1)}
vfine2 fine2_drive 0 {vdd*bit(fcode, 2)}
vfine3 fine3_drive 0 {vdd*bit(fcode, 3)}
vfine4 fine4_drive 0 {vdd*bit(fcode, 4)}
vfine5 fine5_drive 0 {vdd*bit(fcode, 5)}
vrange0 range0_drive 0 {vdd*bit(rcode, 0)}
vrange1 range1_drive 0 {vdd*bit(rcode, 1)}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k
rfine0 fine0_drive fine0 1k
rfine1 fine1_drive fine1 1k
rfine2 fine2_drive fine2 1k
rfine3 fine3_drive fine3 1k
rfine4 fine4_drive fine4 1k
rfine5 fine5_drive fine5 1k
rrange0 range0_drive range0 1k
rrange1 range1_drive range1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
echo "target_mhz range band fine" > supply_codes.txt

* reach of every range setting, band 15 at fine 0 and band 0 at fine 63
set range_640 = -1
set range_320 = -1
set offset_640 = 100
set offset_320 = 100
alterparam ripple=0
foreach r 0 1 2 3
  foreach end 0 1
    let band = 15*(1 - $end)
    let fine = 63*$end
    alterparam rcode = $r
    alterparam bcode = $&band
    alterparam fcode = $&fine
    reset
    tran 25p 40n 0 25p
    let half = v(vdd)[0]/2
    let rise_first = 0
    let rise_next = 0
    let rise_last = 0
    meas tran rise_first when v(clk)=$&half rise=3
    meas tran rise_next when v(clk)=$&half rise=4
    meas tran rise_last when v(clk)=$&half rise=last
    let cycles = floor((rise_last - rise_first)/(rise_next - rise_first) + 0.5)
    let freq = cycles/(rise_last - rise_first)
    echo "supply_reach $r $end $&freq"
    if $end = 0
      set bottom_hz = $&freq
    else
      set top_hz = $&freq
    end
  end

  * range that centres each target best, with 3 % to spare at both ends
  foreach target 640 320
    let margin_high = $top_hz/($target*1e6)
    let margin_low = $target*1e6/$bottom_hz
    let offset = abs(ln(margin_high/margin_low))
    let usable = 0
    if margin_high >= 1.03
      if margin_low >= 1.03
        let usable = 1
      end
    end
    if usable = 1
      if $target = 640
        if offset < $offset_640
          set offset_640 = $&offset
          set range_640 = $r
        end
      else
        if offset < $offset_320
          set offset_320 = $&offset
          set range_320 = $r
        end
      end
    end
  end
end

foreach target 640 320
  if $target = 640
    set cal_range = $range_640
  else
    set cal_range = $range_320
  end
  if $cal_range < 0
    echo "supply_search no range setting reaches $target MHz with 3 % margin"
    quit 1
  end
  let step = 1/(50*$target*1e6)
  let stop = 20/($target*1e6)
  set step_s = $&step
  set stop_s = $&stop

  * highest band that still reaches the target at fine 32, one bit at a time, so the target lies in it or the next
  set cal_band = 0
  foreach weight 8 4 2 1
    let trial = $cal_band + $weight
    set trial_band = $&trial
    alterparam rcode = $cal_range
    alterparam bcode = $trial_band
    alterparam fcode = 32
    reset
    tran $step_s $stop_s 0 $step_s
    let half = v(vdd)[0]/2
    let rise_first = 0
    let rise_next = 0
    let rise_last = 0
    meas tran rise_first when v(clk)=$&half rise=3
    meas tran rise_next when v(clk)=$&half rise=4
    meas tran rise_last when v(clk)=$&half rise=last
    let cycles = floor((rise_last - rise_first)/(rise_next - rise_first) + 0.5)
    let freq = cycles/(rise_last - rise_first)
    echo "supply_band $target $cal_range $trial_band $&freq"
    if freq >= $target*1e6
      set cal_band = $trial_band
    end
  end

  * fine code in that band and the next, the lsb being a fixed share of frequency, keeping the code nearer 32
  set best_distance = 1000
  set best_band = $cal_band
  set best_fine = 32
  foreach side 0 1
    let candidate = $cal_band + $side
    set candidate_band = $&candidate
    if $candidate_band <= 15
      foreach fine 0 63
        alterparam rcode = $cal_range
        alterparam bcode = $candidate_band
        alterparam fcode = $fine
        reset
        tran $step_s $stop_s 0 $step_s
        let half = v(vdd)[0]/2
        let rise_first = 0
        let rise_next = 0
        let rise_last = 0
        meas tran rise_first when v(clk)=$&half rise=3
        meas tran rise_next when v(clk)=$&half rise=4
        meas tran rise_last when v(clk)=$&half rise=last
        let cycles = floor((rise_last - rise_first)/(rise_next - rise_first) + 0.5)
        let freq = cycles/(rise_last - rise_first)
        echo "supply_fine $target $cal_range $candidate_band $fine $&freq"
        if $fine = 0
          set fine0_hz = $&freq
        else
          set fine63_hz = $&freq
        end
      end
      let fine = 63*ln($target*1e6/$fine0_hz)/ln($fine63_hz/$fine0_hz)
      let distance = abs(fine - 32)
      if distance < $best_distance
        let fine = floor(fine + 0.5)
        if fine < 0
          let fine = 0
        end
        if fine > 63
          let fine = 63
        end
        set best_distance = $&distance
        set best_band = $candidate_band
        set best_fine = $&fine
      end
    end
  end
  set cal_band = $best_band
  set cal_fine = $best_fine
  echo "$target $cal_range $cal_band $cal_fine" >> supply_codes.txt
end
.endc

.end
