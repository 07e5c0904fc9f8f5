* the delay line's first stage as a load on one pre-driver output, for benches without the line
.subckt stage_input_load in vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage input switch copy
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; stage input switch copy
cw_out out vss 5f ; wire estimate, 50 um
.ends stage_input_load
