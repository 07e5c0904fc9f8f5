SIMQ loop model: capacitance on vctrl from a known charge
.include ../spice/simq_bias.spice
.include ../spice/simq_delay_line.spice
.include ../spice/simq_charge_pump.spice

.param fin=500e6 vstart=0.85 current=20u tcharge=10n
.param period={1/fin} edge=60p tfirst={4*period} ramp=100p

* supply and bias
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbnc vbp vbpc vdd 0 simq_bias

* the line runs, so its gates load vctrl as they do in the core
Vsi si 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Vsib sib 0 pulse({vdd} 0 {period} {edge} {edge} {period/2-edge} {period})
Ri si i 100
Rib sib ib 100
Ci i 0 20f
Cib ib 0 20f
Xline i ib lq lqb ld ldb vctrl band0 band1 band2 vdd 0 simq_delay_line
Clq lq 0 60f
Clqb lqb 0 60f
Cld ld 0 20f
Cldb ldb 0 20f

* both pump currents steered into dump
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 {vdd}
Vpreset preset 0 0
Xpump up upb dn dnb vbn vbnc vbp vbpc band0 band1 band2 0 0 0 0 preset vctrl vdd 0 simq_charge_pump

* charge in, then the same charge out, so a steady leak cancels
Vsense inject vctrl 0
Icharge 0 inject pwl(0 0 {tfirst-ramp/2} 0 {tfirst+ramp/2} {current}
+ {tfirst+tcharge-ramp/2} {current} {tfirst+tcharge+ramp/2} {-current}
+ {tfirst+2*tcharge-ramp/2} {-current} {tfirst+2*tcharge+ramp/2} 0)

.ic v(vctrl)={vstart}
.options method=trap
.tran {period/50} {tfirst+2*tcharge+2*period} 0 {period/50}
.control
run
set wr_singlescale
wrdata capacitor.txt v(i) v(vctrl) i(vsense)
.endc
.end
