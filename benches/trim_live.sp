SIMQ live trim testbench: the whole core at 800 MHz with simq_logic in Icarus searching the trim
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

.param vctrl_start=0.9307 vdcc_start=0.9 tstop=700n
.param fin=800e6 period={1/fin} edge=60p duty_in=0.45

* supply and input
vsupply vdd 0 {vdd}
vclock src 0 pulse(0 {vdd} {period/4} {edge} {edge} {duty_in*period-edge} {period})
rsource src ck_in 100
csource ck_in 0 20f

* logic in Icarus
* trim_live_wrapper must be compiled into the run folder first (iverilog -g2012), with its
* BAND parameter set to the preset band
aclock_in [clk8 dec] [clk8_d dec_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [clk8_d dec_d] [band0_d band1_d band2_d trim0_d trim1_d trim2_d trim3_d swap_d preset_d
+ dcc_en_d sel0_d sel1_d sel2_d pd_d trim_done_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["trim_live_wrapper"] delay=1p
alogic_out [band0_d band1_d band2_d trim0_d trim1_d trim2_d trim3_d swap_d preset_d dcc_en_d
+ sel0_d sel1_d sel2_d pd_d trim_done_d] [band0 band1 band2 trim0 trim1 trim2 trim3 swap preset
+ dcc_en sel0 sel1 sel2 pd trim_done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p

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
.tran {period/50} {tstop} 0 {period/50}
.end
