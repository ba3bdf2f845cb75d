.subckt dco vreg vss iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 filter_bypass osc

* reference and range trim
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ about 17 uA, long for matching
xrange iref_pa iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 $ 1.4 times the reference into the line diodes, so range 0 reaches below 320 MHz at ff
xrange0 range_leg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=36 $ 3.6 times the reference, range 1 carries the 640 MHz code at tt
xrange1 range_leg1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=54 $ 5.4 times the reference, ranges 2 and 3 reach 800 MHz at ss
xrange0_switch iref_pa range0 range_leg0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 40 uA
xrange1_switch iref_pa range1 range_leg1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the width of range0's switch

* gate lines
* every device on a line is the same unit (pmos lvt 1/0.5, nmos 1/1), so the starver and fine leg ratios hold at every corner
xpa iref_pa iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ lvt keeps the mirror in saturation on 1.4 V
xpfilter iref_pa pline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xpcap pline vreg pline pline sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=120 $ about 100 pF in accumulation, tied to vreg so the line follows the rail above its pole near 1.6 kHz
xpbypass iref_pa filter_bypass pline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
xncopy nref iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ unity copy into the nmos line
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ the nmos line diode
xnfilter nref nline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xncap vss nline vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=120 $ about 100 pF, pole near 1.6 kHz
xnbypass nref filter_bypass nline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
cw_pline pline vss 20f $ wire estimate, line along the ring
cw_nline nline vss 20f $ wire estimate, line along the ring

* dump
* a parked leg sinks its current from a follower on the nmos line, so the dump sits a few tens of mV above vss,
* near the starver nodes, and a leg switched in brings almost no charge into its stage; the bleed holds the
* dump there when few legs are parked
xdump_follower vreg nline dump vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100
xdump_bleed dump nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30
cw_dump dump vss 20f $ wire estimate

* code complements
xinv0_p fine0_b fine0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinv0_n fine0_b fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1_p fine1_b fine1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinv1_n fine1_b fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv2_p fine2_b fine2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinv2_n fine2_b fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv3_p fine3_b fine3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinv3_n fine3_b fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv4_p fine4_b fine4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinv4_n fine4_b fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv5_p fine5_b fine5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2
xinv5_n fine5_b fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 1
xsp1 sp1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=340 $ 1.7 times the nmos starver, so the nmos side sets most of the period; its size sets the drift over temperature
xip1 ring1 ring3 sp1 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ strong, so the starver sets the current
xin1 ring1 ring3 sn1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ twice minimum length for its flicker on the edges
xsn1 sn1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ 1 um long for flicker, 200 units beside fine legs of 1 to 32
* the fine legs sit on the nmos side only; each always conducts and is steered at its drain, into the stage
* or into the dump, so the line sees no step of charge; a leg's drain node joins the starver node with it, so
* the code also adds starver node capacitance, which speeds the edge most at low current and keeps the fine
* range up at ss and in range 0, where the current alone moves the frequency least
xfn0_1 fn0_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnon0_1 sn1 fine0 fn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnoff0_1 dump fine0_b fn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfn1_1 fn1_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfnon1_1 sn1 fine1 fn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnoff1_1 dump fine1_b fn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfn2_1 fn2_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfnon2_1 sn1 fine2 fn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnoff2_1 dump fine2_b fn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfn3_1 fn3_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfnon3_1 sn1 fine3 fn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnoff3_1 dump fine3_b fn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfn4_1 fn4_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfnon4_1 sn1 fine4 fn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnoff4_1 dump fine4_b fn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfn5_1 fn5_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfnon5_1 sn1 fine5 fn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnoff5_1 dump fine5_b fn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
cw_ring1 ring1 vss 10f $ wire estimate, stage to stage and bank
cw_sp1 sp1 vss 5f $ wire estimate
cw_sn1 sn1 vss 5f $ wire estimate, with the fine legs

* stage 2
xsp2 sp2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=340 $ as stage 1
xip2 ring2 ring1 sp2 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ as stage 1
xsn2 sn2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ as stage 1
xfn0_2 fn0_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnon0_2 sn2 fine0 fn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnoff0_2 dump fine0_b fn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfn1_2 fn1_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfnon1_2 sn2 fine1 fn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnoff1_2 dump fine1_b fn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfn2_2 fn2_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfnon2_2 sn2 fine2 fn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnoff2_2 dump fine2_b fn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfn3_2 fn3_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfnon3_2 sn2 fine3 fn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnoff3_2 dump fine3_b fn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfn4_2 fn4_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfnon4_2 sn2 fine4 fn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnoff4_2 dump fine4_b fn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfn5_2 fn5_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfnon5_2 sn2 fine5 fn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnoff5_2 dump fine5_b fn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
cw_ring2 ring2 vss 10f $ wire estimate, stage to stage and bank
cw_sp2 sp2 vss 5f $ wire estimate
cw_sn2 sn2 vss 5f $ wire estimate, with the fine legs

* stage 3
xsp3 sp3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=340 $ as stage 1
xip3 ring3 ring2 sp3 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ as stage 1
xsn3 sn3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ as stage 1
xfn0_3 fn0_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnon0_3 sn3 fine0 fn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnoff0_3 dump fine0_b fn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfn1_3 fn1_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfnon1_3 sn3 fine1 fn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnoff1_3 dump fine1_b fn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfn2_3 fn2_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfnon2_3 sn3 fine2 fn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnoff2_3 dump fine2_b fn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfn3_3 fn3_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfnon3_3 sn3 fine3 fn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnoff3_3 dump fine3_b fn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfn4_3 fn4_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfnon4_3 sn3 fine4 fn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnoff4_3 dump fine4_b fn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfn5_3 fn5_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfnon5_3 sn3 fine5 fn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnoff5_3 dump fine5_b fn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
cw_ring3 ring3 vss 10f $ wire estimate, stage to stage and bank
cw_sp3 sp3 vss 5f $ wire estimate
cw_sn3 sn3 vss 5f $ wire estimate, with the fine legs

* fixed load, mostly mim so the band ratio tracks the mim corner
xfixed1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
xfixed2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
xfixed3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65

* band banks
xbank1 ring1 vss band0 band1 band2 band3 dco_bank
xbank2 ring2 vss band0 band1 band2 band3 dco_bank
xbank3 ring3 vss band0 band1 band2 band3 dco_bank

* output buffer, and the load of its input on the other ring nodes
xbuffer_p osc ring3 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter input
xbuffer_n osc ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level shifter input
cbuffer_load1 ring1 vss 4f $ the buffer's input capacitance, so every ring node carries the same load
cbuffer_load2 ring2 vss 4f $ the buffer's input capacitance, so every ring node carries the same load
cw_osc osc vss 10f $ wire estimate, route to the level shifter
.ends dco

* binary mim bank on one ring node
.subckt dco_bank node vss band0 band1 band2 band3
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 m=1
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 m=2
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 m=4
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25 m=8
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4
xswitch3 plate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8
.ends dco_bank
