.subckt dco vreg vss iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 filter_bypass osc

* reference and range trim
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ about 17 uA, long for matching
xrange iref_pa iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ 1.6 times the reference into the line diodes, so range 0 reaches below 320 MHz at ff
xrange0 range_leg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 $ 2.4 times the reference a step, wide enough for the process spread of a temperature-flat ring
xrange1 range_leg1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ twice range0
xrange0_switch iref_pa range0 range_leg0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 40 uA
xrange1_switch iref_pa range1 range_leg1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice range0

* gate lines
* every device on a line is the same unit, so the starver and fine leg ratios hold at every corner
xpa iref_pa iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ a tenth of a starver, lvt keeps the mirror in saturation on 1.4 V
xpfilter iref_pa pline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xpcap pline vreg pline pline sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=120 $ about 100 pF in accumulation, tied to vreg so the line follows the rail above its pole near 1.6 kHz
xpbypass iref_pa filter_bypass pline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
xncopy nref iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ unity copy into the nmos line
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ a tenth of a starver
xnfilter nref nline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xncap vss nline vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=120 $ about 100 pF, pole near 1.6 kHz
xnbypass nref filter_bypass nline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
cw_pline pline vss 20f $ wire estimate, line along the ring
cw_nline nline vss 20f $ wire estimate, line along the ring

* dump
* parked pmos legs feed parked nmos legs, so the holder carries only their mismatch and the legs stay in saturation
xhold_p dump dump vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xhold_n dump dump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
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
xsp1 sp1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ 25 times the trimmed reference, wide at low overdrive for flicker and headroom
xip1 ring1 ring3 sp1 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ strong, so the starver sets the current
xin1 ring1 ring3 sn1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ strong, so the starver sets the current, twice minimum length for its flicker on the edges
xsn1 sn1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ 25 times the trimmed reference, long for flicker
* each fine leg always conducts and is steered at its drain, into the stage or into the dump, so the lines
* see no step of charge; while a leg is parked, a dummy switch whose drain is drawn as large as the leg's
* drain node takes its place on the stage node, because that capacitance alone would move the frequency
* with the code at low current
xfn0_1 fn0_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xfnon0_1 sn1 fine0 fn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnoff0_1 dump fine0_b fn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnds0_1 sn1 fine0_b dn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=1
xfp0_1 fp0_1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xfpon0_1 sp1 fine0_b fp0_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=1
xfpoff0_1 dump fine0 fp0_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=1
xfpds0_1 sp1 fine0 dp0_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=1
xfn1_1 fn1_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfnon1_1 sn1 fine1 fn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnoff1_1 dump fine1_b fn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnds1_1 sn1 fine1_b dn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=2
xfp1_1 fp1_1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfpon1_1 sp1 fine1_b fp1_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=2
xfpoff1_1 dump fine1 fp1_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=2
xfpds1_1 sp1 fine1 dp1_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=2
xfn2_1 fn2_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfnon2_1 sn1 fine2 fn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnoff2_1 dump fine2_b fn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnds2_1 sn1 fine2_b dn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=4
xfp2_1 fp2_1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfpon2_1 sp1 fine2_b fp2_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=4
xfpoff2_1 dump fine2 fp2_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=4
xfpds2_1 sp1 fine2 dp2_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=4
xfn3_1 fn3_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfnon3_1 sn1 fine3 fn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnoff3_1 dump fine3_b fn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnds3_1 sn1 fine3_b dn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=8
xfp3_1 fp3_1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfpon3_1 sp1 fine3_b fp3_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=8
xfpoff3_1 dump fine3 fp3_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=8
xfpds3_1 sp1 fine3 dp3_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=8
xfn4_1 fn4_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfnon4_1 sn1 fine4 fn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnoff4_1 dump fine4_b fn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnds4_1 sn1 fine4_b dn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=16
xfp4_1 fp4_1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfpon4_1 sp1 fine4_b fp4_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=16
xfpoff4_1 dump fine4 fp4_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=16
xfpds4_1 sp1 fine4 dp4_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=16
xfn5_1 fn5_1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfnon5_1 sn1 fine5 fn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnoff5_1 dump fine5_b fn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnds5_1 sn1 fine5_b dn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=32
xfp5_1 fp5_1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfpon5_1 sp1 fine5_b fp5_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=32
xfpoff5_1 dump fine5 fp5_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=32
xfpds5_1 sp1 fine5 dp5_1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=32
cw_ring1 ring1 vss 10f $ wire estimate, stage to stage and bank
cw_sp1 sp1 vss 5f $ wire estimate, with the fine legs
cw_sn1 sn1 vss 5f $ wire estimate, with the fine legs

* stage 2
xsp2 sp2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ as stage 1
xip2 ring2 ring1 sp2 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ as stage 1
xsn2 sn2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ as stage 1
xfn0_2 fn0_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xfnon0_2 sn2 fine0 fn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnoff0_2 dump fine0_b fn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnds0_2 sn2 fine0_b dn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=1
xfp0_2 fp0_2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xfpon0_2 sp2 fine0_b fp0_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=1
xfpoff0_2 dump fine0 fp0_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=1
xfpds0_2 sp2 fine0 dp0_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=1
xfn1_2 fn1_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfnon1_2 sn2 fine1 fn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnoff1_2 dump fine1_b fn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnds1_2 sn2 fine1_b dn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=2
xfp1_2 fp1_2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfpon1_2 sp2 fine1_b fp1_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=2
xfpoff1_2 dump fine1 fp1_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=2
xfpds1_2 sp2 fine1 dp1_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=2
xfn2_2 fn2_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfnon2_2 sn2 fine2 fn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnoff2_2 dump fine2_b fn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnds2_2 sn2 fine2_b dn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=4
xfp2_2 fp2_2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfpon2_2 sp2 fine2_b fp2_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=4
xfpoff2_2 dump fine2 fp2_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=4
xfpds2_2 sp2 fine2 dp2_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=4
xfn3_2 fn3_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfnon3_2 sn2 fine3 fn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnoff3_2 dump fine3_b fn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnds3_2 sn2 fine3_b dn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=8
xfp3_2 fp3_2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfpon3_2 sp2 fine3_b fp3_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=8
xfpoff3_2 dump fine3 fp3_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=8
xfpds3_2 sp2 fine3 dp3_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=8
xfn4_2 fn4_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfnon4_2 sn2 fine4 fn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnoff4_2 dump fine4_b fn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnds4_2 sn2 fine4_b dn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=16
xfp4_2 fp4_2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfpon4_2 sp2 fine4_b fp4_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=16
xfpoff4_2 dump fine4 fp4_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=16
xfpds4_2 sp2 fine4 dp4_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=16
xfn5_2 fn5_2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfnon5_2 sn2 fine5 fn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnoff5_2 dump fine5_b fn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnds5_2 sn2 fine5_b dn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=32
xfp5_2 fp5_2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfpon5_2 sp2 fine5_b fp5_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=32
xfpoff5_2 dump fine5 fp5_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=32
xfpds5_2 sp2 fine5 dp5_2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=32
cw_ring2 ring2 vss 10f $ wire estimate, stage to stage and bank
cw_sp2 sp2 vss 5f $ wire estimate, with the fine legs
cw_sn2 sn2 vss 5f $ wire estimate, with the fine legs

* stage 3
xsp3 sp3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ as stage 1
xip3 ring3 ring2 sp3 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ as stage 1
xsn3 sn3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200 $ as stage 1
xfn0_3 fn0_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xfnon0_3 sn3 fine0 fn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnoff0_3 dump fine0_b fn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=1
xfnds0_3 sn3 fine0_b dn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=1
xfp0_3 fp0_3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xfpon0_3 sp3 fine0_b fp0_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=1
xfpoff0_3 dump fine0 fp0_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=1
xfpds0_3 sp3 fine0 dp0_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=1
xfn1_3 fn1_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfnon1_3 sn3 fine1 fn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnoff1_3 dump fine1_b fn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
xfnds1_3 sn3 fine1_b dn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=2
xfp1_3 fp1_3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
xfpon1_3 sp3 fine1_b fp1_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=2
xfpoff1_3 dump fine1 fp1_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=2
xfpds1_3 sp3 fine1 dp1_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=2
xfn2_3 fn2_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfnon2_3 sn3 fine2 fn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnoff2_3 dump fine2_b fn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xfnds2_3 sn3 fine2_b dn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=4
xfp2_3 fp2_3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xfpon2_3 sp3 fine2_b fp2_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=4
xfpoff2_3 dump fine2 fp2_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=4
xfpds2_3 sp3 fine2 dp2_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=4
xfn3_3 fn3_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfnon3_3 sn3 fine3 fn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnoff3_3 dump fine3_b fn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=8
xfnds3_3 sn3 fine3_b dn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=8
xfp3_3 fp3_3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xfpon3_3 sp3 fine3_b fp3_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=8
xfpoff3_3 dump fine3 fp3_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=8
xfpds3_3 sp3 fine3 dp3_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=8
xfn4_3 fn4_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfnon4_3 sn3 fine4 fn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnoff4_3 dump fine4_b fn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=16
xfnds4_3 sn3 fine4_b dn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=16
xfp4_3 fp4_3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
xfpon4_3 sp3 fine4_b fp4_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=16
xfpoff4_3 dump fine4 fp4_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=16
xfpds4_3 sp3 fine4 dp4_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=16
xfn5_3 fn5_3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfnon5_3 sn3 fine5 fn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnoff5_3 dump fine5_b fn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=32
xfnds5_3 sn3 fine5_b dn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.65 pd=1.42 ps=6.84 m=32
xfp5_3 fp5_3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32
xfpon5_3 sp3 fine5_b fp5_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=32
xfpoff5_3 dump fine5 fp5_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 m=32
xfpds5_3 sp3 fine5 dp5_3 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=1.01 pd=2.2 ps=9.18 m=32
cw_ring3 ring3 vss 10f $ wire estimate, stage to stage and bank
cw_sp3 sp3 vss 5f $ wire estimate, with the fine legs
cw_sn3 sn3 vss 5f $ wire estimate, with the fine legs

* fixed load, mostly mim so the band ratio tracks the mim corner
xfixed1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 93 fF
xfixed2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 93 fF
xfixed3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 93 fF

* band banks
xbank1 ring1 vss band0 band1 band2 band3 dco_bank
xbank2 ring2 vss band0 band1 band2 band3 dco_bank
xbank3 ring3 vss band0 band1 band2 band3 dco_bank

* output buffer and matching dummies
xbuffer_p osc ring3 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the level shifter input
xbuffer_n osc ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the level shifter input
xdummy1_p dummy1 ring1 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on every ring node
xdummy1_n dummy1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on every ring node
xdummy2_p dummy2 ring2 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same load on every ring node
xdummy2_n dummy2 ring2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same load on every ring node
cw_osc osc vss 10f $ wire estimate, route to the level shifter
.ends dco

* binary mim bank on one ring node
.subckt dco_bank node vss band0 band1 band2 band3
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1 $ 12 fF unit, a band step of about 6.6 % at ss, where the fine range is narrowest
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ rc near 10 ps, a small share of the stage delay
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2 $ scaled with its capacitor
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 $ scaled with its capacitor
xswitch3 plate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 $ scaled with its capacitor
.ends dco_bank
