* simq_lane_buffer
* non-inverting two-stage chain into the sampler, the sensor's input pins and the duty integrator's gates
.subckt simq_lane_buffer in out vdd vss

* input stage
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; gate area for delay sigma under 0.6 ps at ss
xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; 1.8x n, with stage 2 for equal rise and fall at ss
cw_stage1 stage1 vss 1f ; wire estimate, 10 um

* output stage
xn2 out stage1 vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=0.15 nf=3 ad=2.397 as=2.397 pd=17.69 ps=17.69 ; edge under 80 ps at ss into the full load
xp2 out stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=22.7 l=0.15 nf=5 ad=3.95 as=3.95 pd=28.98 ps=28.98 ; 1.83x n, with stage 1 for equal rise and fall at ss

.ends simq_lane_buffer
