.subckt dco vreg vss iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 filter_bypass osc

* reference
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ long for matching
xline iref_pa iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=72 $ 7.2 times the reference into the starver lines, the same at every range
xfine_reference fine_pa iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=18 $ a quarter of the starver lines, into the fine line

* starver gate lines
xpa iref_pa iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ a tenth of a starver, lvt keeps the mirror in saturation on 1.4 V
xpfilter iref_pa pline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xpcap pline vreg pline pline sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=120 $ about 100 pF in accumulation, tied to vreg so the line follows the rail above its pole near 1.6 kHz
xpbypass iref_pa filter_bypass pline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
xncopy nref iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ unity copy into the nmos line
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 $ a tenth of a starver
xnfilter nref nline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xncap vss nline vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=120 $ about 100 pF, pole near 1.6 kHz
xnbypass nref filter_bypass nline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
cw_pline pline vss 20f $ wire estimate, line along the ring
cw_nline nline vss 20f $ wire estimate, line along the ring

* fine gate line
* the fine legs have a line of their own, so their gate charge at a code step stays off nline
xfine_pd fine_pa fine_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xfine_copy fref fine_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
xfine_nd fref fref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=5 $ five fine units
xffilter fref fline vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm
xfcap vss fline vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=30 $ about 25 pF, pole near 6 kHz
xfbypass fref filter_bypass fline vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles the line within the 1 us bypass
cw_fline fline vss 20f $ wire estimate, line along the ring

* dump
* a parked leg keeps conducting into the dump, so the fine line sees no step of charge
xhold_p dump dump vreg vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=40 $ carries every parked leg
cw_dump dump vss 20f $ wire estimate

* code complements
xinv0_p fine0_b fine0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv0_n fine0_b fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p fine1_b fine1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1_n fine1_b fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2_p fine2_b fine2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2_n fine2_b fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv3_p fine3_b fine3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv3_n fine3_b fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4_p fine4_b fine4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv4_n fine4_b fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv5_p fine5_b fine5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv5_n fine5_b fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinv0_p range0_b range0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinv0_n range0_b range0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrinv1_p range1_b range1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrinv1_n range1_b range1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
xsp1 sp1 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ narrow, so the starver rather than its node's charge sets the edge
xip1 ring1 ring3 sp1 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ strong, so the starver sets the current
xin1 ring1 ring3 sn1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ strong, twice minimum length for its flicker on the edges
xsn1 sn1 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ long for flicker
xfn0_1 fn0_1 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnon0_1 sn1 fine0 fn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnoff0_1 dump fine0_b fn0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1_1 fn1_1 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfnon1_1 sn1 fine1 fn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfnoff1_1 dump fine1_b fn1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfn2_1 fn2_1 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfnon2_1 sn1 fine2 fn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfnoff2_1 dump fine2_b fn2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfn3_1 fn3_1 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfnon3_1 sn1 fine3 fn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfnoff3_1 dump fine3_b fn3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfn4_1 fn4_1 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfnon4_1 sn1 fine4 fn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfnoff4_1 dump fine4_b fn4_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfn5_1 fn5_1 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xfnon5_1 sn1 fine5 fn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xfnoff5_1 dump fine5_b fn5_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xrange0_cap_1 ring1 rplate0_1 sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 $ about 150 fF, on in ranges 0 and 2
xrange0_switch_1 rplate0_1 range0_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=12 $ rc near 10 ps
xrange1_cap_1 ring1 rplate1_1 sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 m=2 $ about 300 fF, on in ranges 0 and 1
xrange1_switch_1 rplate1_1 range1_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=24 $ scaled with its capacitor
xbank1 ring1 vss band0 band1 band2 band3 dco_bank
cw_ring1 ring1 vss 10f $ wire estimate, stage to stage and bank
cw_sp1 sp1 vss 5f $ wire estimate
cw_sn1 sn1 vss 5f $ wire estimate, with the fine legs

* stage 2
xsp2 sp2 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ as stage 1
xip2 ring2 ring1 sp2 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ as stage 1
xsn2 sn2 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ as stage 1
xfn0_2 fn0_2 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnon0_2 sn2 fine0 fn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnoff0_2 dump fine0_b fn0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1_2 fn1_2 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfnon1_2 sn2 fine1 fn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfnoff1_2 dump fine1_b fn1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfn2_2 fn2_2 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfnon2_2 sn2 fine2 fn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfnoff2_2 dump fine2_b fn2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfn3_2 fn3_2 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfnon3_2 sn2 fine3 fn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfnoff3_2 dump fine3_b fn3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfn4_2 fn4_2 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfnon4_2 sn2 fine4 fn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfnoff4_2 dump fine4_b fn4_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfn5_2 fn5_2 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xfnon5_2 sn2 fine5 fn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xfnoff5_2 dump fine5_b fn5_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xrange0_cap_2 ring2 rplate0_2 sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 $ about 150 fF, on in ranges 0 and 2
xrange0_switch_2 rplate0_2 range0_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=12 $ rc near 10 ps
xrange1_cap_2 ring2 rplate1_2 sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 m=2 $ about 300 fF, on in ranges 0 and 1
xrange1_switch_2 rplate1_2 range1_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=24 $ scaled with its capacitor
xbank2 ring2 vss band0 band1 band2 band3 dco_bank
cw_ring2 ring2 vss 10f $ wire estimate, stage to stage and bank
cw_sp2 sp2 vss 5f $ wire estimate
cw_sn2 sn2 vss 5f $ wire estimate, with the fine legs

* stage 3
xsp3 sp3 pline vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ as stage 1
xip3 ring3 ring2 sp3 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=7 l=0.3 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 $ as stage 1
xsn3 sn3 nline vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ as stage 1
xfn0_3 fn0_3 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnon0_3 sn3 fine0 fn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfnoff0_3 dump fine0_b fn0_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1_3 fn1_3 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfnon1_3 sn3 fine1 fn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfnoff1_3 dump fine1_b fn1_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xfn2_3 fn2_3 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfnon2_3 sn3 fine2 fn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfnoff2_3 dump fine2_b fn2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xfn3_3 fn3_3 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfnon3_3 sn3 fine3 fn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfnoff3_3 dump fine3_b fn3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xfn4_3 fn4_3 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfnon4_3 sn3 fine4 fn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfnoff4_3 dump fine4_b fn4_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xfn5_3 fn5_3 fline vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xfnon5_3 sn3 fine5 fn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xfnoff5_3 dump fine5_b fn5_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32
xrange0_cap_3 ring3 rplate0_3 sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 $ about 150 fF, on in ranges 0 and 2
xrange0_switch_3 rplate0_3 range0_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=12 $ rc near 10 ps
xrange1_cap_3 ring3 rplate1_3 sky130_fd_pr__cap_mim_m3_1 w=8.47 l=8.47 m=2 $ about 300 fF, on in ranges 0 and 1
xrange1_switch_3 rplate1_3 range1_b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=24 $ scaled with its capacitor
xbank3 ring3 vss band0 band1 band2 band3 dco_bank
cw_ring3 ring3 vss 10f $ wire estimate, stage to stage and bank
cw_sp3 sp3 vss 5f $ wire estimate
cw_sn3 sn3 vss 5f $ wire estimate, with the fine legs

* shunt on vreg
* a parked leg draws from vreg through the dump all the time, a leg in its stage only at the edges, so the
* ring draws about 1.85 leg units less a fine code; the shunt, switched with the fine bits, takes that back
xshunt_filter fref shunt_line vss sky130_fd_pr__res_xhigh_po w=0.35 l=135 $ about 1 Mohm, keeps the switched gates' charge off fline
xshunt_cap vss shunt_line vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 $ about 20 pF
xshunt_bypass fref filter_bypass shunt_line vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles with the lines at start-up
xshunt0 shunt0 shunt_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ fine leg units
xshunt0_switch vreg fine0 shunt0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xshunt1 shunt1 shunt_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xshunt1_switch vreg fine1 shunt1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xshunt2 shunt2 shunt_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xshunt2_switch vreg fine2 shunt2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=7
xshunt3 shunt3 shunt_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xshunt3_switch vreg fine3 shunt3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xshunt4 shunt4 shunt_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
xshunt4_switch vreg fine4 shunt4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=30
xshunt5 shunt5 shunt_line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=59
xshunt5_switch vreg fine5 shunt5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=59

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
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=1 $ 14 fF unit
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=2
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=4
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.57 l=2.57 m=8
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rc near 10 ps, a small share of the stage delay
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2 $ scaled with its capacitor
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 $ scaled with its capacitor
xswitch3 plate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 $ scaled with its capacitor
.ends dco_bank
