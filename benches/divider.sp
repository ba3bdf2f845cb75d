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
* released well away from a clk edge at every test frequency, and held again
* after its first two div edges
vrst rsts 0 pwl(0 0 {10.75*tc} 0 {10.85*tc} {vdd} {30.3*tc} {vdd} {30.4*tc} 0 {33.75*tc} 0 {33.85*tc} {vdd}
+ {59.3*tc} {vdd} {59.4*tc} 0 {62.75*tc} 0 {62.85*tc} {vdd} {96.3*tc} {vdd} {96.4*tc} 0
+ {99.75*tc} 0 {99.85*tc} {vdd})
vp0 p0s 0 pwl(0 0 {31*tc} 0 {31.1*tc} {vdd} {97*tc} {vdd} {97.1*tc} 0)
vp1 p1s 0 pwl(0 0 {31*tc} 0 {31.1*tc} {vdd} {97*tc} {vdd} {97.1*tc} 0)
vp2 p2s 0 pwl(0 0 {60*tc} 0 {60.1*tc} {vdd} {97*tc} {vdd} {97.1*tc} 0)
vext exts 0 pwl(0 {vdd} {97*tc} {vdd} {97.1*tc} 0)

* select /2, /3, /4, /3, then changes at uneven phases while running
vs0 s0s 0 pwl(0 0 {31*tc} 0 {31.1*tc} {vdd} {60*tc} {vdd} {60.1*tc} 0 {97*tc} 0 {97.1*tc} {vdd}
+ {134.2*tc} {vdd} {134.3*tc} 0 {143.9*tc} 0 {144*tc} {vdd} {147.35*tc} {vdd} {147.45*tc} 0)
vs1 s1s 0 pwl(0 0 {60*tc} 0 {60.1*tc} {vdd} {97*tc} {vdd} {97.1*tc} 0
+ {134.2*tc} 0 {134.3*tc} {vdd} {139.55*tc} {vdd} {139.65*tc} 0 {147.35*tc} 0 {147.45*tc} {vdd}
+ {151.7*tc} {vdd} {151.8*tc} 0)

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

.tran 20p 156n

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* ngspice reads a dot after a variable as part of its name, so the suffix is a variable too
set suffix = .txt

* 156 clk periods at each test frequency
foreach fmhz 250 640 1000
  let f = $fmhz*1e6
  alterparam fclk=$&f
  reset
  let tc = 1/f
  let tstop = 156*tc
  let tstep = tc/50
  tran $&tstep $&tstop
  wrdata divider_$fmhz$suffix v(vdd) v(clk) v(rstb) v(div) v(efm_clk) i(vdv)
end
.endc
.end
