SIMQ quadrature testbench: the whole core at 800 MHz from its preset band, vctrl and vdcc
.include ../spice/simq_bias.spice
.include ../spice/simq_inbuf.spice
.include ../spice/simq_dcc.spice
.include ../spice/simq_delay_line.spice
.include ../spice/simq_detector.spice
.include ../spice/simq_charge_pump.spice
.include ../spice/simq_sense.spice
.include ../spice/simq_lane_buffer.spice
.include ../spice/simq_div8.spice
.include ../spice/simq_core.spice

* steps is the largest time step a cycle; the bench script takes 100 at ff
.param band0=1 band1=0 band2=0 vctrl_start=0.9307 vdcc_start=0.9 tstop=500n steps=50
.param fin=800e6 period={1/fin} edge=60p duty_in=0.45

* supply and input
vsupply vdd 0 {vdd}
vclock src 0 pulse(0 {vdd} {period/4} {edge} {edge} {duty_in*period-edge} {period})
rsource src ck_in 100
csource ck_in 0 20f

* logic-side ports
* the bench script alters these during the run, trim and swap above all
vband0 band0 0 {band0*vdd}
vband1 band1 0 {band1*vdd}
vband2 band2 0 {band2*vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vswap swap 0 0
vpreset preset 0 0
vdcc_en dcc_en 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vpd pd 0 0

xcore ck_in lane0_i lane0_ib lane0_q lane0_qb lane1_i lane1_ib lane1_q lane1_qb
+ lane2_i lane2_ib lane2_q lane2_qb lane3_i lane3_ib lane3_q lane3_qb clk8
+ band0 band1 band2 trim0 trim1 trim2 trim3 swap preset dcc_en sel0 sel1 sel2 pd dec vdd 0 simq_core

* sampler loads
cload_lane0_i lane0_i 0 120f
cload_lane0_ib lane0_ib 0 120f
cload_lane0_q lane0_q 0 120f
cload_lane0_qb lane0_qb 0 120f
cload_lane1_i lane1_i 0 120f
cload_lane1_ib lane1_ib 0 120f
cload_lane1_q lane1_q 0 120f
cload_lane1_qb lane1_qb 0 120f
cload_lane2_i lane2_i 0 120f
cload_lane2_ib lane2_ib 0 120f
cload_lane2_q lane2_q 0 120f
cload_lane2_qb lane2_qb 0 120f
cload_lane3_i lane3_i 0 120f
cload_lane3_ib lane3_ib 0 120f
cload_lane3_q lane3_q 0 120f
cload_lane3_qb lane3_qb 0 120f
cload_clk8 clk8 0 5f
cload_dec dec 0 5f

* the pump's dump node and the dcc's dummy node follow vctrl and vdcc in operation, so they start
* with them, and the sensor's filters start balanced, as after a long run near 90 degrees
.ic v(xcore.vctrl)={vctrl_start} v(xcore.xpump.dump)={vctrl_start}
.ic v(xcore.vdcc)={vdcc_start} v(xcore.xdcc.dummy)={vdcc_start}
.ic v(xcore.xsense.flq1)={vdd/2} v(xcore.xsense.flq)={vdd/2}
.ic v(xcore.xsense.flqb1)={vdd/2} v(xcore.xsense.flqb)={vdd/2}
.options method=trap klu
.tran {period/steps} {tstop} 0 {period/steps}
.end
