* dco tuning table through bias, regulator and level shifter

.param rcode=0 bcode=0 fcode=63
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

* codes through a driver impedance, set by the control section before and during each run
vband0 band0_drive 0 pwl(0 {vdd*bit(bcode, 0)} 1 {vdd*bit(bcode, 0)})
vband1 band1_drive 0 pwl(0 {vdd*bit(bcode, 1)} 1 {vdd*bit(bcode, 1)})
vband2 band2_drive 0 pwl(0 {vdd*bit(bcode, 2)} 1 {vdd*bit(bcode, 2)})
vband3 band3_drive 0 pwl(0 {vdd*bit(bcode, 3)} 1 {vdd*bit(bcode, 3)})
vfine0 fine0_drive 0 pwl(0 {vdd*bit(fcode, 0)} 1 {vdd*bit(fcode, 0)})
vfine1 fine1_drive 0 pwl(0 {vdd*bit(fcode, 1)} 1 {vdd*bit(fcode, 1)})
vfine2 fine2_drive 0 pwl(0 {vdd*bit(fcode, 2)} 1 {vdd*bit(fcode, 2)})
vfine3 fine3_drive 0 pwl(0 {vdd*bit(fcode, 3)} 1 {vdd*bit(fcode, 3)})
vfine4 fine4_drive 0 pwl(0 {vdd*bit(fcode, 4)} 1 {vdd*bit(fcode, 4)})
vfine5 fine5_drive 0 pwl(0 {vdd*bit(fcode, 5)} 1 {vdd*bit(fcode, 5)})
vrange0 range0_drive 0 pwl(0 {vdd*bit(rcode, 0)} 1 {vdd*bit(rcode, 0)})
vrange1 range1_drive 0 pwl(0 {vdd*bit(rcode, 1)} 1 {vdd*bit(rcode, 1)})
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

* The running ring draws more than the ring held still at the operating point, which left vreg in a
* tail of about 100 ns from the regulator's compensation zero. This source draws the difference,
* measured in a short first run, at the operating point only.
istart vreg 0 pwl(0 0 1n 0)

* the operating point is the ring's balanced state, so one node is pulled low to start it
.ic v(xdco.ring1)=0

* readings from settled cycles moved by at most 0.015 % on the sparse solver
.options klu

.control
set num_threads=1

* Each run steps the band from 0 to 15 in a running ring at one range and fine end. Each fine end
* has a run of its own, because a step from 63 to 0 draws about 0.5 mA more and vreg needs over
* 100 ns to return. A point is read on osc, whose slow edges scatter far less than those of clk,
* from the third rise after its band step (the sixth after the step to band 8, which turns every
* bit) to the last rise before the stop. Bands that switch bank units off settle more slowly at
* ss and low frequency, so a point whose first and last period differ by more than spread_target
* is read again over the next cycles, up to five times.
set settle = 40n
set probe = 10n
set skip = 3
set skip_all_bits = 6
set read = 2
set margin = 0.8
set spread_target = 0.08
set steps = 30

echo "range band fine freq_hz spread_pct" > dco_table.txt
set top63 = 0
set range_ratio = 1.5
save v(osc) v(vreg) v(vdd) i(vdco_probe)

foreach r 0 1 2 3
  foreach f 63 0
    * the first run has the parameters' codes, the others set theirs here
    if $top63 > 0
      foreach k 0 1
        let level = $supply*(floor($r/2^$k) - 2*floor($r/2^($k + 1)))
        alter vrange$k pwl = [ 0 $&level 1 $&level ]
      end
      foreach k 0 1 2 3
        alter vband$k pwl = [ 0 0 1 0 ]
      end
      foreach k 0 1 2 3 4 5
        let level = $supply*(floor($f/2^$k) - 2*floor($f/2^($k + 1)))
        alter vfine$k pwl = [ 0 $&level 1 $&level ]
      end
    end

    * step limit from band 0 at fine 63 of this range, or of the range below times the last range
    * step's ratio (1.5 at first, since the ratio falls from about 1.48 at ff), or up to 740 MHz
    let tmax = 1/($steps*740e6)
    if $f = 0
      let tmax = 1/($steps*$top63)
    else
      if $top63 > 0
        let tmax = 1/($steps*$range_ratio*$top63)
      end
    end
    set tmax = "$&tmax"

    * the running ring's extra current from a short first run
    alter istart pwl = [ 0 0 1n 0 ]
    delete all
    stop when time > $probe
    tran $tmax 10u 0 $tmax
    let start_current = i(vdco_probe)[0]
    meas tran running_current avg i(vdco_probe) from=4n to=$probe
    let extra = running_current - start_current
    alter istart pwl = [ 0 $&extra 1n 0 ]
    destroy all

    * settle at band 0, whose period is then taken from its last two rises
    delete all
    stop when time > $settle
    tran $tmax 10u 0 $tmax
    let supply = v(vdd)[0]
    set supply = "$&supply"
    let level = v(vreg)[0]/2
    set level = "$&level"
    let rise_last = 0
    let rise_before = 0
    meas tran rise_last when v(osc)=$level rise=last
    let until = rise_last - 10p
    meas tran rise_before when v(osc)=$level rise=last to=$&until
    let period = rise_last - rise_before
    set period = "$&period"
    set estimate = $period
    let change = time[length(time) - 1]
    set change = "$&change"

    set freqs = ( )
    set ratio = 1.07
    foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $b > 0
        let start = time[length(time) - 1] + 0.1n
        let finish = start + 100p
        foreach k 0 1 2 3
          let old = $supply*(floor(($b - 1)/2^$k) - 2*floor(($b - 1)/2^($k + 1)))
          let new = $supply*(floor($b/2^$k) - 2*floor($b/2^($k + 1)))
          alter vband$k pwl = [ 0 $&old $&start $&old $&finish $&new 1 $&new ]
        end
        set change = "$&start"
        let estimate = $period*$ratio
        set estimate = "$&estimate"
      end
      set point_skip = $skip
      if $b = 8
        set point_skip = $skip_all_bits
      end
      let stop_at = $change + ($point_skip + $read + $margin)*$estimate
      set anchor = $change
      set settled = 0
      foreach attempt 1 2 3 4 5 6
        if $settled = 0
          delete all
          stop when time > $&stop_at
          resume

          * from rise skip after the anchor to the last rise before the stop
          let now = time[length(time) - 1]
          let rise_first = 0
          let rise_second = 0
          let rise_last = 0
          let rise_before = 0
          meas tran rise_first when v(osc)=$level rise=$point_skip from=$anchor
          let after_first = rise_first + 10p
          meas tran rise_second when v(osc)=$level rise=1 from=$&after_first
          meas tran rise_last when v(osc)=$level rise=last from=$anchor to=$&now
          let until = rise_last - 10p
          meas tran rise_before when v(osc)=$level rise=last from=$anchor to=$&until
          let cycles = floor((rise_last - rise_first)/(rise_second - rise_first) + 0.5)
          * the stop condition can fire a rounding error before stop_at, so only a run that ended
          * more than a picosecond early counts as stopped
          if now < stop_at - 1p
            let cycles = 0
          end
          let freq = 0
          let spread = 100
          set settled = 1
          if cycles >= 2
            let freq = cycles/(rise_last - rise_first)
            let spread = 100*((rise_last - rise_before) - (rise_second - rise_first))*freq

            * a point still moving is read again over the next cycles
            if abs(spread) > $spread_target
              set settled = 0
              set anchor = "$&now"
              set point_skip = 1
              let stop_at = now + ($read + 1 + $margin)/freq
            end
          end
        end
      end
      echo "$r $b $f $&freq $&spread" >> dco_table.txt
      echo "dco_point $r $b $f $&freq $&spread $&cycles"
      set freqs = ( $freqs $&freq )

      if $b > 0
        let ratio = 1/(freq*$period)
        set ratio = "$&ratio"
      end
      let period = 1/freq
      set period = "$&period"
    end
    if $f = 63
      set fine63 = ( $freqs )
      if $top63 > 0
        let range_ratio = $freqs[1]/$top63
        set range_ratio = "$&range_ratio"
      end
      set top63 = $freqs[1]
    end
    destroy all
  end
end
.endc

.end
