SIMQ power-up testbench: input buffer, duty-cycle correction, bias and divider from a stuck vdcc
.include ../spice/simq_bias.spice
.include ../spice/simq_inbuf.spice
.include ../spice/simq_dcc.spice
.include ../spice/simq_lane_buffer.spice
.include ../spice/simq_div8.spice
.include ../spice/simq_sense.spice
.include ../benches/stage_input_load.spice

.param vdcc_start=0 enable=0 tclock=2u tstop=2.12u
.param fin=500e6 period={1/fin} edge=60p

* one clock's loads besides its four lane chains and the divider
.subckt clock_load in vdd vss
Xdetn det in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; detector input estimate
Xdetp det in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; detector input estimate
Xstagen stage in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as the stage input nfet
Xstagep stage in vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; as the stage input pfet
cw_det det vss 5f ; wire estimate, 50 um
cw_stage stage vss 5f ; wire estimate, 50 um
cw_route in vss 40f ; wire estimate, 400 um
.ends clock_load

* four lane chains on one clock with the core's output loads
* lane 0 feeds the duty integrator itself, lanes 1 to 3 carry copies of its steering gates
.subckt lane_loads in lane0 lane1 lane2 lane3 vdd vss
Xlane0 in lane0 vdd vss simq_lane_buffer
Xlane1 in lane1 vdd vss simq_lane_buffer
Xlane2 in lane2 vdd vss simq_lane_buffer
Xlane3 in lane3 vdd vss simq_lane_buffer
cload0 lane0 vss 120f
cload1 lane1 vss 120f
cload2 lane2 vss 120f
cload3 lane3 vss 120f
Xsteern1 vss lane1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
Xsteerp1 vdd lane1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
Xsteern2 vss lane2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
Xsteerp2 vdd lane2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
Xsteern3 vss lane3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
Xsteerp3 vdd lane3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_steer1 lane1 vss 3f ; wire estimate, 30 um
cw_steer2 lane2 vss 3f ; wire estimate, 30 um
cw_steer3 lane3 vss 3f ; wire estimate, 30 um
.ends lane_loads

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* stimulus
* ck_in is held low until tclock
Vck source 0 pulse(0 {vdd} {tclock} {edge} {edge} {period/2-edge} {period})
Rsource source ck_in 100
Csource ck_in vss 20f
Vpd pd 0 0
Venable dcc_en 0 {enable*vdd}

* blocks
Xbias pd vbn vbnc vbp vbpc vdd vss simq_bias
Xinbuf ck_in vdcc i ib pre preb vdd vss simq_inbuf
* the delay line's first stage inputs on the pre-driver outputs
Xstage_pre pre vdd vss stage_input_load
Xstage_preb preb vdd vss stage_input_load
cw_pre pre vss 10f ; wire estimate, 100 um
cw_preb preb vss 10f ; wire estimate, 100 um
Xdcc dcc_en sp sn vbn vbp vdcc vdd vss simq_dcc
Xdivider i clk8 vdd vss simq_div8

* loads
Xlanes_i i sp i1 i2 i3 vdd vss lane_loads
Xlanes_ib ib sn ib1 ib2 ib3 vdd vss lane_loads

* the sensor's input slots on every lane's i and ib, selects low as outside calibration;
* the bench has no q lanes, so those slots see vss
Xsense0 sp sn vss vss vss vss s0a s0b s0c s0d vdd vss simq_sense_front
Xsense1 i1 ib1 vss vss vss vss s1a s1b s1c s1d vdd vss simq_sense_front
Xsense2 i2 ib2 vss vss vss vss s2a s2b s2c s2d vdd vss simq_sense_front
Xsense3 i3 ib3 vss vss vss vss s3a s3b s3c s3d vdd vss simq_sense_front
Xrest_i i vdd vss clock_load
Xrest_ib ib vdd vss clock_load
Xdummyn dummy ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider dummy, gate of its two clocked nfets
Xdummyp dummy ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 ; divider dummy, gate of its two clocked pfets
cw_dummy dummy vss 5f ; wire estimate, 50 um

.ic v(vdcc)={vdcc_start}
.options method=trap
* the step may grow to T/5 because the bench counts edges and does not time them; over the
* 2 us without input the fine step only cost time, and at ss the counts matched a T/50 run
.tran {period/50} {tstop} 0 {period/5}
.control
run
set wr_singlescale
set numdgt=12
wrdata powerup.wave v(i) v(clk8) v(vdcc)
.endc
.end
