* simq_sense

.subckt simq_sense_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w, static control
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n for equal edges
.ends simq_sense_inv

.subckt simq_sense_nand2 a b y vdd vss
xna y a na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min w for two in series
xnb na b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min w for two in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the inverter pull up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the inverter pull up
.ends simq_sense_nand2

.subckt simq_sense_nand3 a b c y vdd vss
xna y a na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static decode, speed not needed
xnb na b nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static decode, speed not needed
xnc nb c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static decode, speed not needed
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the inverter pull up
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the inverter pull up
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches the inverter pull up
.ends simq_sense_nand3

.subckt simq_sense_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w
xpa y a pa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x for two in series
xpb pa b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x for two in series
.ends simq_sense_nor2

.subckt simq_sense_clkinv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives about 12 fF of comparator clock
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5x n for equal edges
.ends simq_sense_clkinv

.subckt simq_sense_tg a b en enb vdd vss
xn a en b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w, on resistance far below the filter's
xp a enb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w, on resistance far below the filter's
.ends simq_sense_tg

* input slot, y = not(a and sa or b and sb)
* a is the slot's own clock in the top half of the pull up, b the next phase in the
* bottom half, so every clock drives one top and one bottom pin across the four slots
.subckt simq_sense_slot a sa b sb y vdd vss
xna y a na vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; times the rising edge, long and wide for low offset at some pin load
xnsa na sa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; static select, as wide as the clock device
xnb y b nb vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as the own clock device
xnsb nb sb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as the own select
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; restores the slot within half a period at ss, falling edge only
xpsa mid sa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; bypass while the own clock is idle, 2x so the restore rests on the clock device
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; same as the own pull up
xpsb y sb mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as the own bypass
cw_y y vss 1f ; wire estimate, 10 um
.ends simq_sense_slot

* rotation swap on lane 0's clocks
* own selects i, ib, q, qb into slots a, b, c, d, and next rotates them by one
* phase (q, qb, ib, i); both low holds every slot output high
.subckt simq_sense_front i ib q qb own next an bn cn dn vdd vss
xa i  own q  next an vdd vss simq_sense_slot
xb ib own qb next bn vdd vss simq_sense_slot
xc q  own ib next cn vdd vss simq_sense_slot
xd qb own i  next dn vdd vss simq_sense_slot
cw_i  i  vss 2f ; wire estimate from the lane output, 20 um
cw_ib ib vss 2f ; wire estimate from the lane output, 20 um
cw_q  q  vss 2f ; wire estimate from the lane output, 20 um
cw_qb qb vss 2f ; wire estimate from the lane output, 20 um
.ends simq_sense_front

* rising-edge pulse, p low from the rising clock (falling y) until the two slow
* inverters on y catch up; dis holds p low, which sets both latch outputs high
.subckt simq_sense_pulse y dis p vdd vss
xcn c y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; falling c only, clears before the next edge
xcp c y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; rising c is the timed edge, long for low offset
cw_c c vss 1f ; wire estimate, 10 um
xwn w y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restores w while the clock is low
xwp w y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel, first half of the pulse width
xdn cd w vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel, second half of the pulse width
xdp cd w vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; restores cd while the clock is low
cw_w w vss 1f ; wire estimate, 10 um
cw_cd cd vss 1f ; wire estimate, 10 um
xpn1 p c pn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; timed pulse start, nearest the output
xpn2 pn cd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as wide as the timed device
xpnd p dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static hold
xpp1 p c pp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds p high between pulses
xpp2 p cd pp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends the pulse
xppd pp dis vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2x the end devices it is in series with
cw_p p vss 1f ; wire estimate, 10 um
.ends simq_sense_pulse

* latch half, y = not(a and b and c); a and b are the pulses, c the other half
.subckt simq_sense_half a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; raises y well inside the pulse
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as a
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds y high against the filter current between pulses
xnc y c n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feedback switches last, nearest the output
xna n1 a n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide for three in series
xnb n2 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide for three in series
.ends simq_sense_half

* band-search gate, y = not(a and b)
.subckt simq_sense_gate a b y vdd vss
xna y a na vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two xor inputs with edges that keep the xor duty
xnb na b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as wide as the clock device
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives two xor inputs
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static enable, min w
.ends simq_sense_gate

* xor of the gated slot clocks, y = a xor b, small so the gating gates can drive two of them
.subckt simq_sense_xor a b y vdd vss
xnra nr a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w
xnrb nr b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w
xpra nr a pr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x min for two in series
xprb pr b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x min for two in series
xna y a na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min w for the stack
xnb na b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x min w for the stack
xnr y nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min w
xpa y a pa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; band search only, 2.4x min
xpb y b pa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as a
xpr pa nr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with a or b
cw_nr nr vss 1f ; wire estimate, 10 um
.ends simq_sense_xor

.subckt simq_sense_cmpn inp inn clk set reset vdd vss
xtail s clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low drop, decides in under 1 ns
xinp xl inp s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wl 1 um2, 4.8 mV pair sigma, kickback
xinn xr inn s vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wl 1 um2, 4.8 mV pair sigma, kickback
xnl set reset xl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, half the input w
xnr reset set xr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, half the input w
xpl set reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch, equal to the n side
xpr reset set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch, equal to the n side
xrs set clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within 1 ns
xrr reset clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within 1 ns
xrxl xl clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within 1 ns
xrxr xr clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; precharge within 1 ns
.ends simq_sense_cmpn

.subckt simq_sense_cmpp inp inn clkb set reset vdd vss
xtail s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; low drop, decides in under 1 ns
xinp xl inp s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; window taps only, small for less kickback
xinn xr inn s vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; window taps only, small for less kickback
xpl reset set xl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch, equal to the input w
xpr set reset xr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; latch, equal to the input w
xnl reset set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, half the p side
xnr set reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; latch, half the p side
xds set clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; discharge within 1 ns
xdr reset clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; discharge within 1 ns
xdxl xl clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; discharge within 1 ns
xdxr xr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; discharge within 1 ns
.ends simq_sense_cmpp

.subckt simq_sense i ib q qb vctrl swap sel0 sel1 sel2 clk8 vbn dec vdd vss

* vbn is left unconnected because both comparators have clocked tails

* sel decode
xs0 sel0 s0b vdd vss simq_sense_inv
xs1 sel1 s1b vdd vss simq_sense_inv
xs2 sel2 s2b vdd vss simq_sense_inv
xc1 s2b  s1b  sel0 e1b vdd vss simq_sense_nand3
xc2 s2b  sel1 s0b  e2b vdd vss simq_sense_nand3
xc3 s2b  sel1 sel0 e3b vdd vss simq_sense_nand3
xc4 sel2 s1b  s0b  e4b vdd vss simq_sense_nand3
xe1 e1b e1 vdd vss simq_sense_inv
xe2 e2b e2 vdd vss simq_sense_inv
xe3 e3b e3 vdd vss simq_sense_inv
xe4 e4b e4 vdd vss simq_sense_inv

* edge circuit enables
* latch codes 000, 110 and 111, xor code 101
xc0 s2b s1b s0b e0b vdd vss simq_sense_nand3
xc6 sel2 sel1 e6b vdd vss simq_sense_nand2
xcl e0b e6b len vdd vss simq_sense_nand2
xcli len lenb vdd vss simq_sense_inv
xc5 sel2 s1b sel0 xenb vdd vss simq_sense_nand3
xc5i xenb xen vdd vss simq_sense_inv
xsw swap swapb vdd vss simq_sense_inv
xown1 len swapb ownl vdd vss simq_sense_nand2
xown2 ownl xenb own vdd vss simq_sense_nand2
xnext1 len swap nextb vdd vss simq_sense_nand2
xnext2 nextb next vdd vss simq_sense_inv

* slots a and b set the latch, c and d reset it
xfront i ib q qb own next an bn cn dn vdd vss simq_sense_front
xpa an lenb pa vdd vss simq_sense_pulse
xpb bn lenb pb vdd vss simq_sense_pulse
xpc cn lenb pc vdd vss simq_sense_pulse
xpd dn lenb pd vdd vss simq_sense_pulse

* edge-set, edge-reset latch
xlq  pa pb lqb lq  vdd vss simq_sense_half
xlqb pc pd lq  lqb vdd vss simq_sense_half
cw_lq  lq  vss 1f ; wire estimate, 10 um
cw_lqb lqb vss 1f ; wire estimate, 10 um

* band-search xor
* xr is i xor q and xnr is i xor qb; two dummy xors on ib give every gated
* clock two xor loads, so q's and qb's edges reach xr and xnr alike
xga an xen ga vdd vss simq_sense_gate
xgb bn xen gb vdd vss simq_sense_gate
xgc cn xen gc vdd vss simq_sense_gate
xgd dn xen gd vdd vss simq_sense_gate
xxr  ga gc xr  vdd vss simq_sense_xor
xxnr ga gd xnr vdd vss simq_sense_xor
xxd1 gb gc xd1 vdd vss simq_sense_xor
xxd2 gb gd xd2 vdd vss simq_sense_xor
cw_xr  xr  vss 2f ; wire estimate, 20 um
cw_xnr xnr vss 2f ; wire estimate, 20 um
cw_xd1 xd1 vss 2f ; matches the xr wire
cw_xd2 xd2 vss 2f ; matches the xr wire

* latch filters
* 8 ns first pole on 100 kohm keeps the driven resistor's power near 8 uW a side
xrl1  lq   flq1  vss sky130_fd_pr__res_high_po_0p35 l=99.5 ; 100 kohm, first pole 8 ns
xcl1  flq1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; 80 fF, first pole 8 ns
xrl2  flq1 flq   vss sky130_fd_pr__res_high_po_0p35 l=149.8 ; 150 kohm, second pole
xcl2  flq  vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; 66 fF, second pole 10 ns with the mux and comparator gates
xrlb1 lqb  flqb1 vss sky130_fd_pr__res_high_po_0p35 l=99.5 ; matched to the lq filter
xclb1 flqb1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; matched to the lq filter
xrlb2 flqb1 flqb vss sky130_fd_pr__res_high_po_0p35 l=149.8 ; matched to the lq filter
xclb2 flqb vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; matched to the lq filter

* xor filters
xrx1  xr   fxr1  vss sky130_fd_pr__res_high_po_0p35 l=99.5 ; same as the latch filters
xcx1  fxr1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; same as the latch filters
xrx2  fxr1 fxr   vss sky130_fd_pr__res_high_po_0p35 l=149.8 ; same as the latch filters
xcx2  fxr  vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; same as the latch filters
xrxn1 xnr  fxnr1 vss sky130_fd_pr__res_high_po_0p35 l=99.5 ; matched to the xor filter
xcxn1 fxnr1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; matched to the xor filter
xrxn2 fxnr1 fxnr vss sky130_fd_pr__res_high_po_0p35 l=149.8 ; matched to the xor filter
xcxn2 fxnr vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 ; matched to the xor filter

* vctrl filter
* the filter's total capacitance stays near 5% of the loop capacitor, so it
* barely slows the loop
xrv vctrl fvctrl vss sky130_fd_pr__res_high_po_0p35 l=300.5 ; 300 kohm, kills the pump ripple
xcv fvctrl vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, about 25 fF with the mux and comparator gates

* window taps
* the ladder divides vdd, so the taps are 0.5, 0.65, 1.05 and 1.2 V at 1.8 V
* and track the supply as ratios 10/36, 13/36, 21/36 and 24/36
xl01 vss l01 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit, 5 uA from vdd
xl02 l01 l02 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl03 l02 l03 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl04 l03 l04 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl05 l04 l05 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl06 l05 l06 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl07 l06 l07 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl08 l07 l08 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl09 l08 l09 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl10 l09 t050 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl11 t050 l11 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl12 l11 l12 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl13 l12 t065 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl14 t065 l14 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl15 l14 l15 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl16 l15 l16 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl17 l16 l17 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl18 l17 l18 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl19 l18 l19 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl20 l19 l20 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl21 l20 t105 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl22 t105 l22 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl23 l22 l23 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl24 l23 t120 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl25 t120 l25 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl26 l25 l26 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl27 l26 l27 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl28 l27 l28 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl29 l28 l29 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl30 l29 l30 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl31 l30 l31 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl32 l31 l32 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl33 l32 l33 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl34 l33 l34 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl35 l34 l35 vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit
xl36 l35 vdd vss sky130_fd_pr__res_high_po_0p35 l=9.09 ; 10 kohm unit

* tap filters
* each tap sees the same resistance and capacitance as the vctrl filter, so
* the comparator's kickback lands equally on both of its inputs
xrt050 t050 ft050 vss sky130_fd_pr__res_high_po_0p35 l=228.2 ; 228 kohm, plus 72 kohm of ladder
xrt065 t065 ft065 vss sky130_fd_pr__res_high_po_0p35 l=217.1 ; 217 kohm, plus 83 kohm of ladder
xrt105 t105 ft105 vss sky130_fd_pr__res_high_po_0p35 l=212.6 ; 212 kohm, plus 88 kohm of ladder
xrt120 t120 ft120 vss sky130_fd_pr__res_high_po_0p35 l=220.1 ; 220 kohm, plus 80 kohm of ladder
xct050 ft050 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, same as the vctrl filter
xct065 ft065 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, same as the vctrl filter
xct105 ft105 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, same as the vctrl filter
xct120 ft120 vss sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 ; 10 fF, same as the vctrl filter

* comparator input mux
* both sides carry six gates so their junction loads match
xmp0 flq    inp len lenb vdd vss simq_sense_tg
xmn0 flqb   inn len lenb vdd vss simq_sense_tg
xmp1 fxr    inp xen xenb vdd vss simq_sense_tg
xmn1 fxnr   inn xen xenb vdd vss simq_sense_tg
xmp2 fvctrl inp e1 e1b vdd vss simq_sense_tg
xmn2 ft050  inn e1 e1b vdd vss simq_sense_tg
xmp3 fvctrl inp e2 e2b vdd vss simq_sense_tg
xmn3 ft120  inn e2 e2b vdd vss simq_sense_tg
xmp4 fvctrl inp e3 e3b vdd vss simq_sense_tg
xmn4 ft065  inn e3 e3b vdd vss simq_sense_tg
xmp5 fvctrl inp e4 e4b vdd vss simq_sense_tg
xmn5 ft105  inn e4 e4b vdd vss simq_sense_tg
cw_inp inp vss 2f ; wire estimate, 20 um
cw_inn inn vss 2f ; wire estimate, 20 um

* comparator choice
* the 0.5 and 0.65 V taps sit below the n pair's threshold, so codes 1 and 3
* use a p input comparator and the other codes the n input one
xup s2b sel0 lowb vdd vss simq_sense_nand2
xupi lowb low vdd vss simq_sense_inv

* comparator clocks, the idle comparator held in reset
xk1 clk8 clk8b vdd vss simq_sense_inv
xk2 clk8b clk8d vdd vss simq_sense_inv
xkn clk8d lowb clknb vdd vss simq_sense_nand2
xkp clk8d low clkpb vdd vss simq_sense_nand2
xkni clknb clkn vdd vss simq_sense_clkinv
xkpi clkpb clkp vdd vss simq_sense_inv
xkpb clkp clkpd vdd vss simq_sense_clkinv

* comparators
xcmpn inp inn clkn setn resetn vdd vss simq_sense_cmpn
xcmpp inp inn clkpd setp resetp vdd vss simq_sense_cmpp

* output latches
* an inverter on every comparator output keeps the latch's state off the
* comparator's load, which otherwise favours the last decision by over 10 mV
xbsn setn sethn vdd vss simq_sense_inv
xbrn resetn resethn vdd vss simq_sense_inv
xbsp setp setlp vdd vss simq_sense_inv
xbrp resetp resetlp vdd vss simq_sense_inv
xlna resethn qnb qn vdd vss simq_sense_nor2
xlnb sethn  qn  qnb vdd vss simq_sense_nor2
xlpa setlp  qpb qp vdd vss simq_sense_nand2
xlpb resetlp qp qpb vdd vss simq_sense_nand2

* decision
xd1 qn lowb dnb vdd vss simq_sense_nand2
xd2 qp low  dpb vdd vss simq_sense_nand2
xd3 dnb dpb dec vdd vss simq_sense_nand2
cw_dec dec vss 5f ; wire estimate, 50 um
.ends simq_sense
