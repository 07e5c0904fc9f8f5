SIMQ loop model: charge pump currents, trim and search voltage on simq_bias
.include ../spice/simq_bias.spice
.include ../spice/simq_charge_pump.spice

.param vforce=0.85

* supply and bias
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Xbias pd vbn vbnc vbp vbpc vdd 0 simq_bias

* pump drive, sourcing into vctrl
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* controls
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 {vdd}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vpreset preset 0 0

Vforce vctrl 0 {vforce}
Xpump up upb dn dnb vbn vbnc vbp vbpc band0 band1 band2 trim0 trim1 trim2 trim3 preset vctrl vdd 0 simq_charge_pump

* with one current held in dump the sweep falls back to gmin stepping, and 1 gohm from every
* node (1 na at 1 v) cuts the run time by about three
* at ff and -40 C every point still failed its 50 iterations and stepped gmin for 0.7 s; with 500
* iterations each point converges from the last, with the same currents
.options rshunt=1e9 itl1=500 itl2=500 gminsteps=0

.control
op
print i(vforce)
.endc
.end
