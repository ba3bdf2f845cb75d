* dco tuning table through bias, regulator and level shifter

.param rcode=0 bcode=0 fcode=0
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}

* supply and enables
vdd vdd 0 {vdd}
vbias_en bias_en_drive 0 {vdd}
rbias_en bias_en_drive bias_en 1k
vout_en out_en_drive 0 {vdd}
rout_en out_en_drive out_en 1k

* analog chain
xbias vdd 0 bias_en iref_reg iref_dco bias
xregulator vdd 0 iref_reg vreg regulator
vdco_probe vreg vreg_dco 0
xdco vreg_dco 0 iref_dco band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 0 osc dco
xlevel_shifter vreg vdd 0 osc out_en clk clk_out level_shifter
cspine clk_out 0 250f

* divider input inverter as the load on clk, since the whole divider triples the run time
xdivider_p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdivider_n clk_b clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cdivider_b clk_b 0 5f
cw_clk clk 0 10f $ wire estimate, route to the divider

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

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

.control
echo "range band fine freq_hz" > dco_table.txt
set fine_ratio = 0.87
set range_offset = 100
set cal_range = -1

foreach r 0 1 2 3
  set band_distance = 100
  set range_band = -1
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach f 63 0
      alterparam rcode = $r
      alterparam bcode = $b
      alterparam fcode = $f
      reset

      * estimate from the codes already measured
      let estimate = 0
      if $b = 0
        if $f = 63
          if $r > 0
            let estimate = $range_top*1.1
          end
        else
          let estimate = $top63*$fine_ratio
        end
      else
        if $f = 63
          let estimate = $top63*$band_ratio
        else
          let estimate = $top63*$last0/$last63
        end
      end

      * 50 steps a cycle and about 10 cycles, or 20 ns for 250 MHz to 1.25 GHz when nothing is known yet
      if estimate > 0
        let step = 1/(50*estimate)
        let stop = 10/estimate
      else
        let step = 16p
        let stop = 20n
      end
      set stop_time = $&stop
      tran $&step $&stop 0 $&step

      * at most 6 cycles from rise 3, before the regulator has moved from its start-up state
      let half = v(vdd)[0]/2
      let rise_first = 0
      let rise_next = 0
      let rise_last = 0
      meas tran rise_first when v(clk)=$&half rise=3
      meas tran rise_next when v(clk)=$&half rise=4
      meas tran rise_last when v(clk)=$&half rise=last
      let cycles = floor((rise_last - rise_first)/(rise_next - rise_first) + 0.5)
      if cycles > 6
        meas tran rise_last when v(clk)=$&half rise=9
        let cycles = 6
      end
      meas tran idco avg i(vdco_probe) from=$&rise_first to=$&rise_last

      * a run that stopped early leaves the previous plot current, so its table entry is zeroed
      let freq = 0
      let finish = time[length(time) - 1]
      if rise_last > rise_first
        let freq = cycles/(rise_last - rise_first)
      end
      if finish < 0.999*$stop_time
        let freq = 0
      end
      echo "$r $b $f $&freq" >> dco_table.txt
      echo "dco_point $r $b $f $&freq $&idco $&cycles"

      if $f = 63
        if $b = 0
          set range_top = $&freq
          let ratio = 1/1.07
        else
          let ratio = freq/$top63
        end
        set band_ratio = $&ratio
        set top63 = $&freq
      else
        if $b = 0
          let ratio = freq/$top63
          set fine_ratio = $&ratio
        end
        set last63 = $top63
        set last0 = $&freq

        * band of this range that reaches 640 MHz nearest fine 32
        if freq > 0
          let fine_target = 63*(640e6 - freq)/($top63 - freq)
          if fine_target >= 0
            if fine_target <= 63
              let distance = abs(fine_target - 32)
              if distance < $band_distance
                let fine_target = floor(fine_target + 0.5)
                set band_distance = $&distance
                set range_band = $b
                set range_fine = $&fine_target
                set range_fine0_hz = $&freq
                set range_fine63_hz = $top63
              end
            end
          end
        end
      end
    end
  end

  * range that centres 640 MHz best, with 3 % to spare at band 0, fine 63 and band 15, fine 0
  if $range_band >= 0
    let margin_high = $range_top/640e6
    let margin_low = 640e6/$last0
    if margin_high >= 1.03
      if margin_low >= 1.03
        let offset = abs(ln(margin_high/margin_low))
        if offset < $range_offset
          set range_offset = $&offset
          set cal_range = $r
          set cal_band = $range_band
          set cal_fine = $range_fine
          set cal_fine0_hz = $range_fine0_hz
          set cal_fine63_hz = $range_fine63_hz
        end
      end
    end
  end
end

* drift of the 640 MHz codes: found at the corner's temperature, one correction, then both ends
echo "range band fine temp freq_hz" > dco_drift.txt
if $cal_range < 0
  echo "dco_drift no range setting reaches 640 MHz with 3 % margin"
else
  foreach stage 1 2 3 4
    alterparam rcode = $cal_range
    alterparam bcode = $cal_band
    alterparam fcode = $cal_fine
    reset
    if $stage = 3
      option temp=-40
    end
    if $stage = 4
      option temp=125
    end
    tran 31.25p 24n 0 31.25p

    let half = v(vdd)[0]/2
    let rise_first = 0
    let rise_last = 0
    meas tran rise_first when v(clk)=$&half rise=3
    meas tran rise_last when v(clk)=$&half rise=9
    let freq = 0
    let finish = time[length(time) - 1]
    if rise_last > rise_first
      let freq = 6/(rise_last - rise_first)
    end
    if finish < 0.999*24n
      let freq = 0
    end
    echo "dco_drift $stage $cal_range $cal_band $cal_fine $&freq"

    if $stage = 1
      let fine_target = $cal_fine + floor(63*(640e6 - freq)/($cal_fine63_hz - $cal_fine0_hz) + 0.5)
      if fine_target < 0
        let fine_target = 0
      end
      if fine_target > 63
        let fine_target = 63
      end
      set cal_fine = $&fine_target
    end
    if $stage = 2
      echo "$cal_range $cal_band $cal_fine corner $&freq" >> dco_drift.txt
    end
    if $stage = 3
      echo "$cal_range $cal_band $cal_fine -40 $&freq" >> dco_drift.txt
    end
    if $stage = 4
      echo "$cal_range $cal_band $cal_fine 125 $&freq" >> dco_drift.txt
    end
  end
end
.endc

.end
