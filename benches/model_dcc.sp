SIMQ loop model: rate of the duty integrator and its preset
.include ../spice/simq_bias.spice
.include ../spice/simq_dcc.spice
.include ../spice/simq_lane_buffer.spice

.param fin=800e6 duty=0.4 vstart=0.9 tstop=60n
.param period={1/fin} edge=60p

Vsupply vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbnc vbp vbpc vdd 0 simq_bias

* lane 0's i and ib outputs, driven through lane chains into their loads
Vsp ssp 0 pulse(0 {vdd} {period} {edge} {edge} {duty*period-edge} {period})
Vsn ssn 0 pulse({vdd} 0 {period} {edge} {edge} {duty*period-edge} {period})
Rsp ssp csp 100
Rsn ssn csn 100
Csp csp 0 20f
Csn csn 0 20f
Xlanesp csp sp vdd 0 simq_lane_buffer
Xlanesn csn sn vdd 0 simq_lane_buffer
Cloadsp sp 0 120f
Cloadsn sn 0 120f

Venable dcc_en 0 {vdd}
Xdcc dcc_en sp sn vbn vbp vdcc vdd 0 simq_dcc

.ic v(vdcc)={vstart}
.options method=trap
.tran {period/50} {tstop} 0 {period/50}
.control
run
set wr_singlescale
wrdata dcc.txt v(sp) v(vdcc)
.endc
.end
