SIMQ loop model: balance of the xor detector's pump drive against phase
.include ../spice/simq_bias.spice
.include ../spice/simq_detector.spice
.include ../spice/simq_charge_pump.spice

.param fin=800e6 phase=90 vforce=0.85
.param period={1/fin} edge=60p lag={period*phase/360}

* supply and bias
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbnc vbp vbpc vdd 0 simq_bias

* clocks at a held phase, through the source impedance
Vsi si 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period} {edge} {edge} {period/2-edge} {period})
Vsq sq 0 pulse(0 {vdd} {period+lag} {edge} {edge} {period/2-edge} {period})
Vsqb sqb 0 pulse({vdd} 0 {period+lag} {edge} {edge} {period/2-edge} {period})
Ri si i 100
Rib sib ib 100
Rq sq q 100
Rqb sqb qb 100
Ci i 0 20f
Cib ib 0 20f
Cq q 0 20f
Cqb qb 0 20f

* controls
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 {vdd}
Vpreset preset 0 0

Xdetector i ib q qb up upb dn dnb vdd 0 simq_detector
Vforce vctrl 0 {vforce}
Xpump up upb dn dnb vbn vbnc vbp vbpc band0 band1 band2 0 0 0 0 preset vctrl vdd 0 simq_charge_pump

.options method=trap
.tran {period/200} {10*period} 0 {period/200}
.control
run
set wr_singlescale
wrdata detector.txt v(i) i(vforce)
.endc
.end
