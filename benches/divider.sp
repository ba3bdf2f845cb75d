divider: ratios 8 to 16, prescaler periods and select, speed, power

.param fclk=640e6
.param tc={1/fclk}

* supplies, the divider on its own rail for its power
vdd vdd 0 {vdd}
vdv vdv 0 {vdd}
vreg vreg 0 1.4

* clock from a ring-like source through the level shifter
vosc oscs 0 pulse(0 1.4 {0.2*tc} {0.08*tc} {0.08*tc} {0.42*tc} {tc})
rosc oscs osc 1k
cosc osc 0 5f $ ring stage and wire estimate
xls vreg vdd 0 osc vdd clk clk_out level_shifter
cspine clk_out 0 250f $ spine wire estimate

* ratio segments, 8 then 11, 15 and 16, each set while the chain is held and
* released well away from a clk edge at every test frequency
vrst rsts 0 pwl(0 0 {10.75*tc} 0 {10.85*tc} {vdd} {38.3*tc} {vdd} {38.4*tc} 0 {41.75*tc} 0 {41.85*tc} {vdd}
+ {78.3*tc} {vdd} {78.4*tc} 0 {81.75*tc} 0 {81.85*tc} {vdd} {130.3*tc} {vdd} {130.4*tc} 0
+ {133.75*tc} 0 {133.85*tc} {vdd})
vp0 p0s 0 pwl(0 0 {39*tc} 0 {39.1*tc} {vdd} {131*tc} {vdd} {131.1*tc} 0)
vp1 p1s 0 pwl(0 0 {39*tc} 0 {39.1*tc} {vdd} {131*tc} {vdd} {131.1*tc} 0)
vp2 p2s 0 pwl(0 0 {79*tc} 0 {79.1*tc} {vdd} {131*tc} {vdd} {131.1*tc} 0)
vext exts 0 pwl(0 {vdd} {131*tc} {vdd} {131.1*tc} 0)

* select /2, /3, /4, /3, then changes at uneven phases while running
vs0 s0s 0 pwl(0 0 {39*tc} 0 {39.1*tc} {vdd} {79*tc} {vdd} {79.1*tc} 0 {131*tc} 0 {131.1*tc} {vdd}
+ {168.2*tc} {vdd} {168.3*tc} 0 {177.9*tc} 0 {178*tc} {vdd} {181.35*tc} {vdd} {181.45*tc} 0)
vs1 s1s 0 pwl(0 0 {79*tc} 0 {79.1*tc} {vdd} {131*tc} {vdd} {131.1*tc} 0
+ {168.2*tc} 0 {168.3*tc} {vdd} {173.55*tc} {vdd} {173.65*tc} 0 {181.35*tc} 0 {181.45*tc} {vdd}
+ {185.7*tc} {vdd} {185.8*tc} 0)

* standard-cell drive on every control
rrst rsts rstb 500
rp0 p0s p0 500
rp1 p1s p1 500
rp2 p2s p2 500
rext exts ext 500
rs0 s0s efm_sel0 500
rs1 s1s efm_sel1 500

xdut vdv 0 clk p0 p1 p2 0 ext rstb efm_sel0 efm_sel1 div efm_clk divider
cdiv div 0 15f $ detector input pair, logic input and wire estimate
cefm efm_clk 0 20f $ logic clock root and wire estimate

.tran 20p 190n

.control
set num_threads=1
compose release values 10.75 41.75 81.75 133.75
compose ratio values 8 11 15 16
compose prescale values 2 3 4 3
set errors = 0
set glitches = 0
set fmax = 0
set failing = 0

foreach f 250e6 640e6 1000e6
  alterparam fclk=$f
  reset
  let tc = 1/$f
  let tstop = 190*tc
  let tstep = tc/50
  tran $&tstep $&tstop
  let half = v(vdd)[0]/2
  let bad = 0

* div periods, and clk edges from the release to the first div edge
  let hc = v(clk) gt half
  let nc = length(hc)
  let clkedges = (hc[1,nc-1] - hc[0,nc-2]) gt 0.5
  let s = 0
  while s lt 4
    let t = (release[s] - 1)*tc
    let n = ratio[s]
    meas tran trel when v(rstb)=$&half rise=1 td=$&t
    let t = trel
    meas tran d1 when v(div)=$&half rise=1 td=$&t
    meas tran d2 when v(div)=$&half rise=2 td=$&t
    meas tran d3 when v(div)=$&half rise=3 td=$&t
    let bad = bad + (abs((d2-d1)/tc - n) gt 0.25) + (abs((d3-d2)/tc - n) gt 0.25)
    let window = (time[1,nc-1] gt trel) * (time[1,nc-1] lt d1)
    let lag = mean(clkedges*window)*length(window)
    let bad = bad + (lag - n ne 1)
    let s = s + 1
  end

* prescaler periods while the select is steady
  let s = 0
  while s lt 4
    let t = (release[s] + 6)*tc
    let m = prescale[s]
    meas tran e1 when v(efm_clk)=$&half rise=1 td=$&t
    meas tran e2 when v(efm_clk)=$&half rise=2 td=$&t
    meas tran e3 when v(efm_clk)=$&half rise=3 td=$&t
    meas tran e4 when v(efm_clk)=$&half rise=4 td=$&t
    let bad = bad + (abs((e2-e1)/tc - m) gt 0.25) + (abs((e3-e2)/tc - m) gt 0.25) + (abs((e4-e3)/tc - m) gt 0.25)
    let s = s + 1
  end

* every efm_clk phase after start-up, select changes included
  let hi = v(efm_clk) gt half
  let n = length(hi)
  let late = time gt 8*tc
  let edges = ((hi[1,n-1] - hi[0,n-2]) gt 0.5) * late[1,n-1]
  let count = mean(edges)*length(edges) - 1
  let t = 8*tc
  let short = 0
  let k = 1
  while k le count
    meas tran er when v(efm_clk)=$&half rise=$&k td=$&t
    meas tran ef when v(efm_clk)=$&half fall=1 td=$&er
    meas tran en when v(efm_clk)=$&half rise=1 td=$&ef
    let short = short + ((ef - er) lt 0.8*tc) + ((en - ef) lt 0.8*tc)
    let k = k + 1
  end

  let total = $errors + bad
  set errors = "$&total"
  let total = $glitches + short
  set glitches = "$&total"
  let fmhz = $f/1e6
  echo "count_errors_$&fmhz = $&bad"
  if bad gt 0
    set failing = 1
  end
  if $failing eq 0
    set fmax = "$&fmhz"
  end

* power over one N = 16 period at 640 MHz, prescaler at /3
  if fmhz eq 640
    let t0 = 152*tc
    let t1 = 168*tc
    meas tran idv avg i(vdv) from=$&t0 to=$&t1
    let power = -idv*v(vdd)[0]*1e3
    set power = "$&power"
    set lag = "$&lag"
  end
end

echo "count_errors = $errors"
echo "efm_glitches = $glitches"
echo "f_max_ok_mhz = $fmax"
echo "power_mw = $power"
echo "release_clk_edges = $lag"
.endc
.end
