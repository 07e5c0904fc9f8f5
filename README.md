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

Every figure in the table below comes from one CI run of `.ci/run` in a clean clone
(2026-12-23, from 07:42 UTC, on 8 cores, commit 6850963), with the delay line simulated from
its extraction (Magic, capacitance only) and every other block from its schematic
(transistors with junction areas and estimated wire loads). Rows bandwidth_low,
bandwidth_high and cold_start come from the sampled loop model fitted in that run to the
blocks' simulations, and logic_bench and logic_reset from the logic in Icarus. Cells with
mismatch samples give their range; a row's limit holds at every corner where its cells hold.
Every row of the specification ran at ss on the extracted line in this run. The run took
36.6 minutes and 191 core-minutes, and ended SIGNOFF PASS for `signoff/delay_line.toml` and
SIGNOFF OPEN for `signoff/simq.toml`, with the three planted faults caught and every failing
row in `signoff/pending`. The clone had no copy of the locked limits beside it, so the lock
check was not applicable there.

The loop bench's model part gave no figure at tt and 500 MHz and at ff and 800 MHz in that
run, because its fits were taken 100 mV past the start vctrl, where the line's delay is flat
(tt) and the switched pump's dump offset does not settle (ff). The fits now reach the
release step below the start and no further above it, and 100 mV past the lock. The next CI
run in a clean clone (2026-12-23, from 08:32 UTC, commit c0a0f46) then gave a model figure at
every corner and rate, and the model_agreement rows below come from it. That run took 34.7
minutes and 181 core-minutes and ended as the first did, with every other figure the same.
In that run the transistor loop's step response had time constants of 10.71 and 15.62 cycles
at tt (500 and 800 MHz), 7.17 and 10.39 at ss and 15.34 and 13.01 at ff, an f_bw/f_in of
0.0102 to 0.0222, so the transistors hold the 0.01 floor of bandwidth_low too, by 2% at tt
and 800 MHz.

| Row | Limit | tt | ss | ff | Bench (source) |
|---|---|---|---|---|---|
| range_low (lowest rate locked) | at most 500 MHz | 276.5 | 177.9 | 422.1 | line (extracted line) |
| range_high (highest rate locked) | at least 800 MHz | 1128 | 891.4 | 1389 | line (extracted line) |
| band_overlap | at least 10% | 84.22 | 81.48 | 84.78 | line (extracted line) |
| inner_overlap (within 0.65 to 1.05 V) | at least 5% | 74.46 | 69.67 | 75.71 | line (extracted line) |
| false_lock_margin at the search voltage | at least 0% | 44.12 | 27.41 | 58.49 | line (extracted line) |
| line_rise_fall (stage rise less fall at lock) | at most 0.3% of T | 0.2823 | 1.155 | 0.2685 | line (extracted line) |
| power at 800 MHz, sixteen loads | at most 25 mW | 21.27 | 19.46 |  | power (extracted line) |
| lock_typical and lock, 500 MHz | at most 5 deg | 1.089 | 1.906 | 1.815 | loop (extracted line) |
| lock_typical and lock, 800 MHz | at most 5 deg | 2.1 | 1.072 | 0.9633 | loop (extracted line) |
| model_agreement, 500 MHz | at most 20% | 25.72 | 24.91 | 20.82 | loop (model against extracted line, run from 08:32 UTC) |
| model_agreement, 800 MHz | at most 20% | 57.13 | 57.26 | 32.28 | loop (model against extracted line, run from 08:32 UTC) |
| bandwidth_low (least f_bw/f_in, 500 to 800 MHz) | at least 0.01 | 0.0183 | 0.0223 | 0.01074 | model (model fitted to the extracted line) |
| bandwidth_high (largest f_bw/f_in) | at most 0.05 | 0.02435 | 0.0332 | 0.01555 | model (model fitted to the extracted line) |
| cold_start (band search and trim, 500 MHz) | at most 8 us | 6.283 | 6.283 | 6.283 | model (model with logic) |
| supply_jitter, 500 MHz | at most 40 ps pp | 45.27 | 44.73 | 44.97 | psij (extracted line) |
| supply_jitter, 800 MHz | at most 40 ps pp | 42 | 44.48 | 37.11 | psij (extracted line) |
| quadrature (worst Q after I, QB after IB, four lanes) | at most 2 deg | 1.67 to 2.173 | 0.9772 to 2.228 | 2.045 to 4.392 | quad (extracted line) |
| quadrature_untrimmed (stretch), before trim |  | 1.347 to 2.521 | 1.346 to 2.646 | 1.043 to 3.122 | quad (extracted line) |
| duty_low (lowest of sixteen outputs) | at least 48.5% | 48.2 to 49.62 | 48.46 to 49.91 | 47.45 to 49.21 | quad (extracted line) |
| duty_high (highest of sixteen outputs) | at most 51.5% | 51.04 to 53.03 | 52.19 to 53.44 | 50.68 to 52.81 | quad (extracted line) |
| quad_sensor_check (decisions at the code against the model's) | 0 | 0 to 4 | 0 to 4 | 0 to 2 | quad (extracted line and model) |
| inbuf_skew (i and ib crossing, 500 and 800 MHz) | at most 0.2 deg | 0.3043 to 0.4442 | 1.285 to 1.633 | 1.484 to 1.586 | inbuf (schematic input buffer, extracted line) |
| lane_skew, five mismatch samples | at most 2 ps | 0.724 to 1.21 | 0.908 to 1.649 | 0.53 to 0.816 | lane (schematic) |
| lane_rise_fall, five mismatch samples | at most 5 ps | 2.373 to 2.814 | 1.035 to 1.239 | 3.333 to 3.567 | lane (schematic) |
| lane_delay_sigma, 30 samples | at most 0.6 ps |  | 0.3823 |  | lane_chain (schematic) |
| lane_fall_sigma, 30 samples | at most 0.6 ps |  | 0.2841 |  | lane_chain (schematic) |
| powerup_clk8 (clk8 edges after 2 us without input) | at least 5 | 6 | 6 | 6 | powerup (schematic, no line) |
| logic_bench (failures) | 0 | 0 |  |  | logic (Icarus) |
| logic_reset (unknown outputs after reset) | 0 | 0 |  |  | logic (Icarus) |

The psij bench drives a clean ck_in through 100 ohm and 20 fF into the input buffer, with
vdcc held at its settled value, the line at its searched lock and all sixteen lanes with
the core's loads, and 40 mV pp of ripple at 533 MHz on vdd and vss in phase and in
anti-phase. Beside the transient it prints the slope-based estimate and each stage's share.
Its shares put the input buffer at 17 to 27 ps and the line at 25 to 41 ps against their
10 and 15 ps budgets in the CI run above, on the line fed from the pre-driver and simulated
from its extraction.

The quad bench runs the whole core from the preset band, vctrl and vdcc (started at the
core's own settled level) for 48 cycles at trim 0 in swap 0 and 24 in swap 1, searches the
trim with the logic (`simq.logic_sim`, Icarus) on the model fitted to that run's blocks and
offsets, and steps to the chosen code for 52 cycles in swap 0 and 24 in swap 1. The rows are
measured over the last 21 cycles in swap 0. The bench reads at these counts and does not
wait for vdcc to go flat (`quad_settling`).

The delay line is drawn by `layout/simq_delay_line.tcl` from the kit's multi-finger devices,
each stage half a cluster of columns with its banks beside the rows, and checked through
`signoff/delay_line.toml`. `signoff run signoff/delay_line.toml` (2026-12-23, 01:10 UTC) gave
SIGNOFF PASS: no error in Magic's or the kit's KLayout DRC, an LVS match, the planted latch
fault caught by LVS, and the fastest stage (band 0, vctrl 1.2 V, 800 MHz) at 226.7, 284.0
and 183.4 ps at tt, ss and ff on the extraction against the 295 ps row, where the schematic
reads 196.4 ps at ss. The extraction (capacitance only) holds 1021 fF of wiring, 25.8 fF of it
on each starved node. `signoff/simq.toml` simulates the line from that extraction in every
bench.

Bench times in that CI run (eight runs at a time on 8 cores), from its run folders:

| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| quad | 15 | 77.4 | 8.0 |
| loop | 6 | 32.9 | 9.7 |
| model | 3 | 16.4 | 7.0 |
| psij | 6 | 13.4 | 2.8 |
| inbuf | 15 | 11.0 | 0.9 |
| line | 3 | 8.3 | 3.2 |
| powerup | 3 | 4.9 | 2.0 |
| power | 2 | 1.9 | 1.0 |
| lane | 15 | 1.2 | 0.1 |
| lane_chain | 30 | 0.5 | 0.0 |
| logic | 1 | 0.4 | 0.4 |

The spec group took 24 minutes and the planted faults 11 minutes. The whole run stayed
under the 200 core-minutes that CI aims at, but took longer than its 30 minutes on 8 cores
(`ci_time`). The same benches took about three times as long in the CI run of 2026-12-23
from 02:30 UTC (quad 235 core-minutes). The quad bench runs a fixed count of cycles and its
circuit did not change between the runs, so that difference lies in the machine's speed or
load during the earlier run rather than in the design.

![band tuning at tt](doc/plots/tuning_tt.png)
![lock transient at tt](doc/plots/lock_tt.png)

![delay line layout](doc/plots/layout.png)

The tuning and lock plots come from `doc/plots.py`, drawn from the line bench's table and the
loop bench's waveform at tt (800 MHz for the loop) of the CI run of 2026-12-23 from 07:42 UTC,
on the extracted line (`python3 doc/plots.py --line-table` and `--loop-wave` on that run's
folders). The layout plot comes from `layout/plot.py` on the GDS that `make layout` draws.

## Use

Two commands do all the set-up on a fresh machine (pip packages, and ngspice and patch from
Debian where they are missing):

| Command | What it does |
|---|---|
| `make loop` | the closed transistor loop at tt and 800 MHz on the line's extraction (`CORNER=ss FIN=500e6` for others), started from the core's settled slow nodes, printing its lock figures |
| `make test` | the pytest suite, then `signoff run` on every configuration in `signoff/`, then the pending list |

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
`doc/plots/` from recorded runs), `make sense` (the sensor bench) and `make trim_live` (the
live trim search in d_cosim, about 30 minutes). Every committed preset and fit records a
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

`doc/design_review.rst` keeps the findings of the plan's reviews with the test or run that
covers each, `doc/logic.rst` the logic's ports, registers and sequence, and `doc/failures.rst`
the design failures met, with cause and fix.
