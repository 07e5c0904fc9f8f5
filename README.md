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
| simq_inbuf | spice/simq_inbuf.spice | starved duty adjuster with unstarved legs, complementary driver |
| simq_dcc | spice/simq_dcc.spice | duty integrator on lane 0's loaded outputs, mid-supply preset |
| simq_delay_line | spice/simq_delay_line.spice | two latched starved stages, 3-bit MIM banks, drivers |
| simq_detector | spice/simq_detector.spice | XOR with equal input structure, complementary pump drive |
| simq_charge_pump | spice/simq_charge_pump.spice | cascoded steering pump scaled by band, trim DAC, 1.5 pF loop capacitor, preset |
| simq_sense | spice/simq_sense.spice | rotation swap, rising-edge latch and band-search xor on lane 0's outputs, window taps, clocked comparator |
| simq_lane_buffer | spice/simq_lane_buffer.spice | two-stage chain into 120 fF, sized by the slope-based estimate |
| simq_div8 | spice/simq_div8.spice | three TSPC divide-by-2 stages |
| simq_core | spice/simq_core.spice | top level |

## Results

Every figure in the first table comes from one CI run of `make test` in a clean clone
(2026-12-22, 04:31 to 05:35 UTC, 64 minutes on 8 cores), from the schematic: transistors with
junction areas and estimated wire loads. Rows bandwidth_low, bandwidth_high and cold_start
come from the sampled loop model fitted in that run to the blocks' simulations, and
logic_bench and logic_reset from the logic in Icarus. No block is drawn yet, so no figure
comes from an extracted layout. The verdict of that run was SIGNOFF OPEN: every failing
item stands in `signoff/pending`, and the three planted faults were caught.

| Row | Limit | tt | ss | ff | Bench (source) |
|---|---|---|---|---|---|
| range_low (lowest rate locked) | at most 500 MHz | 247.3 | 154.6 | 410.4 | line (schematic) |
| range_high (highest rate locked) | at least 800 MHz | 1096 | 851.4 | 1446 | line (schematic) |
| band_overlap | at least 10% | 66.37 | 65.26 | 66.24 | line (schematic) |
| inner_overlap (within 0.65 to 1.05 V) | at least 5% | 49.73 | 45.93 | 49.25 | line (schematic) |
| false_lock_margin at the search voltage | at least 0% | 32.84 | 8.815 | 53.63 | line (schematic) |
| power at 800 MHz, sixteen loads | at most 25 mW | 13.68 | 12.50 | | power (schematic) |
| lock_typical and lock, 500 MHz | at most 5 deg | 0.960 | 2.354 | 0.858 | loop (schematic) |
| lock_typical and lock, 800 MHz | at most 5 deg | 1.561 | 2.945 | 1.465 | loop (schematic) |
| bandwidth_low (least f_bw/f_in, 500 to 800 MHz) | at least 0.01 | 0.01496 | 0.01674 | 0.01018 | model (model) |
| bandwidth_high (largest f_bw/f_in) | at most 0.05 | 0.02462 | 0.03396 | 0.01570 | model (model) |
| cold_start (band search and trim, 500 MHz) | at most 8 us | 6.283 | 6.283 | 6.283 | model (model with logic) |
| logic_bench (failures of 234 checks in 33 cases) | 0 | 0 | | | logic (Icarus) |
| logic_reset (unknown outputs after reset) | 0 | 0 | | | logic (Icarus) |
| powerup_clk8 (clk8 edges after 2 us without input) | at least 5 | 6 | 6 | 6 | powerup (schematic) |

Rows measured in the same run that miss, with their figures (each stands in `signoff/pending`):

| Row | Limit | tt | ss | ff | Bench (source) |
|---|---|---|---|---|---|
| supply_jitter, 500 MHz | at most 40 ps pp | 40.12 | 39.90 | 38.78 | psij (schematic) |
| supply_jitter, 800 MHz | at most 40 ps pp | 29.85 | 33.14 | 25.95 | psij (schematic) |
| model_agreement, 800 MHz | at most 20% | 35.9 | 58.6 | 19.8 | loop (model against schematic) |
| model_agreement, 500 MHz | at most 20% | 31.8 | 51.7 | no figure | loop (model against schematic) |
| lane_skew, worst of five mismatch samples | at most 2 ps | 6.84 | 9.93 | 4.72 | lane (schematic) |
| lane_rise_fall, worst of five mismatch samples | at most 5 ps | 9.29 | 7.39 | 4.48 | lane (schematic) |
| line_rise_fall (stage rise less fall at lock) | at most 0.3% of T | 0.732 | 0.557 | 0.629 | line (schematic) |

The quadrature and duty rows come from the quad bench on the schematic with five mismatch
samples at each corner, 800 MHz, after a trim that the project's logic searched on the model
fitted in the same run to that sample's blocks. These figures are from a second CI run in a
clean clone (2026-12-22, from 05:58 UTC, after the bench dropped its probe step; its other
rows repeat the first run's figures). Each cell gives the range over the five samples; every
row misses and stands in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench (source) |
|---|---|---|---|---|---|
| quadrature (worst Q after I, QB after IB, four lanes) | at most 2 deg | 2.19 to 3.79 | 3.17 to 5.98 | 1.99 to 3.15 | quad (schematic) |
| quadrature_untrimmed (stretch), before trim | | 2.60 to 4.05 | 1.93 to 6.21 | 2.03 to 4.19 | quad (schematic) |
| duty_low (lowest of sixteen outputs) | at least 48.5% | 48.64 to 49.72 | 47.84 to 48.95 | 48.36 to 49.13 | quad (schematic) |
| duty_high (highest of sixteen outputs) | at most 51.5% | 50.77 to 52.02 | 49.98 to 51.46 | 50.29 to 51.34 | quad (schematic) |
| quad_sensor_check (decisions at the code against the model's) | 0 | 0 to 4 | 0 to 3 | 0 to 3 | quad (schematic and model) |

Each quad sample runs the whole core from the preset band, vctrl and vdcc: 48 cycles at trim
0 in swap 0 and 24 in swap 1, where the sensor's filtered readings give each state's offset
against lane 0's measured error; the logic (`simq.logic_sim`, Icarus) then searches the trim
on the model fitted to that run's blocks and offsets, and the same run steps to the chosen
code for 52 cycles in swap 0 and 24 in swap 1. The rows are measured over the last 21 cycles
in swap 0, the decisions in both. The live search in d_cosim (`make trim_live`, about 30
minutes at tt) was run once by hand at tt, seed 1, and chose the model-guided code (0 LSB
apart).

The loop bench presets the band, vdcc (settled, from the DCC bench) and vctrl 30 degrees off
lock, and runs the whole transistor core in blocks of 10 cycles until the block means of vctrl
and vdcc have each moved less than 1 mV for three blocks in a row (at most 200 cycles), then
20 cycles more. Over those 20 cycles it reports the four rising phases at every lane and the
duty of all sixteen outputs; the lock figure is the worst of Q after I and QB after IB at any
lane. The runs went flat after 90 (ss) to 150 cycles (ff, 500 MHz), and every output's duty
lay between 49.09 and 51.00%. model_agreement runs the model from the same preset on block
fits made in the same run, and is the larger of the relative difference of the two
responses' decay constants and the largest difference of their error trajectories as a share
of the 30 degree step. The transistors' own decay constant gives f_bw/f_in of 0.0089 at ff and
800 MHz and 0.0099 at ff and 500 MHz (runs by hand, doc/failures.rst), under the floor that
the model reads as met at 0.0102 (`loop_bandwidth_ff`). At ff and 500 MHz the model's own fit stopped (the switched pump's dump
offset still moving at 1.78 V), so that run gives no figure and the row reads it as missing.

The slope-based estimator was compared with rippled transients on a ten-stage equal inverter
chain (tt, 40 mV at 317 and 533 MHz on supply, ground and both, in the same CI run). Four
sign-of-increment misses remain, all at the last stage, where the increment is 0.2 to 0.4 ps.

Bench times in the second CI run (05:58 to 06:56 UTC, 58 minutes on 8 cores, eight runs at a
time), from its run folders:

| Bench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| quad | 15 | 129.9 | 13.6 |
| psij | 6 | 64.4 | 11.4 |
| loop | 6 | 52.9 | 15.9 |
| model | 3 | 24.5 | 10.2 |
| powerup | 3 | 18.9 | 6.4 |
| line | 3 | 5.8 | 2.3 |
| power | 2 | 4.0 | 2.2 |
| logic | 1 | 0.8 | 0.8 |
| lane | 15 | 0.8 | 0.1 |

Its spec group took 2708 s and the three faults 602 s (two runs at a time), about 300
core-minutes of benches under load against the 30 minutes on 8 cores and about 200
core-minutes that CI aims at, so CI would not land on a 2-core machine within 120 minutes
(`ci_time` in `signoff/pending`).

![band tuning at tt](doc/plots/tuning_tt.png)
![lock transient at tt](doc/plots/lock_tt.png)

The two plots come from `doc/plots.py`, drawn from the line bench's table and the loop bench's
waveform at tt (800 MHz for the loop) of the same CI run, on the schematic.

## Use

Two commands do all the set-up on a fresh machine (pip packages, and ngspice and patch from
Debian where they are missing):

| Command | What it does |
|---|---|
| `make loop` | the closed transistor loop at tt and 800 MHz (`CORNER=ss FIN=500e6` for others), printing its lock figures |
| `make test` | the pytest suite, then `signoff run` on every configuration in `signoff/`, then the pending list |

`signoff` is a tool that the project needs; it is installed on the machine and is not part of
this tree. It runs the benches at tt, ss and ff and holds each figure to the specification's
limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, with its reason.

Other targets: `make tables` (gm/ID and FO4 tables from the kit), `make presets` (the loop
bench's band, start vctrl and settled vdcc from the line and DCC benches), `make fits` (block
measurements at tt, ss and ff for the logic bench's model, in `tests/cases/`), `make plots`
(the figures in `doc/plots/` from recorded runs), `make sense` (the sensor bench) and
`make trim_live` (the live trim search in d_cosim, about 30 minutes).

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
