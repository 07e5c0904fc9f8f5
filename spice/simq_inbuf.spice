.subckt simq_inbuf_driver in inb out outb mid midb vdd vss
* true chain
Xpn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 nf=2 ad=0.9787 as=1.957 pd=7.33 ps=14.66 ; fanout 3 into the final stage and the delay line's first stage
Xpp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=15.75 l=0.15 nf=2 ad=2.284 as=4.567 pd=16.33 ps=32.66 ; 2.33x n, as the final stage
Xpn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; four lane inputs, the stage input copies, detector and wire
Xpp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=8 ad=6.09 as=7.612 pd=44.32 ps=55.4 ; 2.33x n for equal edges

* complement chain
Xnn1 midb inb vss vss sky130_fd_pr__nfet_01v8 w=6.75 l=0.15 nf=2 ad=0.9787 as=1.957 pd=7.33 ps=14.66 ; as the true chain
Xnp1 midb inb vdd vdd sky130_fd_pr__pfet_01v8 w=15.75 l=0.15 nf=2 ad=2.284 as=4.567 pd=16.33 ps=32.66 ; as the true chain
Xnn2 outb midb vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; as the true chain
Xnp2 outb midb vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=8 ad=6.09 as=7.612 pd=44.32 ps=55.4 ; as the true chain

* cross-coupled pairs
* both levels are coupled, because the split leaves the chains 10 to 18 ps apart and either
* pair alone left about a degree of i to ib skew at tt.
Xmn1 mid midb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; near the pre-driver's own n
Xmp1 mid midb vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 nf=2 ad=0.7685 as=1.537 pd=5.88 ps=11.76 ; 1.33x n, splits the rise and fall difference between ss and ff
Xmn2 midb mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; near the pre-driver's own n
Xmp2 midb mid vdd vdd sky130_fd_pr__pfet_01v8 w=5.3 l=0.15 nf=2 ad=0.7685 as=1.537 pd=5.88 ps=11.76 ; 1.33x n, splits the rise and fall difference between ss and ff
Xon1 out outb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; a third of the final stage
Xop1 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; a third of the final stage
Xon2 outb out vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; a third of the final stage
Xop2 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 ; a third of the final stage
.ends simq_inbuf_driver

.subckt simq_inbuf ck_in vdcc i ib pre preb vdd vss
* mid-supply reference
Xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=100 ; 93 kohm, 10 ua in the divider
Xrbottom vref vss vss sky130_fd_pr__res_high_po_0p35 l=100 ; equal half of the divider
Xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pf, pole near 3 mhz

* steering bias
* the pull-down gets the unit at vdcc and the pull-up two units at vref less that unit, which
* centres the adjuster near vdd/2. the starve diodes are narrow, so their copies run at about
* 20 ua/um and put little junction on the switch nodes.
Xcontrol sense vdcc degen vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit, wide so the resistor sets the current
Xrcontrol degen vss vss sky130_fd_pr__res_high_po_0p35 l=16 ; 15 kohm, 10 ua unit at 0.16 v
Xreference pbias vref degenref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; two units at vref
Xrreference degenref vss vss sky130_fd_pr__res_high_po_0p35 l=8 ; half the unit resistor
Xsense sense sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; diode, wide for headroom over the unit
Xcopy pbias sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the diode
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dense diode, l=0.15 for headroom at 20 ua/um
Xfeed nbias sense vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the diode
Xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dense diode, l of the starve copies

* floor bias
Xrfloor pfloor vss vss sky130_fd_pr__res_high_po_0p35 l=78 ; 73 kohm, 10 ua unit
Xpfloor pfloor pfloor vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the steering diode
Xfloorcopy nfloor pfloor vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; unit copy
Xnfloor nfloor nfloor vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as the steering diode

* gate decoupling
Xcpbias pbias vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pf, holds the gate to its rail at the edges
Xcnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pf, holds the gate to its rail at the edges
Xcpfloor pfloor vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pf, holds the gate to its rail at the edges
Xcnfloor nfloor vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; 0.5 pf, holds the gate to its rail at the edges

* duty adjuster
* the ramp capacitor is split between the rails, so adj follows mid-supply like the restore
* threshold, and it outweighs the switch nodes, whose charge sharing only starts the ramp.
* the wide copies have two fingers, with the kit's shared-diffusion areas and the drain in the middle.
Xan1 adj ck_in fall vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; switch, small so fall shares little charge
Xan2 fall nbias vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 28 units, steers the pull-down
Xan3 fall nfloor vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; 10 units, floor of the slowest edge
Xan4 adj ck_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unstarved leg, toggles without bias
Xap1 adj ck_in rise vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; switch, small so rise shares little charge
Xap2 rise pbias vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 ; 22 units, steers the pull-up
Xap3 rise pfloor vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 20 units, floor of the slowest edge
Xap4 adj ck_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; unstarved leg, toggles without bias
Xcadjn adj vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 ff, half of the ramp
Xcadjp adj vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 ff, half of the ramp

* restore
Xrn1 edge adj vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fanout 4 into the second stage and the early drive
Xrp1 edge adj vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5x n, equal edges in the fo4 table
Xrn2 edgeb edge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fanout 2
Xrp2 edgeb edge vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5x n, equal edges in the fo4 table
Xrn3 true edgeb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fanout 1.7 into the split, pre-driver and keeper
Xrp3 true edgeb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 2.5x n, equal edges in the fo4 table

* phase split
* comp is also driven from edge, one stage ahead of true, because the split inverter alone
* left ib 15 to 25 ps behind i.
Xcn comp true vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 ; sized with the early drive for i and ib crossing skew
Xcp comp true vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; sized with the early drive for i and ib crossing skew
Xen comp edge vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sized with the split for i and ib crossing skew
Xep comp edge vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sized with the split for i and ib crossing skew
Xkn true comp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak feedback, holds the pair complementary
Xkp true comp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak feedback, holds the pair complementary

* the delay line takes its input from the pre-driver outputs, one inverter ahead of i and ib,
* so the final stage's delay is not part of the locked quarter period.
Xdriver true comp i ib preb pre vdd vss simq_inbuf_driver
.ends simq_inbuf
