.subckt bias vdd vss bias_en iref_reg iref_dco

* enable
xinv_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
xinv_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic inverter
xoff_p pb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirrors off when disabled
xoff_n nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the core off when disabled

* beta multiplier core
xn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ wide, so the core runs in weak inversion
xn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=64 $ eight times xn1
xrs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=5.9 $ about 7.6 kohm, same poly as the reference resistor so their ratio sets the reference
xp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ wide at low overdrive, so its gm settles the 20 pf on pb within the start-up time
xp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ matches xp1
xpb_cap vdd pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 $ about 20 pf against the drain capacitance of xn2, so the output currents hold at 10 mhz rail ripple
cw_pb pb vss 5f $ wire estimate, gate line to the output mirrors

* outputs
xout_reg iref_reg pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ unity copy, 10 uA
xout_ptat iref_dco pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ unity copy, 10 uA of rising current into the dco
cw_iref_reg iref_reg vss 10f $ wire estimate, route to the regulator
cw_iref_dco iref_dco vss 20f $ wire estimate, route to the dco

* falling current, v_be across poly
xctat_source ctat_gate pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ 5 uA copy of the core into the pnp
xctat_diode ctat_gate ctat_gate ctat_emitter vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=96 $ 96 times the follower, so the poly sees v_be less a ptat step and the current falls about as fast as the ring rises with temperature
xctat_pnp vss vss ctat_emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 $ low current density lowers v_be, so ctat_gate stays below 1.4 v at ss and -40 c
xctat_follower ctat_drain ctat_gate ctat_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt keeps it in saturation under the pmos diode at 1.71 v
xctat_res ctat_source vss vss sky130_fd_pr__res_high_po w=0.35 l=26 $ about 29 kohm, sets about 18 uA at 27 c
xctat_mirror ctat_drain ctat_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ lvt leaves the follower its drain headroom
xout_ctat iref_dco ctat_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ unity copy into the dco
cw_ctat_drain ctat_drain vss 5f $ wire estimate

* start-up
xsu_load su en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up of about 1 uA, l=8 because the l=20 bin fails its model check at ss and -40 c
xsu_sense su nb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ half of xn1, overpowers the pull-up once the core passes about 2 uA
xsu_off su en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the kick off when disabled
xsu_kick pb su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb to ground, not to nb, so it cannot hold a low state, weak so pb does not overshoot
.ends bias
