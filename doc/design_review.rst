Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working
concrete cases by reading and recomputing. A second reading of the plan and the
specification added two cases (R2-1 and R2-2). The first transistor loop was then read at a
review of its netlists, benches and waveforms with five diagnostic runs, and the revised plan
by one more reviewer (DR-12 to DR-24). Feeding the line from the input buffer's pre-driver,
taken when the first drawing of the line came out too slow (DR-25), was read by one more
reviewer on its netlists with runs of that reviewer's own decks (DR-26 to DR-29). The table keeps each finding with its failing
case, severity, the fix taken, and the test or run that covers it. "Now" marks a test or
run that exists in this tree; "later" marks one that comes with a part not yet built, and
that part is listed in ``signoff/pending``. The line, psij, power, loop, lane, lane_chain,
input-buffer, power-up, model, logic and quad benches run in CI through ``signoff run``, with
the drawn line's DRC, LVS and fast-stage bench, and the estimator's, model's
and logic's tests through pytest. The bias, input buffer, DCC, pump and sensor benches run by
hand with ``make blocks`` and ``make sense``, and the trim_live bench with ``make trim_live``.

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
       800 MHz) and the quad bench, which measures QB after IB at every lane. Later: the
       input-buffer bench at the crossings of the ranges (``crossings`` in ``signoff/pending``).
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
