Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by reading and recomputing. A second reading of the plan and the
specification added two cases (R2-1 and R2-2). The first transistor loop was then read at a
review of its netlists, benches and waveforms with five diagnostic runs, and the revised plan
by one more reviewer (DR-12 to DR-24). Feeding the line from the input buffer's pre-driver,
taken when the first drawing of the line came out too slow (DR-25), was read by one more
reviewer on its netlists with runs of that reviewer's own decks (DR-26 to DR-29). The
calibrated loop on the extracted line was read at one more review, of its netlists, benches,
configuration and pending list with short diagnostic runs on copies of the tree (DR-30 to
DR-47), and the plan revised after it by one more reviewer (DR-48 to DR-52). The table keeps each finding with its failing
case, severity, the fix taken, and the test or run that covers it. "Now" marks a test or
run that exists in this tree; "later" marks one that comes with a part not yet built, and
that part is listed in ``signoff/pending``. The line, psij, rj, power, loop, lane, lane_chain,
input-buffer, power-up, model, logic, flow and quad benches run in CI through ``signoff run``, with
the drawn line's DRC, LVS and fast-stage bench, and the estimator's, model's
and logic's tests through pytest. The bias, input buffer, DCC, pump and sensor benches run by
hand with ``make blocks`` and ``make sense``, the trim_live bench with ``make trim_live``, and
each block's shortest bench at the crossings of the supply and temperature ranges with ``make
crossings``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - A trim LSB of 0.28% of the pump current moves lock by only 0.25 degree, so the span of
       -2.0 to +1.75 degrees can't cover a 5% pump mismatch and both searches pin at code 7.
     - high
     - LSB of 0.44% of the pump current (0.4 degree), span -3.2 to +2.8 degrees, pump match
       within 2% over the inner window.
     - Now: the pump bench (by hand) prints the trim LSB at bands 0 and 7 and the up/down mismatch over
       0.65 to 1.05 V; the logic bench's trim_fail cases beyond each end of the span and its
       end-code case that must not fail; rows quadrature and quadrature_untrimmed (quad bench,
       five samples at every corner).
   * - DR-2
     - At tt and 656 MHz the search picks a band that locks at 0.52 V, where the sampled pump
       ripple reads outside the window, so lock never rises or is lost at once.
     - high
     - Search voltage half a band step faster than mid-window, a guard step on the inner taps,
       and every vctrl comparison on an RC-filtered copy.
     - Now: the line bench prints band spacing against half-span and the inner-window
       overlap (row inner_overlap), and the sensor filters vctrl before every comparison. The
       model bench sweeps 500 to 800 MHz in 10 MHz steps at every corner and prints the worst
       landing vctrl, and the logic bench has two guard-step cases (a die 1.2 times slower
       than typical at 800 MHz, and a lowered search voltage at 650 MHz that forces a move).
   * - DR-3
     - 230 ps at tt scales to 312 ps at ss, so an extracted line or high MIM capacitance
       leaves range_high unmet.
     - high
     - Stage delay of 200 to 760 ps at tt with wire estimates, at most 295 ps at ss and at
       least 530 ps at ff; band table re-centred from the first extraction.
     - Now: rows range_low, range_high and band_overlap on the line bench at every corner.
       Later: the same on the extracted line.
   * - DR-4
     - Lanes driven from starved nodes at 2.7 mV/ps turn a 7 mV threshold sigma into 2.2
       degrees of quadrature error that trim can't see.
     - high
     - Each stage ends in a copy of the input buffer's driver, banks on the inner nodes, equal
       loads on i, ib, q and qb (divider dummies and a stage-2 replica load in the core).
     - Now: rows lane_skew and lane_rise_fall with five mismatch samples at tt, ss and ff
       (the row's first figures came from runs without mismatch, which could not fail), and
       the quad bench's quadrature and duty rows with five samples at every corner.
   * - DR-5
     - A rise-fall difference common to the lane chains moves every output alike and the DCC
       can't correct it (5 ps at ss is 0.4% at 800 MHz).
     - medium
     - A budget line for it, and lane chains sized for equal rise and fall at ss.
     - Now: the lane bench's rise-fall difference at every corner (row lane_rise_fall). Later:
       rows duty_low and duty_high.
   * - DR-6
     - vdcc at 0 V at power-up cuts off the adjuster, so there is no clk8 and the sequencer
       never starts.
     - high
     - vdcc held at mid-supply while dcc_en is low, an unstarved leg in the adjuster, and an
       asynchronous reset that holds safe outputs without clk8.
     - Now: the power-up bench (vdcc at 0 V and at vdd, dcc_en low and high, 2 us without
       input), row powerup_clk8, and the logic's reset test in Icarus with and without clk8
       (row logic_reset).
   * - DR-7
     - band_fail is set at the range ends although the end band is right (ff at 500 MHz, ss
       at 800 MHz).
     - high
     - band_fail only when an end band, after the guard step, leaves filtered vctrl outside
       the window for the loss-of-lock count.
     - Now: logic bench cases at ss 800 MHz (band 0) and ff 500 MHz (band 7) that must lock,
       and at 400 MHz (ff) and 900 MHz (ss) that must set band_fail (row logic_bench).
   * - DR-8
     - A 30 degree start needs vctrl outside the window, where the model had no data.
     - medium
     - Delay and pump tables from 0 V to vdd, and a preset start vctrl per corner from the
       delay table.
     - Now: the line bench's table spans 0 V to vdd, the pump bench's and the model's fits
       likewise, and the loop bench starts from presets made from the line's table
       (``make presets``) and compares the model's response with the transistors' (row
       model_agreement).
   * - DR-9
     - At 800 MHz the edges see the 533 MHz ripple at three phases, so a short run reads 13 to
       25% low.
     - medium
     - The ripple's start phase is stepped by 20 degrees six times at 800 MHz, in phase and in
       anti-phase.
     - Now: the psij bench and the estimator's stepped-phase test.
   * - DR-10
     - The CI time budget summed to 281 core-minutes, 313 with the fault reruns.
     - medium
     - Quad runs from the preset band and vctrl, one decision a step, loop bench at 6
       minutes, fault reruns counted.
     - Now: each bench run's time in the signoff report of every CI run, and the CI run's
       total in the README.
   * - DR-11
     - The pump ripple was called an offset for trim, though at 1/40 it would be 3.5 degrees.
     - medium
     - Each edge crosses stage 1 during nearly the same half of the ripple, so only the
       detector and pump switching delay moves lock, a fraction of a degree.
     - Now: the loop bench's four-phase lock error with trim at 0, the model's detector and
       pump offset fitted at every corner, row quadrature_untrimmed (quad bench) and row
       model_agreement.
   * - R2-1
     - Equal band steps can meet the 25% overlap over the whole window and still leave a die
       1.2 times slower than typical at 800 MHz with no band locking inside 0.65 to 1.05 V, so
       the guard step moves across and back and gives up.
     - high
     - Adjacent bands must overlap within the inner taps too, at every corner.
     - Now: row inner_overlap (line bench, every corner), and the logic bench's die 1.2 times
       slower than typical at 800 MHz.
   * - R2-2
     - Two select bits give four codes, and the logic needs five comparisons from the sensor.
     - high
     - sel widened to three bits in simq_sense and simq_core, one table of codes and of the
       polarity of dec.
     - Now: the sensor bench (by hand) decides each code at tt, ss and ff, and the logic's
       three-bit sel port is driven through its bench.
   * - DR-12
     - The detector and the sensor's XOR read the mean of rise and fall delays, so the stage's
       rise minus fall difference (up to +7.3 ps at the 800 MHz presets, +28.6 and -31.5 ps
       across the window at ss), the i and ib skew and lane 0's chain skew are invisible to the
       trim.
     - high
     - The sensor reads lane 0's rising edges with an edge-set, edge-reset latch, and D must
       stay within 0.3% of the period at lock over the inner window.
     - Now: the quad bench (Q after I and QB after IB at every lane, duty of all sixteen
       outputs, five samples at every corner), and row line_rise_fall (line bench, figure
       rise_fall_pct at every corner).
   * - DR-13
     - Exchanging i and q at a symmetric XOR leaves its output unchanged, so 0.4 to 1.4 degrees
       of sensor offset stayed after the swap in three seeds at tt.
     - high
     - A swap that rotates the latch's inputs by one phase, so its measure becomes the exact
       negative about 50% while every later path keeps its offset.
     - Now: the sensor bench (by hand) finds each swap state's threshold and the residual of
       their mean at tt, ss and ff with three seeds, and the quad bench reads the sensor in
       both states on every sample and checks its decisions at the code (row quad_sensor_check).
   * - DR-14
     - With mismatch at ss the lanes' i-to-q skew reached 6.9 and 7.8 ps, while row lane_skew
       read 0.02 to 0.04 ps because it ran without mismatch.
     - high
     - Lane chains sized for a delay sigma of at most 0.6 ps at ss, and every row that rests on
       matching run with mismatch samples.
     - Now: rows lane_delay_sigma and lane_fall_sigma (lane_chain bench, 30 mismatch samples
       at ss), rows lane_skew and lane_rise_fall with five mismatch samples at tt, ss and ff on
       the core's full output load, and the quad bench.
   * - DR-15
     - At ss and 800 MHz vdcc still ramped after the bench's 100 cycles, i's duty was 46.1%,
       and ib and qb sat 12 degrees early while the lock row read 2.5 degrees.
     - high
     - vdcc preset to its settled value, runs that end once vctrl and vdcc are flat, all four
       rising phases and every output's duty reported, and the lock figure as the worst of Q
       after I and QB after IB. The DCC's bandwidth and duty step measured again.
     - Now: the loop bench at every corner and both rates, the vdcc presets made from the DCC
       bench (``make presets``), and the DCC bench's rerun on the present input buffer (by
       hand).
   * - DR-16
     - With the real input buffer in the path the worst output read 40.12 ps at ss and 500 MHz
       against 40 ps, the estimator read 42.4 ps, the line's share is 31 ps against 15, and
       the margin at tt is 0.03 ps.
     - high
     - The psij bench starts from a clean ck_in through the input buffer, the line and the
       lanes, and the line and input buffer are designed for supply rejection.
     - Now: row supply_jitter on the psij bench at tt, ss and ff and at 500 and 800 MHz, from a
       clean ck_in through 100 ohm and 20 fF into the input buffer, the line at its searched lock
       and all sixteen loaded lanes, with the estimator's share of each stage printed beside
       the transient. The row is pending with its figures.
   * - DR-17
     - The input buffer's complement path gives about 10 ps of i-to-ib skew at ff, -40 C and
       500 MHz, 1.8 degrees on QB after IB.
     - medium
     - i and ib cross within 0.2 degree at every corner, and the latch sensor's trim halves
       what is left.
     - Now: row inbuf_skew (inbuf bench, five mismatch samples at tt, ss and ff, 500 and
       800 MHz) and the quad bench, which measures QB after IB at every lane, and the
       input-buffer bench at the four crossings of the ranges (``make crossings``), which read
       1.59 to 2.74 degrees where it settled (``crossing_inbuf_settling``).
   * - DR-18
     - Releasing preset steps vctrl down by 46 to 95 mV, and the cold-start margin rested on the
       plan's table alone.
     - medium
     - The model takes the measured release step and DCC settling, and the pump is mended if
       the step moves the landing outside the inner taps.
     - Now: the model bench fits the release step at every corner and prints lock_us (row
       cold_start) and the worst landing vctrl of its 500 to 800 MHz sweep. On the 1.09 pF
       capacitor the step reads -47.5, -41.8 and -53.7 mV at tt, ss and ff, and the landing
       stays 133, 70 and 28 mV inside the inner taps (CI run of 2026-12-23 from 08:32 UTC,
       model fitted to the extracted line).
   * - DR-19
     - Three divide-by-two copies have four relative states and only one reads the error with
       the right sign, and a swap while they run can add or drop an edge.
     - high
     - The sensor is an edge-set, edge-reset latch with no divider and no stored state.
     - Now: the sensor bench starts from each latch state and switches the swap mid-run.
   * - DR-20
     - Comparing (q - i) with (ib - q) cancels the offset in the mean but lands the trim where
       one interval is off by 1.35 degrees for a 0.5% duty residual.
     - high
     - The latch's duty measures (q - i) + (qb - ib), and the rotation gives exactly its
       negative about 50%.
     - Now: the sensor bench plants a 4 ps offset on each input in turn in both states and
       compares the move of the mean threshold with the latch's definition.
   * - DR-21
     - The trim carries lane 0's chain mismatch into every lane, and a duty residual on i moves
       IB, which the quadrature budget had no line for.
     - high
     - Quadrature error defined as Q after I and QB after IB at every lane, the 180 degree
       relations left to the duty rows, and a chain sigma budget of 0.6 ps at ss.
     - Now: the quad bench and the lane rows with mismatch samples.
   * - DR-22
     - The untrimmed shares summed to 3.0 degrees against +2.8, and an end code set trim_fail.
     - high
     - D at most 0.3% of the period, the budget re-added inside -3.0 to +2.6 degrees, and
       trim_fail only when an end code's decision still points outward.
     - Now: row quadrature_untrimmed (quad bench), row line_rise_fall, and the logic bench's
       trim_fail cases with an end-code case that must not fail.
   * - DR-23
     - A live trim search on every quad sample takes 10 to 21 minutes a run, 150 to 315
       core-minutes in all.
     - medium
     - Each sample's run reads its sensor in both swap states, the logic searches on the model
       fitted to those readings, and the same run measures the chosen code. One live search
       in d_cosim at tt checks the code.
     - Now: the quad bench's time in each CI run's report (row quad_time in
       ``signoff/pending`` while it exceeds its share), and the trim_live bench, run by hand
       (``make trim_live``, about 30 minutes at tt), whose one run matched the model-guided
       code (0 LSB, tt, seed 1).
   * - DR-24
     - For a delay between T/2 and 3T/4 the latch reads too early where the XOR reads too late,
       so a band search on the latch walks to the slow end at ss and 800 MHz.
     - high
     - The band search decides on an XOR of lane 0's i and q under its own sel code (101), and
       the latch serves only the trim.
     - Now: the logic bench's cold starts at ss and 800 MHz from every starting band, and the
       sensor bench's sweep of q's delay from 0 to T with both readings' signs.
   * - DR-25
     - On the extraction of the first drawing the fastest stage read 511 ps at ss against the
       295 ps that 800 MHz needs, and two thirds of the schematic's 300 ps was the sharpening
       inverter, pre-driver and final driver, which no starving current shortens.
     - high
     - The line takes its first stage from the input buffer's pre-driver outputs (pre, preb),
       so the buffer's final stage leaves the locked quarter period, and i and ib carry copies
       of a stage's input switches. The stage and its replica are 1.6 times wider, the bank's
       unit is 18 fF, and the line is drawn from multi-finger clusters.
     - Now: row fast_stage on the extraction (``signoff/delay_line.toml``), and the line
       bench's range, overlap and false-lock rows on the extraction at every corner.
   * - DR-26
     - With the line fed from pre the DCC sets i's duty but not pre's, which sat 0.9 to 1.8%
       lower. At ss, 800 MHz and band 1 the stage's rise and fall difference read -1.88% of
       the period in the core, q and qb read 51.96 and 52.59% of duty without mismatch, six
       of six mismatch samples left q or qb above 51.5%, and the untrimmed quadrature of
       -3.6 degrees lay outside the trim's -3.2 to +2.8 (review decks, before the 1.6x stage).
     - high
     - A slow duty loop on lane 0's q and qb that steers the stage's pull-up balance, so that
       both duties sit at 50% and the rise and fall difference follows to zero. Until it is
       built the pull-up ratio centres the difference on the extraction.
     - Now: row line_rise_fall (line bench, extraction) and rows duty_low, duty_high and
       quadrature (quad bench, mismatch samples). Later: the q duty loop
       (``q_duty_loop`` in ``signoff/pending``).
   * - DR-27
     - Lane 0's two quadrature intervals differed by 0.79 degree at ss and 800 MHz, by 1.27
       degrees for each 1% of i's duty error, and by up to 2.33 degrees over six mismatch
       samples against 0.90 on the earlier path.
     - medium
     - The q duty loop of DR-26, and the quad bench reports both of lane 0's intervals.
     - Now: the quad bench's Q after I and QB after IB on every lane. Later: the q duty loop.
   * - DR-28
     - With 40 mV of anti-phase ripple at 533 MHz at ss and 800 MHz, lane 0's q edge moved
       44.5 ps peak to peak against 41.2 ps with the line fed from i, the line's share 23 ps
       against its 15 ps.
     - medium
     - The psij bench runs on the new path, with its per-stage shares, at every corner.
     - Now: row supply_jitter (psij bench, extraction).
   * - DR-29
     - pre's edges took 90 to 98 ps from 20 to 80% at ss against 51 to 59 ps on q, so the two
       stages see different input edges.
     - low
     - The input buffer's pre-driver is 1.5 times wider.
     - Now: the line bench's rise and fall row and the input-buffer bench.
   * - DR-30
     - The line bench read each point at its second edge. At ss, band 0 and 0.80 V the
       stage's rise less fall read -4.8 ps there and -29.5 ps at the ninth edge, because the
       switched-off bank plates drift for several cycles. Settled, D read -2.05 and -1.23% of
       the period at ss, -0.60% at tt and +1.80 and +2.00% at ff against the 1.155, 0.28 and
       0.27% reported, and the delay tables moved by about 6 ps.
     - high
     - Every figure of the line bench and of the model's delay table is read once the stage
       has run at least ten cycles after its last step and is flat by count. The presets
       and fits are made again from the settled tables.
     - Now: the line, line_inner and line_fast benches and the model's delay table read every
       point at least ten cycles after a step, once three successive cycles' rise and fall
       delays each lie within 0.01% of the period, and fail a point not flat within 40
       cycles; a unit test of the check on a drifting record. Row line_rise_fall reads
       1.005, 2.382 and 0.371% settled at tt, ss and ff (``signoff/pending``), and the presets
       were made again from the settled tables.
   * - DR-31
     - At ss, band 0, stage 1 the floating bottom plates of the off bank capacitors swing to
       -0.49 to -0.66 V each cycle, so the off switch conducts in reverse and its junction
       injects charge into the substrate.
     - high
     - Every off plate is held inside the rails at every corner, and the drawn line follows.
     - Later: the line bench prints the lowest and highest off-plate voltage over a settled
       cycle as a row (``bank_plates`` in ``signoff/pending``).
   * - DR-32
     - At ss the starved node was symmetric within 1.1 ps while the single-ended sharpening
       inverter added -15.8 ps, so one pull-up ratio centres D at one corner only. Cross-coupled
       inverters at the sharpener outputs cut the spread of D over the corners fourfold.
     - high
     - Cross-coupled inverters read the starved nodes, DCC_Q brings q's duty to i's, and the
       band table is centred again for the slower stage.
     - Later: rows line_rise_fall, duty_low, duty_high and quadrature, and range_high at ss
       on the extraction (``q_duty_loop`` and ``symmetric_stage`` in ``signoff/pending``).
   * - DR-33
     - At ff, sample 10002, code 0, Q after I read +0.84 degree and QB after IB -3.04 in every
       lane with q's duty at 52.7%. The intervals differ by the duty difference of i and q
       (3.6 degrees for each 1% at 800 MHz), which no trim code moves.
     - high
     - DCC_Q (DR-32). The quad bench prints both intervals of every lane and each interval's
       worst single edge beside its mean.
     - Now: the quad bench prints the mean and the worst single edge of Q after I and QB
       after IB at every lane. Later: DCC_Q, with rows quadrature and duty over five samples at every
       corner.
   * - DR-34
     - At ff, sample 10001, code -3 moved lane 0's mean error by 0.77 degree a code where the
       model expected 0.32, because the model's pump fit holds vctrl on an ideal source. The
       same fault makes the model's step response the faster one (model_agreement 21 to 57%).
     - high
     - The quad bench's search takes the transistors' own degrees per LSB from the run's
       code step. The model carries the pump's dump node and the steering nodes' charge
       sharing, fitted with vctrl on the loop capacitor.
     - Now: the settled quad bench (``make quad_settled``, outside CI) measures the
       transistors' degrees a code from its own code step and searches on the model scaled to
       it: -0.582 against the model's -0.366 at tt and -0.496 against -0.336 at ff
       (``trim_model_gain`` in ``signoff/pending``). Later: the pump's large-signal model and row model_agreement.
   * - DR-35
     - 24 cycles after a swap the filtered reading had covered 56 to 65% of the step (the
       circuit's poles lie near 24 and 4 ns, where the model carries 8 and 12 ns), so the
       offsets that set the code were mostly filter lag.
     - high
     - The logic's default settle count covers five time constants of the slower pole at
       800 MHz (12 cycles of clk8), and the quad bench takes settled sensor readings. The
       model takes the circuit's poles.
     - Now: TIMING resets to 0x0040070C (12 settle cycles), read by the logic bench's register
       case, and the model bench's cold start at tt reads 7.239 us with it. The settled quad bench takes its trim-0 readings from the latch's means, which
       equal the settled filter outputs within 0.05 degree on the nominal runs, and checks
       decisions only once the filters lie within 0.05 degree of them; CI's quad bench
       still reads at its cycle counts (``quad_settling``). Later: the model's filter poles.
   * - DR-36
     - The sensor bench's ramp moved 0.3 degree a decision against a filter delay of 2.3
       decisions and was centred on the balanced threshold instead of the running zero, so it
       reported a decision held 1.5 degrees either side where the comparator alone flips
       within 0.6 mV.
     - medium
     - The ramp spans 3 degrees either side of the running zero over at least 40 decisions,
       or holds each point for 10 decisions.
     - Later: the sensor bench's thresholds in both swap states at every corner
       (``sense_comparator`` in ``signoff/pending``).
   * - DR-37
     - The count of outside readings was cleared whenever the other tap's dwell read inside,
       so with vctrl above the window a loss count of 8 gave 96 events, 32 gave 24, and 33 or
       64 gave none. band_fail never fired either.
     - high
     - Each window tap keeps its own count of outside readings, cleared only by an inside
       reading at that tap.
     - Now: logic bench cases at loss counts 8, 32, 33 and 255 with vctrl above and below the
       window, after a lock (lol) and at an end band before the first lock (band_fail), row
       logic_bench.
   * - DR-38
     - band, trim, t0 and t1 crossed to pclk through synchronisers bit by bit, so a read of
       TRIM while the code steps from 0111 to 1000 can return a code that was never set.
     - medium
     - The codes are held on clk8 from band_done and trim_done and taken on pclk together when
       the event arrives.
     - Now: with a metastability model in every synchroniser, the logic bench reads TRIM on
       every pclk cycle through a trim search and requires the reads to follow the codes set,
       in order (row logic_bench).
   * - DR-39
     - The watchdog's 50 pclk cycles against a heartbeat half period of 128 ns at 500 MHz
       trip for pclk above about 390 MHz.
     - medium
     - A Gray-coded heartbeat that steps every 4 clk8 cycles, and a stated pclk range of 25 to
       200 MHz.
     - Now: logic bench cases at 200 and 400 MHz with a 500 MHz input and at 25 MHz with an
       800 MHz input set no clk_missing, and a stopped clk8 sets it (row logic_bench).
   * - DR-40
     - The trim DAC's sign is one sink mirrored through its own pfet leg, so the step from
       code -1 to 0 ranged from -1.04 to -0.02 LSB under mismatch, a dead code at ff sample 3.
     - medium
     - Offset binary, a constant sink of eight units against fifteen switched source units.
     - Later: the pump bench prints every code's step with mismatch at every corner, and the
       model takes the table (``trim_dac_carry`` in ``signoff/pending``).
   * - DR-41
     - A starved stage's delay follows the difference of its two rails. One stage read 34 to
       35 ps peak to peak with 40 mV of anti-phase ripple at tt and 500 MHz and 1 to 2 ps in
       phase, and the floor nfets' gates on raw vdd add about 22%. A 10 ohm, 150 pF filtered
       rail cut the two stages to 7.4 and 9.3 ps.
     - high
     - The input buffer and the line run from a filtered rail, vddl, with every starving and
       floor bias referred to the rail that its stage starves against.
     - Later: row supply_jitter at every corner with each stage's share, and power and range
       on vddl (``simq:spec:supply_jitter`` and ``line_supply_share`` in ``signoff/pending``).
   * - DR-42
     - The untrimmed figure was taken over 36 cycles that spanned both swap states and the
       trimmed one over 21 cycles in swap 0, so the two rows could not be compared.
     - medium
     - Windows of equal length in the same swap state before and after trim.
     - Now: the quad bench reads before and after trim over windows of 12 cycles in swap 0
       (rows quadrature and quadrature_untrimmed).
   * - DR-43
     - Taking the worst error from interval means instead of every edge, and duty from each
       output's mean instead of each cycle's extremes, both passed the quad measurement's 34
       tests, and a window missing one q edge passed the edge count.
     - medium
     - Tests with unequal values on every edge and cycle, in both orders, and a missing edge
       that must fail.
     - Now: ``tests/test_quad_measure.py`` with the worst error of every edge, duty from each
       cycle's extremes with unequal values in both orders, and a window missing one q edge,
       which fails.
   * - DR-44
     - The logic bench closed its loops around fits made on 2026-12-22 with a 1.71 pF loop
       capacitor and the earlier line, where the design has 1.09 pF and the extracted,
       resized line.
     - medium
     - The fits record a digest of every file they were made from, a test fails when those
       differ from the tree, and ``make fits`` makes them again on the extracted line.
     - Now: ``tests/test_fits_current.py`` fails on a fit whose record differs from the tree,
       lacks a file or is garbled, and ``load_fit`` refuses a fit without its view and record.
       The fits were made again with ``make fits`` on the extracted line.
   * - DR-45
     - The psij and input-buffer benches hold vctrl and vdcc on ideal sources, with vdcc
       taken from the DCC bench 20 to 25 mV above the core's settled level, so the ripple's
       path through the pump and integrators is missing.
     - medium
     - Each control voltage sits on its own capacitor with its pump or integrator in place,
       started at the core's settled value.
     - Now: the input-buffer bench holds vdcc on the duty integrator's own capacitor, driven
       from lane 0's loaded i and ib and started at the core's settled level, and reads once
       vdcc and the adjuster's bias are flat by count (row inbuf_skew). Later: the psij bench,
       which still holds vctrl and vdcc on ideal sources, and vctrl in the input-buffer bench.
   * - DR-46
     - The loop bench exited 0 without step_error_pct when its model part crashed, the fits
       made on the extraction said "schematic", and by-hand quad runs took the schematic line
       with the extraction's presets and did not lock at ff.
     - medium
     - A crash fails its run, every fit names the view it was simulated from, and a by-hand
       run takes the same line view as its presets.
     - Now: the loop bench exits non-zero after its transistor figures when its model part
       raises or its fit is garbled (``tests/test_loop_bench.py``), every fit reads its view
       from the netlist it simulated, and ``make loop`` takes the extraction and checks it
       against the presets' view. By-hand settled quad runs take signoff's header and the extraction, as their presets.
   * - DR-47
     - The benches took 180 to 217 core-minutes under an 8-way load, and a fresh clone run on
       two cores passed in 116.3 of its 120 minutes before the rj and flow benches existed.
     - high
     - Under 150 core-minutes by the 8-core report: the quad and loop runs start their slow
       nodes at the core's settled values, the band-weight fault aims at a short bench, and
       no bench reads more cycles than its settling needs.
     - Now: the README's table of bench times from the last CI run's report, and
       ``ci_time`` in ``signoff/pending`` while the whole is over 150 core-minutes.
   * - DR-48
     - With cross-coupled inverters reading the starved nodes, one control of both halves'
       pull-up shifts both crossings of q alike, so only the mean delay moves and vctrl takes
       it back. A 0.5% offset ramps such an integrator to a rail at about 60 mV/us.
     - high
     - vdq sets half a's pull-up against half b's, and the model and the line bench carry it.
     - Later: the line bench's sweep of q's duty against vdq at every corner, and vdq settling
       from its preset in the loop bench (``q_duty_loop`` in ``signoff/pending``).
   * - DR-49
     - Two integrators that each hold 50% leave D at the difference of their residuals. 0.4%
       each way is 1.44 degrees of half-difference against a 0.2 degree share, and two copies
       differ by about 1% of duty at 3 sigma.
     - high
     - DCC_Q integrates the difference of lane 0's q and qb duty and its i and ib duty through
       one pair of current sources, with a residual of at most 0.11% of the period at 3 sigma.
     - Later: rows quadrature and duty with five samples at every corner, and DCC_Q's residual
       in the quad bench (``q_duty_loop``).
   * - DR-50
     - The fastest band reached 295 ps at ss only at the top of the window, so 800 MHz locks
       above the 1.05 V tap, and ff at 500 MHz locks near 0.64 V, below the 0.65 V tap.
     - medium
     - The range targets stand at the inner taps (295 ps at ss at 1.05 V, 530 ps at ff at
       0.65 V), and the line bench reports the lock vctrl at 500 and 800 MHz.
     - Later: the line bench's lock vctrl figures and rows range_low and range_high
       (``symmetric_stage``).
   * - DR-51
     - Each mismatch sample settles its own vdq and vdcc, with a time constant of 64 to 138
       cycles at the DCC's bandwidth, 32 to 69 core-minutes over fifteen samples. The settled
       quad bench confirmed it: 357 cycles for one sample at tt, and both ff samples stopped
       at their caps with vdcc still moving.
     - high
     - A fast mode of the DCC and DCC_Q set by the logic during the duty step (dcc_fast), in
       which the benches start.
     - Later: the quad bench's cycle counts and the README's bench times, and the cold start
       with the fast mode (``quad_settling`` in ``signoff/pending``).
   * - DR-52
     - At ff, sample 10001, after trim every interval's mean was within 0.88 degree while its
       worst single edge read 1.84, about a degree of edge-to-edge spread of unknown source.
     - medium
     - Find the spread's period and remove it at the block that makes it. The row keeps the
       worst single edge.
     - Now: the quad bench prints each interval's worst edge beside its mean. Later: the
       spread's period and source (``edge_spread`` in ``signoff/pending``).
   * - slow_cold
     - At ss, 1.71 V, -40 C and 800 MHz the band step reads bands 4 to 7 early, so the search
       leaves band 0.
     - high
     - None yet, after four attempts.
     - Now: the crossings' band step and cold-start rows.
   * - slow_cold start
     - At ss, 1.71 V, -40 C and 800 MHz a 60% input leaves i static before enable, and the
       loop settles too slowly.
     - high
     - None yet.
     - Now: the datasheet's duty row and Limitations.
