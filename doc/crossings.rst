Crossings
=========

The sign-off corners pair the slow process with 1.71 V, 125 C and the kit's resistors and
capacitors high, and the fast process with 1.89 V, -40 C and them low. The specification's
ranges (1.71 to 1.89 V, -40 to 125 C) also allow the four crossings below, at which each
block's shortest bench was run once, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high, as at ss
   * - fast_hot_low_supply
     - ff
     - 1.71 V
     - 125 C
     - low, as at ff
   * - slow_passives_low
     - ss
     - 1.71 V
     - 125 C
     - low
   * - fast_passives_high
     - ff
     - 1.89 V
     - -40 C
     - high

Runs
----

``make crossings`` runs ``benches/crossings.py``, three jobs at a time unless ``--jobs`` says
otherwise, and writes every figure of every run to ``doc/crossings.csv`` beside the limit of
the row that carries it. Where ``signoff sim`` made the run, the status column holds its own
verdict on the row ("no verdict" for rows with mismatch samples, which it skips without
them). The runs that it can't make, the passive swaps and the benches run by hand, are marked
"not judged", and their misses in the table below were labelled by reading each figure
against its row's limit. The figures below come from its run of 2026-12-24 from 07:29 UTC at
commit 6dc45fa, which took 21 minutes with five jobs at a time and gave every figure of the
run from 06:25 UTC at commit e8f9b8e again unchanged. The line ran on its extraction (Magic, capacitance only) and every other block on its
schematic. The benches that ``signoff/simq.toml`` holds ran under ``signoff sim`` with
``--at vdd`` and ``--at temp`` and no mismatch samples. At the two passive swaps, which signoff sim can't set, the same
bench command ran with signoff's cells from its run at the same process and a header that
differs from the corner's own only in the kit's res and cap files. The benches run by hand
took the supply, temperature and passive corner on their command lines.

At slow_cold the script also holds the whole transistor core in the calibration's band step
(preset, sel 101, dcc_en high) at 800 MHz, one run for each band from 1 to 7, and reads it
once vctrl, vdcc and the sensor's XOR filters are flat by count. It also runs the model
bench there, whose cold start at every rate from 500 to 800 MHz goes through the band
search, acquire, guard and trim with the logic in Icarus. These rows are the project's own,
and the script judges them itself. At every band q must make one rising edge per rising
edge of i, and qb per ib. At bands 4 and 2 the sensor must read late (dec 1) at half of its
decisions or more, because band 0 alone reaches 800 MHz at slow_cold. The cold start must
lock at 500 and at 800 MHz. These runs come from ``make crossings`` with ``--benches
band_step_1`` to ``band_step_7`` and ``model`` at slow_cold (2026-12-24 from 22:02 UTC at commit 698529c, six jobs at a time, the last hour beside a CI run), and their figures
stand in ``doc/crossings_calibration.csv``.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Netlist
     - Minutes a crossing
   * - simq_bias
     - ``benches/deck.py benches/bias.sp``
     - schematic
     - 0.1
   * - simq_inbuf
     - inbuf, both rates, no mismatch
     - schematic, with the extracted line
     - 0.9 to 2.6
   * - simq_dcc
     - ``benches/dcc.py``, 40 and 60% inputs at 500 and 800 MHz
     - schematic
     - 11.3 to 12.8
   * - simq_delay_line
     - line
     - extracted line
     - 4.0 to 5.4
   * - simq_detector, simq_charge_pump
     - ``benches/pump.py``
     - schematic
     - 0.6 to 2.6
   * - simq_sense
     - ``benches/sense.py``, thresholds of both swap states, seed 1, 800 MHz
     - schematic
     - 1.0 to 1.5
   * - simq_lane_buffer
     - lane, no mismatch
     - schematic
     - 0.1
   * - simq_div8
     - powerup
     - schematic
     - 1.6 to 2.2
   * - simq_core, band step
     - ``benches/band_step.py``, slow_cold only, 800 MHz, bands 1 to 7
     - schematic, with the extracted line
     - 44 to 61, each band a run
   * - simq_core, cold start
     - model, slow_cold only
     - sampled model fitted to the schematic blocks and the extracted line
     - 5.9, to its stop

Results
-------

The calibration fails at slow_cold at 800 MHz, so the block does not lock there. Held in the band step at 800 MHz, the sensor read
late at all 15 decisions at bands 1, 2 and 3 and at none at bands 5, 6 and 7, where q still
made one rising edge per i edge, at 126 to 127 degrees. Band 4's filters did not go flat
within the bench's 800-cycle cap, so its rows failed, and the last 15 decisions of its
waveform, read by hand, were all early.
At bands 4 to 7 the XOR filter sat 230 to 425 mV above the XNOR filter, the late sign,
but both below the n-input comparator's threshold, so the comparator is the likelier cause
(``doc/failures.rst``). Since that run the bench holds the four filter nodes to 3 mV a block
(vctrl and vdcc still to 1 mV), under which band 4's saved waveform is flat after 360 cycles
and reads one q edge per i edge and no late decision. The search from band 4 therefore walks to the slow end, away from band 0, the
only band that locks at 800 MHz there. The model bench stopped in its input-buffer duty fit
(``crossing_inbuf_stall``), so the cold-start rows have no figure and fail. Four attempts at
a mend failed (``doc/failures.rst``), and the fault stands in ``signoff/pending``
(``crossing_band_search``).

The line held every range row at every crossing. Its lowest f_high_mhz was 844.5 MHz at
slow_cold and its highest f_low_mhz 359.6 MHz at fast_passives_high, band_overlap stayed at
74.1% or more and false_lock_margin at 14.96% or more (slow_cold). The power-up bench gave 6
clk8 edges at every crossing. The blocks below stopped working or missed a row.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Cause
   * - simq_core, band step and cold start
     - slow_cold
     - the sensor reads early at bands 5, 6 and 7 (decision_share 0), band 4 is not flat within
       800 cycles and its last 15 decisions read early, and the cold start gives no figure
     - q comes out late but distorted, the filters sit below the n-input comparator's
       threshold, and the model bench stops in its input-buffer fit
   * - simq_bias (and every block it feeds)
     - all four
     - reference current 12.9, 30.1, 32.3 and 12.5 uA at slow_cold, fast_hot_low_supply,
       slow_passives_low and fast_passives_high, against 20.0 to 20.3 uA at tt, ss and ff
     - the beta multiplier's current falls with the resistor and rises with temperature, and
       only the sign-off corners pair the two so that they cancel
   * - loop (model)
     - fast_passives_high
     - bw_ratio_min 0.0074 and bw_ratio_max 0.0092 against at least 0.01 (bandwidth_low)
     - the pump current follows the bias current (fitted 48 to 107 uA), and the loop
       capacitor is at its high corner
   * - loop (model)
     - slow_passives_low
     - bw_ratio_min 0.060 and bw_ratio_max 0.088 against at most 0.05 (bandwidth_high), the
       step response ringing at 17 of 31 rates
     - as above, with the pump at 246 to 326 uA and the capacitor at its low corner
   * - loop (model)
     - fast_hot_low_supply
     - bw_ratio_min 0.0566 and bw_ratio_max 0.0694 against at most 0.05 (bandwidth_high),
       ringing at 30 of 31 rates; cold start 7.847 us, ending at trim code 7 with a fitted
       detector offset of 5.28 degrees
     - the pump at 163 to 318 uA with the bias at 30.1 uA; the offset's cause was not found
   * - loop (transistors)
     - slow_cold
     - the closed loop at band 0, run by hand from a trim step outside ``make crossings``,
       settles too slowly for the bandwidth floor (bandwidth_low) at 800 MHz; the model
       bench gives no figure there
     - the pump current follows the bias current, 12.9 uA there, with the loop capacitor at
       its high corner, as at fast_passives_high
   * - simq_dcc
     - fast_hot_low_supply
     - lane 0's i at 48.31% from a 40% input and 51.88% from a 60% input at 500 MHz
     - the adjuster runs out of range (vdcc 1.24 and 0.47 V, the duty no longer moving)
   * - simq_dcc
     - slow_passives_low
     - i at 51.95% from a 60% input at 500 MHz
     - as above, vdcc at 0.48 V
   * - simq_dcc
     - fast_passives_high
     - a 40% input at 500 MHz settles 1056 ns after enable (f_bw/f_in 1/1160), past the
       1.0 us duty wait
     - the DCC's current follows the bias current, 12.5 uA here
   * - simq_dcc
     - slow_cold
     - the 40%, 500 MHz case gave no figure (the bench failed), and i read 48.86 to 49.55%
       in the other cases
     - the bench's fit needs a larger starting error, and the lanes' rise and fall
       difference below shortens every output
   * - simq_lane_buffer
     - slow_cold
     - lane_rise_fall 8.406 ps against 5 ps
     - the chain is balanced at ss and 125 C, and its pfets lose more drive at -40 C
   * - simq_delay_line
     - all four
     - line_rise_fall 1.972, 1.558, 0.806 and 1.547% against 0.3%
     - as at every sign-off corner
   * - simq_inbuf
     - slow_cold
     - at 800 MHz with vdcc held, i toggles only at 0.7 and 0.9 V with a 45% input and not
       at 0.9 V with a 55% input (the model bench's duty fit, which then stopped); at 800 MHz
       a 60% input fails to start the block, since before enable i stays static with vdcc at
       its mid-supply preset, so clk8 never runs and the sequencer never enables the DCC
     - likely the stall known at ss and 125 C, where the weak edge's floor current can't finish
       the adjusted node's ramp in a half period; not checked at -40 C
   * - simq_inbuf
     - all four
     - inbuf_skew 1.79 and 2.74 degrees at 800 MHz at slow_cold and fast_hot_low_supply,
       1.59 degrees at fast_passives_high, against 0.2 degree
     - as at every sign-off corner, larger at low supply and 125 C
   * - simq_inbuf
     - slow_cold, fast_hot_low_supply (500 MHz), slow_passives_low (800 MHz)
     - the bench failed, vdcc not flat within its 40 cycles
     - the bench starts vdcc at the sign-off corner's settled level; with a 200-cycle cap
       (a copy outside the tree) vdcc went flat after 49 to 87 cycles and the skew read 1.14
       to 1.72 degrees
   * - simq_sense
     - slow_passives_low
     - residual -1.389 degrees (swap 0 offset -2.768 degrees) at seed 1, against -0.871
       (-2.334) at ss with the same seed (by hand, 06:20 UTC)
     - not found; the latch's filters are the block's only resistors and capacitors

The loop rows come from the model bench, which is no block bench and is not part of
``make crossings``. It was run by hand at the two passive swaps (2026-12-24 from 07:02
UTC), with the same kind of header and the blocks' netlists with the extracted line, and its
model was fitted to block simulations at that crossing. It was also run under signoff sim
at fast_hot_low_supply and slow_cold (from 07:15 UTC), and at slow_cold it stopped in its
input-buffer fit, which gave the stuck input buffer above. The pump bench stayed monotonic with
an up and down mismatch of 0.16 to 1.38% over the inner taps at every crossing, and its trim
LSB read 0.415 to 0.465% of the pump current. Its reference is an ideal 20 uA, so its
figures leave out the bias current's spread.
