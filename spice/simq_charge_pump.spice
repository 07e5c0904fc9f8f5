* simq_charge_pump

.subckt simq_charge_pump up upb dn dnb vbn vbnc vbp vbpc band0 band1 band2 trim0 trim1 trim2 trim3 preset vctrl vdd vss
* finger junctions follow the kit's shared-diffusion formula

* control complements
Xband0inv_n band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xband0inv_p band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xband1inv_n band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xband1inv_p band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xband2inv_n band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xband2inv_p band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xpresetinv_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xpresetinv_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control

* band legs
Xleg0pass_n leg0 band0b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, passes vbn with no current
Xleg0pass_p leg0 band0 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, passes vbn with no current
Xleg0off leg0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, holds the leg off
Xleg1pass_n leg1 band1b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, passes vbn with no current
Xleg1pass_p leg1 band1 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, passes vbn with no current
Xleg1off leg1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, holds the leg off
Xleg2pass_n leg2 band2b vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, passes vbn with no current
Xleg2pass_p leg2 band2 vbn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, passes vbn with no current
Xleg2off leg2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, holds the leg off

* cascode gates
* the pump keeps its own cascode gates with 0.35 v under them, because the interface's cascode
* gates leave a consumer mirror only about 0.23 v, where band 0 lost 3% of match at ss
Xncascodefeed ncascodefeedmid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 ua, interface mirror
Xncascodefeedcascode ncascode vbpc ncascodefeedmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; interface cascode
Xncascodediode ncascode ncascode ncascodeshift vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 ua/um, the sink cascode's density at band 0
Xncascodeshift ncascodeshift vss vss sky130_fd_pr__res_high_po_0p69 l=73 ; 35 kohm, 0.35 v at 10 ua
Xpcascodefeed pcascodefeedmid vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 ua, interface mirror
Xpcascodefeedcascode pcascode vbnc pcascodefeedmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; interface cascode
Xpcascodediode pcascode pcascode pcascodeshift vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2.5 ua/um, the source cascode's density at band 0
Xpcascodeshift vdd pcascodeshift vss sky130_fd_pr__res_high_po_0p69 l=73 ; 35 kohm, 0.35 v at 10 ua
Xncascodedecap ncascode vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 ; 0.5 pf, holds the gate against switch kickback
Xpcascodedecap pcascode vdd sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 ; 0.5 pf, to vdd like the pfet sources

* sink mirror
* every finger is its own device, because the kit scales its corner threshold shift with total
* width and would otherwise skew the 4:1 ratio to the source reference
Xsinkbase1 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase2 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase3 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase4 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase5 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase6 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase7 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase8 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase9 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase10 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase11 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase12 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase13 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase14 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase15 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkbase16 nmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger, 1.06 um sets 195 ua at band 0
Xsinkleg0_1 nmid leg0 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 0 finger, on while band0 is low
Xsinkleg0_2 nmid leg0 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 0 finger, on while band0 is low
Xsinkleg0_3 nmid leg0 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 0 finger, on while band0 is low
Xsinkleg0_4 nmid leg0 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 0 finger, on while band0 is low
Xsinkleg1_1 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_2 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_3 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_4 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_5 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_6 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_7 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg1_8 nmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger, on while band1 is low
Xsinkleg2_1 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_2 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_3 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_4 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_5 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_6 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_7 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_8 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_9 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_10 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_11 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_12 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_13 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_14 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_15 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low
Xsinkleg2_16 nmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger, on while band2 is low

* sink cascode and steering
* steering sits above the cascode, so the switched node only moves by the difference between vctrl and dump
Xsinkrun1 ncascodesource presetb nmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of the run switch, full gate drive at 0.35 v
Xsinkrun2 ncascodesource presetb nmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of the run switch, full gate drive at 0.35 v
Xsinkrun3 ncascodesource presetb nmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of the run switch, full gate drive at 0.35 v
Xsinkrun4 ncascodesource presetb nmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; quarter of the run switch, full gate drive at 0.35 v
Xsinkcascode1 nsteer ncascode ncascodesource vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the cascode, l=0.5 at the mirror's density
Xsinkcascode2 nsteer ncascode ncascodesource vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the cascode, l=0.5 at the mirror's density
Xsinkcascode3 nsteer ncascode ncascodesource vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the cascode, l=0.5 at the mirror's density
Xsinkcascode4 nsteer ncascode ncascodesource vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the cascode, l=0.5 at the mirror's density
Xsinkcharge nsteer dn vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; steering switch, kept to the load of one detector driver
Xsinkdump nsteer dnb dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same as the vctrl switch
Xsinkpark nmid preset dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps the mirror running into dump during preset

* source reference
* a quarter of the sink, so the source follows the sink's band code
Xrefbase1 refmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger
Xrefbase2 refmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger
Xrefbase3 refmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger
Xrefbase4 refmid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; base leg finger
Xrefleg0 refmid leg0 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 0 finger
Xrefleg1_1 refmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger
Xrefleg1_2 refmid leg1 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 1 finger
Xrefleg2_1 refmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger
Xrefleg2_2 refmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger
Xrefleg2_3 refmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger
Xrefleg2_4 refmid leg2 vss vss sky130_fd_pr__nfet_01v8 w=1.06 l=1 nf=1 ad=0.3074 as=0.3074 pd=2.7 ps=2.7 ; leg 2 finger
Xrefrun refcascodesource vdd refmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of a quarter run switch
Xrefcascode pgate ncascode refcascodesource vss sky130_fd_pr__nfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; copy of a quarter cascode
Xsourceref1 sourcerefmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the source mirror, diode through its cascode
Xsourceref2 sourcerefmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the source mirror, diode through its cascode
Xsourceref3 sourcerefmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the source mirror, diode through its cascode
Xsourceref4 sourcerefmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the source mirror, diode through its cascode
Xsourcerefrun sourcerefcascodesource vss sourcerefmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of a quarter run switch
Xsourcerefcascode1 pgate pcascode sourcerefcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the source cascode
Xsourcerefcascode2 pgate pcascode sourcerefcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; quarter of the source cascode

* source mirror, cascode and steering
Xsource1 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource2 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource3 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource4 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource5 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource6 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource7 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource8 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource9 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource10 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource11 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource12 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource13 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource14 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource15 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsource16 pmid pgate vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=1 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; 1.25 ua/um at band 0, half the interface density to lift pgate for the n reference
Xsourcerun1 pcascodesource preset pmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of the run switch, full gate drive
Xsourcerun2 pcascodesource preset pmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of the run switch, full gate drive
Xsourcerun3 pcascodesource preset pmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of the run switch, full gate drive
Xsourcerun4 pcascodesource preset pmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; quarter of the run switch, full gate drive
Xsourcecascode1 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode2 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode3 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode4 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode5 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode6 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode7 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecascode8 psteer pcascode pcascodesource vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.5 nf=1 ad=2.8275 as=2.8275 pd=20.08 ps=20.08 ; eighth of the cascode, l=0.5
Xsourcecharge vctrl upb psteer vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; saturated below vctrl 1 v, holds psteer near 1.25 v
Xsourcedump dump up psteer vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; same as the vctrl switch
Xsourcepark pmid presetb dump vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; keeps the mirror running into dump during preset

* dump follower
* an n-input and a p-input pair share the output, so one of them follows vctrl anywhere in the window
Xfollowntail followntail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 ua, interface mirror
Xfollowninplus follownmirror vctrl followntail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1 ua/um, gm/id 17, tt table l=0.5
Xfollowninminus dump dump followntail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the other input
Xfollownload follownmirror follownmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; low density keeps the input drains high
Xfollownloadout dump follownmirror vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of the load diode
Xfollowptail followptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 ua, interface mirror
Xfollowpinplus followpmirror vctrl followptail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.5 ua/um, weak inversion
Xfollowpinminus dump dump followptail vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same as the other input
Xfollowpload followpmirror followpmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1.25 ua/um
Xfollowploadout dump followpmirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of the load diode
* the clamps hold dump between about 0.5 and 1.3 v while one current is held in dump for long,
* as far from lock, so the dump side of the steering stays in saturation
Xdumpclampn vdd ncascode dump vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; sized to carry the whole sink current
Xdumpclampp vss pcascode dump vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; sized to carry the whole source current, 2x n

* trim enables
Xnand0_pa enable0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand0_pb enable0b presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand0_na enable0b trim0 nand0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand0_nb nand0 presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand1_pa enable1b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand1_pb enable1b presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand1_na enable1b trim1 nand1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand1_nb nand1 presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand2_pa enable2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand2_pb enable2b presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand2_na enable2b trim2 nand2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand2_nb nand2 presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand3_pa enable3b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand3_pb enable3b presetb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control
Xnand3_na enable3b trim3 nand3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xnand3_nb nand3 presetb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xenable3inv_n enable3 enable3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; min size, static control
Xenable3inv_p enable3 enable3b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.4x n, static control

* trim dac
* every leg is built from one unit, two 2.6/2 devices in series, which gives 0.44% of i_cp
* narrower or shorter units drift by up to 25% between band 0 and band 7, because the kit's
* narrow pfets do not scale with the wide reference diode as its current changes
Xtrim0switch trim0top enable0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; enable, scaled with its leg for an equal drop
Xtrim0upper trim0mid pgate trim0top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim0lower vctrl pgate trim0mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrim1switch trim1top enable1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; scaled with the leg
Xtrim1upper1 trim1mid pgate trim1top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim1upper2 trim1mid pgate trim1top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim1lower1 vctrl pgate trim1mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrim1lower2 vctrl pgate trim1mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrim2switch trim2top enable2b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 ; scaled with the leg
Xtrim2upper1 trim2mid pgate trim2top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim2upper2 trim2mid pgate trim2top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim2upper3 trim2mid pgate trim2top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim2upper4 trim2mid pgate trim2top vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrim2lower1 vctrl pgate trim2mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrim2lower2 vctrl pgate trim2mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrim2lower3 vctrl pgate trim2mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrim2lower4 vctrl pgate trim2mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedswitch trimfeedtop vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 ; always on, copies the enable drop
Xtrimfeedupper1 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper2 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper3 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper4 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper5 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper6 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper7 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedupper8 trimfeedmid pgate trimfeedtop vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, upper half
Xtrimfeedlower1 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower2 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower3 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower4 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower5 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower6 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower7 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimfeedlower8 trimfeed pgate trimfeedmid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=2 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; 1 lsb unit, lower half
Xtrimdiode trimfeed trimfeed trimdiodelow vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 7 ua at band 0, 5 ua/um
Xtrimdiodeswitch trimdiodelow vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always on, copies the sink enable drop
Xtrimsink vctrl trimfeed trimsinklow vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 8 lsb, sinks while trim3 is high
Xtrimsinkswitch trimsinklow enable3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; enable, a few mv at 8 lsb

* search voltage
* 17 equal segments put the tap at 9/17 of vdd, 0.95 v at tt, and draw 37 ua only in preset
Xdividertopswitch dividertop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 350 ohm, 0.7% of the divider
Xdivider1 dividertop divider1 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider2 divider1 divider2 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider3 divider2 divider3 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider4 divider3 divider4 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider5 divider4 divider5 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider6 divider5 divider6 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider7 divider6 divider7 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider8 divider7 search vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider9 search divider9 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider10 divider9 divider10 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider11 divider10 divider11 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider12 divider11 divider12 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider13 divider12 divider13 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider14 divider13 divider14 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider15 divider14 divider15 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider16 divider15 divider16 vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xdivider17 divider16 vss vss sky130_fd_pr__res_high_po_0p69 l=5 ; 2.9 kohm unit
Xsearchpass_n vctrl preset search vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; preset gate, wide because both halves are weak near mid-rail
Xsearchpass_p vctrl presetb search vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; preset gate, 2x n

* capacitors
Xcloop vctrl vss sky130_fd_pr__cap_mim_m3_1 w=23.2 l=23.2 ; 1.09 pf, holds the least f_bw/f_in at ff about 10% over the 1/100 floor on the extracted line
Xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65 ; 0.5 pf, small enough for the follower to slew with vctrl

* wires
cw_vctrl vctrl vss 10f ; wire estimate, 100 um
cw_dump dump vss 5f ; wire estimate, 50 um
cw_nmid nmid vss 3f ; wire estimate, 30 um
cw_pmid pmid vss 3f ; wire estimate, 30 um
cw_nsteer nsteer vss 2f ; wire estimate, 20 um
cw_psteer psteer vss 2f ; wire estimate, 20 um
cw_pgate pgate vss 4f ; wire estimate, 40 um
cw_search search vss 2f ; wire estimate, 20 um
.ends simq_charge_pump
