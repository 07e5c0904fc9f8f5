SIMQ closed-loop testbench: the whole transistor core from a preset band, vctrl and vdcc until both are flat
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

.param fin=800e6 band=1 trim=0 vctrl_start=0.6446 vdcc_start=0.8622 duty_in=0.45
.param dump_start=0.6446 dummy_start=0.8622
.param block_cycles=10 flat_blocks=3 flat_mv=1 hold_cycles=20 cap_cycles=200
* largest time step a cycle; the bench script takes 100 at ff (simq.core_deck.steps_per_cycle)
.param steps=50
.param period={1/fin} edge=60p
.param trim_code={trim < 0 ? trim + 16 : trim}

.csparam fin={fin}
.csparam block_cycles={block_cycles}
.csparam flat_blocks={flat_blocks}
.csparam flat_mv={flat_mv}
.csparam hold_cycles={hold_cycles}
.csparam cap_cycles={cap_cycles}
.csparam steps={steps}

* supply and input
vsupply vdd 0 {vdd}
vclock src 0 pulse(0 {vdd} {period/4} {edge} {edge} {duty_in*period-edge} {period})
rsource src ck_in 100
csource ck_in 0 20f

* logic-side ports, held for the whole run
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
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

* the pump's dump node and the dcc's dummy node start where they sit in lock; left to the operating
* point they sit near a rail and drag vdcc 100 mv off its preset within 40 cycles
.ic v(xcore.vctrl)={vctrl_start} v(xcore.xpump.dump)={dump_start}
.ic v(xcore.vdcc)={vdcc_start} v(xcore.xdcc.dummy)={dummy_start}
.save v(lane0_i) v(lane0_ib) v(lane0_q) v(lane0_qb) v(lane1_i) v(lane1_ib) v(lane1_q) v(lane1_qb)
.save v(lane2_i) v(lane2_ib) v(lane2_q) v(lane2_qb) v(lane3_i) v(lane3_ib) v(lane3_q) v(lane3_qb)
.save v(xcore.vctrl) v(xcore.vdcc) v(clk8) i(vsupply)
.save v(xcore.xpump.dump) v(xcore.xdcc.dummy) v(xcore.xsense.flq1) v(xcore.xsense.flq) v(xcore.xsense.flqb1) v(xcore.xsense.flqb) v(xcore.xsense.fxr1) v(xcore.xsense.fxr) v(xcore.xsense.fxnr1) v(xcore.xsense.fxnr)
.options method=trap klu

.control
let period = 1/fin
let block = block_cycles*period
let hold = hold_cycles*period
let cap = cap_cycles*period
let step = period/steps
let flat_v = flat_mv/1000
let check = block
let blocks = 0
let flat = 0
let settled = 0
let vctrl_last = 0
let vdcc_last = 0

* run block by block
* a meas that fails keeps its old value, so a failed block would read as flat; the bench script
* therefore judges flatness again from the written waveform
stop when time > $&check
tran $&step $&cap 0 $&step
while settled = 0
  let begin = check - block
  meas tran vctrl_block avg v(xcore.vctrl) from=$&begin to=$&check
  meas tran vdcc_block avg v(xcore.vdcc) from=$&begin to=$&check
  if blocks > 0
    if abs(vctrl_block - vctrl_last) < flat_v & abs(vdcc_block - vdcc_last) < flat_v
      let flat = flat + 1
    else
      let flat = 0
    end
  end
  let vctrl_last = vctrl_block
  let vdcc_last = vdcc_block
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
let begin = check - hold
meas tran supply_current avg i(vsupply) from=$&begin to=$&check
let cycles_run = check/period
echo "loop_settled = $&settled"
echo "loop_flat_cycles = $&flat_cycles"
echo "loop_cycles_run = $&cycles_run"
set wr_singlescale
set numdgt=12
wrdata loop.wave v(lane0_i) v(lane0_ib) v(lane0_q) v(lane0_qb) v(lane1_i) v(lane1_ib) v(lane1_q) v(lane1_qb) v(lane2_i) v(lane2_ib) v(lane2_q) v(lane2_qb) v(lane3_i) v(lane3_ib) v(lane3_q) v(lane3_qb) v(xcore.vctrl) v(xcore.vdcc) v(clk8)
wrdata loop_slow.wave v(xcore.vctrl) v(xcore.vdcc) v(xcore.xpump.dump) v(xcore.xdcc.dummy) v(xcore.xsense.flq1) v(xcore.xsense.flq) v(xcore.xsense.flqb1) v(xcore.xsense.flqb) v(xcore.xsense.fxr1) v(xcore.xsense.fxr) v(xcore.xsense.fxnr1) v(xcore.xsense.fxnr)
quit
.endc
.end
