.subckt regulator vdd vss iref vreg

* reference
xref_res iref ref_e vss sky130_fd_pr__res_high_po w=0.35 l=47 $ about 53 kohm, sets the slope against the pnp
xref_pnp vss vss ref_e sky130_fd_pr__pnp_05v5_W3p40L3p40 $ large emitter, low series resistance
xref_cap vss iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf, swamps the mirror drain coupling
xfilt_res iref vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=10 $ about 68 kohm
xfilt_cap vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pole near 3 mhz, keeps start-up short

* error amplifier
xamp_ref amp_d vref amp_s1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ long for offset
xamp_fb amp_out fb amp_s2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ matches xamp_ref
xamp_load amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, else the input pair leaves saturation at ss, 1.71 v and -40 c
xamp_mirror amp_out amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xamp_load
xdegen1 amp_s1 tail vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ about 41 kohm, trades gm for slew current
xdegen2 amp_s2 tail vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 $ matches xdegen1
xtail tail vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ about 27 kohm, about 12 uA in all, so the compensation slews and vreg settles within 1.5 us of bias_en

* compensation
xcomp_res amp_out comp vss sky130_fd_pr__res_high_po w=0.35 l=17 $ about 20 kohm, zero below crossover down to 0.4 mA load
xcomp_cap vss comp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=18 $ about 15 pf, small enough to slew in start-up, lvt stays inverted near 0.7 v

* gate driver
xdrv pg amp_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 $ narrow, so amp_out stays clear of the input pair floor at light load
xdrv_diode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:40 with the pass device
xpg_cap vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ about 8 pf, makes pg follow vdd ripple
cw_pg pg vss 20f $ wire estimate, gate line across the pass array

* pass device
xpass vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 $ 2 mA with 0.31 v dropout at ss, long for output resistance

* feedback divider
xdiv1 vreg fb vss sky130_fd_pr__res_high_po w=0.35 l=21.9 $ 9 % above a unit, centres vreg at full load over the corners
xdiv2 fb div1 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit of about 23 kohm, high_po for its linear model
xdiv3 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv4 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv5 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv6 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv7 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv8 div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv9 div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv10 div8 div9 vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit
xdiv11 div9 vss vss sky130_fd_pr__res_high_po w=0.35 l=20 $ unit

* decoupling
xdecap vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=320 $ about 270 pf, sets rail rejection at 10 mhz with the pass device in triode at ss
cw_vreg vreg vss 50f $ wire estimate, rail to the dco
.ends regulator
