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

.param band0=1 band1=0 band2=0 vctrl_start=0.9307 dump_start=0.9307 vdcc_start=0.9 dummy_start=0.9
+ flq1_start=0.9 flq_start=0.9 flqb1_start=0.9 flqb_start=0.9 swap_start=0 hold=1 tstop=500n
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
vswap swap 0 {swap_start*vdd}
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

* holds for the start and settling aids: closed for the first cycles to hold every slow node at its
* start while the fast nodes find their operating point, then open unless the bench closes one for a
* cycle to set a node to a level it measured
vforce_vctrl force_vctrl 0 {vctrl_start}
vforce_dump force_dump 0 {dump_start}
vforce_vdcc force_vdcc 0 {vdcc_start}
vforce_dummy force_dummy 0 {dummy_start}
vforce_flq1 force_flq1 0 {flq1_start}
vforce_flq force_flq 0 {flq_start}
vforce_flqb1 force_flqb1 0 {flqb1_start}
vforce_flqb force_flqb 0 {flqb_start}
vforce_loop force_loop 0 {hold*vdd}
vforce_dcc force_dcc 0 {hold*vdd}
vforce_filters force_filters 0 {hold*vdd}
sforce_vctrl force_vctrl xcore.vctrl force_loop 0 forcing
sforce_dump force_dump xcore.xpump.dump force_loop 0 forcing
sforce_vdcc force_vdcc xcore.vdcc force_dcc 0 forcing
sforce_dummy force_dummy xcore.xdcc.dummy force_dcc 0 forcing
sforce_flq1 force_flq1 xcore.xsense.flq1 force_filters 0 forcing
sforce_flq force_flq xcore.xsense.flq force_filters 0 forcing
sforce_flqb1 force_flqb1 xcore.xsense.flqb1 force_filters 0 forcing
sforce_flqb force_flqb xcore.xsense.flqb force_filters 0 forcing
.model forcing sw vt={vdd/2} vh=0 ron=10 roff=1e12

* slow nodes start at the core's settled levels for the starting swap state (benches/quad_presets.json)
.ic v(xcore.vctrl)={vctrl_start} v(xcore.xpump.dump)={dump_start}
.ic v(xcore.vdcc)={vdcc_start} v(xcore.xdcc.dummy)={dummy_start}
.ic v(xcore.xsense.flq1)={flq1_start} v(xcore.xsense.flq)={flq_start}
.ic v(xcore.xsense.flqb1)={flqb1_start} v(xcore.xsense.flqb)={flqb_start}
.options method=trap klu
.tran {period/50} {tstop} 0 {period/50}
.end
