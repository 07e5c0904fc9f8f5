# SIMQ quadrature clock generator

SIMQ is a delay-locked quadrature clock generator for the receive side of a four-lane serial
link on SKY130. It takes the chip PLL's 500 to 800 MHz clock and delivers I, Q, IB and QB,
duty-corrected, to each lane's quarter-rate samplers (2 to 3.2 Gb/s a lane). A latched,
current-starved delay line of two stages spans half a period, and an XOR detector with a
cascoded current-steering charge pump holds its midpoint tap Q at 90 degrees after I. The
line and lane buffers are sized with the slope-based estimate of supply-induced timing
error, which follows each stage's error with its sign along the chain rather than assuming
that it grows with every buffer. The supply is 1.8 V, 5% either way, and the temperature
range is -40 to 125 C.

## Block diagram

```
ck_in --> inbuf (duty adjuster, driver) --+-- i, ib --> stage 1 --+-- q, qb --> stage 2 --> d180, d180b (replica load)
             ^ vdcc                       |                       ^ vctrl                   ^ vctrl
             dcc <-- lane 0 i, ib         +--> div8 --> clk8 (logic, sense)
                                          +--> detector --> up, dn --> charge pump, trim, C_loop --> vctrl
                                          +--> 16 lane buffers (i, ib, q, qb per lane) --> 120 fF each
lane 0 i, ib, q, qb --> sense (rotation swap, rising-edge latch, band xor, RC, vctrl taps, comparator) --> dec
lanes 1 to 3 outputs --> sensor and duty-integrator input dummies
bias (beta multiplier on res_high_po) --> vbn, vbnc, vbp, vbpc
dec, clk8 --> simq_logic (sequencer, band search, guard, trim, lock, APB3 registers) --> band, trim, swap, preset, dcc_en, sel, pd
```

| Block | File | Job |
|---|---|---|
| simq_bias | spice/simq_bias.spice | beta multiplier with start-up, 20 uA at tt |
| simq_inbuf | spice/simq_inbuf.spice | starved duty adjuster with unstarved legs, complementary driver with cross-coupled pairs at the pre-driver outputs and at i and ib, pre-driver outputs (pre, preb) to the delay line |
| simq_dcc | spice/simq_dcc.spice | duty integrator on lane 0's loaded outputs, mid-supply preset |
| simq_delay_line | spice/simq_delay_line.spice | two latched starved stages fed from the input buffer's pre-driver, 3-bit MIM banks of 18 fF units, sharpening inverters, two-inverter drivers; drawn by layout/simq_delay_line.tcl and simulated from its extraction |
| simq_detector | spice/simq_detector.spice | XOR with equal input structure, complementary pump drive |
| simq_charge_pump | spice/simq_charge_pump.spice | cascoded steering pump scaled by band, trim DAC, 1.09 pF loop capacitor, preset |
| simq_sense | spice/simq_sense.spice | rotation swap, rising-edge latch and band-search xor on lane 0's outputs, window taps, clocked comparator |
| simq_lane_buffer | spice/simq_lane_buffer.spice | two-stage chain into 120 fF, gate area set by the delay sigma at ss, taper by the slope-based estimate |
| simq_div8 | spice/simq_div8.spice | three TSPC divide-by-2 stages |
| simq_core | spice/simq_core.spice | top level |

## Results

Every figure in the table below comes from one CI run of `.ci/run` in a clean clone with a
copy of the locked limits beside it (2026-12-25, from 19:06 UTC, on 8 cores, commit 7a2c1f3),
with the delay line simulated from its extraction (Magic, capacitance only) and every other
block from its schematic (transistors with junction areas and estimated wire loads). Rows
bandwidth_low, bandwidth_high and cold_start come from the sampled loop model fitted in that
run to the blocks' simulations, and logic_bench and logic_reset from the logic in Icarus.
Cells with mismatch samples give their range; a row's limit holds at every corner where its
cells hold. The run ended SIGNOFF PASS for `signoff/delay_line.toml` and
SIGNOFF OPEN for `signoff/simq.toml`, with the three planted faults caught and every failing
row in `signoff/pending`. The CI runs from 2026-12-23 21:31 UTC to 2026-12-24 07:52 UTC, with
the same circuits, read the same figures except in the quad and loop benches at ff, whose
largest time step is now T/100 in place of T/50 (doc/failures.rst, time step of the core
decks at ff), and in the loop bench at tt, whose deck now stops on 0.9 mV a block. The
datasheet (`doc/datasheet.rst`) takes its results table (`doc/results.rst`) from this run.

The line bench reads every point at least ten cycles after a step and once three successive
cycles' rise and fall delays each lie within 0.01% of the period, so line_rise_fall now reads
its settled value, which misses at every corner. The quad bench reads at its cycle counts,
before vdcc is flat, and gives before and after trim over equal windows of 12 cycles in swap
0. A settled quad bench (`make quad_settled`) reads every state only once vctrl and vdcc are
flat, but took 357 cycles and 13.6 minutes alone for one sample at tt and stopped at its caps
at ff (runs by hand, 2026-12-23 from 20:14 UTC), because vdcc settles with a time constant
near 110 cycles, so it stays outside CI until the duty integrator has a fast mode. The model
fitted to the settled delay tables agrees with the transistors' step response far worse than
the model of the earlier tables did (60 to 171% against 21 to 57%). A finer delay grid does
not mend it, and the model's pump, fitted with vctrl held, is the suspect.

| Row | Limit | tt | ss | ff | Bench (source) |
|---|---|---|---|---|---|
| range_low (lowest rate locked) | at most 500 MHz | 285.6 | 187.3 | 431.8 | line (extracted line) |
| range_high (highest rate locked) | at least 800 MHz | 1118 | 885.3 | 1382 | line (extracted line) |
| band_overlap | at least 10% | 84.53 | 83.46 | 85.01 | line (extracted line) |
| inner_overlap (within 0.65 to 1.05 V) | at least 5% | 73.96 | 72.11 | 76.02 | line_inner (extracted line) |
| false_lock_margin at the search voltage | at least 0% | 44.22 | 27.76 | 58.53 | line (extracted line) |
| line_rise_fall (stage rise less fall at lock, settled) | at most 0.3% of T | 1.005 | 2.382 | 0.3712 | line (extracted line) |
| power at 800 MHz, sixteen loads | at most 25 mW | 21.27 | 19.46 |  | power (extracted line) |
| lock_typical and lock, 500 MHz | at most 5 deg | 1.143 | 1.179 | 0.9539 | loop (extracted line) |
| lock_typical and lock, 800 MHz | at most 5 deg | 2.02 | 0.9705 | 1.011 | loop (extracted line) |
| model_agreement, 500 MHz | at most 20% | 65.46 | 170.9 | 21.53 | loop (model against extracted line) |
| model_agreement, 800 MHz | at most 20% | 91.89 | 60.36 | 21.53 | loop (model against extracted line) |
| bandwidth_low (least f_bw/f_in, 500 to 800 MHz) | at least 0.01 | 0.02154 | 0.02731 | 0.01293 | model (model fitted to the extracted line) |
| bandwidth_high (largest f_bw/f_in) | at most 0.05 | 0.02851 | 0.0391 | 0.01827 | model (model fitted to the extracted line) |
| cold_start (band search and trim, 500 MHz) | at most 8 us | 7.239 | 7.239 | 7.239 | model (model with logic) |
| supply_jitter, 500 MHz | at most 40 ps pp | 44.81 | 47.49 | 45.48 | psij (extracted line) |
| supply_jitter, 800 MHz | at most 40 ps pp | 41.7 | 44.47 | 33.42 | psij (extracted line) |
| random_jitter (added, 10 kHz to 100 MHz, worst of lane 0, 500 MHz) | at most 4 ps rms | 0.5354 | 0.5588 | 0.5151 | rj (estimate from charge kicks and .noise, extracted line) |
| random_jitter_stretch | at most 2.5 ps rms | 0.5354 | 0.5588 | 0.5151 | rj (as above) |
| quadrature (worst edge of Q after I, QB after IB, four lanes) | at most 2 deg | 1.368 to 1.949 | 0.9748 to 2.127 | 0.8173 to 1.893 | quad (extracted line) |
| quadrature_untrimmed (stretch), before trim |  | 1.317 to 2.46 | 1.344 to 2.417 | 0.2737 to 2.606 | quad (extracted line) |
| duty_low (lowest of sixteen outputs) | at least 48.5% | 48.17 to 49.59 | 48.61 to 49.93 | 47.94 to 49.37 | quad (extracted line) |
| duty_high (highest of sixteen outputs) | at most 51.5% | 51.04 to 53 | 52.2 to 53.21 | 50.42 to 52.08 | quad (extracted line) |
| quad_sensor_check (decisions at the code against the model's) | 0 | 0 to 4 | 0 to 4 | 0 to 3 | quad (extracted line and model) |
| inbuf_skew (i and ib crossing, 500 and 800 MHz) | at most 0.2 deg | 0.2706 to 0.4216 (4 of 5) | 1.047 to 1.538 (4 of 5) | 1.481 to 1.64 (4 of 5) | inbuf (schematic input buffer and duty integrator, extracted line) |
| lane_skew, five mismatch samples | at most 2 ps | 0.724 to 1.21 | 0.908 to 1.649 | 0.53 to 0.816 | lane (schematic) |
| lane_rise_fall, five mismatch samples | at most 5 ps | 2.373 to 2.814 | 1.035 to 1.239 | 3.333 to 3.567 | lane (schematic) |
| lane_delay_sigma, 30 samples | at most 0.6 ps |  | 0.3823 |  | lane_chain (schematic) |
| lane_fall_sigma, 30 samples | at most 0.6 ps |  | 0.2841 |  | lane_chain (schematic) |
| powerup_clk8 (clk8 edges after 2 us without input) | at least 5 | 6 | 6 | 6 | powerup (schematic, no line) |
| logic_bench (failures) | 0 | 0 |  |  | logic (Icarus) |
| logic_reset (unknown outputs after reset) | 0 | 0 |  |  | logic (Icarus) |
| logic_setup_slack (routed logic, worst of the slow and fast Liberty corners, 5% derate) | at least 0 ns | 0.1283 |  |  | flow (OpenROAD, routed logic) |
| logic_hold_slack (as above) | at least 0 ns | 0.0828 |  |  | flow (OpenROAD, routed logic) |
| logic_route (routing DRC and antenna violations) | 0 | 0 |  |  | flow (OpenROAD, routed logic) |

The rj bench estimates the random jitter that the input buffer, line, lane chains and pump
with its bias add to lane 0's outputs at 500 MHz, because ngspice's devices are silent in
transient. It kicks each timing node with 0.5 fC at twenty points across its two transitions
and reads the output edges against a noiseless run on the same time grid, and `.noise` decks
of the devices that drive each node, held at the transient's voltages, give their current
noise. The line's share passes the loop's high-pass at f_in/100 and the pump's share its
low-pass at f_in/20, and the shares add in power. The input buffer's flicker is the largest
share at every corner (CI run of 2026-12-24 from 07:52 UTC, extracted line, vctrl and vdcc
held on ideal sources as in the psij bench). `doc/random_jitter.rst` gives the method and
what it leaves out.

The flow bench takes the logic through the kit's stock OpenROAD flow for sky130hd and times it
at the ss_100C_1v60 and ff_n40C_1v95 Liberty corners with a 5% derate. In the CI run of
07:52 UTC the flow put the logic's own power at 5.24 mW at the fast corner (clk8 at 100 MHz,
pclk at 200 MHz, routed logic), reported beside the power row. The logic bench also runs the C bring-up code (`sw/`) through cocotb,
which in that run calibrated the model fitted at tt, ss and ff and locked at 500 and 800 MHz, and answered band failure, trim
failure, a stopped or absent clk8 and a time-out each with its error code, leaving CTRL at 0.

At the crossings of the supply and temperature ranges (`make crossings`, 2026-12-24 from 07:29
UTC, commit 6dc45fa) the line held every range row, but the bias current spread from 12.5 to
32.3 uA against about 20 uA at the three corners. That took the model's loop bandwidth out of
its window at both passive swaps and at ff with 1.71 V and 125 C (model bench by hand).
At ss, 1.71 V and -40 C the calibration fails at 800 MHz, so the block does not lock there.
At the search voltage the sensor reads bands 4 to 7 early, so the band search walks away
from band 0, the only band that locks there (band step bench on transistors,
`doc/crossings.rst`).
`doc/crossings.rst` lists every block that missed there, and `signoff/pending` each miss.

The psij bench drives a clean ck_in through 100 ohm and 20 fF into the input buffer, with
vdcc held at its settled value, the line at its searched lock and all sixteen lanes with
the core's loads, and 40 mV pp of ripple at 533 MHz on vdd and vss in phase and in
anti-phase. Beside the transient it prints the slope-based estimate and each stage's share.
Its shares put the input buffer at 17 to 27 ps and the line at 25 to 41 ps against their
10 and 15 ps budgets (CI run of 2026-12-23 from 07:42 UTC, on the line fed from the
pre-driver and simulated from its extraction). The bench still holds vctrl and vdcc on ideal
sources (`psij_ideal_sources`).

The inbuf bench drives ck_in the same way into the input buffer with the core's loads. vdcc
sits on the duty integrator, which is driven from lane 0's loaded i and ib and started with
its dummy node at the core's settled level, and the skews are read over four cycles once
vdcc and the adjuster's bias each stay within 0.5 mV for two blocks of two cycles.

The quad bench runs the whole core from the preset band, vctrl and vdcc (started at the
core's own settled level) for 48 cycles at trim 0 in swap 0 and 24 in swap 1, searches the
trim with the logic (`simq.logic_sim`, Icarus) on the model fitted to that run's blocks and
offsets, and steps to the chosen code for 52 cycles in swap 0 and 24 in swap 1. The rows
before and after trim are measured over 12 cycles in swap 0 each (cycles 36 to 48, and the
last 12 before the swap at the code), every edge counting, and the bench prints the mean and
the worst edge of every interval. Where the search chose a code other than 0, it also prints
lane 0's move a code between those two windows (`deg_per_lsb_measured`) beside the model's
(`deg_per_lsb_model`), though the search itself runs on the model's own trim step. It reads at these counts and does not wait for vdcc to go
flat (`quad_settling`). The settled quad bench (`benches/quad_settled.py`) starts every slow
node from the nominal core's settled levels (`benches/quad_presets.json`), reads each state
once vctrl and vdcc change by at most 0.5 and 0.3 mV over two blocks of 8 cycles, takes the
sensor's trim-0 readings from the latch's means, measures the transistors' degrees a code
from its own code step and searches on the model scaled to it.

The loop bench starts every slow node but vctrl from the core's settled levels
(`benches/loop_settled.json`), vctrl 30 degrees off lock, and runs until vctrl and vdcc are
flat. A crash of its model part fails the run after the transistor figures.

The delay line is drawn by `layout/simq_delay_line.tcl` from the kit's multi-finger devices,
each stage half a cluster of columns with its banks beside the rows, and checked through
`signoff/delay_line.toml`, which gave SIGNOFF PASS in the CI run above: no error in Magic's
or the kit's KLayout DRC, an LVS match, the planted latch fault caught by LVS, and the fastest
stage (band 0, vctrl 1.2 V, 800 MHz, read settled) at 226.8, 284.5 and 183.4 ps at tt, ss
and ff on the extraction against the 295 ps row. The extraction (capacitance only) holds 1021 fF of wiring,
25.8 fF of it on each starved node. `signoff/simq.toml` simulates the line from that
extraction in every bench.

Bench times in the CI run of 2026-12-25 from 19:06 UTC (commit 7a2c1f3, eight runs at a time on
8 cores, with nothing else running), from its run folders, as the wall time of each run summed
over its runs. Each rj run keeps two ngspice processes busy, the flow runs OpenROAD on two
threads, and the model bench runs up to four bands and its switched pump in processes beside
its main one, so their cores are more than their wall time:

| Bench | Runs | Wall minutes summed | Longest run (min) |
|---|---|---|---|
| quad | 15 | 144.7 | 14.3 |
| loop | 6 | 70.0 | 16.5 |
| rj | 3 | 50.2 | 17.4 |
| model | 3 | 35.0 | 12.3 |
| psij | 6 | 24.1 | 5.8 |
| inbuf | 15 | 22.7 | 3.0 |
| line | 3 | 19.4 | 7.3 |
| flow | 1 | 7.5 | 7.5 |
| powerup | 3 | 7.0 | 2.7 |
| line_inner | 3 | 6.5 | 2.6 |
| power | 2 | 5.4 | 2.9 |
| lane | 15 | 1.9 | 0.2 |
| logic | 1 | 0.9 | 0.9 |
| lane_chain | 30 | 0.7 | 0.0 |
| planted fault band_weights (line_inner) | 3 | 6.8 | 2.6 |
| planted fault logic_swap (logic) | 1 | 1.0 | 1.0 |
| planted fault loop_capacitor (model) | 3 | 14.9 | 6.0 |

The run took 62.6 minutes: the specification 53.1, with every core busy until its last four
minutes, and the planted faults 9.0, whose runs go side by side, at most two of one fault at a
time. By its run folders it cost about 419 core-minutes, far over the 150 that CI must stay
under for a 2-core machine to land it within its 120 minutes, so such a machine would not land
this CI (`ci_time`). A run of the same benches on 2026-12-25 from 13:00 UTC (commit 691a866)
read the same figures and took 105.3 minutes, 1.7 times as long, with each bench's runs 1.2 to
2.1 times as long, on a machine that was slower that day. A quad sample at ff costs about twice
a tt sample's time a cycle, and most of the extra Newton iterations come from the sensor's
pulse generators at -40 C (`sense_pulse_cost`).

![band tuning at tt](doc/plots/tuning_tt.png)
![lock transient at tt](doc/plots/lock_tt.png)
![phase noise by source at ss](doc/plots/phase_noise_ss.png)

![delay line layout](doc/plots/layout.png)

The tuning and lock plots come from `doc/plots.py`, drawn from the line bench's settled table
and the loop bench's waveform at tt (800 MHz for the loop) of the CI run of 2026-12-24 from
07:52 UTC, on the extracted line (`python3 doc/plots.py --line-table` and `--loop-wave` on
that run's folders, `--run` naming it). The phase-noise plot comes from `doc/phase_noise.py`
on the same run's rj folder at ss. The layout plot comes from `layout/plot.py` on the GDS that `make layout` draws.

## Use

Two commands do all the set-up on a fresh machine (pip packages, and ngspice and patch from
Debian where they are missing):

| Command | What it does |
|---|---|
| `make loop` | the closed transistor loop at tt and 800 MHz on the line's extraction (`CORNER=ss FIN=500e6` for others), started from the core's settled slow nodes, printing its lock figures |
| `make test` | `signoff run` on every configuration in `signoff/`, then the pending list, with the pytest suite running beside them; its log (`build/pytest.log`) is printed at the end, and either failing fails the target |

`signoff` is a tool that the project needs; it is installed on the machine and is not part of
this tree. It runs the benches at tt, ss and ff and holds each figure to the specification's
limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, with its reason.

Other targets: `make layout` (the delay line's GDS from its Magic script, in `build/layout/`),
`make layout_plot` (`doc/plots/layout.png` from that GDS with KLayout's Python module), `make
tables` (gm/ID and FO4 tables from the kit), `make presets` (the loop bench's band, start vctrl
and settled vdcc from the line bench's settled tables and the DCC bench), `make loop_settled`
(the core's settled vdcc, dump, DCC dummy and sensor filter levels at every corner and rate,
in `benches/loop_settled.json`), `make fits` (block measurements at tt, ss and ff on the
line's extraction for the logic bench's model, in `tests/cases/`), `make quad_presets` and
`make quad_settled` (the nominal core's settled levels for the settled quad bench, and that
bench at `CORNER` and `SEED`, about 14 minutes a sample at tt), `make plots` (the figures in
`doc/plots/` from recorded runs), `make sense` (the sensor bench), `make trim_live` (the
live trim search in d_cosim, about 30 minutes), `make sw` (the C bring-up code in `sw/` as
`build/sw/libsimq.so`, which the logic bench also builds from source in its run folder) and
`make flow` (the logic through the kit's stock OpenROAD flow in `build/flow`, printing its
slack at the slow and fast corners, routing violations and power), `make rj` and `make
phase_noise` (the random-jitter bench at `CORNER` by hand, and its phase-noise plot) and `make
crossings` (each block's shortest bench once at the four crossings of the supply and
temperature ranges and the passive swaps, about 36 minutes on three cores, into
`doc/crossings.csv`, and at ss, 1.71 V and -40 C the core held in the band step, 44 to 61
minutes a band, and the model's cold start, whose run of 2026-12-24 stands in
`doc/crossings_calibration.csv`), `make band_step` (the transistor core held in the calibration's band
step at `CORNER`, `VDD`, `TEMP`, `FIN` and `BAND`, up to 50 minutes at ss and -40 C). Every committed preset and fit records a
digest of each file it was simulated from, and a test fails when one of them differs from
the tree.

## Calibration sensor codes

| sel2 sel1 sel0 | Comparison | dec = 1 when |
|---|---|---|
| 000 | filtered latch output against its filtered complement; the latch is set by the rising edges of lane 0's i and ib and reset by those of q and qb | Q after I and QB after IB average more than 90 degrees (swap = 0; inverted while swap = 1) |
| 001 | filtered vctrl against 0.5 V | vctrl above 0.5 V |
| 010 | filtered vctrl against 1.2 V | vctrl above 1.2 V |
| 011 | filtered vctrl against 0.65 V | vctrl above 0.65 V |
| 100 | filtered vctrl against 1.05 V | vctrl above 1.05 V |
| 101 | filtered i xor q against filtered i xor qb, lane 0 (band search) | q lags i by more than 90 degrees and less than 270; swap has no effect |
| 110, 111 | as 000 | as 000 |

The swap rotates the latch's inputs by one phase (set by q and qb, reset by ib and i), so its
duty becomes the exact negative of the unswapped one about 50%, and the logic inverts the
decision back. The taps are ratios of the supply and move with it. dec is latched on the
rising edge of clk8.

## Documents

`doc/datasheet.rst` is the datasheet, with its results table written by `doc/results.py`
from a CI run's sign-off report. `doc/design_review.rst` keeps the findings of the plan's
reviews with the test or run that covers each, `doc/logic.rst` the logic's ports, registers,
sequence, bring-up code and physical design, `doc/random_jitter.rst` the random-jitter
estimate's method and what it leaves out, `doc/crossings.rst` the runs at the crossings of the
supply and temperature ranges and every block that missed there, and `doc/failures.rst` the
design failures met, with cause and fix.
