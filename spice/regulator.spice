.subckt regulator vdd vss iref vreg

* reference
xref_res iref ref_e vss sky130_fd_pr__res_high_po w=0.35 l=47 $ about 53 kohm, sets the slope against the pnp
xref_pnp vss vss ref_e sky130_fd_pr__pnp_05v5_W3p40L3p40 $ large emitter, low series resistance
xref_cap vss iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf, swamps the mirror drain coupling

* reference filter
xfilt_res iref vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=950 $ about 7 mohm, no longer, since the switch junctions leak up to about 60 pa into vref at 125 c
xfilt_cap vss hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=48 $ about 40 pf, pole near 570 hz, far below the 10 khz where the bias core's flicker set the dco's
xfilt_connect hold connect_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ keeps the capacitor off vref during precharge, lvt and wide since its channel noise reaches vreg unfiltered
xfilt_bypass iref clean_b vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts the filter until the capacitor has settled on the reference through xref_res
cw_vref vref vss 5f $ wire estimate

* precharge from vreg
* the 40 pf cannot charge from the 10 uA reference within the start-up time, so it is charged from a replica of the feedback divider, which gives the reference plus the amplifier offset without loading fb
xprecharge replica precharge_b hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the 40 pf follows the replica within about 0.5 us
xfb_precharge replica precharge_b fb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds fb on the replica, since the divider and its bypass capacitor settle over about 3 us
xrep1 vreg replica vss sky130_fd_pr__res_high_po w=0.35 l=24.6 m=6 $ six copies of the divider units, about 33 ua, 0.36 % low to centre the amplifier offset of 2 to 8 mv
xrep2 replica rep1 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep3 rep1 rep2 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep4 rep2 rep3 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep5 rep3 rep4 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep6 rep4 rep5 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep7 rep5 rep6 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep8 rep6 rep7 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep9 rep7 rep8 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep10 rep8 rep9 vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6
xrep11 rep9 vss vss sky130_fd_pr__res_high_po w=0.35 l=20 m=6

* filter sequence
* the timers start from the reference itself, because with the bias off the amplifier input pair is cut off at ss and -40 c and vreg can sit anywhere up to vdd
xsense_p present_b iref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so it draws little current with iref at 1.25 v
xsense_n present_b iref sense_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xsense_diode sense_s sense_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ lifts the threshold to 0.92 to 0.99 v, between iref with the bias off and on
xpresent_p present present_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xpresent_n present present_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtimer1_res present timer1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=280 $ about 2 mohm, precharge ends near 3 us after bias_en, once vreg and the replica have settled
xtimer1_cap vss timer1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.7 pf
xtimer2_res present timer2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=325 $ about 2.4 mohm, the bypass opens 9 to 14 us after bias_en
xtimer2_cap vss timer2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=7 $ about 5.8 pf
xinv1_p precharge timer1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak and long, so the slow ramp draws little crowbar current
xinv1_n precharge timer1 inv1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xinv1_diode inv1_s inv1_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ as xsense_diode
xinv2_p precharge_b precharge vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xinv2_n precharge_b precharge vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_p connect_b precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xinv5_n connect_b precharge_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, with xconnect_cap, so xfilt_connect closes over about 0.5 us and the charge it moves does not kick iref
xconnect_cap vss connect_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 1.6 pf
xinv3_p clean timer2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xinv1_p
xinv3_n clean timer2 inv3_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42
xinv3_diode inv3_s inv3_s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.42 ps=2.42 $ as xinv1_diode
xinv4_p clean_b clean vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, with xclean_cap, so the bypass opens slowly and its gate does not kick iref
xclean_cap vss clean_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.8 pf
xinv4_n clean_b clean vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* error amplifier
xamp_ref amp_d vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=32 $ 640 um2 near weak inversion, gm for channel noise and area for flicker, which reach vreg unfiltered
xamp_fb amp_out fb tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=32 $ matches xamp_ref
xamp_load amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 $ strong inversion, a third of the pair's gm, lvt for the pair's headroom at ss, 1.71 v and -40 c, short for the mirror pole
xamp_mirror amp_out amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=3 $ matches xamp_load
xtail tail vss vss sky130_fd_pr__res_high_po w=0.35 l=2 $ about 3 kohm, about 180 ua for the pair

* compensation
xcomp_res amp_out comp vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ about 3.5 kohm, sets the mid-band gain and so the crossover of 8 to 16 mhz
xcomp_cap vss comp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36 $ about 27 pf, zero near 1.7 mhz

* gate driver
xdrv pg amp_out drv_s vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ degenerated, so the gain to the pass device does not follow the load
xdrv_res drv_s vss vss sky130_fd_pr__res_high_po w=0.35 l=3 $ about 4 kohm, also lifts amp_out clear of the pair's floor at light load
xdrv_diode pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ 1:40 with the pass device, pole on pg near 30 mhz
cw_pg pg vss 20f $ wire estimate, gate line across the pass array

* pass device
xpass vreg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 $ 2 mA with 0.33 v dropout at ss, lvt and short for the pole on pg and the driver's headroom

* feedback divider
xdiv1 vreg fb vss sky130_fd_pr__res_high_po w=0.35 l=95.2 $ 19 % above a unit, centres vreg over the corners
xdiv2 fb div1 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit of about 81 kohm, high_po for its linear model, large since the bypass capacitor takes the noise
xdiv3 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv4 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv5 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv6 div4 div5 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv7 div5 div6 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv8 div6 div7 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv9 div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv10 div8 div9 vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv11 div9 vss vss sky130_fd_pr__res_high_po w=0.35 l=80 $ unit
xdiv_cap fb vreg fb fb sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 $ about 34 pf in accumulation, gate 0.15 v above its well, shorts the divider noise at fb above about 55 khz
cw_fb fb vss 0.5p $ estimate, well junction of xdiv_cap and wire

* decoupling
xdecap vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=480 $ about 400 pf, sets rail rejection at 10 mhz, where the loop gain is near one
cw_vreg vreg vss 50f $ wire estimate, rail to the dco
.ends regulator
