SIMQ band step: the whole transistor core held in the band search at one band until its slow nodes are flat, then read for a fixed count of decisions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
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

.param fin=800e6 band=4 trim=0 duty_in=0.45
.param vctrl_start={9*vdd/17} vdcc_start=0.81 dummy_start=0.81
.param xor_start={vdd/2} xnor_start={vdd/2}
.param block_cycles=8 flat_blocks=3 flat_mv=1 filter_mv=3 hold_clk8=16 cap_cycles=800
.param period={1/fin} edge=60p
.param trim_code={trim < 0 ? trim + 16 : trim}

.csparam fin={fin}
.csparam block_cycles={block_cycles}
.csparam flat_blocks={flat_blocks}
.csparam flat_mv={flat_mv}
.csparam filter_mv={filter_mv}
.csparam hold_clk8={hold_clk8}
.csparam cap_cycles={cap_cycles}

* supply and input
vsupply vdd 0 {vdd}
vclock src 0 pulse(0 {vdd} {period/4} {edge} {edge} {duty_in*period-edge} {period})
rsource src ck_in 100
csource ck_in 0 20f

* band step of the search, held for the whole run
* preset holds vctrl at the search voltage, sel 101 puts the xor filters on the comparator
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vswap swap 0 0
vpreset preset 0 {vdd}
vdcc_en dcc_en 0 {vdd}
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 {vdd}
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

* slow nodes
* the xor filters start at mid-supply, because the operating point puts them near the rails; even so
* they settle with a time constant near 100 cycles at slow_cold
.ic v(xcore.vctrl)={vctrl_start} v(xcore.xpump.dump)={vctrl_start}
.ic v(xcore.vdcc)={vdcc_start} v(xcore.xdcc.dummy)={dummy_start}
.ic v(xcore.xsense.fxr1)={xor_start} v(xcore.xsense.fxr)={xor_start}
.ic v(xcore.xsense.fxnr1)={xnor_start} v(xcore.xsense.fxnr)={xnor_start}
.save v(lane0_i) v(lane0_ib) v(lane0_q) v(lane0_qb) v(clk8) v(dec) v(xcore.vctrl) v(xcore.vdcc)
.save v(xcore.xsense.fxr1) v(xcore.xsense.fxr) v(xcore.xsense.fxnr1) v(xcore.xsense.fxnr)
.options method=trap klu

.control
let period = 1/fin
let block = block_cycles*period
let hold = 8*hold_clk8*period
let cap = cap_cycles*period
let step = period/50
let flat_v = flat_mv/1000
let filter_v = filter_mv/1000
let check = block
let blocks = 0
let flat = 0
let settled = 0
compose last values 0 0
compose filters_last values 0 0 0 0

* run block by block
* blocks of whole clk8 cycles, so that the comparator's kickback on the filters averages out
* the xor filters get 3 mV a block, because where q lags far they wander by a few mV about a
* flat level (band 4 at slow_cold), while the comparator's inputs differ by hundreds of mV
* a meas that fails keeps its old value, so a failed block would read as flat; the bench script
* therefore judges flatness again from the written waveform
stop when time > $&check
tran $&step $&cap 0 $&step
while settled = 0
  let begin = check - block
  meas tran vctrl_block avg v(xcore.vctrl) from=$&begin to=$&check
  meas tran vdcc_block avg v(xcore.vdcc) from=$&begin to=$&check
  meas tran xor_first_block avg v(xcore.xsense.fxr1) from=$&begin to=$&check
  meas tran xor_block avg v(xcore.xsense.fxr) from=$&begin to=$&check
  meas tran xnor_first_block avg v(xcore.xsense.fxnr1) from=$&begin to=$&check
  meas tran xnor_block avg v(xcore.xsense.fxnr) from=$&begin to=$&check
  compose now values $&vctrl_block $&vdcc_block
  compose filters values $&xor_first_block $&xor_block $&xnor_first_block $&xnor_block
  if blocks > 0
    if vecmax(abs(now - last)) < flat_v & vecmax(abs(filters - filters_last)) < filter_v
      let flat = flat + 1
    else
      let flat = 0
    end
  end
  let last = now
  let filters_last = filters
  let blocks = blocks + 1
  if flat >= flat_blocks
    let settled = 1
  else
    if check + block + hold > cap
      let settled = -1
    else
      let check = check + block
      delete all
      stop when time > $&check
      resume
    end
  end
end

* held window
let flat_cycles = check/period
if settled > 0
  let check = check + hold
  delete all
  stop when time > $&check
  resume
end
let cycles_run = check/period
echo "band_step_settled = $&settled"
echo "band_step_flat_cycles = $&flat_cycles"
echo "band_step_cycles_run = $&cycles_run"
set wr_singlescale
set numdgt=12
wrdata band_step.wave v(lane0_i) v(lane0_ib) v(lane0_q) v(lane0_qb) v(clk8) v(dec) v(xcore.vctrl) v(xcore.vdcc) v(xcore.xsense.fxr1) v(xcore.xsense.fxr) v(xcore.xsense.fxnr1) v(xcore.xsense.fxnr)
quit
.endc
.end
