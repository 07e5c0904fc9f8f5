SIMQ duty-cycle correction testbench on spice/simq_dcc.spice with the input buffer and bias
.include ../spice/simq_bias.spice
.include ../spice/simq_inbuf.spice
.include ../spice/simq_dcc.spice
.include ../spice/simq_lane_buffer.spice
.include ../benches/stage_input_load.spice

.param fin=800e6 duty=0.4 tenable=40n tstop=1.2u
.param duty_after=0.4 step_cycles=100000 vdcc_start={vdd/2}
.param period={1/fin} edge=60p

* one clock's loads besides its four lane chains
.subckt clock_load in vdd vss
Xdetn det in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; detector input estimate
Xdetp det in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; detector input estimate
Xstagen stage in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; delay stage input estimate
Xstagep stage in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; delay stage input estimate
Xdividern divider in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider input estimate
Xdividerp divider in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider input estimate
cw_det det vss 5f ; wire estimate, 50 um
cw_stage stage vss 5f ; wire estimate, 50 um
cw_divider divider vss 5f ; wire estimate, 50 um
cw_route in vss 40f ; wire estimate, 400 um
.ends clock_load

* four lane chains on one clock, lane 0's output brought out
.subckt lane_loads in lane0 vdd vss
Xlane0 in lane0 vdd vss simq_lane_buffer
Xlane1 in lane1 vdd vss simq_lane_buffer
Xlane2 in lane2 vdd vss simq_lane_buffer
Xlane3 in lane3 vdd vss simq_lane_buffer
cload0 lane0 vss 120f
cload1 lane1 vss 120f
cload2 lane2 vss 120f
cload3 lane3 vss 120f
.ends lane_loads

* supplies
* the buffer, the dcc and the bias each have their own source, so that each power is read alone
Vinbuf vdd_inbuf 0 {vdd}
Vdcc vdd_dcc 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vload vdd_load 0 {vdd}
Vss vss 0 0

* stimulus
* the second source takes over after step_cycles pulses of the first, which gives the duty step
Vck source step pulse(0 {vdd} {period} {edge} {edge} {duty*period-edge} {period} {step_cycles})
Vck_after step 0 pulse(0 {vdd} {(step_cycles+1)*period} {edge} {edge} {duty_after*period-edge} {period})
Rsource source ck_in 100
Csource ck_in vss 20f
Vpd pd 0 0
Venable dcc_en 0 pwl(0 0 {tenable} 0 {tenable+edge} {vdd})

* blocks
Xbias pd vbn vbnc vbp vbpc vdd_bias vss simq_bias
Xinbuf ck_in vdcc i ib pre preb vdd_inbuf vss simq_inbuf
* the delay line's first stage inputs on the pre-driver outputs
Xstage_pre pre vdd_inbuf vss stage_input_load
Xstage_preb preb vdd_inbuf vss stage_input_load
cw_pre pre vss 10f ; wire estimate, 100 um
cw_preb preb vss 10f ; wire estimate, 100 um
Xdcc dcc_en sp sn vbn vbp vdcc vdd_dcc vss simq_dcc

* loads
Xlanes_i i sp vdd_load vss lane_loads
Xlanes_ib ib sn vdd_load vss lane_loads
Xrest_i i vdd_load vss clock_load
Xrest_ib ib vdd_load vss clock_load

.ic v(vdcc)={vdcc_start}
.options method=trap
.tran {period/50} {tstop}
.meas tran dcc_current avg i(Vdcc) from={tstop-100n} to={tstop}
.meas tran inbuf_current avg i(Vinbuf) from={tstop-100n} to={tstop}
.control
run
set wr_singlescale
set numdgt=12
wrdata dcc.wave v(sp) v(sn) v(vdcc) v(dcc_en)
.endc
.end
