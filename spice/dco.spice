.subckt dco vreg vss iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 range0 range1 osc

* reference and range trim
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ 20 uA reference, long for matching
xrange iref_pa iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 $ unity copy of the reference
xrange0 range_leg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ 80 % of the reference a step, wide enough for the process spread of a temperature-flat ring
xrange1 range_leg1 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ twice range0
xrange0_switch iref_pa range0 range_leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 20 uA at most with a few mV of drop
xrange1_switch iref_pa range1 range_leg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice range0
xpa iref_pa iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 $ lvt keeps the mirror in saturation on 1.4 V

* base current and fine dac
xbase nbias iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=48 $ four times the trimmed reference
xfine0 fine_leg0 iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ one lsb, 1/60 of the trimmed reference, for 0.23 % of frequency
xfine1 fine_leg1 iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 $ binary unit cells
xfine2 fine_leg2 iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ binary unit cells
xfine3 fine_leg3 iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 $ binary unit cells
xfine4 fine_leg4 iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ binary unit cells
xfine5 fine_leg5 iref_pa vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ binary unit cells
xfine0_switch nbias fine0 fine_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ one unit per lsb, so every switch drops the same few mV
xfine1_switch nbias fine1 fine_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ scaled with its cell
xfine2_switch nbias fine2 fine_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ scaled with its cell
xfine3_switch nbias fine3 fine_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ scaled with its cell
xfine4_switch nbias fine4 fine_leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ scaled with its cell
xfine5_switch nbias fine5 fine_leg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ scaled with its cell

* dump path
* an off cell steers its current into a copy of xnbias, so its drain never rises to vreg and a cell turning on pushes no charge into nbias and iref_pa
xfine0_dump ndump fine0_b fine_leg0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ as the cell's own switch
xfine0_invp fine0_b fine0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter for the complement
xfine0_invn fine0_b fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xfine1_dump ndump fine1_b fine_leg1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 $ as the cell's own switch
xfine1_invp fine1_b fine1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter for the complement
xfine1_invn fine1_b fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xfine2_dump ndump fine2_b fine_leg2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ as the cell's own switch
xfine2_invp fine2_b fine2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter for the complement
xfine2_invn fine2_b fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xfine3_dump ndump fine3_b fine_leg3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 $ as the cell's own switch
xfine3_invp fine3_b fine3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter for the complement
xfine3_invn fine3_b fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xfine4_dump ndump fine4_b fine_leg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 $ as the cell's own switch
xfine4_invp fine4_b fine4 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter for the complement
xfine4_invn fine4_b fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xfine5_dump ndump fine5_b fine_leg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 $ as the cell's own switch
xfine5_invp fine5_b fine5 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2 $ minimum inverter for the complement
xfine5_invn fine5_b fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter for the complement
xdump ndump ndump vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ copy of xnbias, so ndump sits near nbias

* starver references
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ one sixth of a ring starver
xpmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ unity copy into the pmos reference
xpbias pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ one sixth of a ring starver
cw_nbias nbias vss 20f $ wire estimate, bias line along the ring
cw_pbias pbias vss 20f $ wire estimate, bias line along the ring

* ring
xsp1 sp1 pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 $ wide at low overdrive for flicker and headroom
xip1 ring1 ring3 sp1 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ strong, so the starver sets the current
xin1 ring1 ring3 sn1 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 $ strong, so the starver sets the current
xsn1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ six times nbias, twice minimum length
xsp2 sp2 pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 $ as stage 1
xip2 ring2 ring1 sp2 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 $ as stage 1
xsn2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ as stage 1
xsp3 sp3 pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=48 $ as stage 1
xip3 ring3 ring2 sp3 vreg sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=10 $ as stage 1
xin3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 $ as stage 1
xsn3 sn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=24 $ as stage 1
cw_ring1 ring1 vss 10f $ wire estimate, stage to stage and bank
cw_ring2 ring2 vss 10f $ wire estimate, stage to stage and bank
cw_ring3 ring3 vss 10f $ wire estimate, stage to stage and bank
cw_sp1 sp1 vss 3f $ wire estimate
cw_sp2 sp2 vss 3f $ wire estimate
cw_sp3 sp3 vss 3f $ wire estimate
cw_sn1 sn1 vss 3f $ wire estimate
cw_sn2 sn2 vss 3f $ wire estimate
cw_sn3 sn3 vss 3f $ wire estimate

* fixed load, mostly mim so the band ratio tracks the mim corner
xfixed1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 93 fF, keeps the band 0 step within the fine range at ss
xfixed2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 93 fF, keeps the band 0 step within the fine range at ss
xfixed3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65 $ 93 fF, keeps the band 0 step within the fine range at ss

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
xcap0 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1 $ 14 fF unit, 0.07 of the band 0 node load
xcap1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=2
xcap2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=4
xcap3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=8
xswitch0 plate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1 $ rc near 10 ps, a small share of the stage delay
xswitch1 plate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=2 $ scaled with its capacitor
xswitch2 plate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=4 $ scaled with its capacitor
xswitch3 plate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=8 $ scaled with its capacitor
.ends dco_bank
