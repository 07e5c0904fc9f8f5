* simq_delay_line

.subckt simq_delay_line_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=2 ad=0.6525 as=1.305 pd=5.08 ps=10.16 ; fanout 4 into the final stage
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.522 as=3.045 pd=11.08 ps=22.16 ; p/n 2.33, as the final stage
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; as the input buffer, four lane inputs and the core's gates
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=8 ad=6.09 as=7.612 pd=44.32 ps=55.4 ; as the input buffer, p/n 2.33
.ends simq_delay_line_driver

.subckt simq_delay_line_bank node band0 band1 band2 band0b band1b band2b vdd vss
* binary weights, split between vss and vdd returns
* half of every weight returns to vdd, because a bank on vss alone lets anti-phase
* ripple on the rails move the fall.
xswitch0 lower0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; lsb half switch, r times half unit c about 20 ps
xc0a node lower0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; half unit of 9 fF, sets the band step with its pair
xswitch0b upper0 band0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 ; 2.5x the n half switch, same time constant
xc0b node upper0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 ; half unit
xswitch1 lower1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one unit, same time constant
xc1a node lower1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; unit of 18 fF
xswitch1b upper1 band1b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5x n, same time constant
xc1b node upper1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; unit
xswitch2 lower2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units, same time constant
xc2a node lower2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; unit
xc2b node lower2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; unit
xswitch2b upper2 band2b vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 2.5x n, same time constant
xc2c node upper2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; unit
xc2d node upper2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; unit
.ends simq_delay_line_bank

.subckt simq_delay_line_stage in inb out outb vctrl vpc band0 band1 band2 band0b band1b band2b vdd vss
* true half
xpstarveb upb vpc vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.3 ad=13.34 as=13.34 pd=92.58 ps=92.58 ; 2x min l, 2.4x the diode, which centres rise minus fall with the pre-driver's edges
xpinb nb inb upb vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; min l switch, 4.5x n
xninb nb inb downb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; min l switch, small drop at full current
xnstarveb downb vctrl sourceb vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 2x min l for flicker, wide so the resistor sets the slope
xrdegenerateb sourceb vss vss sky130_fd_pr__res_high_po w=0.69 l=0.52 ; spreads the delay slope over the window, 0.73x the 0.35 um resistor
xnfloorb downb vdd vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; floor current, band span 1.4 at tt
xcdownb downb vdd sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 38 fF to vdd, balances the charge that the pull-up's inner node dumps on a rising node
xplatchb nb na vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; weak latch, 2.5x n
xnlatchb nb na vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 ; weak latch, scaled with the stage
xbankb nb band0 band1 band2 band0b band1b band2b vdd vss simq_delay_line_bank
* complement half
xpstarvea upa vpc vdd vdd sky130_fd_pr__pfet_01v8 w=46 l=0.3 ad=13.34 as=13.34 pd=92.58 ps=92.58 ; 2x min l, 2.4x the diode, which centres rise minus fall with the pre-driver's edges
xpina na in upa vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; min l switch, 4.5x n
xnina na in downa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; min l switch, small drop at full current
xnstarvea downa vctrl sourcea vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 2x min l for flicker, wide so the resistor sets the slope
xrdegeneratea sourcea vss vss sky130_fd_pr__res_high_po w=0.69 l=0.52 ; spreads the delay slope over the window, 0.73x the 0.35 um resistor
xnfloora downa vdd vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.5 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 ; floor current, band span 1.4 at tt
xcdowna downa vdd sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 ; 38 fF to vdd, balances the charge that the pull-up's inner node dumps on a rising node
xplatcha na nb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; weak latch, 2.5x n
xnlatcha na nb vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.5 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 ; weak latch, scaled with the stage
xbanka na band0 band1 band2 band0b band1b band2b vdd vss simq_delay_line_bank

* outputs
* a small inverter keeps the driver's 30 fF off the starved nodes and gives it a sharp edge,
* so the output's rise now follows the fall of the opposite node.
xnsharpa sa na vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as the pre-driver, for speed at ss
xpsharpa sa na vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 ; 2.33x n, as the driver
xnsharpb sb nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; as the pre-driver, for speed at ss
xpsharpb sb nb vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 ; 2.33x n, as the driver
xdrivertrue sa out vdd vss simq_delay_line_driver
xdrivercomplement sb outb vdd vss simq_delay_line_driver
.ends simq_delay_line_stage

.subckt simq_delay_line pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss

* band complements
xnband0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static level
xpband0 band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min size, static level
xnband1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static level
xpband1 band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min size, static level
xnband2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static level
xpband2 band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; min size, static level

* pull-up bias
* a half-scale replica of one pull-down feeds the pfet diode, so the pull-up follows
* the pull-down over vctrl and corners. the replica's 1.2x starving nfet and the 2.4x
* stage pfet together set the pull-up's strength.
xnreplica nbias vctrl sourcereplica vss sky130_fd_pr__nfet_01v8 w=19.04 l=0.3 ad=5.5216 as=5.5216 pd=38.66 ps=38.66 ; 1.2x half of the starving nfet
xrreplica1 sourcereplica middlereplica vss sky130_fd_pr__res_high_po w=0.69 l=0.52 ; two in series, half-scale copy
xrreplica2 middlereplica vss vss sky130_fd_pr__res_high_po w=0.69 l=0.52 ; two in series, half-scale copy
xnfloorreplica nbias vdd vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.6 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 ; l set for half the floor current
xnswitchreplica vpc vdd nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; half of the input switch
xpdiode vpc vpc vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=0.3 ad=5.568 as=5.568 pd=38.98 ps=38.98 ; 2x min l, the stage pfet is 2.4x this
* vpc is held to vdd by a large MIM, because the diode alone lets the replica's floor
* and the vss wire move the pull-up's vgs at ripple frequencies.
xcvpc vpc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 2 pF, pole with the diode well below the ripple

* stages
xstage1 pre preb q qb vctrl vpc band0 band1 band2 band0b band1b band2b vdd vss simq_delay_line_stage
xstage2 q qb d180 d180b vctrl vpc band0 band1 band2 band0b band1b band2b vdd vss simq_delay_line_stage
.ends simq_delay_line
