SIMQ input buffer testbench on spice/simq_inbuf.spice
.include ../spice/simq_inbuf.spice
.include ../benches/stage_input_load.spice

.param fin=500e6 duty=0.45 vcontrol=0.9
.param period={1/fin} edge=60p

.subckt inbuf_load in vdd vss
* lane buffer inputs
Xl1n l1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lane buffer input limit
Xl1p l1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; lane buffer input limit
Xl2n l2 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lane buffer input limit
Xl2p l2 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; lane buffer input limit
Xl3n l3 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lane buffer input limit
Xl3p l3 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; lane buffer input limit
Xl4n l4 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lane buffer input limit
Xl4p l4 in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; lane buffer input limit
cw_l1 l1 vss 10f ; wire estimate, 100 um
cw_l2 l2 vss 10f ; wire estimate, 100 um
cw_l3 l3 vss 10f ; wire estimate, 100 um
cw_l4 l4 vss 10f ; wire estimate, 100 um

* detector input
Xdn det in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; detector input estimate
Xdp det in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; detector input estimate
cw_det det vss 5f ; wire estimate, 50 um

* next delay stage and divider
Xgn stage in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; delay stage input estimate
Xgp stage in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; delay stage input estimate
Xvn div in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider input estimate
Xvp div in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider input estimate
cw_stage stage vss 5f ; wire estimate, 50 um
cw_div div vss 5f ; wire estimate, 50 um

cw_route in vss 40f ; wire estimate, 400 um
.ends inbuf_load

* supplies
* the load has its own source so that the supply power is the buffer's alone
Vdd vdd 0 {vdd}
Vload vddload 0 {vdd}
Vss vss 0 0

* clock source
Vck source 0 pulse(0 {vdd} {period} {edge} {edge} {duty*period-edge} {period})
Rsource source ck_in 100
cw_in ck_in vss 20f ; wire estimate, 200 um
Vcontrol vdcc 0 {vcontrol}

Xbuffer ck_in vdcc i ib pre preb vdd vss simq_inbuf
* the delay line's first stage inputs on the pre-driver outputs
Xstage_pre pre vdd vss stage_input_load
Xstage_preb preb vdd vss stage_input_load
cw_pre pre vss 10f ; wire estimate, 100 um
cw_preb preb vss 10f ; wire estimate, 100 um
Xload_i i vddload vss inbuf_load
Xload_ib ib vddload vss inbuf_load

.options method=trap
.control
tran 40p 28n
set wr_singlescale
wrdata inbuf.wave v(ck_in) v(i) v(ib) i(vdd)
.endc
.end
