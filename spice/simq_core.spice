* simq_core
* top level; decks include the leaf blocks before this file

.subckt simq_core ck_in lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb clk8
+ band0 band1 band2 trim0 trim1 trim2 trim3 swap preset dcc_en sel0 sel1 sel2 pd dec vdd vss

* bias and input
xbias pd vbn vbnc vbp vbpc vdd vss simq_bias
xinbuf ck_in vdcc i ib pre preb vdd vss simq_inbuf
cw_pre pre vss 10f ; wire estimate, 100 um
cw_preb preb vss 10f ; wire estimate, 100 um
xdcc dcc_en lane0_i lane0_ib vbn vbp vdcc vdd vss simq_dcc

* loop
xline pre preb q qb d180 d180b vctrl band0 band1 band2 vdd vss simq_delay_line
xdet i ib q qb up upb dn dnb vdd vss simq_detector
xpump up upb dn dnb vbn vbnc vbp vbpc band0 band1 band2 trim0 trim1 trim2 trim3 preset vctrl vdd vss simq_charge_pump
xsense lane0_i lane0_ib lane0_q lane0_qb vctrl swap sel0 sel1 sel2 clk8 vbn dec vdd vss simq_sense
xdiv i clk8 vdd vss simq_div8

* divider dummies, so ib, q and qb carry the load that i carries
xdn_ib vss ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider clock gates, n side
xdp_ib vdd ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 ; divider clock gates, p side
xdn_q vss q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider clock gates, n side
xdp_q vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 ; divider clock gates, p side
xdn_qb vss qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider clock gates, n side
xdp_qb vdd qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 ; divider clock gates, p side

* stage input copies, so i and ib carry the load that stage 2 puts on q and qb
xsn_i s_i i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage input switch copy
xsp_i s_i i vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; stage input switch copy
cw_s_i s_i vss 5f ; wire estimate, 50 um
xsn_ib s_ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; stage input switch copy
xsp_ib s_ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; stage input switch copy
cw_s_ib s_ib vss 5f ; wire estimate, 50 um

* stage 2 replica load, so stage 2 loads q and qb as stage 1 loads i and ib
xrn_a0 r_a0 d180 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_a0 r_a0 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_a0 r_a0 vss 5f ; wire estimate, 50 um
xrn_a1 r_a1 d180 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_a1 r_a1 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_a1 r_a1 vss 5f ; wire estimate, 50 um
xrn_a2 r_a2 d180 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_a2 r_a2 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_a2 r_a2 vss 5f ; wire estimate, 50 um
xrn_a3 r_a3 d180 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_a3 r_a3 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_a3 r_a3 vss 5f ; wire estimate, 50 um
xrn_a4 r_a4 d180 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; detector input copy
xrp_a4 r_a4 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; detector input copy
cw_r_a4 r_a4 vss 5f ; wire estimate, 50 um
xrn_a6 r_a6 d180 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; next stage input copy
xrp_a6 r_a6 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; next stage input copy
cw_r_a6 r_a6 vss 5f ; wire estimate, 50 um
xrn_a7 r_a7 d180 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider input copy
xrp_a7 r_a7 d180 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider input copy
cw_r_a7 r_a7 vss 5f ; wire estimate, 50 um
xrn_b0 r_b0 d180b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_b0 r_b0 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_b0 r_b0 vss 5f ; wire estimate, 50 um
xrn_b1 r_b1 d180b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_b1 r_b1 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_b1 r_b1 vss 5f ; wire estimate, 50 um
xrn_b2 r_b2 d180b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_b2 r_b2 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_b2 r_b2 vss 5f ; wire estimate, 50 um
xrn_b3 r_b3 d180b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; lane input copy
xrp_b3 r_b3 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; lane input copy
cw_r_b3 r_b3 vss 5f ; wire estimate, 50 um
xrn_b4 r_b4 d180b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; detector input copy
xrp_b4 r_b4 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; detector input copy
cw_r_b4 r_b4 vss 5f ; wire estimate, 50 um
xrn_b6 r_b6 d180b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; next stage input copy
xrp_b6 r_b6 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; next stage input copy
cw_r_b6 r_b6 vss 5f ; wire estimate, 50 um
xrn_b7 r_b7 d180b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; divider input copy
xrp_b7 r_b7 d180b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; divider input copy
cw_r_b7 r_b7 vss 5f ; wire estimate, 50 um

* lanes
xlane0_i i lane0_i vdd vss simq_lane_buffer
xlane0_ib ib lane0_ib vdd vss simq_lane_buffer
xlane0_q q lane0_q vdd vss simq_lane_buffer
xlane0_qb qb lane0_qb vdd vss simq_lane_buffer
xlane1_i i lane1_i vdd vss simq_lane_buffer
xlane1_ib ib lane1_ib vdd vss simq_lane_buffer
xlane1_q q lane1_q vdd vss simq_lane_buffer
xlane1_qb qb lane1_qb vdd vss simq_lane_buffer
xlane2_i i lane2_i vdd vss simq_lane_buffer
xlane2_ib ib lane2_ib vdd vss simq_lane_buffer
xlane2_q q lane2_q vdd vss simq_lane_buffer
xlane2_qb qb lane2_qb vdd vss simq_lane_buffer
xlane3_i i lane3_i vdd vss simq_lane_buffer
xlane3_ib ib lane3_ib vdd vss simq_lane_buffer
xlane3_q q lane3_q vdd vss simq_lane_buffer
xlane3_qb qb lane3_qb vdd vss simq_lane_buffer

* sensor input load on lanes 1 to 3, as lane 0 carries the sensor: a copy of its
* input slots held with both selects low, as the sensor holds them outside calibration
xsload1 lane1_i lane1_ib lane1_q lane1_qb vss vss sl1_a sl1_b sl1_c sl1_d vdd vss simq_sense_front
xsload2 lane2_i lane2_ib lane2_q lane2_qb vss vss sl2_a sl2_b sl2_c sl2_d vdd vss simq_sense_front
xsload3 lane3_i lane3_ib lane3_q lane3_qb vss vss sl3_a sl3_b sl3_c sl3_d vdd vss simq_sense_front

* duty integrator input load on every output that lane 0's i and ib do not carry
* each output sees one steering nfet and one steering pfet gate, as sp and sn do in simq_dcc
xdccn_lane0_q vss lane0_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane0_q vdd lane0_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane0_q lane0_q vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane0_qb vss lane0_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane0_qb vdd lane0_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane0_qb lane0_qb vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane1_i vss lane1_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane1_i vdd lane1_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane1_i lane1_i vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane1_ib vss lane1_ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane1_ib vdd lane1_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane1_ib lane1_ib vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane1_q vss lane1_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane1_q vdd lane1_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane1_q lane1_q vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane1_qb vss lane1_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane1_qb vdd lane1_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane1_qb lane1_qb vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane2_i vss lane2_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane2_i vdd lane2_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane2_i lane2_i vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane2_ib vss lane2_ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane2_ib vdd lane2_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane2_ib lane2_ib vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane2_q vss lane2_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane2_q vdd lane2_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane2_q lane2_q vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane2_qb vss lane2_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane2_qb vdd lane2_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane2_qb lane2_qb vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane3_i vss lane3_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane3_i vdd lane3_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane3_i lane3_i vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane3_ib vss lane3_ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane3_ib vdd lane3_ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane3_ib lane3_ib vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane3_q vss lane3_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane3_q vdd lane3_q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane3_q lane3_q vss 3f ; wire estimate, 30 um, as to the duty integrator
xdccn_lane3_qb vss lane3_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; copy of the steering nfet
xdccp_lane3_qb vdd lane3_qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the steering pfet
cw_dcc_lane3_qb lane3_qb vss 3f ; wire estimate, 30 um, as to the duty integrator

* clock spines to the four lanes
cw_i  i  vss 40f ; wire estimate, 400 um
cw_ib ib vss 40f ; wire estimate, 400 um
cw_q  q  vss 40f ; wire estimate, 400 um
cw_qb qb vss 40f ; wire estimate, 400 um
cw_d180  d180  vss 10f ; wire estimate, 100 um
cw_d180b d180b vss 10f ; wire estimate, 100 um
cw_vdcc  vdcc  vss 5f ; wire estimate, 50 um
cw_bias_n vbn vss 20f ; wire estimate, 200 um
cw_bias_p vbp vss 20f ; wire estimate, 200 um
.ends simq_core
