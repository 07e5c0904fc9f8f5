SIMQ loop model: duty of lane 0's i against vdcc
.include ../spice/simq_inbuf.spice
.include ../spice/simq_lane_buffer.spice
.include ../benches/stage_input_load.spice

.param fin=800e6 duty=0.45 vcontrol=0.9
.param period={1/fin} edge=60p

* one clock's loads besides its lane chains
.subckt model_clock_load in vdd vss
Xdetn det in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; detector input copy
Xdetp det in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; detector input copy
Xstagen stage in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; delay stage input copy
Xstagep stage in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; delay stage input copy
Xdividern divider in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider clock gates, n side
Xdividerp divider in vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 ; divider clock gates, p side
cw_det det vss 5f ; wire estimate, 50 um
cw_stage stage vss 5f ; wire estimate, 50 um
cw_divider divider vss 5f ; wire estimate, 50 um
cw_route in vss 40f ; wire estimate, 400 um, the clock spine
.ends model_clock_load

* four lane chains on one clock, lane 0's output brought out
.subckt model_lanes in lane0 vdd vss
Xlane0 in lane0 vdd vss simq_lane_buffer
Xlane1 in lane1 vdd vss simq_lane_buffer
Xlane2 in lane2 vdd vss simq_lane_buffer
Xlane3 in lane3 vdd vss simq_lane_buffer
Cload0 lane0 vss 120f
Cload1 lane1 vss 120f
Cload2 lane2 vss 120f
Cload3 lane3 vss 120f
.ends model_lanes

Vsupply vdd 0 {vdd}
Vcontrol vdcc 0 {vcontrol}

* input clock through the source impedance
Vck source 0 pulse(0 {vdd} {period} {edge} {edge} {duty*period-edge} {period})
Rsource source ck_in 100
Csource ck_in 0 20f

Xinbuf ck_in vdcc i ib pre preb vdd 0 simq_inbuf
* the delay line's first stage inputs on the pre-driver outputs
Xstage_pre pre vdd 0 stage_input_load
Xstage_preb preb vdd 0 stage_input_load
cw_pre pre 0 10f ; wire estimate, 100 um
cw_preb preb 0 10f ; wire estimate, 100 um
Xlanes_i i lane0_i vdd 0 model_lanes
Xlanes_ib ib lane0_ib vdd 0 model_lanes
Xrest_i i vdd 0 model_clock_load
Xrest_ib ib vdd 0 model_clock_load

.options method=trap
.tran {period/50} {10*period} 0 {period/50}
.control
run
set wr_singlescale
wrdata inbuf.txt v(lane0_i)
.endc
.end
