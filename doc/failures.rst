Design failures
===============

Each entry is a failure met while the first transistor loop was built, with its cause and
its fix. Figures come from the schematic (transistors with estimated wire loads) at the
corner named, measured by the block benches run by hand while each block was designed
(``make blocks``, ``make line``, ``benches/psij.py`` and ``benches/loop.py``) on 2026-12-21.

Bias
----

Pfet consumers ran low
   The first pfet consumer mirror read 19.56 uA against 20.03 uA for the nfet mirror at tt
   (2.3% low). The core's nfet copy has its drain at vbp (about 0.5 V) while the diode's
   drain is near 0.79 V, and the L = 1 um device's output conductance cost the copy current.
   The copy was widened to W = 4.1 um, which brought the two within 0.5% at tt, ss and ff and
   within 1.8% at ss, 1.71 V, -40 C.

Start-up overshoot
   With a W = 1 um kick device and a W = 1 um sense device, the mirrored current overshot to
   174% at tt and 224% at ff after pd fell, because the kick held vbp at 0.22 V until vbn
   reached about 0.6 V. The sense device was widened to 2 um and the kick cut to 0.42 um,
   which brought the peak to 101 to 152% with start-up within 151 ns.

Benches
-------

A figure name read as an ngspice error
   The ngspice runner rejected every log line containing "error", so a figure named
   ``wait_error_n_pct`` failed its run. The runner now passes over lines that are printed
   figures and still fails on the simulator's own error lines.

A loop deck did not end after its control block
   The first loop deck held a ``.tran`` line beside a ``.control`` block with ``run``. In
   batch mode ngspice was still busy 7 minutes after the control block had written its
   waveforms, and the run had to be stopped. The analysis now stands only inside the control
   block, which ends with ``quit``.

A dummy subcircuit lost from the cell netlists
   The sensor's input load on lanes 1 to 3 first stood as its own subcircuit beside the sensor
   in its file, used by the core alone. The cell netlists that sign-off hands the benches keep
   only each cell's subcircuit and those it calls, so in CI the power, loop and quad decks
   stopped on an unknown subcircuit, while runs by hand, which include the whole files, did not.
   The core now places copies of the sensor's input slots (``simq_sense_front``), which the
   sensor itself calls, and the power bench was run by hand on the pruned netlists.

A bench that stopped on its model
   The loop bench exited with an error where the model's own fit failed (ff, 500 MHz), and so
   discarded the lock figures that the transistors had already given. The model's part now
   prints no ``step_error_pct`` and the transistor figures stand.

Delay tables that followed the band measured before
   The model bench first measured each band's delay table in a run of its own. The delay run
   seeds each band's first period from the band before it, so a band measured alone started
   from 750 ps and its fastest point ran at a period up to 6% away (band 4, ff, extracted
   line). Its table moved by up to 1.1%, and bw_ratio_min and bw_ratio_max by +0.9% and
   -0.6%. Points whose measurement period differed by only 0.1% moved by 0.4 to 0.6% (band 7,
   0.5 to 0.7 V), so the table carries about half a percent of numerical spread at each point,
   and the rows about 1% through its slope. The bands are still measured one at a time, and
   the comparison stands in the bench's before and after figures.

Committed fits in place of the model bench's own
   To cut CI's cost, the model bench was made to take its block parts and its delay and pump
   tables from the committed fits (``make fits``) wherever every file a part simulates still had
   its recorded digest. It took 18 s at ff in place of 10 to 12 minutes, and the planted
   loop-capacitor fault, which changes the pump's netlist, measured the pump's six parts again in
   115 s at tt and read bw_ratio_max 0.076. Against the per-band tables of the CI run of
   2026-12-23 from 21:31 UTC (extracted line), bw_ratio_min read 0.02143, 0.02731 and 0.01323 at
   tt, ss and ff in place of 0.02154, 0.02731 and 0.01293, and bw_ratio_max 0.02934, 0.04166 and
   0.01845 in place of 0.02851, 0.0391 and 0.01827, with lock_us at 7.239 us (signoff sim,
   2026-12-24), because the two delay tables differ by up to 5.6 ps (1.1%) at ff. The change was
   undone, because the specification has the model take its parameters from block simulations
   that CI makes at the same corner, and a committed fit is made by hand. The quad bench's trial
   of the same kind is under Quadrature bench.

Planted faults with idle cores
   In the CI run of 2026-12-25 from 06:34 UTC (commit a64e6a8) the three planted faults took
   2356 s after the specification's 4953 s. The loop-capacitor
   fault's three model runs (1142 to 1454 s) and the band-weight fault's three inner line runs
   (362 to 566 s) each had most of the eight cores idle beside them. The model bench now
   measures band 4's tables and the switched pump in processes of their own beside its other
   parts, and each later round of bands at once, with the two bands that the search may try
   after each. At tt by hand (schematic line, 2026-12-25) it took 3.6 minutes in place of 8.2,
   with the same fit and figures. The inner line bench runs bands 0 to 3 and 4 to 7 as two
   processes; at ss by hand (extracted line) it read inner_overlap_pct 72.11 and
   tap_rise_fall_pct 2.402 as the run of all eight bands in one process did, in 279 settled
   cycles against 256 (eight processes of one band each took 417 cycles and read 72.58 and
   2.398, because each band then starts with no band before it to guess its periods from).
   In the CI run of 2026-12-25 from 13:00 UTC (commit 691a866) the planted faults took 1108 s
   after the specification's 5172 s, the loop-capacitor fault's model runs 397 to 722 s and the
   band-weight fault's inner line runs 226 to 310 s, and the whole run 105.3 minutes. Every
   row of the model bench and the inner line bench read the same as in the CI run of
   2026-12-24 from 07:52 UTC, when each ran in one process. Memory in use reached about 19.4
   GB of the machine's 24 while the three model runs measured their bands at once beside the
   rj and loop runs, since each process that measures a band keeps up to 2.3 GB.
   The faults' runs go side by side, at most two of one fault at a time: in the CI run of
   2026-12-25 from 19:06 UTC (commit 7a2c1f3) the logic fault, two model runs and two inner
   line runs started together, and the model run at ff waited for the one at ss, so the
   faults took 537 s.

Every band's tables at once in the model bench
   A trial measured all eight bands' delay and pump tables and the preset's release in six
   worker processes from the start, in place of band 4 first and then each round of the
   search. At ss and ff (signoff sim, 2026-12-25 from 20:12 UTC, two runs on the extracted
   line) every figure read as in CI and both runs took 4.6 minutes, but 28 minutes of CPU,
   and memory in use reached 13.3 GB, up to 1.3 GB a band process. With two faulted model
   runs at a time beside the inner line runs the faults would be bound by the cores, for a
   saving of about 1.5 minutes, against one to three more bands a corner in the
   specification's runs and half as much memory again while every core is busy. It was not
   kept.

The rj bench's own time-out
   On a slower machine the rj bench's kicked and noiseless runs at ss passed the 1800 s that
   the project's ngspice runner allows a run by default, so the bench gave no figure there
   while signoff's own limit for the run (30 minutes times the configuration's patience of 2)
   had not been reached. The rj bench now gives its runs 3600 s, and signoff's limit bounds
   the run.

An idle first cycle charged vdcc
   With the duty integrator in the input-buffer bench, the input's first edge came a period
   after the start, and for that period the DCC sourced its full current into vdcc, which rose
   8 to 12 mV above its start (ss, 800 and 500 MHz). The input now toggles from the start, and
   vdcc stays within 2 mV of it.

CI beside the crossings' band step runs
   Two runs of ``.ci/run`` on 2026-12-24 shared the machine with the crossings' band step
   runs at slow_cold, about 1 GB each. In the first (from 22:08 UTC) memory ran out and the
   kernel ended one of the line bench's processes, so that run was stopped. In the second
   (from 22:53 UTC) the model bench at tt and one quad sample at ff passed signoff's
   30-minute time-out while the band steps ran beside them, so their rows gave no value.
   Neither was a fault of the design. CI was run again alone.

Delay line
----------

Node name collision
   In the first netlist the input nfet's source node carried the inner node's name, so q
   never toggled. The middle nodes were renamed.

Bias copy miswired
   The copy of the vctrl nfet stood in parallel with the copy of the switch, so vpc sat at
   1.46 V, the pull-up was cut off and the latch held the node low. The copy was rewired as a
   series stack like the stage's own pull-down.

Pull-up did not track the pull-down
   A separate pfet floor with its gate at vss gave up to 215 ps of rise and fall difference
   at ss in band 7. The pull-up is now mirrored from a copy of the whole pull-down (vctrl
   nfet, floor and switch), which tracks over corners.

Delay flat, then steep
   The vctrl nfet turns on only near 0.68 V, so the delay was flat below 0.65 V and steep in
   mid-window (294 ps/V at band 0). A wide vctrl nfet with a res_high_po resistor under it
   spreads the slope over the window. A pfet level shifter on vctrl and a mirrored
   voltage-to-current converter were tried first and dropped, because each needed about
   1 V or more of pfet gate voltage.

Rise and fall difference no ratio could cancel
   The wide pfet's drain charge jumps onto the inner node at every rising edge, which gave
   about -25 ps of rise and fall difference at band 0 for every band. A 12 fF MIM capacitor
   on the pull-down node, and a 1.2 times wider vctrl nfet in the bias copy, brought it to
   about 1% of the period.

Delay line supply jitter, three attempts
   The psij bench first gave 52.3 ps (tt) and 54.1 ps (ss) at 500 MHz, anti-phase ripple,
   against the 40 ps row. The estimator's stage shares showed the fixed driver's own supply
   sensitivity (about 17 ps an edge), vpc moving with vss under the ripple, and the
   falling edge's capacitance returned to vss. Attempt 1 decoupled vpc to vdd with 2 pF,
   returned half of each band weight to vdd through pfet switches, moved the pull-down
   capacitor to vdd at 24 fF, added 12 fF on the pull-up nodes and cut the latch to
   L = 0.15 um. The stage then stopped switching near the current floor (the short latch held
   the inner node), and band span fell to 1.28 at ff. Attempt 2 kept the decoupling and the
   split bank, restored the latch to L = 0.5 um and the pull-down capacitor to 12 fF and
   dropped the pull-up capacitors: 39.82 ps at ss and 39.97 ps at tt, every line row met.
   Attempt 3 (18 fF pull-down capacitor) gained 0.2 ps but tripled the rise and fall
   difference at lock, so attempt 2 was kept. The line's share stays near 31 ps against its
   15 ps budget.

Rise and fall difference at the lock point
   The line bench now reports the stage's rise minus fall delay D at the lock point as a share
   of the period, over every band and inner-window point that locks between 500 and 800 MHz.
   Run on the schematic under ``signoff sim`` at each corner on 2026-12-21 (sense gate no
   longer on the clock load), it reads 0.73% at tt (band 2, 1.05 V, 760 MHz), 0.56% at ss
   (band 0, 0.90 V, 761 MHz) and 0.63% at ff (band 5, 1.05 V, 750 MHz) against the 0.3%
   row. At tt and ff, in the bands that lock in range, D runs from -3 to -8 ps at 0.65 V to
   +6 to +10 ps at 1.05 V, so the pull-up follows the degenerated pull-down in level but not
   in slope over vctrl. At ss the fast bands sit at +4 to +8 ps across the window. A replica
   ratio only shifts D, and a swing of up to 18 ps can't fit inside the 3.75 ps either side
   that 0.3% allows at 800 MHz, so the pull-up bias must follow the pull-down's slope over
   vctrl before the ratio is set. The line is not changed yet and the row stays pending.

Stages with both edges from starved pull-downs, two attempts
   Both were run on the schematic at tt (1.8 V, 27 C) on 2026-12-22 with the line bench's
   loads and lock-period runs, at bands 0, 3 and 7 and vctrl from 0.5 to 1.8 V. Attempt 1
   removed the pull-up bias and put a cross-coupled pfet in series with each half's input
   pfet, so that one half's starved fall makes the other half's rise. The pfet must charge
   the band bank and the driver's input, so the rise carried a fixed part that the starved
   fall did not: D read +125 to +131 ps at band 0 with a 4 um pfet, and with 16 um (24 um
   input pfet) it ran from -22 ps at 0.5 V to +30 ps at 1.2 V in band 0 and to +120 ps in
   band 7, while the larger pfets cut the fastest band to 615 MHz. Attempt 2 kept the banked
   nodes as precharged timing nodes and set a NAND set-reset latch with them, which drives
   the output drivers. D then held at -40 ps within 3 ps over vctrl in band 0 and within
   about 12 ps over bands 0 to 7, because each output edge follows one starved fall through
   the same latch, but the latch's second gate stays in the falling edge (-2.8% of the
   period at band 0), and the added gates cut the fastest band to 728 MHz at tt. At ss and
   ff (bands 0 and 3) D held at -62 and -33 ps within 6 ps over vctrl and band, so it
   follows the corner's gate delay, while the fastest band reached only 571 MHz at ss.
   Neither went in. The latch stage would need a fixed rise and fall skew of about one
   latch gate that tracks it over corners, and about 50% more speed at ss.

Longer pull-up pfets
   The pfet starving device and its diode at L = 0.6 um instead of 0.3 um (widths doubled)
   made the pull-up stronger and D steeper: -103 to -24 ps over vctrl at band 0 against
   -8 to +20 ps with L = 0.3 um (tt, schematic, 2026-12-22), so L = 0.3 um was kept.

Sharpening inverters and the drivers for the new lane inputs
   The drivers grew to the input buffer's pre-driver of 4.5/10.5 um and final of 18/42 um for
   four 36 fF lane inputs on each output. With the pre-driver on the starved nodes the line
   bench read f_high_mhz 772 at ss against 800, and D 0.80% at tt and 0.79% at ss (schematic,
   2026-12-22). A 1.5/3.5 um inverter between each starved node and its driver took the
   driver's 30 fF off the node, and with 24 fF instead of 12 fF on each pull-down node D held
   within 6 ps over vctrl at tt, 0.60% at worst (band 1, 0.95 V), but the fastest band
   reached only 752 MHz at ss. The charge that the pull-up's inner node dumps onto the rising
   node and the charge that the pull-down capacitor takes from the falling node set D at low
   current, and their balance moves with the corner and with every pull-up width. Scaling the
   whole stage by 1.25 (starving nfet 20 um, pfet 31.25 um, switches 2.5 and 11.25 um) with
   3/7 um inverters restored the range at ss (834 MHz), but D then reads 1.09% at tt (band 2,
   0.65 V), 1.38% at ss (band 0, 0.80 V) and 2.02% at ff (band 5, 0.65 V), with D running
   from +11 to +37 ps at ff and from -20 to -10 ps at ss over the points that lock (line
   bench by hand with the lane chains' 10/18 um inputs, 2026-12-22 19:06 to 19:12 UTC). A 50%
   scaling, a 35 fF pull-down capacitor, a weaker latch pfet and a floor built from two
   copies of the replica's floor device were each tried at ss and moved D by less than the
   spread between the corners. No pull-up ratio can centre a spread of about 2.5% of the
   period, so the row stays pending on the replica-biased stage.

Rise and fall difference read off by the bench
   At 2.6 cycles and the default truncation (trtol=7), D read up to 1.5 ps away from a run of
   8.6 cycles with reltol=1e-4 and trtol=1 (ff, band 7, 0.95 to 1.05 V). The fall is taken
   1.5 periods after the operating point, before the stage has settled, and the default step
   control moves single edges by about 1 ps. Points that lock near 500 to 800 MHz now run at
   their own lock period for 3.6 cycles with trtol=3, which agreed with the long run within
   0.3 ps at the points checked (tt band 1, ss band 0, ff band 7). The bench takes about 20%
   more transient iterations for it at ff.

Delays read before the stage settled
   The bench ran every band and vctrl point as its own transient of 2.6 or 3.6 cycles from
   the operating point and read the second edge. At ss, band 0 and 0.80 V, run from the
   operating point with a largest step of T/100, the stage's rise less fall read +1.2 ps at
   the second edge, -28.3 ps at the tenth and -29.2 ps at the 23rd, while the mean delay went
   from 357.9 to 365.0 and 365.2 ps (extracted line, run by hand). The off bank capacitors'
   floating bottom plates carry most of the drift (design review, DR-31). Every point is now
   read at least ten cycles after the last step of vctrl, band or clock, once three
   successive cycles' rise delays lie within 0.01% of the period of each other and so do
   their fall delays, and a point that is not flat within 40 cycles fails the bench. Each
   band runs as one transient held open in libngspice from its fastest point down. vctrl
   steps at a clock boundary, and the clock is re-timed there (its pulse delay set to the
   boundary) to within 2.5% of the point's lock period, so each point starts from its
   neighbour's settled state. The points are 0.5, 0.65, 0.95, 1.05 and 1.2 V, which the
   range, overlap, false-lock and rise-and-fall figures need, where the bench ran 13 before.
   The plans tried, at ss on the extraction (runs by hand):

   =====================================================  ==============  ==========================================
   Plan                                                   Time            Result
   =====================================================  ==============  ==========================================
   largest step T/50, one point held                      0.57 s a cycle  delays scatter 0.3 ps a cycle at band 0,
                                                                          0.80 V and up to 8 ps at band 7, 0.50 V
                                                                          (5.6 ns), so no point goes flat
   T/50 with trtol=3                                      0.75 s a cycle  the same scatter
   T/100                                                  0.57 s a cycle  no scatter, and at band 7, 0.50 V the
                                                                          delays repeat exactly from cycle 9
   T/250 at band 7, 0.50 V                                1.17 s a cycle  rise 5.5 ps below T/100's, 0.4% of the
                                                                          delay
   one transient a band, the inner points alone at        285 s,          the figures were read, but the inner-tap
   their lock period, 0.1 ps tolerance                    498 cycles      bench read an inner overlap of 69.83%
                                                                          against this bench's 73.10%, because the
                                                                          delay moves with the period a point runs at
   every point within 2% of its lock period               failed          band 5 at 0.65 V moved 0.119 ps over three
                                                                          cycles at the 40-cycle cap
   every point within 2.5%, tolerance 0.01% of T          315 s,          the figures below
                                                          510 cycles
   =====================================================  ==============  ==========================================

   The last plan took 246, 315 and 241 s at tt, ss and ff with the three corners running
   together beside other jobs (commit 90bfe70, make presets), 414 to 510 cycles a corner
   against 400 for ten cycles at every point; the rest are re-timed points. The settled
   figures, beside the early ones of the same line (the README's results table):

   ======================  ===============  ===============  ===============
   Figure                  tt early, now    ss early, now    ff early, now
   ======================  ===============  ===============  ===============
   line_rise_fall (%)      0.2823, 1.005    1.155, 2.382     0.2685, 0.371
   range_low (MHz)         276.5, 285.6     177.9, 187.3     422.1, 431.8
   range_high (MHz)        1128, 1118       891.4, 885.3     1389, 1382
   band_overlap (%)        84.22, 84.53     81.48, 83.46     84.78, 85.01
   inner_overlap (%)       74.46, 75.22     69.67, 72.77     75.71, 75.40
   false_lock_margin (%)   44.12, 44.22     27.41, 27.76     58.49, 58.53
   ======================  ===============  ===============  ===============

   The settled D is negative at every corner: -1.005% at tt (band 0, 0.65 V, 723 MHz),
   -2.382% at ss (band 0, 0.65 V, 592 MHz) and -0.371% at ff (band 4, 0.95 V, 796 MHz).
   The ss run alone under ``signoff sim`` (commit 9425d87) gave the same figures in 306 s.

   The inner-tap bench (``benches/line_inner.py``) runs every band at 0.65 and 1.05 V alone
   in the same way, and row inner_overlap takes its figure from it. It read 73.96%, 72.11%
   and 76.02% at tt, ss and ff in 157, 169 and 141 s, within 1.3% of the line bench's own
   readings (signoff sim, commit 9425d87). On a copy with the planted band-weight fault it read -30.26% at ss
   in 253 s, where the swapped bank leaves the bands out of order, so the period guesses
   taken from the band before miss and more points are re-timed.

   The loop model's delay table (``simq.fit``, part delay) runs on the same settled table,
   at 0.5, 0.65, 0.85, 1.05 and 1.2 V and the ends of the range asked for, in place of the
   0.1 V grid. Over 0 to 1.8 V at tt it took 149 s against 92 s before (schematic, run by
   hand), and one band over 0.72 to 1.22 V at ss, as the quadrature bench asks, took 16 s.

   With the table ending at 1.2 V the presets' ff start at 800 MHz can no longer lie at
   1.47 V, 30 degrees fast of band 2's lock, so that preset moved to band 4 (lock 0.955 V,
   start 0.704 V, 30 degrees slow), and ss at 500 MHz moved from band 3 to band 2 (lock
   0.817 V).

Band search lost at ss, -40 C and 800 MHz, four attempts
   At ss, 1.71 V and -40 C with the resistors and capacitors high, the search voltage (9/17
   of vdd, 0.90 V with the detector running) lies near the starving nfet's threshold, so the
   stage runs on its floor currents there. At 800 MHz the slow bands' starved nodes can't
   finish their swing in a half period, and the rising node (the pull-up) falls shortest, so
   q comes out distorted or stops. With the whole core held in the band step, lane 0's q made
   no rising edge at bands 4 and 7 over the first 60 cycles (by hand, vdcc started at
   mid-supply). Once vctrl, vdcc and the sensor's filters were flat the sensor read late at
   bands 1, 2 and 3 and early at bands 5, 6 and 7 with q toggling at 126 to 127 degrees, and
   band 4's filters did not go flat within 800 cycles while its last 15 decisions read early
   (band step bench in ``make crossings``, 2026-12-24 from 22:02 UTC). Band 0 alone locks at
   800 MHz there, so the search from band 4 walks to the slow end. The line bench had not
   shown it, because it drives every band near its own lock period, and its false-lock
   margin reads the delay at a fixed 0.95 V.

   The attempts below ran by hand on copies of the extraction with one device changed
   (2026-12-24 from 21:00 UTC). Their core runs held the band step for 150 cycles with the
   sensor's filters started at mid-supply and read the decisions from cycle 75 on, without
   the bench's flatness test. Attempt 1 doubled both floor nfets, the stage's and the
   replica's. Bands 0 to 4 then passed edges at the search voltage (line fed from the input
   buffer), but band 7 at ff and 0.5 V locked near 650 MHz (line alone, ideal drive), above
   the 500 MHz of range_low. Attempt 2 doubled the replica's floor alone, which lifts only
   the pull-up. In the core bands 4, 2 and 1 made a q edge every cycle and read late at all
   13 decisions, but the line bench gave f_low_mhz 381.2, 264.7 and 555.2 at tt, ss and ff,
   the last above 500, and a rise and fall difference of 10.3, 9.3 and 9.9% of the period at
   the window's low end. Attempt 3 raised the replica's floor by 1.4 instead. Band 4 read
   late at 4 of 13 decisions, and at ff f_low_mhz read 487.9 and the rise and fall
   difference 5.2%. Attempt 4 kept the line and moved the search tap to 10/17 of vdd
   (1.00 V there). Band 4 toggled every cycle at 120 degrees but read early at all 13
   decisions, and at tt that tap would lie at 1.06 V, above the 1.05 V inner tap.

   Every floor that rescues the slow bands at ss and -40 C also speeds the slowest band at
   ff and -40 C, whose low end runs on the same floors. The fault stands and is listed
   (``crossing_band_search``).

   The settled band step waveforms point at the sensor as well. At bands 4 to 7 the XOR
   filter sat 230 to 425 mV above the XNOR filter, which is the late sign, yet every
   decision read early. Both filters sat at 0.22 to 0.65 V there, below the threshold of the
   n-input comparator that sel 101 uses at ss and -40 C, while at bands 1 to 3 the XOR filter
   sat at 0.77 to 0.89 V and the decisions read late. Attempt 2 raised the XOR filter's level
   along with q's duty. This was read from the waveforms and not proven by a run. A
   comparator that resolves the filters' whole range at ss and -40 C is the mend to try
   next, and a search voltage that follows the starving nfet's threshold the one after it.
   Neither is built.

Charge pump
-----------

Width-scaled threshold shift
   With single wide devices for the 4 to 1 sink-to-reference ratio, up and down parted by
   up to +2.6% at ff and -1.5% at ss, because the kit scales its corner threshold shift
   with total width. Every finger is now its own identical device.

Starved mirror drains
   With the interface cascode gates and a switch in the stack, the L = 1 um mirrors sat at
   about 0.23 V of drain voltage and band 0 mismatch reached 2.4 to 3.7% at ss. The pump
   makes its own cascode gates with 0.35 V under them.

Switches below the cascodes
   The off-side cascode source, with about 220 fF of gate capacitance, collapsed every half
   cycle, so the current pulses came out slewed and the ripple was 43 mV instead of about
   120 mV. The steering switches were moved above the cascodes.

Trim weights
   Single trim devices of 0.69, 1.38 and 2.76 um gave steps of 1, 1.5 and 2.5 LSB, and
   narrow units drifted 27% between bands 0 and 7. Every trim leg is now built from one
   stacked 2.6/2 um unit.

Loop bandwidth above the window
   The pump was first sized for a delay gain near 100 ps/V, but the line measures 137 to
   1373 ps/V at mid-window over corners and bands, which put f_bw/f_in as high as 1/11 with
   a 0.5 pF loop capacitor. The loop capacitor was raised to 1.5 pF, which by the loop
   equation places the bands that lock 500 to 800 MHz between about 1/74 and 1/27.

Dump capacitor too large to follow vctrl
   When the loop capacitor went to 1.5 pF the dump capacitor was raised with it. The dump
   follower's 10 uA tail then slewed it at about 7 mV/ns while vctrl moved at about 36 mV/ns
   from the 30 degree start, and the loop at tt, 800 MHz stalled near -9 degrees for about 25
   cycles (lock error 5.75 degrees after 80 cycles). The dump capacitor went back to 0.5 pF
   and the bench to 100 cycles, which gave 3.2 degrees and, after the line's changes,
   1.38 degrees.

Reference cascode squeezed at ss
   The pfet diode gate sat at 0.46 V and left the nfet reference cascode 0.09 V. The pfet
   mirror now runs at half density, which lifts that gate.

Lane buffers
------------

Slow output edges
   The first cut copied the core driver (taper 4) and gave 88 to 93 ps 20-80% edges into
   120 fF at ss. A taper of 5.5 brought the edge to 76.6 ps.

False skew in the bench
   At 50 steps a cycle with default tolerances, two identical chains showed 1.5 ps of skew at
   ff. Tightening to ``reltol=1e-4 trtol=1`` at the same step leaves under 0.05 ps.

Sizing and bench disagreed
   The sizing deck lacked the driver's other gate loads and split the pfet into other
   fingers, so it gave -3.4 ps of rise and fall difference at ss where the bench gave +2.5 ps.
   The bench now takes the driver copy, loads and finger rule from the sizing script.

Chain mismatch with samples
   With the kit's mismatch drawn from each sample's seed, five samples at ss (``signoff sim``
   on the schematic, 2026-12-21, spine loads without the sense gate) gave lane_skew of 9.93,
   4.78, 4.02, 6.55 and 5.69 ps against the 2 ps row, and lane_rise_fall of 7.39, 3.55,
   2.50, 4.54 and 5.33 ps against 5 ps. Without mismatch the same bench reads 0.03 ps and
   0.26 ps at ss, so lane_skew could not fail before. The chains' delay sigma (2.3 to 2.6 ps
   at ss in the sizing run) is about four times the 0.6 ps that the quadrature budget allows.
   Sigma falls with the square root of gate area, so the devices that set it need roughly
   sixteen times their area, paid for in spine load and drive.

Chain sized at the input gate limit
   The first chain kept its input stage at the gate limit (nfet 1.5 um, pfet 3.5 um), so that
   four chains would hang on each spine, and set the taper and p/n ratio for the edge and for
   equal rise and fall. Threshold mismatch of such small devices, driven by the slow edge of
   the small first stage into a 5.5 times larger second stage, gave a delay sigma of 2.35 ps
   rising and 1.22 ps falling at ss over 32 chains, four times the 0.6 ps budget. The input
   stage now has 10 um nfet and 18 um pfet in two and four fingers, and the output stage
   12.4 um and 22.7 um in three and five, which read 0.37 and 0.35 ps over the same 32
   chains (the lane sizing table, generated by ``python/simq/lane_sizing.py`` on 2026-12-22
   from 18:30 UTC, schematic, the core's output loads, seeds 1 to 8). Each chain input now
   takes about 36 fF, so the input buffer's and line's output drivers were resized to drive
   four of them on a spine. Row lane_delay_sigma reads 0.29 ps and lane_fall_sigma 0.30 ps at
   ss over 30 samples (``signoff sim`` from 18:33 UTC, schematic).

Rise and fall difference on the full load
   The output pfet first taken at 22.05 um left tpLH 1.6 ps above tpHL at ss, 3.2 ps at tt
   and 4.0 ps at ff once every output carried the sensor's input slots and the duty
   integrator's gates, and five mismatch samples read up to 4.55 ps at ff against the 5 ps
   row. At 22.7 um the difference is 0.06 ps at ss, 1.8 ps at tt and 2.8 ps at ff without
   mismatch, and five mismatch samples read at most 1.12, 2.58 and 3.36 ps (``signoff sim``
   of the lane bench, 2026-12-22 from 18:35 UTC, schematic).

Supply-jitter estimator
-----------------------

Held-input stage responses
   Holding each stage's input and summing the stages' own errors read up to 25% low after
   ten stages, with sign misses on even stages, because a SKY130 stage is still switching
   when the next one starts. The estimator now solves the whole chain's linearised network.

Frozen midpoint network
   Freezing the network at each midpoint, as the chapter's closed form does, read 2 to 3
   times the rippled transient, because an output node sees the ripple only while its stage
   conducts. The linearised network is now integrated along the noiseless trajectory.

Integration step
   Integrating on ngspice's own steps (about 10 ps) gave stage errors off by up to 30%. A
   1 ps cap on the noiseless transient brought sub-stepping changes under 0.3%.

BLAS threads
   numpy's BLAS spread small solves over every core of the loaded machine and one estimate
   took over 12 minutes. The estimator's benches pin BLAS to one thread before numpy loads.

Lock search counted a start-up edge
   The psij bench's lock search counted q's third rise from time zero, which includes a
   start-up edge, so delays read one period long. It now counts q's edge after i's third
   edge.

Ripple started off its zero crossing
   With the input buffer in the psij bench, a ripple that started at a non-zero phase left the
   buffer's slow bias nodes off their mean for the whole run, and ib and qb read 44 ps at tt
   and 800 MHz. The ripple now starts at its zero crossing and the clock is shifted against it,
   after which the transient and the estimate agree within 1.6 to 3.2 ps at the six points,
   the estimate always higher (psij bench by hand, schematic, 2026-12-22).

Estimator too slow for the full path
   The estimate on the whole path took 151 s and 3.4 GB a run. Leaving out the chapter form,
   settling two periods and a 2 ps step brought it to about 50 s, and the shares moved by less
   than 0.2 ps.

Cheaper psij runs that moved the figures
   Four ways to shorten a psij run were tried at tt and 800 MHz on the extracted line
   (2026-12-23, 06:28 to 07:27 UTC), by rerunning the bench's own noiseless and rippled decks
   with other options and, for the estimator, by the bench itself. Against a reference run at
   400 steps a clock period, the bench's 200 steps read every output within 0.06 ps, 133 steps
   moved single outputs by up to 0.21 ps and 100 steps moved lane0_q by 0.48 ps, while the
   worst output stayed within 0.07 ps in every case. 100 steps cut the rippled runs' time by
   about 40%. Device bypass (``bypass=1``) cut their device load time by about 13% and moved
   single outputs by up to 0.15 ps. Reading after two settling periods instead of three moved
   qb's spread by 0.34 ps and the lock delay by 0.85 ps, so the path has not settled after
   two. A 3 ps cap on the estimator's run instead of 2 ps moved the line's share by 0.48 ps
   and the lane's signed part by 0.52 ps with no clear gain in time. None was kept. The
   changes that were kept leave every figure as it was (KLU, the rippled transients in one
   ngspice run, the listing taken from the lock run and, at 500 MHz, the preset's lock try run
   at full length).

Input buffer
------------

Direct vdcc gates
   The first cut gated both starving devices from vdcc, and anti-phase ripple gave 109 ps pp
   on i's fall at tt because the pfet saw the whole supply ripple against a vss-referenced
   vdcc. Every starving current now comes from vss-referenced gates, mirrored to the pull-up
   through diodes on vdd.

Pass-gate splitter
   A pass gate for i against an inverter for ib made ib lead i by 40 to 70 ps. The restore
   inverter now drives the true input directly and a skew-trimmed inverter makes the
   complement.

Swallowed pulses
   Weak unstarved legs let an edge outlast a 500 ps half period at 800 MHz, so i stopped
   toggling. A bias floor was added; the remaining windows are listed as open.

Duty-cycle correction
---------------------

An nfet-only steering pair could not source
   An nfet switch with its source on vdcc stops conducting above about 0.85 V. The source
   side is now a pfet pair, so both pairs change sides where sp and sn cross.

Systematic pump mismatch of -1.6%
   The first mirror chain ran the leg and the outputs 0.3 to 0.4 V apart in drain voltage.
   The chain was reversed so each matched pair shares its drain voltage, with L = 8 um nfets
   and pfets, which holds the match within 0.7% over vdcc 0.5 to 1.2 V.

A 5% duty kick at enable
   About 2 pF of mirror gate charged only at enable and pulled the nfet bias below ground,
   which took 617 ns to settle. The mirrors now run while disabled, with the source current
   shunted into the sink, and the follower is off so that its offset does not move the
   mid-supply preset.

DCC bandwidth tracked the input buffer's gain
   At 20 uA and 2.7 pF with the input buffer of the time, f_bw/f_in was 1/201, and it fell
   to 1/950 at 10 uA when the buffer's gain dropped. The DCC settled on 10 uA and 1.6 pF,
   about 1/400. The buffer's gain fell again afterwards, so the bench must be run again.

Duty settling on the present input buffer
   The DCC bench was run again by hand on the present input buffer (schematic, one core a
   run) at tt, ss and ff and at 500 and 800 MHz: from enable with 40% and 60% inputs, and
   from the settled vdcc with the input stepped from 45 to 55%. f_bw/f_in reads 0.0011 to
   0.0023, and the duty settles within 0.2% 460 to 800 ns after the step and 520 to 930 ns
   after enable. The slowest case, ss at 500 MHz with a 40% input (1/870, 929 ns), sits at
   the edge of the cold-start duty wait of 1.0 us, and the 1.2 us run leaves its final value
   still about 0.1% short. The bandwidth follows the input buffer's duty gain, which is
   lowest near the vdcc of a 40% input (about 1.0 V). The DCC was not changed. Raising its
   current would settle the slow case sooner, but at ff and 800 MHz the DCC (0.0015 to
   0.0020) already sits near or above 1/5 of the bandwidth that the transistor loop shows
   there (0.0090), so the loop's bandwidth at ff must rise first.

Duty residual at ff
   The same runs leave lane 0's i between 49.4 and 49.8% at ff, except 50.4% with a 60%
   input at 500 MHz, and the loop presets' runs with a 45% input give 49.3 and 49.4%. That
   is up to 0.7% off, against the DCC's 0.4% share of the duty budget.

Calibration sensor
------------------

Comparator kickback
   The first comparator, an nfet pair of W = 4 um onto 40 fF second-pole capacitors, moved the
   filtered xor by 104 mV pp. A W = 2 um pair, 66 fF capacitors and equal loading on both
   comparator inputs make the kick common mode.

Common-mode range
   An nfet pair cannot decide the 0.5 and 0.65 V taps at ff and -40 C, and a pfet pair cannot
   decide 1.2 V, so a second comparator with a pfet pair decides codes 1 and 3.

Sensor power
   The first sensor drew 554 uW at tt and 800 MHz. The replica's unused driver pair was
   dropped and the replica is stopped outside code 000, which leaves 0.42 to 0.51 mW while it
   runs, still above the 0.3 mW share.

Decision memory
   With the latch wired to the comparator outputs, its state loaded one side and gave more
   than 0.6 degree of hysteresis. An inverter on each comparator output removed it.

Replica xor replaced by the edge latch
   The replica XOR on the spines read the mean of rising and falling delays and kept the
   mismatch of its two halves under the swap (``sense_offset``). It was replaced by an
   edge-set, edge-reset latch on lane 0's loaded outputs. Four input slots rotate the
   latch's inputs by one phase under the swap, a rising-edge pulse generator follows each
   slot, and two NAND3 halves form the latch, whose outputs feed matched two-pole filters
   (100 kohm and 80 fF, then 150 kohm and 66 fF). Code 101 reads a gated XOR of the same
   slots through its own matched filters. Lanes 1 to 3 carry a copy of the input slots
   (``simq_sense_front``) as a dummy load, held with both selects low.

Pulses wider than a quarter period
   The first pulse generator's delay pair (0.42 um devices, L = 0.6 um) made 456 ps pulses
   at tt and 800 MHz, so set and reset pulses overlapped by 157 ps. The delay pair is now
   0.84 um wide with L = 0.25 um.

Slot outputs did not restore at ss
   With 0.42 um pull-ups in the slots, a slot output rose only to 1.11 V within half a
   period at ss and no pulse followed. The clock pull-ups are 1.5 um and the select bypasses
   3 um.

Merged pulses were too slow
   A trial that merged each pair of pulses in an AND gate ahead of a two-input latch put
   200 ps between pulse and latch output at ss and left about 20 ps of pulse margin. It was
   not kept.

Filter current loaded the latch
   Each first filter resistor draws up to 9 uA from its latch output, which a 0.42 um keeper
   held high. While the two filters stood at different voltages the latch reading moved by
   up to 0.03 of the supply (about 3 degrees), and inverters placed between latch and
   filters showed the same effect on their own edges. The inverters were removed, the
   keepers are 1 um, and the bench reads each threshold from filters preset level with each
   other, as they stand at the threshold once settled. Near the threshold the effect is a
   gain change of the reading and not an offset.

Time step
   With ``reltol=1e-3`` the latch reading moved by up to 0.004 (0.35 degree) between runs.
   The bench runs ``reltol=1e-4`` with ``trtol=1``, which agrees with ``reltol=1e-5``
   within 0.0005.

Small devices mismatch strongly
   The kit's threshold mismatch grows steeply below about 1 um2 of gate and at L = 0.15 um
   (about 55 mV sigma for a 0.42 x 0.15 um nfet and 14 mV for 1.5 x 0.15 um). With
   1.5 x 0.15 um clock devices in the slots and 1 um pulse devices, one seed gave state
   offsets of -7.1 and +5.7 degrees at ss, and the residual after the rotation was -0.67
   to +0.64 degree (tt and ss, seed 1). The slot clock devices are now 3 x 0.3 um and the
   timed pulse devices 2 um, which brought the state offsets to -2.4 to +2.2 degrees.

Band-search xor read late
   The first gated XOR drove its q input into two XOR gates and the others into one, and
   its gating gates were 0.42 um. Its sign table at ss and 800 MHz held five misses
   (reading late from 52.5 to 82.5 degrees and early at 247.5 and 262.5 degrees). Balanced
   loads (i xor q against i xor qb, with two dummy XORs on ib) and smaller XOR gates left
   three misses at ff (82.5, 247.5 and 262.5 degrees). With the gating gates widened to
   1 um the XOR reading matched the ideal XOR at all 24 steps at tt, ss and ff (800 and
   500 MHz, seed 1).

Latch sensor results
   ``benches/sense.py`` drives the sensor from four lane buffers (sources through 100 ohm
   and 20 fF, 60 ps edges, 120 fF on every lane output), with the kit's mismatch on and
   seeds 1 to 3, on the schematic. A state's threshold is the phase, as the mean of Q after
   I and QB after IB at the sensor's pins, at which the latch's filter-input difference is
   zero with balanced filters, found from two settled points 1 degree apart. The residual
   is the mean of the two states' thresholds less 90 degrees. The comparator is not in
   these figures. They were run before the band-search gating gates were widened, whose
   outputs are static in the latch codes.

   .. list-table::
      :header-rows: 1

      * - Corner, rate
        - Seed 1, 2, 3: swap 0 offset (deg)
        - Swap 1 offset (deg)
        - Residual (deg)
        - Least pulse margin, gap (ps)
      * - tt, 800 MHz
        - -0.02, -0.83, +0.47
        - +1.57, +2.15, +1.11
        - +0.78, +0.66, +0.79
        - 56, 127
      * - ss, 800 MHz
        - -2.38, -1.49, +0.72
        - +0.56, +1.11, -0.56
        - -0.91, -0.19, +0.08
        - 38, 88
      * - ff, 800 MHz
        - -1.18, -0.49, +0.45
        - -0.05, +0.45, +0.94
        - -0.61, -0.02, +0.69
        - 56, 154
      * - ff, 500 MHz
        - -0.90, -0.19, +0.40
        - -0.16, +1.21, +0.71
        - -0.53, +0.51, +0.56
        - 56, 339

   The pulse margin is the time a pulse stays asserted after the latch's second output has
   crossed half the supply, and the gap is the least time between a pulse's end and the
   start of the opposite pulse. The reading's slope was 19.1 to 21.0 mV a degree in both
   states. Without mismatch the residual was -0.05 degree at tt and -0.97 degree at ss
   (seed 1 decks with the mismatch switch off).

Residual after the rotation
   The residual of -0.91 to +0.79 degree misses the 0.2 degree share of the quadrature
   budget. At ss about -1 degree of it remains without mismatch: pulses from q and qb flip
   the latch 1 to 2 ps later than pulses from i and ib in both swap states, so the excess
   follows the clocks and not the latch halves. Its cause was not isolated. At tt all three
   seeds sit near +0.7 degree while the deck without mismatch gives -0.05 degree. The
   state offsets also exceed the 0.5 degree share that the untrimmed span allows for the
   sensor, so a sample can push t0 or t1 to an end code.

Planted edge offsets
   A 4 ps delay planted on one input at a time moved the mean of the two states'
   thresholds, in q's programmed phase, by +0.573, +0.575, -0.575 and -0.584 degree for i,
   ib, q and qb at ss, seed 1, against the +0.576 or -0.576 degree that the latch's
   definition gives (half the offset, positive for i and ib). The largest error was
   0.008 degree.

Sign tables
   With q's delay stepped from 7.5 to 352.5 degrees in 15 degree steps (swap 0, seed 1,
   with the widened gating gates), the latch reading matched the ideal latch at every step
   at tt and ff (800 and 500 MHz) and missed once at ss, at 7.5 degrees, where set and reset
   pulses overlap. The sign of each reading is that of its filter-input difference.

   .. list-table::
      :header-rows: 1

      * - q after i (deg)
        - 7.5 to 82.5
        - 97.5 to 172.5
        - 187.5 to 262.5
        - 277.5 to 352.5
      * - latch (code 000)
        - 0
        - 1
        - 0
        - 1
      * - xor (code 101)
        - 0
        - 1
        - 1
        - 0

Start and swap
   From either starting state of the latch (``.ic`` on lq and lqb), the two runs' latch
   outputs agreed from the first rising edge of i on, at tt, ss and ff (seed 1). With the
   swap switched 0.4 ns after a clk8 edge and q at 105 degrees, the decision took the other
   sign after 4 decisions at tt and ss, 3 at ff and 800 MHz and 2 at ff and 500 MHz.

Edge taken by the swap
   The swap changes 0.4 ns after a clk8 edge, which at 800 MHz lands on ib's rising edge.
   Slot c then passes from q, still high, to ib as ib rises, so its output does not move
   and that edge gives no pulse. The four slots pulsed four times in every period but that
   one, which held three (ss, seed 1). The lost edge is a reset of a latch that q had reset
   a quarter period before, so the latch toggled twice in every period after the switch.
   The rotation itself moves the latch by a quarter period, so the switch period holds one
   toggle of one output instead of two.

Decision held through the comparator
   The comparator was not characterised near the threshold. In the end-to-end ramp at tt
   and 800 MHz, seed 1 (filters preset from the settled latch means, q's phase ramped 1.5
   degrees either side of each state's latch threshold, ten decisions a ramp), the
   decision in swap 0 rose 9 decisions in but then held 1 through the whole falling ramp,
   and in swap 1 it held one value almost throughout. Either the decision has more than
   2 degrees of hysteresis, or kickback charge on the 66 fF second-pole capacitors, which
   now sit behind a 100 kohm first pole, builds up between decisions. The first run, with
   0.45 degree ramps, failed the same way. Decisions on large signals are correct (the
   swap and window runs). This stays open.

Sensor power
   At 800 MHz, seed 1, the sensor's own supply drew these means over one clk8 period in
   each code. The window codes are those that watch the locked loop, and code 000 runs
   only while the trim is searched.

   .. list-table::
      :header-rows: 1

      * - Code
        - tt (uW)
        - ss (uW)
        - ff (uW)
      * - 000, 110, 111 (latch)
        - 806, 800, 803
        - 745, 746, 743
        - 864, 864, 861
      * - 001, 010, 011, 100 (window)
        - 47, 35, 25, 29
        - 43, 37, 27, 28
        - 56, 44, 29, 32
      * - 101 (xor)
        - 658
        - 580
        - 834

   At ff and 500 MHz the latch codes drew 560 to 562 uW and the window codes 23 to 41 uW.
   These figures were taken before the band-search gates were widened, which adds to code
   101 only. The latch codes draw 2.7 times the 0.3 mW share. The first latch design drew 678 uW in
   code 000 at tt, downsized pulse generators 494 uW, and the slots sized for matching raised
   it to 806 uW.

Window taps
   With vctrl ramped through each tap (clocks held still, since the edge circuits are
   gated off in these codes), the decisions flipped within -17.5 to +2.5 mV of each tap at
   tt, ss and ff (800 and 500 MHz, seed 1), in steps of 2.5 mV.

Run times
   On one thread a case (corner, rate and seed) took 1.6 to 3.6 minutes for the two state
   thresholds (six runs), about 8 minutes for the planted offsets (20 runs) and 4 to 7
   minutes for the sign table. All parts but the comparator ramp took 23.5 minutes at ff
   and 800 MHz, 27.9 minutes at ff and 500 MHz and 25.7 minutes at ss with the planted
   offsets, each at seed 1.

Input buffer supply jitter, three attempts
------------------------------------------

The input buffer's share of the supply-jitter row is 10 ps pp under 40 mV pp at 533 MHz
on supply and ground. The first design gave 52.9 ps (500 MHz) and 61.2 ps (800 MHz) at ss
with anti-phase ripple, and 11.5 and 10.7 ps in phase. Three attempts were made, each
measured with ``benches/inbuf_sweep.py --lock --duty 0.45`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss anti-phase, 500 / 800 MHz
   * - 1
     - switches beside the adjusted node, narrow starving copies on the rails, a 36 fF ramp
       capacitor split between the rails, stronger floors, and three tapered restoring
       stages in place of one slow inverter
     - 27.9 / 34.4 ps; ff at 500 MHz lost the 40% correction
   * - 2
     - complement driven one stage earlier, pull-up steering cut from 28 to 16 units
     - 29.2 / 31.7 ps; ff at 500 MHz lost both 40% and 60%
   * - 3 (kept)
     - currents rebalanced: pull-down 28 steering and 10 floor units, pull-up 22 and 20
     - 29.7 / 34.5 ps; 40 to 60% corrected at every corner and rate

The error is about 4 to 5% of the whole ck_in-to-i delay (about 500 ps at ss), and every
stage adds it with the same sign and nearly the same ripple phase. Meeting 10 ps would need
a total delay near 200 ps or a stage whose delay grows as the rails spread. It stays open
in ``signoff/pending``.

With the resized driver and its cross-coupled pairs, the slope-based estimator
(``simq.psij.estimate_deck`` on the inbuf bench's circuit, ss, 500 MHz, vdcc 0.868 V, 45%
input, 40 mV pp anti-phase ripple at 533 MHz, schematic, 2026-12-22 19:10 UTC) gives 30.3 ps
pp at i and 30.9 ps at ib. Each node's own share is spread along the chain rather than held by
the ramp.

.. list-table::
   :header-rows: 1

   * - Node
     - Own share (ps pp)
   * - adj (starved ramp)
     - 4.1
   * - edge (first restore)
     - 9.5
   * - edgeb
     - 5.7
   * - true / comp
     - 4.4 / 11.4
   * - driver mid / midb
     - 5.9 / 4.5
   * - i / ib
     - 6.2 / 6.3

The driver without its pairs read 30.3 ps, so the pairs cost no supply rejection. A ramp
capacitor of half the area (2.1 by 2.1 um on each rail) read 26.3 ps at i and kept i toggling
at every vdcc at ss and 800 MHz, but at ff and 500 MHz the duty of i stayed within 33.2 to 47.4%
from a 40% input and 53.3 to 67.4% from a 60% input, so it was not kept. At ff and 500 MHz the
adjuster must move an edge by a tenth of a 2 ns period, and the ramp that gives that range is
what carries the adjuster's share at ss.

Slow restore threshold
   The single restore inverter drove 22 um of gate while its input ramped slowly, so its
   output switched far from mid-supply on the slow tail of the ramp. The tail turned rail
   ripple into time (10 ps on the ramp became 38 ps after the restore at ss, 500 MHz). A
   linear current ramp into a small first inverter and three tapered stages fixed it.

Rail-tracking gate capacitors made jitter worse
   Capacitors from the pull-down gates to vdd and the pull-up gates to vss took anti-phase
   jitter from 31 to 54 ps, because every stage already speeds up as the rails spread and
   this added the same sign. They were not kept.

Switches on the rail side
   With the switches beside the rails, the off side's inner node stayed tied to the adjusted
   node through its starving device, so edges did not finish at 800 MHz. The switches now
   sit next to the adjusted node, with narrow starving copies to limit charge sharing.

i to ib lag
   Once the true path became fast, ib lagged i by 15 to 26 ps because of the extra split
   stage. Driving the complement from the first restoring stage brought the skew to 13.6 ps
   or less.

Pulse collapse
   At tt and ff, 800 MHz, 44 units of pull-up steering pushed i's duty below 15% at low
   vdcc and the narrow pulse vanished in the chain. The steering was cut to 22 units.

i to ib crossing skew, three attempts
-------------------------------------

The driver was resized to a 4.5/10.5 um pre-driver and an 18/42 um final stage for the heavier
lane inputs. With ib taken from a split inverter on i's chain, the inbuf bench (schematic,
2026-12-22) read 2.19 degrees at tt and 800 MHz, and 1.82 to 2.42 degrees over five mismatch
samples, against 0.2 degree. The split itself leaves the true and complement nodes 10 to 18 ps
apart. Each attempt below was run with ``benches/inbuf.py`` by hand at 800 MHz; a positive
figure means ib's edge comes after i's.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - i rising, i falling (degrees)
   * - 1
     - cross-coupled inverters of 4/9.3 um (then 8/18.6 um) between the pre-driver outputs
     - tt +1.36 and -1.21, ss +0.74 and -0.43, ff +0.25 and -0.19 (8 um: tt +1.20 and -1.18)
   * - 2
     - cross-coupled inverters of 6/14 um between i and ib alone
     - tt +0.68 and +1.35, ss +1.37 and +1.44, ff -0.79 and +2.22
   * - 3 (kept)
     - both pairs
     - tt -0.02 and +0.09, ss +0.03 and +0.11, ff -0.80 and +0.83; at 500 MHz ff -0.52 and
       +0.53; tt over five mismatch seeds 0.06 to 0.15 worst

The pre-driver pair alone forces the crossing at the pre-driver outputs, but the final stage's
rise and fall difference then appears with opposite signs at the two crossings. The output pair
alone leaves most of the split's skew. With both, what is left at ff is the final stage's rise
and fall difference at -40 C. Every ratio tried (final pfet 42 and 48 um, pre-driver pfet 10.5
and 14 um, pair p to n ratio 2.33 and 3) moved tt and ff together, ff by about 0.75 of tt, so
none brought both under 0.2 degree. Stronger pairs (8/18.6 um at the pre-driver outputs and
12/28 um at i and ib) narrowed the gap between tt and ff from 0.76 to 0.53 degree, but with
the pre-driver pfet cut to 7.5 um to centre them, tt read -0.58 and +0.60, ss +0.38 and -0.35
and ff -1.20 and +1.22. A strong keeper at the split (up to 4/9.3 um) made every corner worse,
because the split inverter overrides it.

Once the lane chains took their larger inputs (10/18 um), the kept driver read tt -0.67 and
+0.75, ss -0.24 and +0.38 and ff -1.77 and +1.80 at 800 MHz (schematic, 2026-12-22 18:50 UTC).
A driver scaled by 1.5 (6.75/15.75 and 27/63 um, pairs 6/14 and 9/21 um) read tt -0.05 and
+0.13 and ff -1.05 and +1.06, and with its final pfet at 70 um tt +0.81 and -0.72, ss +1.30
and -1.14 and ff -0.37 and +0.39. It was not kept, because the line's stage drivers copy the
input buffer's sizes and no scale brought ff and ss within 0.6 degree together.

The pre-driver pair's pfets were then narrowed, since the line's drivers carry no pair. At
9.3, 6.5 and 5.3 um the worst of the two crossings at 800 MHz read tt 0.75, 0.21 and 0.23, ss
0.39, 0.62 and 1.05 and ff 1.80, 1.36 and 1.15 degrees, and 5.3 um (1.33 times the n) was kept.
At 500 MHz it reads tt 0.14, ss 0.64 and ff 0.72, and tt over five mismatch seeds reads 0.09
to 0.33 at 800 MHz (schematic, 2026-12-22 19:45 UTC). The same pair with single-finger
devices read about 0.4 degree less at ss and more at ff, so the junction areas of the pairs
matter at this scale.

i stopped toggling at the ends of vdcc
   With the driver resized, i stopped toggling at ss and 800 MHz for vdcc of 0 to 0.5 V with a
   40% input and 1.1 V and above with a 60% input (``benches/inbuf_sweep.py``, schematic,
   2026-12-22 19:00 UTC), because the weak edge's floor current could not finish the adjusted
   node's ramp within the short half period. Raising the floors from 10 and 20 units to 16 and
   30 kept i toggling at every vdcc, and 13 and 25 units left it stuck from 0 to 0.3 V with 40%,
   but both cut the duty gain at ss from 80 to 45 and 59 %/V, and at 13 and 25 units ff at
   500 MHz no longer reached 50% from a 40% or 60% input (32.4 to 49.5% and 52.2 to 69.1% over
   the sweep), where the present floors reach it at 1.19 and 0.51 V. The floors were kept.

Loop model
----------

Pump balance read between clock edges
   The detector's balance was first read from per-cycle means of the current into a held
   vctrl, which dropped the time step that straddles each edge of i, where the pump's
   switching charge lands. The balance then moved with the time step, 89.65 degrees at 100
   steps a cycle against 90.55 at 400 (tt, 800 MHz, band 4, runs by hand on the schematic).
   The mean is now taken over whole periods with the current interpolated at both ends of
   the window, and gives 90.93 degrees at 100 and at 400 steps.

Pump sweep at ff
   In the first ``make fits`` run every DC point of the pump sweep at ff and -40 C failed its
   50 iterations and fell back to gmin stepping, 0.7 s a point and 224 s for the sweeps.
   Turning gmin stepping off alone landed on another solution at vdd (219.1 against
   214.2 uA of sink current). With 500 iterations and gmin stepping off, each point converges
   from the last with the same currents to four digits, and the sweeps took 114 s in the
   second run. The ff fit still takes 276 s, more than the 4 minutes aimed at.

Search voltage below its ratio
   With the detector running at 90 degrees, the held vctrl settles at 0.918 V at tt, not at
   9/17 of vdd (0.953 V), and at 0.856 V at ss and 0.968 V at ff (the second ``make fits``
   run). While preset is high, the steering switches still join vctrl to the collapsed
   cascode nodes every cycle and draw about 3 uA from the divider. The release then steps
   vctrl by -41 mV at tt, -36 mV at ss and -49 mV at ff (band 4, 500 MHz). The pump is
   unchanged, and the model takes both figures as measured.

Line lag on vctrl
   The line's pull-up bias vpc follows vctrl through the pfet diode and its 2 pF capacitor, so
   the rise delay follows a step of vctrl late while the fall delay follows it at once. Stepped
   by 40 mV in ``simq.fit.measure_lag`` (tt, 800 MHz, band 1, in the attempt 2 loop bench's own
   fit), the lagging node settles with 4.3 ns at 0.59 V and 3.1 ns at 0.98 V. The shares of the
   delay change that wait for it are 1.22 and 0.83 for the rise and -0.13 and 0.11 for the fall.
   At ss (800 MHz, band 0) the time constant is 6.7 ns at 0.60 V and 5.0 ns at 1.04 V, with rise
   shares of 1.51 and 0.89 and fall shares of -0.20 and 0.32. A share above 1 means that the
   instant part of the delay moves the other way. The model now carries the lagging node as a
   first-order copy of vctrl and mixes each edge's table delay at vctrl and at that node by its
   share.

Switched pump against its static currents
   The mean current into a held vctrl with the detector switching differs from the static
   currents by more than the detector's offset, and in a different way at each corner. The
   settled currents at 120 degrees were 56.7 uA at 0.59 V and 40.0 uA at 0.98 V at tt (band 1,
   800 MHz), 163.7 and 147.8 uA at ss (band 0) and about 28 uA at ff (band 4, still falling
   after 6 cycles), against 63 to 72 uA from the static currents. These come from the loop
   bench's own fits in attempts 2 and 3, with q's phase stepped through one transient
   (``simq.fit.measure_switched``).

Dump node as the pump's memory
   The dump follower has tails of 10 and 5 uA, so it can't return the 200 uA that the steering
   sends into dump, and dump integrates the duty's distance from balance until a clamp holds it.
   The pump's current depends on where dump sits. In a stepped run at ss (800 MHz, band 0,
   vctrl held at 0.93 V, run by hand) dump fell to 0.48 V within three cycles at 120 degrees.
   After a step to 100 degrees the pump gave 5.3 uA in the second cycle, against the 19.8 uA
   reached once dump had climbed back to 0.667 V about five cycles later. In the closed loop at
   ss this shows as vctrl standing still at 0.93 V for 30 cycles while lane 0's error is still
   10 degrees. The model now takes I = I_settled(phase) + G (u - u_settled(phase)), where u is
   dump less vctrl and relaxes toward its settled value u_settled(phase) with one time constant.
   The settled current and offset of each phase, the gain G and the time constant are fitted
   from the per-cycle means of the current and of dump in the stepped run.

Model agreement, attempts 2 and 3
   Each attempt reran ``benches/loop.py`` by hand at the six cases on the schematic, two at a
   time. The transistor side is the same in both attempts. The decay constants (tau, in
   cycles) are fitted alike to both responses, and the transistors' bandwidth ratio is
   1/(2 pi tau). Attempt 2 added the line lag and the settled switched table, held each phase
   for 6 cycles and let the pump start settled at the starting phase.
   Attempt 3 added the dump node's memory, started it as in lock, held each phase for 12 cycles,
   read the line lag inside the control window only (0.5 to 1.2 V) and allowed shares up to 3.

   ======= ============== ============== ========= ========= ============== ============
   Case    Transistor tau Transistor bw  Attempt 2 Attempt 3 Attempt 3 tau  Attempt 3 run
   ======= ============== ============== ========= ========= ============== ============
   tt 800  13.5           0.0118         48.4      36.0      9.53           6.7 min
   ss 800  4.46           0.0357         48.2      58.6      1.85           4.7 min
   ff 800  17.9           0.0089         no figure 19.7      16.2           11.5 min
   tt 500  7.98           0.0200         25.9      32.7      6.46           7.5 min
   ss 500  5.87           0.0271         no figure 51.1      2.87           5.0 min
   ff 500  16.1           0.0099         no figure no figure                22.0 min
   ======= ============== ============== ========= ========= ============== ============

   The attempt columns give step_error_pct in percent, the larger of the decay constants'
   difference and the trajectories' largest difference. Where there is no figure, the bench
   printed the transistor figures and then stopped in the model's own fit. In attempt 2 that
   happened at ff 800 because the pump was still relaxing after 6 cycles at 1.07 V, at ss 500
   on a rise share of 2.17 at 0.62 V, and at ff 500 on a share of 2e13 at 1.78 V, where the
   delay does not move. In attempt 3 it happened at ff 500 because dump was still moving after
   12 cycles at 1.78 V. The row is met at ff 800 alone and stays open, with 19.7% as its best
   figure.

   Two causes remain. Before the first edge of i reaches the detector, the pump sinks for about
   three quarters of a cycle, and vctrl falls from its preset by about 100 mV (tt 800, 0.645 to
   0.547 V) and is back near the preset only after two cycles. The model starts at the first
   edge, so its response leads the transistors' by about two cycles, which sets most of the
   trajectory figure at tt. At ss the model's vctrl overshoots to 0.976 V while the transistors'
   stops at 0.93 V, and the model decays twice as fast, so the dump memory fitted at a held
   vctrl does not yet carry all that holds the transistor pump back. The restricted fit now takes 72 to 106 s, against the minute aimed
   at, because the stepped switched run holds each phase for 12 cycles.

Trim step expected from the static pump
   After the refit with the switched pump, the logic bench's trim reference at tt and 650 MHz
   read 0.524 degree a code from the closed model against 0.377 expected from 90 I_t / I_cp,
   a miss. The expectation came from the static pump's slope against phase, while the model
   balances the trim current with the settled switched pump, whose slope there is 0.77 of the
   static one. The expected step is now 90 I_t / (I_cp g) with that share g, 0.489 degree, and
   the case passes within its 25%.

Transistor loop bandwidth below the floor at ff 500
   The same runs read f_bw/f_in = 1/(2 pi tau) of 0.0099 at ff and 500 MHz (band 7), under the
   1/100 floor, beside the 0.0089 at ff and 800 MHz recorded under Loop.

Line lag share refused at tt
   After the line's stage was scaled by 1.25 and given its sharpening inverters, the model
   bench's line-lag fit at band 7 and 0.65 V read a fall share of -24 at tt, because the fall
   delay's net change for the 40 mV step was only 0.42 ps while its lagging part was about
   10 ps. The model's input check refused shares beyond 10, so the CI run of 2026-12-22 from
   20:40 UTC had no model figures at tt. The check now refuses shares beyond 100, and the
   model bench at tt passed on a run by hand.

Loop bandwidth under the floor at ff
   The same CI run read bandwidth_low at 0.00940 at ff on the model, under the 0.01 floor,
   after the line's 1.25x stage lowered its delay gain. The loop capacitor was cut from 1.5 to
   1.3 pF, and the model bench by hand read 0.01055 at ff and 0.0158 at tt, with the largest
   f_bw/f_in at 0.0267 (ss, where the least read 0.01152).

Model step four times faster than the transistors at ss
   On the settled delay tables the loop bench's model part read step_error_pct 170.9% at ss
   and 500 MHz (CI run of 2026-12-23 from 21:31 UTC), with a model time constant of 3.1 cycles
   against the transistors' 11.6. Its delay table held only four points over the fit's span
   (0.48, 0.65, 0.85 and 0.92 V). The model part was run again by hand on that run's own
   transistor waveform, models and netlists, once as in CI, which gave 170.86% again, and once
   with the delay table on a 0.05 V grid (nine points), which gave 184.3% and 2.9 cycles. So
   the coarse table is not the cause, and the model's pump, fitted with vctrl held, stays the
   suspect.

Loop
----

Integrator copies left at the operating point
   The first loop bench run that waited for vctrl and vdcc to go flat (tt, 800 MHz, vdcc
   preset to 0.8622 V) lost 100 mV of vdcc within 40 cycles, took lane 0's i to 44.5% duty
   and was still not flat after 180 cycles. The DCC's dummy node and the pump's dump node,
   which follow vdcc and vctrl in operation, had been left at the operating point, and the
   first cycles shared their charge with vdcc. The deck now presets both copies with the
   nodes that they follow, and the same case went flat after 100 cycles.

Model and transistors disagree on the step response
   The loop bench compares the model's response from the 30 degree start with the
   transistors' on the schematic with the latch sensor (commit f589932). The decay constants
   of lane 0's error are 14.2, 4.1 and 17.7 cycles on transistors at tt, ss and ff and
   800 MHz, against 6.5, 8.0 and 8.6 cycles in the model, so no single factor is missing.
   At ss the transistors' vctrl moves about twice as fast as the model's in the first four
   cycles while lane 0's error lags it by about two cycles. The line's pull-up bias vpc
   follows vctrl through a diode and a 2 pF capacitor, which gives such a lag, and the model
   takes the delay as an instant function of vctrl. The switched pump also delivers 0.77 of
   the gain of its static currents (the fit's own detector runs at tt, 800 MHz, band 4),
   while the model steps vctrl with the static currents. The agreement row stays open until
   the model carries both.

Transistor loop bandwidth below the floor at ff
   The same runs read f_bw/f_in = 1/(2 pi tau) of 0.0090 at ff and 800 MHz (band 4), under
   the 1/100 floor, where the model gives 0.0185. The bandwidth rows are judged on the model,
   so they do not see it.

A crash read as a miss
   The loop bench printed its transistor figures and exited 0 when its model part raised a fit
   or model error, so a model part that crashed left model_agreement without a value, which
   read as a miss of the row instead of a failed run. The bench now exits 1 with the error on
   stderr, after the transistor figures, whatever the model part raises, and runs the model from
   the fit file that it writes, so a fit that can't be read back fails the run as well.

Fits that named the wrong view
   ``simq.fit.measure`` wrote "schematic" into every fit, including the loop and model benches'
   own fits made under signoff on the extracted line, and by hand it simulated the line's
   schematic while the loop presets come from the extraction. A by-hand loop run likewise
   simulated the schematic line from the extraction's presets. Each fit now reads its view from
   the line netlist that its decks include and records a digest of every deck and block that it
   simulated, with the layout script and the line's schematic standing for the extraction, and
   ``load_fit`` refuses a measured fit without both. The loop bench by hand takes the extraction,
   and fails when it is missing or when its view is not the one its presets were made on.

Deck and waveform read flatness one block apart
   In the CI run of 2026-12-25 from 06:34 UTC (commit a64e6a8), with the deck at T/100 at ff
   and its new settled start values, the loop run at ff and 500 MHz stopped 20 cycles after
   the deck's block averages read vctrl and vdcc flat at 110 cycles, while the waveform's
   block means read them flat only at 120, so no hold window was left and the run failed. The
   two averages differ by a few tens of uV, and one block's step lay that close to 1 mV. The
   deck now stops on 0.9 mV a block and the reading keeps 1 mV. Under signoff sim on a clean
   clone of commit ceeb23f (2026-12-25 from 08:19 UTC, six runs at a time beside CI's planted
   faults) all six runs gave figures: lock_error_deg 1.143 and 2.020 at tt, 1.179 and 0.970 at
   ss and 0.954 and 1.011 at ff at 500 and 800 MHz, flat after 80 to 120 cycles.

Slow nodes left to settle in the step run
   The loop bench started vdcc at the DCC bench's level and the pump's dump node at vctrl's
   start. The core's own settled values now come from a run at the presets' lock vctrl
   (``benches/loop.py --settle``, by hand on the extraction), read at the cycle boundaries of
   its last 20 cycles once vctrl and vdcc moved by less than 0.3 mV a block of 10 cycles for
   three blocks. That took 130 and 110 cycles at tt (500 and 800 MHz), 100 and 90 at ss and
   300 at ff and 500 MHz, and vdcc settled within 7 mV of the DCC bench's level in every case,
   so that preset was already close. The dump node's block means dither by up to 0.6 mV about
   a flat mean. The latch filters were still moving by 7 to 112 mV a block, with a pattern of
   8 cycles (the period of clk8), when the loop was flat. They feed neither vctrl nor vdcc, so
   their values are recorded without a flatness limit.

   Started at its level in lock, 310 mV below vctrl's start at ff and 500 MHz, the dump node
   moved step_error_pct from 20.82 to 27.98% (trajectory part), because the model's pump starts
   with the dump offset of lock. Dump follows vctrl through its follower, so it now starts at
   vctrl's start plus its settled offset from vctrl.

   At ff and 500 MHz (``signoff sim`` on the extracted line, beside four to five other jobs on
   the 8 cores) the bench ran 140 cycles, flat at 120, before (commit 4ce3194: transistor run
   809 s, model part 121 s, lock_error_deg 1.815, step_error_pct 20.82) and 130 cycles, flat at
   110, from the settled nodes (commit ef5162f: 690 s and 149 s, 1.880 degrees and 25.27%, the
   trajectory part again). The transistors' step decays with a time constant of 15.6 cycles
   over 310 mV of vctrl, so vctrl moves by 1 mV a block only about 80 cycles in, and the step's
   own settling sets the cycle count there. The settled starts cut one block.

Quadrature bench
----------------

The runs named here were made by hand with ``benches/quad.py`` and ``benches/trim_live.py`` at
tt unless another corner is named, with mismatch seed 1, on the schematic (transistors with
estimated wire loads), from the committed presets at 800 MHz (band 1, vctrl 0.9307 V, vdcc
0.8622 V at tt).

vdcc not flat within the run's budget
   vdcc fell from its preset to 0.765 V in the first 40 cycles while lane 0's i went from
   50.7 to 45.1% duty, and then climbed by 2 to 4 mV every 8 cycles. After 200 cycles it still
   moved 1.3 mV a block, against the bench's 1 mV, while vctrl had been flat since about
   cycle 60. The DCC's response from its preset is slow and overshoots, so the duty rows
   can't be judged within the 5 minutes of a quad run. The bench stops with an error when
   vdcc is not flat within 96 cycles. The fix belongs to the DCC's gain and damping.

The filters load the latch
   The first resistor of each latch filter (100 kohm) loads the latch output, so the means of
   lq and lqb follow the filter's own state until it has settled. In a run that started vctrl
   40 mV below its preset and toggled the swap every 4 cycles, the filtered difference began
   73 degrees off at the operating point, and over the first 40 cycles the latch
   means moved with the quadrature error at a slope near 0 in swap 0 and -1.7 in swap 1, so
   no slope or offset could be fitted from them. The bench now starts both filters at vdd/2
   and reads the sensor on its filtered outputs at rest, 16 cycles after the start of the
   reading in swap 0 and 32 cycles after the swap.

One-band fit stopped the trim search
   ``simq.logic_sim.trim_search`` steps the model through the reset band (4) before the
   forced band takes over, and the restricted fit held band 1 only, so the model raised
   ModelError for band 4. The bench measures the reset band as well. The restricted fit of
   bands 1 and 4 took 121 s, against the minute planned for it.

Event-driven bridges slow the transient
   One adc_bridge on a static node raised the rejected time points of a 12-cycle run of the
   core from 130 to 688, cut the median time step from 19.5 to 7.8 ps and made the run 1.5
   times as long (39 s against 58 s). A ``minbreak`` of 10 ps changed nothing. The live trim
   deck needs bridges for clk8, dec and the logic's outputs, so it runs at 3.5 to 4.3 s a
   cycle on this machine, and its 12 minutes hold about 180 cycles.

Model-guided decisions disagree at the code
   With vdcc counted flat at 2 mV a block (``--vdcc-flat-mv 2``, flat at cycle 160), the sensor
   read 1.31 degrees in swap 0 and -1.07 in swap 1 at trim 0, against lane 0's mean interval
   error of 1.69 degrees, which fits offsets of -0.39 and -0.60 degree. The model searched
   t0 = 3 and t1 = 2 and set code 3, and lane 0's mean interval came to 0.37 degree against
   the model's 0.61. At the code the filtered readings were -0.31 (swap 0) and -0.63 degree
   (swap 1), and all four checked decisions differed from the model's, so
   sensor_check_failures = 4. The model's margins were 0.22 and 0.02 degree. In swap 1 the
   comparator therefore decided 1 with its filtered inputs 0.63 degree (about 13 mV) the
   other way, which points at an offset or kickback of the comparator toward 1 that neither
   the fit nor the model carries. The same check at ff (below) failed in the same way. The sensor's reading does not follow the error with unit slope
   (it moved 1.6 degrees in swap 0 and 0.4 in swap 1 for 1.3 degrees of error), while the
   model adds a fixed offset to the error. The swap 1 reading at trim 0 was taken 32 cycles
   after the swap, where the filters may still be a few tenths of a degree short. A slope per swap state in the sensor's fit, or two
   readings per state in the bench, is needed.

A trim step takes 64 cycles to settle
   After code 3 was set, vctrl and vdcc were flat again only 64 cycles later, so the run took
   316 cycles and 890 s in all (85 s of it the restricted fit), against the 5 minutes planned.

The live search never started
   The first wrapper stopped pclk after 24 cycles at 1 GHz and released the APB reset after
   two pclk cycles. Before clk8 ran, the logic's clk8 side was never reset and its start
   request read x, so the sequence stayed idle for 460 cycles. A 1 GHz pclk also tripped the
   watchdog, whose default limit counts 50 pclk cycles. The wrapper now holds the reset over
   two clk8 edges, runs pclk until the sequence has released preset, and scales the watchdog
   to 1 us of its pclk.

Live trim against the model-guided code
   ``benches/trim_live.py`` at tt, seed 1, with three settle cycles and one decision a step,
   searched t0 = -1 and t1 = -1 and set code -1. The model, fitted from the same run's eight
   search steps (slopes 0.70 and -0.71 of the sensor's reading against lane 0's error, offsets
   0.23 and 0.09 degree), searched t0 = -1 and t1 = -2 and chose -1, so code_difference_lsb is
   0. The run took 384 cycles and 1780 s, against the 12 minutes planned, because of the
   bridges' time step. Its deck holds other elements than the quad deck, so seed 1 draws
   another die: lane 0's untrimmed mean interval read -0.59 degree here and 1.69 in the quad
   run.

Runs at ss and ff
   At ss, seed 1, vctrl and vdcc were still not flat after 200 cycles even at 2 mV a block
   (last changes 2.13 and 1.98 mV), so no trim was searched. At ff, seed 1, with vdcc counted
   flat at 2 mV (flat at cycle 112), the model set code 1 (t0 = 0, t1 = 1), lane 0's mean
   interval went from 0.76 to 0.35 degree, and error_deg read 2.49 degrees from lane 2's Q
   after I (2.17 degrees mean), which the trim of lane 0 can't reach. Duty read 47.41 to
   51.76%, sensor_check_failures = 4 with filtered readings of -0.07 and -0.26 degree at the
   code, and the run took 268 cycles and 974 s.

Reset band and preset in the restricted fit
   ``simq.logic_sim.trim_search`` now holds the model while the logic presets vctrl and starts
   it from the run's vctrl and vdcc at the forced band once preset is released. The fit then
   needs the preset band alone and no preset part. The latch reading does not depend on i's
   duty, so the dcc part is left out as well and the model's vdcc stays where it started. The
   fit of delay, pump, trim, loop capacitor and detector took 31 s at tt alone and 27 to 60 s
   beside other runs.

Cycle plan measured on the core
   A probe run at tt (seed 1, trim 0 and swap 0 for 48 cycles, swap 1 for 32, code 3 for 32,
   swap 0 for 32) set the plan. Lane 0's mean interval fell from 4.6 to about 0.6 degree within
   36 to 44 cycles of the preset. The filtered reading needed about 28 cycles after a swap to 1
   and 8 to 12 after a swap to 0. A step to code 3 first pulled vctrl down by 24 mV, raised the
   error to 2.8 degrees and settled within about 36 cycles. vdcc fell steadily by about 0.2 mV a
   cycle (0.865 to 0.838 V over 140 cycles), while every output's duty stayed between 48.7 and
   50.9%. The bench therefore counts cycles and no longer waits for vdcc to be flat: 48 cycles
   at trim 0 in swap 0, 24 in swap 1, and at each code 52 cycles in swap 0 and 24 in swap 1.
   The rows are measured over the last 21 cycles in swap 0 at the chosen code.

Lane 0 moves with the swap
   In the same probe run lane 0's mean interval stepped from 0.54 to 0.79 degree when the swap
   was set, at a flat vctrl. The sensor's two states load lane 0's outputs differently, so the
   error that each state's reading is compared with differs by about 0.25 degree. The rows are
   taken in swap 0, the state in which the logic leaves the sensor after calibration.

Offsets at each state's zero crossing
   The sensor's offset in each state is now the error at which that state's reading crosses
   zero, from a line through the reading at trim 0 and at a probe code. The probe code is the
   code of a first search on the trim 0 readings alone, moved to at least 3 codes from 0 so that
   the line has a span. A second search on the crossing offsets gives the code. A line flatter
   than 0.5, or of the wrong sense, fails the bench, and the rows are then measured at the
   first search's code. The decisions at the code are compared with the model's only where the
   comparator's input lies more than 0.2 degree (half a trim step) from zero.

The swapped reading does not follow the error
   The first runs at tt and ss read swap 1 first after the code step and stopped on a slope of
   +0.86 (tt) and +0.37 (ss), because the code step's excursion was still in the filters. The
   bench now sets the code together with swap 0 and reads swap 1 the same 24 cycles after its
   swap as at trim 0. Even so, the swap 1 reading moved by -0.11 degree a degree of error at tt
   and by +0.82 at ss, while the swap 0 reading moved by 1.46 (tt) and 2.44 (ss). Both states'
   readings fall together when the code rises, which a comparator offset or a pickup of vctrl
   common to both states would give, and the swapped state alone does not show the error. At
   tt the flat swap 1 line put its crossing at 5.0 degrees, the search ended at t1 = 7 and code
   5, and lane 0's mean interval went from 0.69 to -1.08 degree (the model gave -1.12). The
   fault belongs to the sensor. The bench now refuses such a line.

Decisions at the code disagree with the model
   At tt and ss the comparator decided 0 in both states at the code, in line with its own
   inputs (-0.52 and -0.98 degree at tt, -0.58 and -0.86 at ss), while the model expected 1 in
   both, so every decision beyond the 0.2 degree resolution failed (4 of 4). The model's
   offsets there are those of the trim 0 readings alone, which the readings at the code no
   longer fit. In the first ff run, whose line was still accepted, the comparator decided 1 in
   swap 0 with its input at -0.57 degree, against its own input by more than the resolution,
   as in the earlier ff run.

Runs on the fixed cycle plan
   One sample (seed 1) at each corner, by hand with ``benches/quad.py`` on the schematic, two
   runs at a time on a machine whose load average was 3.3 to 3.8 from other jobs. The tt, ss and
   final ff runs stopped on the swap 1 line after measuring the rows at the first search's
   code. At ff that code was the probe code (148 cycles), and at tt and ss it took a second
   code step (224 cycles). The first ff run predates the 0.5 slope limit and searched on its
   crossing offsets.

   ======================  ========  ========  ============  ========
   Figure                  tt        ss        ff (first)    ff
   ======================  ========  ========  ============  ========
   error_deg               1.90      3.28      1.49          2.49
   untrimmed_deg           3.11      3.28      3.41          3.41
   duty_min_pct            48.29     47.65     48.24         48.52
   duty_max_pct            51.22     50.42     50.65         50.29
   t0, t1, code            3, 1, 2   2, 0, 1   3, 5, 4       3, 2, 3
   probe code              3         3         3             3
   slope swap 0, swap 1    1.46,     2.44,     0.92,         0.92,
                           -0.11     +0.82     -0.40         -0.40
   offset swap 0, swap 1   0.46,     0.27,     -0.14,        -0.26,
   (degree)                -0.15     -0.40     0.46          -0.77
   lane 0 mean before      0.69      0.65      1.57          1.57
   lane 0 mean after       -0.09     0.34      -0.46         0.56
   model after             -0.01     0.32      0.06          0.45
   checked, failed         4, 4      4, 4      3, 2          4, 0
   fit, run (s)            32, 481   27, 406   45, 671       43, 449
   ======================  ========  ========  ============  ========

   The offsets of the tt, ss and final ff runs are those of the trim 0 readings alone, because
   their lines were refused. After trim the worst interval is lane 2's Q after I at every
   corner (1.64, 3.20 and 1.86 degrees mean at tt, ss and ff). Lane 0's own two intervals
   differ by 2.1 degrees at tt, 3.7 at ss and 1.6 at ff, against the 0.4 degree that the budget
   allows for twice their half difference. vdcc still moved 14 to 21 mV over each run, and
   duty_min_pct lies below 48.5% at tt and ss. In the final ff run the comparator decided 1 in
   swap 1 with its input at -0.85 degree, against its own input, and the model expected 1 there
   as well, so the check passed. The tt run took 224 cycles and 481 s against 5 minutes. A
   run whose second search returns the probe code takes 148 cycles, about 290 s at tt on an
   idle machine at 1.7 s a cycle with a 32 s fit.

Probe step dropped for CI's time
   In the CI run of 2026-12-22 (04:31 UTC, 8 cores, schematic) the fifteen quad samples took
   146 core-minutes, 441 to 1018 s each, 224 cycles where the second search left the probe
   code. The crossing line was accepted in 1 (ff sample 5) of the 12 samples whose errors
   spread far enough to draw it; in the other 11 the swap 1 reading moved by -0.57 to +0.82
   degree a degree of lane 0's error, or the swap 0 reading fell with it (-0.55 and -0.11),
   and the code came from the first search anyway. The bench now searches
   once on the offsets of the trim 0 readings and steps to that code, 148 cycles a sample,
   as the calibration is planned. The sensor's slope stays open (``sense_swap_slope``).

Restricted fit narrower than the search
   At ss, sample 2 of the same run, the trim search asked the model for vctrl = 1.141 V while
   the fit's delay table ended at 1.1396 V, 0.15 V above the preset, and the logic's run
   stopped on ModelError. The fit now spans 0.25 V either side of the preset.

Trim DAC dead code at the sign change
   At ff, sample 3 of the same run, the restricted fit measured 137.673 uA at code -1 and
   137.653 uA at code 0 (band 4, vctrl held at 0.85 V), a step of -0.019 uA against a mean
   step of 0.548 uA, so the DAC holds still at its sign change under mismatch (a differential
   nonlinearity of -1.04 LSB). The model refused the table because every step had to rise.
   It now takes a table that rises from end to end with no step falling by more than half the
   mean step, and the DAC's carry stays open (``trim_dac_carry``).

Time step of the quad run
   The same tt sample (seed 1, by hand, before the probe step was dropped) with a largest time
   step of T/25 instead of T/50 ran in 416 s against 558 s, but read error_deg 1.849 against
   1.903, duty_min_pct 48.573 against 48.287 and duty_max_pct 50.831 against 51.220. The step
   stays at T/50. The same run at T/100 read 1.888 degrees, 48.523 and 51.103%, so the T/50
   duties are not between the other two and carry about 0.3% of numerical spread
   (``quad_time_step``).

Rows after one code step
   With the probe step dropped, the fifteen samples were run by hand with the seeds that CI
   uses, seven at a time (148 cycles each, 384 to 736 s). tt sample 1 took code 2 as before
   but read error_deg 2.65 against 1.90 after the probe step to 3 and back, and duty_min_pct
   48.64 against 48.29: with vdcc still drifting, the figures at a code depend on the run's
   history (``quad_settling``). In the CI run that followed, ss sample 2 and tt sample 3 took
   codes 4 and -1 where the runs by hand took 2 and 0 from the same readings: run by hand,
   the bench fits the blocks at the kit's corner without the sample's mismatch, and in CI on
   the sample's own models.

The DCC sets the settling time
   From the committed presets at tt, seed 1 (by hand on the schematic, the bench of the cycle
   plan), vdcc fell from 0.862 V by 2.6 mV a block of 8 cycles at first and still by 0.5 mV a
   block after 190 cycles, closing about 8% of its distance a block (a time constant near 110
   cycles) toward about 0.828 V, while lane 0's i went from 50.8 to 49.3% duty. vctrl moved
   less than 1 mV a block after about 56 cycles. Settling vdcc from the preset within 0.2 mV a
   block takes over 300 cycles.

Largest time step and tolerances outside the measured cycles
   In the same run, with ngspice's ``nostepsizelimit`` set between segments (no largest step)
   the transient took 68 points a cycle, against 71.5 at T/50, because the edges set the step.
   A coarse step outside the measured cycles therefore saves about 5%, and the bench keeps
   T/50 throughout. Tolerances relaxed to trtol 25 and reltol 3e-3 halved the points, but put
   the output duties up to 5% off, vctrl 16 mV and vdcc 2.5 mV off the T/50 run after 80
   cycles, so they can't serve the DCC's settling either.

Duty spread between blocks
   With vctrl flat, the lowest duty of the sixteen outputs over one block ranged from 48.40 to
   49.34% between successive blocks, and lane 0's mean interval from 0.64 to 1.08 degrees. The
   loops' dither alone therefore moves the duty rows by a few tenths of a percent from one
   window to the next, which a comparison of time steps on single windows can't separate from
   the numerical error (``quad_time_step``).

Settling by block means with a restart
   The bench now reads every state once the block means of vctrl and vdcc have changed by less
   than 1 mV and 0.3 mV a block over two successive blocks, after at least 32 cycles from a swap
   to 1 or a code step and 24 from a swap to 0, and fails a state that is not flat within its
   cap of cycles. Where vdcc still moves after a 64-cycle probe, the run starts again (``alterparam``
   and ``reset``, which keep the sample's mismatch) from vctrl's last block mean and from the
   level at which a straight line through each block's change against its starting level
   gives no change. At tt, seed 1, that level was 0.8284 V and vdcc settled at 0.8297 V (with
   a limit of 0.2 mV a block). The untrimmed figure is now taken, as the trimmed one, over the
   last 21 cycles in swap 0, where it spanned both swap states before. Both runs below were made by hand on the schematic of
   the same commit, at tt with seed 1, the first with a load average of 2 to 3 from other jobs
   and the second with about 5.

   ==========================  ===============  ================
   Figure                      cycle plan       settled
   ==========================  ===============  ================
   error_deg                   2.65             2.14
   untrimmed_deg               3.11             2.58
   duty_min_pct                48.64            47.99
   duty_max_pct                50.77            51.57
   t0, t1, code                3, 1, 2          -1, 2, 1
   offset swap 0, swap 1       0.46, -0.15      -1.01, 0.29
   reading swap 0, swap 1      1.05, -0.65      -0.21, -1.12
   lane 0 mean before, after   0.69, 0.22       0.81, 0.30
   model after                 -0.01            0.48
   checked, failed             3, 2             4, 0
   vdcc at trim 0 (V)          0.853            0.830
   vdcc span of the run (mV)   16.2             2.8
   cycles                      148              64 + 168
   fit, run (s)                27, 353          42, 662
   ==========================  ===============  ================

   The 168 cycles after the restart went 64 to trim 0 in swap 1 (vctrl first falls by about
   70 mV as the transient starts and overshoots by 15 mV), 24 to swap 0, 56 to the code in
   swap 1 and 24 to swap 0. With vdcc 23 mV lower, duty_min_pct fell by 0.65% and the sensor's
   swap 0 reading at trim 0 by 1.26 degrees, while lane 0's mean interval rose by 0.12 degree
   (the swap 0 error by 0.21), so the reading follows i's duty as well as lane 0's error
   (``sense_swap_slope``). Settled, the run costs 1.6 times the cycle plan's cycles.

   At ss, seed 1, on the schematic of a later commit, whose line locked band 0 at a vctrl of
   1.16 V against the committed preset of 0.99 V, the probe put vdcc at 0.7919 V against its
   preset of 0.8117 V. After the restart vdcc still moved 0.24 mV a block at the cap of 96
   cycles then in force, and the run failed. The limit is now 0.3 mV a block, which with the
   DCC's time constant leaves about 4 mV of vdcc, or 0.2% of duty at tt's 0.05% a millivolt,
   unsettled.

Starting from the core's own vdcc level
   The core settles vdcc below the DCC bench's level that the committed presets hold, by
   32.5 mV at tt and about 20 mV at ss (seed 1). The bench now starts vdcc that much lower and
   restarts only where vdcc still moves more than 0.3 mV a block after the 64-cycle probe. At
   tt, seed 1, on the schematic of a later commit (after the line's sharpening inverters and
   the input buffer's cross-coupling), vdcc settled at 0.837 V, 7 mV above its start, without
   a restart, and the run took 200 cycles (72, 24, 80 and 24 for the four states) and 640 s
   with a load average of about 4 (fit 51 s). It read error_deg 1.22, untrimmed_deg 1.94 and
   duty 48.87 to 50.58%, took code -2 (t0 -1, t1 -3), and all 4 checked decisions differed
   from the model's. The code step of 4 LSB took 80 cycles, so the cap is now 128 cycles a
   state.

   At ff, seed 1, on the same schematic, with no core level for ff yet, the probe put vdcc at
   0.9028 V against its preset of 0.9218 V and the run started again from there. vdcc settled
   at 0.8985 V, and its last 4 mV took 120 cycles in swap 0 at trim 0, so the run took 344
   cycles (64 for the probe, then 64, 120, 72 and 24) and 1923 s with a load average of about
   4 (fit 72 s), beyond the bench's 30-minute limit in CI. It read error_deg 0.78,
   untrimmed_deg 1.23 and duty 47.86 to 49.98%, took code 2 (t0 1, t1 3), and both checked
   decisions agreed with the model's. The core levels are now 25 mV (tt, from this commit's
   run), 20 mV (ss) and 23 mV (ff) below the committed presets, so that a sample near them
   needs no restart. The restart's own start costs about 64 cycles, because vctrl falls by
   about 70 mV in the first half cycle and overshoots as the loop recovers.

   At tt, seed 1, on the schematic of the next commit, the run started vdcc at 0.8372 V,
   settled it at 0.8392 V without a restart, and took 176 cycles (48, 24, 80 and 24) and 497 s
   with a load average of about 4 (fit 38 s). It read error_deg 1.19, untrimmed_deg 1.66 and
   duty 49.28 to 50.57%, took code -2 again, and all 4 checked decisions differed from the
   model's. Other blocks changed between the two tt runs on the later commits, so the 0.4%
   between their duty_min_pct is not the bench's alone.

The settled reading does not fit CI
   At ff, seed 1, the settled run needed a restart and took 344 cycles and 1923 s alone, past
   the bench's 30 minutes a run before CI's eight-way load is counted, and fifteen samples of
   500 to 1900 s each would take most of CI's 200 core-minutes. The bench was put back on its
   cycle plan (148 cycles), started from the core's own vdcc level at each corner, and the
   flatness test and restart were removed with it. The rows are read early where a sample's
   vdcc settles away from that level (``quad_settling``), until the DCC settles faster.

Cost of a sample on the extracted line
   Two samples at tt (``signoff sim`` with ``--samples 2 --seed 1``, samples 10001 and 10002,
   2026-12-23 from 06:20 UTC, one run at a time beside other jobs at a load average of 2 to 3)
   took 311 and 377 s, of which the restricted fit took 45 and 32 s and the trim search about a
   second. A repeat from 06:56 UTC read the same figures to the last digit and spent 316 and
   294 s in the transient, at 80.7 and 83.0 accepted time points a cycle over the 148 cycles,
   so the transient is close to 90% of a sample at about 2 s a cycle. A batch run of sample
   10002's deck over the first 16 cycles took 1634 time points, 307 of them rejected by the
   truncation test, and 7208 Newton iterations (4.4 a point) on 6801 equations. Device
   evaluation took 75% of its analysis time, factoring 11% and solving 3%. Identical runs
   differed by up to 25% in wall-clock time on the shared machine, so the variants below are
   compared by their iterations.

Solver options on the core deck
   Over the same 16 cycles a largest step of T/25 or T/35 took 7236 and 7214 iterations, with
   more steps rejected, and T/100 took 8011, so the truncation test and not the step limit
   sets the cost. An itl4 of 20 or 50 gave the same run to the last digit (no step failed to
   converge), abstol 1e-10 took 7224 iterations and vntol 1e-5 took 7053. ``bypass=1`` kept
   the iterations and saved no time that three alternating pairs of 8-cycle runs could tell
   from the machine's noise, and gear integration took 11379. Only a looser truncation test
   paid: trtol 12 took 5845 iterations, chgtol 3e-14 took 5861 and chgtol 1e-13 took 5012.
   Against the T/100 run over cycles 7 to 14, the T/50 run read lane 0's Q after I 0.02 degree
   and the duty of i and q 0.08% off, trtol 12 0.78 degree and up to 0.26%, chgtol 3e-14
   1.00 degree and 0.35%, and chgtol 1e-13 0.56 degree and 0.23%.

Truncation tolerance of 12 in the whole run
   Sample 10001 of the runs above, with trtol 12 in the quad deck (the bench run with
   signoff's header and cells for that sample, 2026-12-23 07:11 UTC), took 70.6 time points a
   cycle against 80.7, 12% fewer. Its trim 0 readings moved: lane 0's error before trim read
   -1.70 degrees against -0.83 and untrimmed_deg 2.57 against 1.80, so the search took code -1
   (t0 -3, t1 0) instead of 0. After trim error_deg read 1.43 against 1.45 degrees and the
   duty 49.36 to 51.47% against 49.25 to 51.52%, with 4 of 4 checked decisions failing
   against 3 of 4. The step stays at the default tolerances.

Holding vctrl through the first cycles
   vctrl fell from its preset of 0.886 V to a mean of 0.817 V over the first cycle (sample
   10002, 16-cycle batch run) and lane 0's Q after I came within 0.2 degree of zero after 12
   cycles. A 10 ohm switch from a source at the preset, opened after 2 or 4 cycles, held vctrl
   there, but vctrl fell by about 15 mV once released. Lane 0 came within 0.2 degree after 5
   and 9 cycles, then drifted to -0.57 and -0.50 degree at cycle 14 with vctrl's slow rise,
   against -0.41 degree in the free run. The 36 settling cycles are set by that slow part, so
   the hold was not kept.

What a sample costs
   A sample is its 148 cycles at about 80 accepted time points a cycle and 4.4 Newton
   iterations a point. The cycles are those of the loop's and the filters' settling (cycle
   plan above), and the points are those that the truncation test asks for at the default
   tolerances. The only options that cut the points moved lane 0's readings by nearly a
   degree, which a single run can't tell from the loops' dither (``quad_time_step``). A sample
   therefore gets markedly cheaper only with a DCC and loop that settle in fewer cycles
   (``quad_time``).

Fixed driver delay inside the locked quarter period
   On the extraction of the one-row drawing the fastest stage read 511 ps at ss, and on the
   schematic two thirds of its 300 ps were the sharpening inverter, the pre-driver and the
   final driver into about 250 fF (65, 72 and 65 ps), which no starving current shortens.
   A two-inverter output from the opposite node gave the same 300 ps, and 1.5x the
   sharpening inverter and pre-driver saved about 12 ps. The line now takes its first
   stage from the input buffer's pre-driver outputs (pre, preb), one inverter ahead of i
   and ib, so the locked i-to-q interval is the stage less the buffer's final stage. The
   fastest stage read 224.8 ps at ss on the schematic instead of 299.9 ps (line_fast by
   hand, 2026-12-22). The core puts copies of a stage's input switches on i and ib, so i and
   ib carry the load that stage 2 puts on q and qb. The stage's rise and fall difference
   then rose to +3.8% of the period at ss, because the pre-driver's edges are slower than
   the final stage's; narrowing the pull-up from 2.6x to 2.33x its diode brought it to
   +1.06, -1.45 and +1.09% at tt, ss and ff (line bench by hand, schematic).

Stage too weak for the extraction's wiring
   With the line fed from the pre-driver, the compact drawing's extraction still read
   355.5 ps at ss against 295 ps. Scaling the starving pair, the input switches and the
   replica by 1.3 in that extraction gave 315.4 ps and by 1.6 with 0.69 um degeneration
   resistors and the sharpening inverter at the pre-driver's size 277.0 ps. The stage,
   its floor, latch and pull-down capacitor, the replica and the diode were scaled by 1.6,
   which left the schematic's slowest band at ff at 711.8 MHz against the 500 MHz that
   range_low needs. A schematic with the compact drawing's wiring added as capacitors to
   ground (na 26 fF, q 20 fF and so on, about 6% slower than the extraction it copies)
   set the band bank: a 24 fF unit brought the slowest band at ff to 386.6 MHz and the
   stage's rise and fall difference to +3.5%, an 18 fF unit with the pull-up at 2.24x its
   diode gave 456.9 MHz at ff, 825.8 MHz at the top of ss and -0.67, -1.44 and +2.21% of
   rise and fall difference at tt, ss and ff (line bench by hand on that schematic).

Model bench past its time-out on the extraction
   With the line simulated from its extraction, the model bench's fits took 14.3 minutes at
   tt and passed the bench's 15-minute time-out at ff with seven runs at a time (``signoff
   sim``, 2026-12-23 01:38 to 02:00 UTC), where ss gave bandwidth_low 0.01933,
   bandwidth_high 0.02894 and cold_start 6.283 us. The model bench now has 30 minutes a
   run and the loop bench 40, whose run at ss took 735 s there (``model_time``,
   ``loop_run_time``).

Line lag fitted from one edge's noise
   In the CI run of 2026-12-23 from 02:30 UTC the model bench at ff stopped on a line-lag
   rise share of -4.8e12 (band 2, 1.0 V): the extracted line settles within the cycle of the
   vctrl step, so the fitted time constant fell far below the first edge after it and its
   amplitude followed one edge's 0.05 ps of numerical noise. The fit now gives no lagging
   share where its time constant is under a tenth of the first edge's time, which no edge
   saw. The model bench at ff then read bandwidth_low 0.009789 at 670 MHz against 0.01, so
   the loop capacitor was cut from 1.3 to 1.23 pF (24.5 um square) and the planted
   capacitor fault with it, after which the model bench at ff read bandwidth_low 0.01021,
   bandwidth_high 0.01496 and cold_start 6.283 us (by hand, 2026-12-23 03:51 UTC).

   The next CI run (on 1.23 pF) read bandwidth_low 0.009928 at ff, so the capacitor was cut
   to 1.09 pF (23.2 um square), and the model bench at ff read 0.01074 at 670 MHz (by hand,
   2026-12-23 06:29 UTC). The loop bench's own fit at ff and 500 MHz then stopped on a rise
   share of -1.3e10 (band 7, 0.71 V): its fall edge came 0.64 ns after the step and its rise
   1.64 ns after, the delays carried about 2 ps of cycle-to-cycle noise on a 6 ps change, and
   the fitted time constant of 65 ps sat just above a tenth of the earlier edge. An edge's
   share is now zero where the time constant is under a fifth of that edge's own first time
   after the step, so the lag has fallen below 1% before the edge. The loop bench's model
   span was widened from 50 to 100 mV beyond its start, lock and final vctrl, because the
   model's first cycles carried vctrl 56 mV below the lowest of them at ff. Its model part
   then gave step_error_pct 25.75 at ff and 500 MHz, and the model bench at ff read the
   same figures as before the change.

   In the CI run of 2026-12-23 from 07:42 UTC the wider span cost two other figures: 100 mV
   below the start at tt and 500 MHz (0.58 V) the line's fall delay moved 0.16 ps for the lag
   step, too little to fit, and 100 mV above the start at ff and 800 MHz (1.57 V) the switched
   pump's dump offset was still moving at the end of its run, as it was at 1.52 V. The
   overshoot lies past the lock, and the preset's release steps vctrl down from the start,
   so the span now reaches 50 mV below a start that lies under the lock, nothing above a start
   that lies over it, and 100 mV past the lock and final. On that run's waveforms the model
   part gave figures at every corner and rate (25.72 and 57.13% at tt, 20.82 and 32.28% at
   ff, by hand).

Planted faults that the extracted line did not see
   The band-weight fault patched the line's schematic only, while every bench simulates the
   line from its extraction, so it could not reach the simulated line. The fault now patches
   the layout script as well and remakes the layout before the run. With the weights swapped
   in both views and the 18 fF bank the full band overlap still read 11.9 to 29.4%, while the
   inner overlap fell to -15.4 to -40.7% (signoff run --only faults, 2026-12-23 from 06:58
   UTC), so the fault is judged on inner_overlap. The loop capacitor fault, a quarter of the
   area, would by scaling have lifted bandwidth_high only to about 0.052 on the 1.09 pF
   capacitor, because 0.34 pF of the 1.43 pF on vctrl is not the capacitor. It is now a width
   typed with its decimal point one place off, caught at 0.092 at ss.

Start-up kick from the operating point
   Started by ``.ic`` alone at the nominal core's settled levels (tt, seed 1 by hand on the
   extraction, 2026-12-23), vctrl fell from 0.8866 V to a mean of 0.8409 V over the first 8
   cycles and took about 40 cycles to come back, and the latch read -13.8 degrees over that
   block, which pushed the filters 2.6 degrees off. The operating point is solved with the
   clock at rest, so the pump, detector and line start away from their running state. The
   deck now holds vctrl, the dump node, vdcc, the dummy node and the four filter nodes
   through 10 ohm switches at their presets for the first 2 cycles. The presets are the
   levels at a cycle's start, not the means, because the pump's ripple puts vctrl 21 mV
   above and the dump node 44 mV below their means there (tt). With both, the first block
   read 0.8830 V and vctrl was flat (0.5 mV a block) from cycle 26.

Settled presets of the nominal core
   ``benches/quad_presets.py`` runs the core without mismatch at trim 0 in swap 1 and then in
   swap 0 until vctrl, the dump node, vdcc, the dummy node and the filtered reading change by
   less than 0.3 mV, 0.5 mV, 0.1 mV, 0.2 mV and 0.01 degree over three successive blocks of 8
   cycles, at least 96 cycles after any node was last set. At tt (2026-12-23 19:31 UTC) it
   took 259 cycles, and the nominal core settles vdcc at 0.858 V, 23 mV above the level that
   the DCC bench's preset less the earlier core offset gave (0.834 V). The first estimate of
   vdcc's settling level, from five blocks that still climbed almost linearly, read 1.088 V,
   so an estimate now sets vdcc only where it lies within 15 mV. The first ff run stopped on
   an estimate that could not be made and now goes on without it.

Filters and latch at DC and after a swap
   In the same tt run the filtered reading and the latch's mean differed by -0.005 and
   +0.009 degree in swap 1 and swap 0, so the passive filters' DC output equals the latch's
   mean within 0.01 degree and the comparator's kickback adds no offset of its own that the
   latch does not see. After the swap from 1 to 0 (a step of -2.81 degrees) the latch's mean
   over the first block was 36% of the step short, from the swap's first edges and the
   filter's loading of the latch, and within 1.2% of its settled value from the second block
   on. The filtered reading needed 7 blocks (56 cycles) to come within 5%. The bench therefore
   takes its trim 0 readings from the latch's mean over 16 cycles after one block, and sets
   the filters to the latch's mean (plus each node's ripple at a cycle's start in the nominal
   core) before its checked decisions, which it takes only where the filtered reading then
   lies within 0.05 degree of the latch's mean over the 16 cycles of the decisions.

vdcc of a mismatch sample
   At tt, seed 1 by hand, vdcc settled about 22 mV below the nominal core (near 0.835 V),
   closing about 7% of its distance a block (a time constant near 110 cycles). The bench sets
   vdcc to its estimated settling level whenever it still moves after 4 blocks, at most three
   times. The estimate from the first four blocks put it at 0.8402 V, and vdcc read flat at
   cycle 75, then fell again by 0.4 to 0.5 mV a block once the swap was set, so that trim 0
   in swap 0 took until cycle 163. vdcc moves the sensor's reading as well (its swap 0 latch
   reading rose from -0.80 to -0.41 degree while vdcc fell by 2.5 mV), so the DCC's settling
   still sets the cost of a sample (``quad_settling``).

Restricted fit centred on a cycle's start
   Centred on vctrl's level at a cycle's start (0.908 V at tt, 21 mV above its mean), the
   fit by hand left band 1 without a lock at trim 0 in its tables, and the bench stopped.
   The fit is centred on the preset's mean again.

Settled run at tt
   At tt, seed 1 by hand (2026-12-23 from 20:14 UTC, extracted line, the fit on the sample's
   own models, commit 74caf99, a load average near 1), every state was read once vctrl and
   vdcc were flat by count (0.5 and 0.3 mV a block over two successive blocks of 8 cycles).
   The run took 357 cycles at 81.6 accepted points a cycle, 781 s of transient and 819 s in
   all (fit 33 s): 75 cycles to the first flat state in swap 1, 88 in swap 0 at trim 0 (vdcc
   fell again after the swap), 80 after the step to the first code, 64 after the step to the
   second, and 21 and 29 for the checked decisions in swap 0 and swap 1.

   ==============================  ==============
   Figure                          tt, seed 1
   ==============================  ==============
   error_deg                       1.30
   untrimmed_deg                   2.01
   duty_min_pct, duty_max_pct      49.17, 51.61
   deg_per_lsb_measured, model     -0.582, -0.366
   first code, step code           -3, -3
   t0, t1, code                    -1, -3, -2
   offset swap 0, swap 1           0.76, -0.34
   lane 0 mean before, after       -1.26, 0.09
   model after                     0.00
   checked, failed                 4, 4
   vdcc span of the run (mV)       20.6
   ==============================  ==============

   The model's degrees a code were 37% below the transistors' own (from the step from 0 to
   -3), so the first search on the model's own trim overshot by one code, and the second
   search on the measured slope set -2. At that code the comparator decided 0 in both states
   with its filtered inputs at +0.81 and +0.30 degree, 0.006 and 0.023 degree from the latch's
   means, so the filter had settled and the comparator decided against its own input by more
   than the resolution in swap 0, as in the earlier runs (``quad_sensor_check``). After trim
   Q after I read +0.98 to +1.17 degrees and QB after IB -0.87 to -1.16 in the four lanes,
   so lane 0's two intervals differ by 1.9 degrees and set the row. The worst single edge of
   each interval lay 0.04 to 0.15 degree beyond its mean over the 16 cycles. A settled sample
   costs 2.4 times the cycles of the fixed cycle plan, because vdcc settles with a time
   constant near 110 cycles from the nominal core's level and each code step needs 64 to 80
   cycles.

vdcc beyond the start's cap at ff
   At ff, seed 1 by hand (2026-12-23 from 20:22 UTC, commit 74caf99), vdcc fell from the
   nominal core's 0.9243 V by 1.5 mV a block at first and still by 0.6 mV a block after 144
   cycles (0.9058 V), nearly linearly, so no estimate of its settling level came within the
   15 mV that the bench accepts, and the run stopped at its start cap and exited non-zero
   after printing its fit time. vctrl had been flat from about cycle 40. That sample's vdcc
   settles more than 20 mV from the nominal core's, which the DCC closes at about 8% a block
   of 8 cycles, so a cap that holds it would put the sample near 250 cycles before its first
   reading. The fix belongs to the DCC (a fast mode during the duty step, DR-51).

A code step kicks vctrl at ff
   At ff, seed 2 by hand, the step from code 0 to -2 pulled vctrl from 0.797 V to a block
   mean of 0.707 V and lane 0 to +4.7 degrees within the first 8 cycles, and vctrl came back
   at about 18 mV a block.

Filter residual against a dithering latch at ff
   The same ff run (seed 2, from 20:29 UTC) was flat in swap 1 after 42 cycles and read
   offsets of +0.37 and -0.42 degree. The step from 0 to -2 measured -0.496 degree a code
   against the model's -0.336, and the search on the measured slope set -1, which took 72
   more cycles to settle. At that code the latch's mean moved by up to 0.7 degree between
   blocks of 8 cycles (-0.44, +0.30, -0.06, -0.15), so the filtered reading stayed 0.18
   degree from the latch's mean over the 16 cycles of the decisions 60 cycles after the
   filters were set, beyond the 0.05 degree that the bench accepts, and the run stopped
   after about 300 cycles without its rows. At ff the residual has to be judged against the
   latch's mean over the filter's own memory (about 60 cycles), not over the window of the
   decisions, and the nominal core's own DC difference there is already 0.04 degree.

Settled quad bench kept out of CI
   The bench above, which reads every state only once vctrl and vdcc are flat, took 357
   cycles and 13.6 minutes alone for one sample at tt and stopped at its caps on both ff
   samples. Fifteen such samples would cost several times the whole of CI's budget, so it
   stands as ``benches/quad_settled.py`` with its presets (``make quad_settled`` and ``make
   quad_presets``), outside CI, until the DCC's fast mode shortens vdcc's settling. CI's
   quad bench keeps its cycle plan and so still reads before vdcc is flat (quad_settling),
   but reads before and after trim over equal windows of 12 cycles in swap 0 and prints
   each interval's worst edge, and its measurement takes the tests of the settled bench.

A block fit on every quad sample
   Each quad sample measures its own delay, pump, loop capacitor, detector and trim DAC at the
   preset band before its transient, 51 to 111 s a sample and about 20 of the quad bench's 142
   core-minutes in the CI run of 2026-12-23 from 21:31 UTC. A trial took the first four parts
   of the nominal die from the committed fit and measured only the trim DAC on the sample. At
   tt, samples 1 and 2 (signoff sim, 2026-12-24, extracted line), the fit took 1 to 2 s, the
   search set the same codes (-1 and -2), every row read the same figures, and the model's
   trimmed mean moved by 0.003 and 0.034 degree. It was undone for the reason given under
   Benches (committed fits in place of the model bench's own).

Cost of a cycle at ff
   In the CI run of 2026-12-23 from 21:31 UTC a quad sample cost 5.3 s a cycle at ff against
   2.4 s at tt. The first 16 cycles of the quad deck from the 800 MHz presets (nominal die,
   extracted line, batch runs by hand from 2026-12-23 23:57 UTC, up to three at a time) show
   where it goes. The ff transient takes 24% more accepted time points a cycle and 46% more
   Newton iterations a point than tt. Neither the ff models at 27 C nor the tt models at
   -40 C raise the iterations a point. The transient times below come from runs two or three at
   a time and vary by up to 40% between identical runs on this machine, so the variants are
   compared by their points and iterations, and the times alone are given further down.

   ==========================  ====  =====  ==========  ===========
   16 cycles                   tt    ff     ff at 27 C  tt at -40 C
   ==========================  ====  =====  ==========  ===========
   accepted points a cycle     81.7  100.9  91.2        84.8
   rejected points             269   442    416         315
   iterations                  6966  13253  8388        7605
   iterations a point          4.42  6.45   4.47        4.55
   transient (s)               31.0  58.7   42.6        38.3
   operating point iterations  594   7799   475         664
   ==========================  ====  =====  ==========  ===========

   The operating point at ff took 7799 iterations (about 48 s) through gmin stepping,
   because the sensor's clocked comparators and clk8's divider sit at mid-rail DC solutions
   there. With the comparators or the divider reduced to its input load it took 2110 and
   1980.

Solver options tried on the core deck
   Two ngspice options were tried on the quad deck at tt (seed 1, schematic line, by hand,
   2026-12-25), against the deck as it stands. Device bypass (bypass=1) cut the transient of
   10 cycles from 32 to 18 s and of 40 cycles from 136 to 102 s, but moved lane0_i's rising
   edges, which the loop does not steer, by up to 0.89 ps, and lane0_q's by up to 2.9 ps, far
   beyond the 0.2 degree (0.7 ps) that the quadrature reading resolves, so it was not taken.
   An itl1 of 1000 let the operating point converge by Newton's method alone, in 137
   iterations and 1.0 s in place of 1727 iterations and 8.7 s with gmin stepping, but it put
   the sensor's latches (qn, qnb, sethn and resethn among them) at the other rail, so every
   transient would start from another state, and it was not taken either.

The sensor's pulse generators raise the iterations at ff
   Each group of the core was replaced in turn by a stand-in (its input load, or a source at
   its level) in a copy of the ff deck. Only the four rising-edge pulse generators of the
   sensor matter. At tt the whole sensor costs 3% of the iterations (6781 against 6966).

   ===============================================  ==========  ==============  =======
   Stand-in at ff, 16 cycles                        iterations  points a cycle  a point
   ===============================================  ==========  ==============  =======
   none                                             13253       100.9           6.45
   sensor reduced to its input slots                8773        95.7            4.42
   clk8's divider reduced to its clock load         13254       100.9           6.46
   comparators, their clocks and output latches     13267       100.8           6.44
   window ladder, tap and vctrl filters             13180       100.6           6.48
   band-search gates and xors                       13377       101.4           6.40
   pulse outputs held high, latch static            8639        93.8            4.46
   latch halves and filters replaced by gate loads  13342       100.9           6.32
   ===============================================  ==========  ==============  =======

   One input slot driving one pulse generator into 4 fF, alone, shows the same: 4.50
   iterations a point at ff and -40 C against 3.35 at tt and 3.44 for the ff models at 27 C.
   An ideal input to the pulse generator, with a rise of 60 to 400 ps, brings it to 3.22 to
   3.28, and an ideal c, an ideal cd or no output NAND each bring it to 3.33 to 3.48, so it
   needs the slot, both inner inverters and the output's full swing together. In the whole
   deck, 2 fF on pn and pp (13152 iterations), the disable devices shorted (13048), the
   output pfets' bodies on their sources (13183) and the slow pfet xwp at l = 0.24 or 0.3 um
   (13122, 12910) left it, so neither the stack nodes' capacitance nor xwp's model bin
   explains it. xwp at l = 0.15 um cut the iterations to 8743, but its pulses no longer fell
   below 0.47 V and the latch stood still, so that is no fix. The node-level cause was not
   found.

   A narrower timed pull-down (xpn1, w = 1 um against 2 um) keeps full pulses and removes
   the extra iterations: 8977 iterations over the 16 cycles at ff (4.67 a point, 93.2 points
   a cycle), 6913 at tt against 6966. The pulses at the latch read 117 to 153 ps at ff (128
   to 167 ps before), and alone 176 ps at tt and 186 ps at ss (186 and 216 ps before), with
   full swing and the latch toggling at every edge. Narrowing xpn2 with it left the pulses'
   lowest level at 0.18 to 0.38 V, and 2 fF more on c gave 10436 iterations. The circuits
   are not changed here.

   The iterations saved buy less time than their count suggests. Alone, in three alternating
   pairs (2026-12-24 from 01:07 UTC), the 16 cycles at ff took 44.6, 60.6 and 64.3 s of
   transient without the change and 41.9, 56.1 and 44.4 s with it (6 to 31% less, 16% on the
   means), and tt took 25.5 and 25.0 s. The operating point at ff took 49 to 62 s in each.
   The loop deck at ff and 500 MHz from its 30 degree start (band 7) took 19503 iterations
   and 84.3 s of transient alone over 16 cycles, and 15510 iterations and 67.4 s with the
   change. With the sensor reduced to its input slots it took 13327, against 9886 at tt, so
   the sensor makes 32% of the iterations there and the change removes 20%.

Quad runs with the narrower pulse pull-down
   ``benches/quad.py --seed 1`` ran by hand on copies of the tree in which the schematic of
   the line was replaced by its extraction, with and without xpn1 at 1 um (2026-12-24 from
   00:30 UTC, three runs at a time):

   =======================  ======  =============  ======  =============
   Figure                   tt      tt, xpn1 1 um  ff      ff, xpn1 1 um
   =======================  ======  =============  ======  =============
   error_deg                1.368   1.374          1.168   1.220
   untrimmed_deg            2.016   2.017          1.363   0.923
   duty_min_pct             49.175  49.178         48.782  48.731
   duty_max_pct             51.632  51.632         50.716  50.736
   trim_code                -1      -1             2       1
   lane 0 mean before trim  -1.264  -1.280         0.522   0.392
   latch reading, swap 0    -0.70   -0.34          1.28    1.57
   latch reading, swap 1    1.36    1.80           0.22    0.20
   checked, failed          4, 2    4, 1           4, 4    3, 3
   points a cycle           81.4    81.5           101.1   93.4
   transient (s)            329     287            614     490
   =======================  ======  =============  ======  =============

   At tt the core's figures stay within 0.006 degree and 0.003%, the sensor's latch readings
   move by 0.35 and 0.43 degree, and the search takes the same code. The tt transient times
   differ by the machine's noise alone, since the iterations did not change. At ff the
   core's trajectory moves with any change to the deck (below), so lane 0's mean before trim
   moved by 0.13 degree and the search took code 1 against 2.

Largest time step and shunts at ff
   Over the same 16 cycles at ff, a largest step of T/100 took 9320 iterations (4.19 a
   point, 122 points a cycle) and T/75 9157 against 13253 at T/50, because the Newton
   iterations grow with the step there, while tt at T/100 took 7956 against 6966. rshunt of
   1e12 or 1e10 ohm and gmin of 1e-10 left the transient's iterations within 1% (13309,
   13164, 13274). rshunt of 1e12 ohm cut the operating point's iterations from 7799 to 1992,
   but it settled the divider and the sensor's latch and comparator in other states (dec, lq
   and c4 flipped), so every later edge would move.

   Over cycles 7 to 14 of that stretch lane 0's Q after I moved by -1.05 degree with T/100,
   -0.93 with T/75 and -0.49 with T/49 against T/50 at ff, and by -0.13 degree with T/49 at
   tt. The loops still move from their presets there and the trajectory follows any change,
   so the 0.02 degree of ``quad_time_step`` does not hold for such a window at ff.

   Whole quad runs (seed 1, by hand on the extraction as above) set the spread of the
   figures themselves. At ff a step of T/49 moved untrimmed_deg by 0.16 degree, lane 0's mean
   before trim by 0.03 degree and duty_max_pct by 0.19%, while T/100 moved them by 1.09
   degree, 0.37 degree and 0.30% (untrimmed_deg 0.274 against 1.363), so the T/50 figures at
   ff carry several tenths of a degree of step error. That run took 548 s of transient
   against 614 s at T/50, three runs at a time. At tt T/100 moved untrimmed_deg by 0.04
   degree, lane 0's mean by 0.12 degree and duty_max_pct by 0.27% and took code -2 against
   -1 (error_deg 0.866 against 1.368). Both exceed the stated spread, and tt took 398 s of
   transient against 329 s, so the step stays at T/50 and no option of the quad or loop deck
   was changed.

Time step of the core decks at ff
   A CI run on a slower machine (2026-12-25, commit 64c3cc4) took every bench two to three
   times as long as the runs of 2026-12-24 and did not finish within CI's 120 minutes, and the
   ff runs of the quad and loop benches were among the longest. Two copies of commit 142d6d1,
   one with the largest step of the quad and loop decks at T/100 in place of T/50, ran
   ``signoff sim`` at ff side by side (2026-12-25 from 05:28 UTC, eight runs at a time,
   extracted line): the quad bench's samples 1 and 2 and the loop bench at 500 and 800 MHz.

   ======================================  ===============  ===============
   Figure                                  T/50             T/100
   ======================================  ===============  ===============
   quad sample 1 transient (s)             1301             1013
   quad sample 2 transient (s)             1266             992
   quad points a cycle                     101              122
   quad error_deg, samples 1 and 2         1.168, 1.295     1.027, 0.817
   quad untrimmed_deg, samples 1 and 2     1.363, 2.215     0.274, 2.285
   quad duty_min_pct, samples 1 and 2      48.78, 47.83     48.86, 47.94
   quad duty_max_pct, samples 1 and 2      50.72, 52.18     50.42, 52.08
   quad trim code, samples 1 and 2         2, -2            2, -2
   loop run, 500 and 800 MHz (s)           1769, 1308       1337, 963
   loop lock_error_deg, 500 and 800 MHz    1.772, 1.079     1.061, 1.009
   loop tau (cycles), 500 and 800 MHz      14.50, 18.96     14.63, 17.45
   ======================================  ===============  ===============

   At ff T/100 took 22% less time in the quad transient and 24 to 26% less in the loop's
   transistor run, because the Newton iterations grow with the step there, and its figures
   are the nearer ones to a finer step: the quad sample 1 untrimmed_deg of 0.274 is the
   T/100 figure of the earlier run by hand. Both decks now take the step as a parameter,
   which ``simq.core_deck.steps_per_cycle`` sets to 100 at ff and 50 at tt and ss, where T/100
   costs more. ``benches/loop_settled.json`` was made again with the new deck.

A quad sample by hand on the schematic line
   Run by hand, the quad bench simulated the schematic line and fitted its model without the
   sample's mismatch, while its presets were made on the extraction, so at tt seed 1 the
   model's band 1 did not lock at trim 0 and the run stopped (2026-12-25). The settled quad
   bench by hand named its cells by .include lines, which the fit's reading of the line's view
   can't follow. Both now write the sample's models and the cells' text with the extraction,
   as signoff gives them (``simq.core_deck.hand_inputs``), and the quad bench by hand at tt
   seed 1 read error_deg 1.368, untrimmed_deg 2.016, duty 49.17 to 51.63% and code -1, as the
   CI run of 2026-12-25 from 19:06 UTC did.

Delay line layout
-----------------

The line is drawn by ``layout/simq_delay_line.tcl``. The first three entries below concern
the earlier drawing, in one row: the bias and band inverters, then the two stages, each with
its complement half mirrored left of a centre line and its true half to the right, every
device split into single-finger parts, the nmos and pmos parts in two rows around a zone of
metal2 tracks that ran the length of a stage half, and the bank's MIM caps in a row under
the nmos parts. Figures are from ``benches/line_fast.py`` (band 0, vctrl 1.2 V, 800 MHz,
seed 1) on the extracted line unless marked schematic. Wiring capacitance is Magic's,
capacitance only, summed over all couplings of a node.

Nodes shorted through the cap bank and the switches
   The first drawing shorted na to nb in each stage and every upper bank node to its lower
   one: the pmos band switches came down on metal3 at the same place as the nmos switches,
   and the via stack that joined the bank to nb stood where the pmos latch's gate crossed
   to na. The nmos and pmos switches now stand at different ends of their rows, each cap's
   contact to its bank track is moved clear of the switch terminals, and the bank joins its
   node at the nearest point that keeps 0.8 um from every terminal on the next tracks.

MIM spacing and small metal
   Magic and KLayout first reported about 1,000 errors: caps 0.9 um apart against 1.2 um
   between bottom plates and 1.34 um from a cap to other metal3, the generator's unused gate
   contacts under the metal1 minimum area, lone metal3 in the via stacks, and via metal that
   overhung the tracks. The caps are now 1.3 um apart and 1.5 um under the bank tracks, each
   device has its gate contact on the track side only, the stacks carry 0.5 um metal3 pads,
   and the via metal runs along the tracks, which left zero errors in both decks.

Fast stage far from its row, three layouts
   The first DRC-clean line read 599 ps at ss. Moving the sharpening inverter and the
   drivers next to the latch and the input devices, putting the critical tracks in the middle
   of the zone and closing the track pitch to 0.45 um brought it to 591.3 ps at ss, 477.1 ps
   at tt and 373.0 ps at ff, against 336.6, 262.0 and 200.2 ps on the schematic and the row's
   295 ps. The wiring puts 27.6 fF on na and nb, 17.2 fF on downa and downb, 6.7 to 18.8 fF
   on the bank nodes, 12.7 fF on sa and sb and 35 fF on the driver's mid. With every wiring
   capacitor removed from the extraction the stage reads 330 ps at ss; removing those of na
   and nb alone gives 510 ps, of the bank nodes 558 ps, and of sa, sb and mid 483 ps. Every
   shared net crosses a 9 um zone of 20 tracks between the rows, so each of the nine
   terminals on na carries 5 to 10 um of stub. Drawn again at the stage's 1.25x sizes with
   3/7 um sharpening inverters, the line read 527.9 ps at ss. Moving the driver's mid track
   to the pmos edge of the zone, where twelve of its nineteen terminals come from, brought
   it to 515.4 ps at ss, 426.3 ps at tt and 340.7 ps at ff against 299.9, 236.1 and 181.4 ps
   on the schematic. The wiring then puts 33.1 fF on na, 19.4 fF on downa, 15.7 fF on sa,
   31.9 fF on mid and 7.1 to 21.3 fF on the bank nodes (``delay_line:spec:fast_stage``).
   Pmos parts of 4 um instead of 5 um moved the stage by 1 ps and were not kept. Moving the
   caps under the band switches cut the bank nodes to 2.4 to 9.3 fF but put 36.3 fF on na,
   for 514.4 ps at ss, and the pull-down cap's joints then met the pmos switch terminals on
   metal3 (48 Magic errors), so that drawing was not kept either. Bringing the tracks 0.5 um
   from the rows instead of 0.9 um gave the figures that stand: 511.4 ps at ss, 422.7 ps at
   tt and 337.6 ps at ff, with 32.6 fF of wiring on na, 19.0 fF on downa, 15.4 fF on sa,
   31.1 fF on mid and 7.1 to 21.2 fF on the bank nodes.

Wiring of the single-finger row
   Each net of the one-row drawing met its devices through a track that ran the whole
   stage half (about 100 um), so its extraction carried 1592 fF of wiring and the fastest
   stage read 370.8, 441.7 and 301.5 ps at tt, ss and ff against 182.8, 232.3 and 142.5 ps
   on the schematic (the present tables and bench, line fed from the input buffer's
   pre-driver). The line is now drawn from the kit's multi-finger devices (shared
   diffusion, the inner strips on the drain, metal2 bars over the strips, the gate
   strapped on metal1 on the side away from the rail, and round one side where the
   contacts alternate). Each stage half is a cluster of five columns from the centre line
   out (latch, input pair, sharpening inverter, pre-driver, final), each column a pmos over
   an nmos with the drains joined on one metal2 stub and the gates on one metal1 stub in a
   2 um zone. Above the pmos rail a 7 um band holds the pmos half of the bank and a second
   pmos row the pull-up source and the pmos band switches; below the nmos rail the nmos
   half of the bank and a second nmos row hold the pull-down, its floor and resistor and
   the nmos switches. Only metal1 and metal2 run under the caps (the rails and the pull-up
   and pull-down joins), node x reaches each bank by a short metal3 riser and a metal4 bar
   along the caps' near edge, and the bottom-plate routes run beside the second rows. The
   global tracks lie beyond the second rows and the pull-down cap beyond the lower tracks.
   q runs on metal4 over the pmos row and qb over the nmos row, so they never run side by
   side. The wiring per node of stage 1 (stage 2 within 0.5 fF), in fF, from ``signoff
   extract signoff/delay_line.toml`` on 2026-12-23 at 00:09 UTC, against the one-row
   drawing's at 00:03 UTC:

   ====================  ===========  ===========
   Node                  One row      Now
   ====================  ===========  ===========
   na, nb                32.6         21.1
   sa, sb                15.4         6.7
   driver mid            31.1         13.9
   upa, upb              33.7         10.1
   downa, downb          19.0         9.6
   q, qb                 70.4, 72.3   20.0, 24.9
   q to qb               14.8         0.5
   d180, d180b           37.7, 35.8   13.5, 13.3
   bank bottom plates    7.1 to 20.6  2.6 to 5.5
   ====================  ===========  ===========

   With the stage at its first sizes the fastest stage read 283.6, 352.7 and 225.8 ps at
   tt, ss and ff on this drawing (runs by hand, 00:09 UTC). LVS matches on a copy whose
   schematic has its ``cw_`` lines removed, where the planted latch fault fails it. A first
   cluster drawing with the banks beyond the second rows and the tracks read 372.0 ps at ss
   with 25.3 fF on na, because node x rose about 17 um on metal3 to each bank. Running q
   over the pull-up row instead of the pmos row (356.1 against 355.5 ps) and widening the
   rails away from the devices (353.4 against 352.6 ps) were not kept. Removing all wiring
   on na and nb from that extraction gives 294 ps at ss, on sa and sb 332 ps and on the
   bank bottom plates 317 ps: what is left on na is the two banks' strapping and their
   fringe to the bottom plates (about 6 fF), the multi-finger devices' own strips and gate
   straps, and the zone bars.

   With the stage, its replica and diode scaled by 1.6 and the bank's unit at 18 fF, the
   pull joins stand at the input pair's drain join, because the wider pull devices reach
   under the sharpening inverter's column, whose source bars lie at the same height, the
   pull-up row has its rail on its far side, so that the pull-up's drain bar faces the
   band, and each band is as tall as its widest cap needs. The input pmos, the sharpening
   pmos and the pre-driver pmos are drawn with 6, 4 and 4 fingers, an even count, so that
   no drain strip lies on a device's edge (289.2 against 291.3 ps at ss, 186.3 against
   185.1 ps at ff, with the 43 um pull-up). With the 46 um pull-up and 0.52 um resistors,
   ``signoff run signoff/delay_line.toml`` on 2026-12-23 at 00:59 UTC reads SIGNOFF OPEN
   (both DRC decks clean, lvs and the latch fault open on the ``cw_`` lines) and the
   fastest stage at 226.7, 284.0 and 183.4 ps at tt, ss and ff on its own extraction,
   against 154.1, 196.4 and 114.5 ps on the schematic (runs by hand), within the 295 ps
   row. The wiring then reads 25.8 fF on na, 8.1 fF on sa, 13.8 fF on mid, 14.8 fF on upa,
   13.4 fF on downa, 3.1 to 6.3 fF on the bank bottom plates, 21.2 and 26.6 fF on q and qb
   with 0.5 fF between them, and 1021 fF in all. Removing all wiring on na and nb from the
   extraction of 00:40 UTC gives about 250 ps at ss, on the bank bottom plates about 263 ps
   and on sa and sb about 273 ps. Spacing the bottom-plate routes 1 um apart moved the stage
   by 0.4 ps and was not kept.

Degeneration resistor at 0.5 um
   The kit's res_high_po_0p69 generator at l = 0.5 um leaves 0.34 um of resistor body
   between its contact heads, which Magic's rule P+ poly.1a (0.35 um) reports, so the
   stage's four resistors and the replica's two gave six Magic errors while KLayout's deck
   passed. The generator draws clean from l = 0.52 um (0.36 um of body), as the 0.35 um
   resistor did, and the resistors are now 0.52 um long.

Logic
-----

Loss counts past one dwell never fired
   The lock step alternates the two window taps every 32 decisions, and an inside reading at
   either tap cleared the one count of outside readings. With ``vctrl`` outside one end, the
   other tap's dwell therefore cleared the count every 32 decisions. In the logic bench (run
   by hand on 2026-12-23 at 18:36 UTC, on the logic before the fix), loss counts 8 and 32
   set lol 25 and 49 cycles after the rate change with ``vctrl`` above the window and 9 and
   91 cycles with it below, while 33 and 255 set neither lol nor, at an end band before the
   first lock, band_fail within 240 and 720 cycles. Each tap now keeps its own count, which
   only an inside reading at that tap clears, and the same cases fire after 91 to 704
   cycles.

Found codes read torn
   band, trim, t0 and t1 crossed to ``pclk`` through a 15-bit synchroniser. In the plain
   simulation every bit crosses on the same edge, so a case that reads TRIM in every
   ``pclk`` cycle found nothing. With the metastability model in the synchronisers, a run of
   that case alone (by hand, 18:40 UTC, logic before the fix) read trim 3 with t0 2 at 3.310
   us (the first search's last trial beside the t0 just found) and trim 0 with t0 2 between
   +4 and +2 of the second search. The codes are now held on ``clk8`` from band_done and
   trim_done and taken on ``pclk`` when the event arrives.

A check that accepted any code held at some time
   The torn-read case first accepted every read that matched a set of codes the sequencer
   had held at any time, and passed on the torn logic in the run of 18:36 UTC, because a
   binary search passes through codes it holds elsewhere (0 at the start of each search, 3
   as a trial of both). The case now requires the reads to follow the held sets in order.

Watchdog tripped with a fast pclk
   The heartbeat was bit 3 of a counter on ``clk8``, a change every 8 cycles (128 ns at 500
   MHz), against the watchdog's 50 ``pclk`` cycles, 125 ns at 400 MHz. The fast-pclk case at
   400 MHz set clk_missing and lol with ``clk8`` running in the run of 18:36 UTC. The
   heartbeat is now the Gray code of bits 3 and 2, which steps every 4 cycles while each bit
   still holds for 8, and the case holds at 200 and 400 MHz.

Bring-up code
-------------

A wait after an enable ended on the old clk_missing
   ``simq_enable`` first wrote CTRL alone and left STATUS as it was. In the case with
   ``clk8`` absent (the bring-up cases run alone by hand, 2026-12-24 near 05:37 UTC, on
   commit bcf2c7e with the bench's cases added), the calibration returned clk_missing as it
   should, but the ``simq_wait_lock`` after the next enable returned clk_missing at its first
   poll, from the flag of the failure before.
   ``simq_enable`` now clears the sticky STATUS bits before it writes CTRL, as
   ``simq_start`` does, and the wait locks in 6 polls.

Lock time read from before the start transfer
   The bench first took the start time when the C code called its write callback, before
   the APB transfer ran, where the register-level cases take it after the transfer. In a
   run of ``signoff sim`` (2026-12-24 from 05:35 UTC, on commit bcf2c7e with the bench's
   cases added) the calibrations read 7.291 us at tt and 500 MHz
   against the cold start's 7.255 us. The time is now taken once the transfer ends, and the
   same case reads 7.231 us, the difference within one ``clk8`` cycle of phase.

A clock stop that left no found band
   The case that stops ``clk8`` first stopped it on the sequencer's band_done pulse. That
   event crosses to ``pclk`` only on later ``clk8`` edges, so band_done never reached STATUS
   and BAND kept the reset band 4, and the case showed nothing of the codes read back after
   a failure. ``clk8`` now stops 1 us after band_done, in the trim step, and BAND reads the
   found band 3 with band_done set.

Logic flow
----------

Figures come from the stock OpenROAD flow on the logic (``flow/run.sh``, by hand in
``build/flow``, 2026-12-24), read at the slow and fast corners on the routed layout.

Per-corner report stopped the final step
   The final-report hook asked ``report_worst_slack`` for each corner with ``-corner``, which
   the installed OpenROAD (26Q2) does not know, because its timer names corners as scenes.
   The hook failed, so the flow's last step failed and no figure was written. The hook now
   reports each corner with ``report_checks -scenes`` in the slack-only format and
   ``report_power -scene``, and the bench fails whenever the flow's make fails.

Read path missed setup at the slow corner
   The first routed run read -0.024 ns of setup slack at the slow corner from ``PADDR`` to
   ``PRDATA``, the combinational read of the APB register block, with 2.8 ns of logic between
   the 1 ns input and output budgets of a 5 ns ``pclk``. Timing repair after global routing
   left it at -0.079 ns with a 0.05 ns margin. A second run with the host pins gathered on one
   edge and a 0.1 ns margin read -0.078 ns after the clock tree and was stopped there. The
   host holds ``PADDR``, ``PSEL`` and ``PWRITE`` from the setup phase, a cycle before it takes
   ``PRDATA``, so those paths now get two cycles for setup. The pins are placed freely again,
   the margin stays at 0.1 ns, and the worst setup slack is 0.128 ns, from the start
   handshake's request flop (read as CTRL.start) to ``PRDATA[1]``, where 0.91 ns of ``pclk``
   insertion delay counts against the output budget.

Random jitter
-------------

Figures in this section come from the rj bench at tt and 500 MHz on the extracted line, run by
hand (``benches/rj.py``) and through ``signoff sim`` on 2026-12-24 between 05:35 and 06:40 UTC, and
at ss where named.

A one-period flatness test that never passed
   The pilot first required each output's period to lie within 0.05 ps of T over its last
   cycles. The noiseless run leaves an even and odd pattern on lane0_i's period (+0.121 and
   -0.119 ps in every pair of cycles up to cycle 24), so the test failed after 8, 16 and 24
   cycles. Flatness is now read on two periods, which cancels the pattern, and the pilot was
   flat at 12 cycles.

A last cycle that read a step on every slow node
   The cycle means of the slow nodes all stepped by about 3.5 mV in the run's final cycle,
   because the transient's last point falls short of its stop time. The final cycle is left
   out of the flatness test.

Kick windows that overlapped the other transition
   A window first spread half its 10 to 90% span beyond each crossing. The starved nodes ramp
   over about 700 ps at tt, so their windows were 1.4 to 1.5 ns long in a 2 ns period and
   their rise and fall windows overlapped. Kicks of one transition were then read at the
   other's edges, and h at xline.xstage1_na read 0.6, 1.6, 3.2, 3.1, 0.4, 0.4, 1.0 and 2.9
   ps/fC over its eight taus. A window now starts a quarter of its span ahead of the 10%
   crossing and ends at the 90% crossing, where the next stage has switched, and the same h
   reads a smooth plateau near 3.2 ps/fC.

A linearity check against a different cycle
   The kick of twice the charge first stood alone in its cycle, while the single kick it was
   compared with shared its cycle with the node's other window and a lane rider, and the
   ratio read 0.29. The check now repeats every kick of the single kick's cycle at twice the
   charge. At 1 fC it then read 1.86 and 1.83, within the 10% the bench allows but close to
   it, while the next edge after the double kick moved by only 2% of its shift, so the loss
   is nonlinearity, not memory. The kick is now 0.5 fC.

A kick read at more than one edge
   Each output edge went to the latest kick before it among the nodes that reach it, and the
   bench stopped where a group's last kick was followed by the edges of the next groups'
   cycles, whose kicks do not reach that output. A kick is now read at its first edge only.
   Windows whose kicks all fall after an output's edge (the lane chains' rise, which leads to
   a falling output) then had no reading and stopped the bench, and are now left out of that
   output's sum.

Kicks read at the edge of the other transition
   With both windows of a node kicked in every cycle, an edge still went to the latest kick
   before it. At ss the path from xinbuf.adj to lane0_q is about 1.25 ns, longer than the 1 ns
   between the node's two transitions, so q's edges went to the kicks of adj's rise, which
   drives qb. The table then read h of 3.5 ps/fC for adj's rise at lane0_q and 4.8 for its
   fall at lane0_qb, and lane0_qb came out worst at 0.659 ps. Each transition is now read at
   the edge it drives: the one whose midpoint comes closest before the edge for paths under
   half a period, and for the input buffer's nodes at q and qb the transition that drives i
   and ib, since q and qb come from the same input edges a quarter period later. Read again
   from the same transients, lane0_q is the worst output at 0.559 ps and every node's two
   transitions pair i with q and ib with qb. At tt, where the path is shorter, the kicks of
   adj's rise that fell before q's edge had still taken it, and the total rose from 0.447 to
   0.535 ps with the fix.

Pump noise counted the bias twice
   The pump's current noise was first read with the source and the sink on in turn and
   added, which gave 660 and 646 pA/sqrt(Hz) at 10 kHz and would have put about 0.6 ps on
   q. Most of that flicker comes from the bias, which scales both currents alike and does not
   move the lock. With both on, which reads their difference, the pump gives 181 pA/sqrt(Hz)
   at 10 kHz and 7.5 at 10 GHz for 115 uA of I_cp.

Run time over its budget
   Nineteen groups of ten taus and the settling make 204 cycles in each of the kicked and
   noiseless runs. At 1.9 s a cycle beside other work the bench took 7.3 minutes at tt
   against the 3 minutes planned. Group sharing is already at its bound, since every group
   holds one kick that reaches q and one that reaches qb, and a 40-cycle trial showed the
   kicks add only 12% to a cycle's cost, so the time is the core deck's own. A copy of the
   bench with 100 steps a cycle in place of 200 (tt by hand, extracted line, 2026-12-25)
   stopped in its noiseless pilot: after 24 cycles the periods were still up to 0.331 ps off
   against the 0.05 ps that the pilot's flatness asks, so the finer grid stays.

Crossings
---------

Figures in this section come from ``make crossings`` (``benches/crossings.py``) on
2026-12-24, whose runs ``doc/crossings.rst`` names, and from runs by hand on copies outside
the tree where an entry says so.

A missed row read as a failed run
   signoff sim exits non-zero where a row misses as well as where its bench fails. The
   first crossings run therefore counted the line runs at ss, 1.71 V, -40 C and at ff,
   1.71 V, 125 C as failed, although both printed every figure and missed only
   line_rise_fall. The script now counts a signoff run as failed only where signoff prints
   more than the bench's figures and its rows' verdicts.

Bias current spread over the crossings
   The beta multiplier gave 20.0, 20.3 and 20.2 uA at tt, ss and ff, but 12.9 uA at ss and
   -40 C, 30.1 uA at ff, 1.71 V and 125 C, 32.3 uA at ss with the kit's resistors and
   capacitors low and 12.5 uA at ff with them high. Its current falls with the resistor and
   rises with temperature, and the sign-off corners pair the high resistor with 125 C and the
   low one with -40 C, so the two cancel there and add at the crossings. The pump, the DCC
   and the sensor mirror this current. The DCC's bandwidth fell to 1/1160 of the input at ff
   with high passives and 500 MHz, where a 40% input settled 1056 ns after enable against
   the 1.0 us duty wait. The bias was not changed.

DCC range at ff, low supply and 125 C
   At ff, 1.71 V and 125 C the DCC left lane 0's i at 48.31% from a 40% input and 51.88%
   from a 60% input at 500 MHz, with vdcc at 1.24 and 0.47 V after 1.2 us and still moving
   by 7 and 1 mV in the last 200 ns while the duty stood still, so the adjuster had run out
   of range. At ss with low passives a 60% input at 500 MHz ended at 51.95% with vdcc at
   0.48 V. At ff and 1.89 V the same inputs reach 50% at 1.19 and 0.51 V. The adjuster was
   not changed.

Lane rise and fall at ss and -40 C
   A lane chain's rising delay ran 8.41 ps longer than its falling delay at ss, 1.71 V and
   -40 C, against 5 ps (lane bench, no mismatch), where it reads +0.26 ps at ss and 125 C.
   The chain is sized for equal rise and fall at ss and 125 C, and at -40 C its pfets lose
   more drive than its nfets. The same difference shortened both lane 0 outputs at the
   crossing, so the DCC, which balances i against ib, held i at 48.86 to 49.55% and ib at
   49.44 to 49.52% in the three cases that printed. On a copy of the chain with the output pfet widened by 7% (24.3 um), the
   difference read +4.32 ps at ss and -40 C, -3.24 ps at ss, -0.97 ps at tt, +0.49 ps at ff
   and -0.33 ps at ff, 1.71 V and 125 C (lane bench by hand, no mismatch). The chain was not
   changed.

A DCC case that gave no time constant
   At ss and -40 C the DCC bench lost its 40%, 500 MHz case, because the input buffer at the
   mid-supply preset already gave 48.3% at enable, so the error never spanned the bench's
   fit band of 0.1 to 2%. The case's duty and settling were not printed. The waveform read
   by hand settles to 49.4% in the last 100 ns with vdcc at 0.851 V.

Input buffer bench capped before vdcc went flat
   The input-buffer bench stopped at its cap of 40 cycles at ss and -40 C and at ff, 1.71 V
   and 125 C at 500 MHz, and at ss with low passives at 800 MHz, with vdcc still moving by
   more than 0.5 mV a block. It starts vdcc at the sign-off corner's settled level, which is
   not the crossing's own. On a copy of the bench outside the tree with a cap of 200 cycles,
   vdcc went flat after 63, 49 and 87 cycles at 0.816, 0.983 and 0.821 V, and the skew read
   1.14, 1.72 and 1.45 degrees (by hand, 2026-12-24 06:22 UTC). The bench was not changed.

Sensor offset with low passives
   At seed 1 the sensor's residual after the rotation moved from -0.871 degree at ss to
   -1.389 degrees at ss with low passives (swap 0 from -2.334 to -2.768 degrees, swap 1
   from +0.592 to -0.009), beyond the -0.91 to +0.79 degree that three seeds gave at the
   sign-off corners. At ff it moved from +0.040 to -0.366 degree with high passives, and at
   ss and -40 C and ff, 1.71 V and 125 C it read +0.053 and +0.029 degree. The reference
   runs at ss and ff were made by hand with the same part and seed. The latch filters'
   resistors and capacitors are the only passives that the corner moves in the block, and
   the cause was not found.

Loop bandwidth out of its window with the passives swapped
   The model bench, run by hand on a header that swaps only the kit's res and cap files and
   on the blocks' netlists with the extracted line (2026-12-24 from 07:02 UTC, model fitted to
   that crossing's block simulations), gave bw_ratio_min 0.0074 and bw_ratio_max 0.0092 at ff
   with high passives, below the 0.01 of bandwidth_low at every rate, and 0.060 and 0.088 at
   ss with low passives, above the 0.05 of bandwidth_high at every rate, with the model's step
   response ringing at 17 of its 31 rates. The fitted pump current ran 48 to 107 uA and 246 to
   326 uA and the loop capacitance 1.69 and 1.41 pF. The pump mirrors the bias current
   (12.5 and 32.3 uA there), and the loop capacitor follows the capacitor corner, so both
   move the bandwidth the same way. At the sign-off corners the rows read 0.0129 to 0.0391.
   Both runs locked, and the cold start read 7.239 us. Under signoff sim at ff, 1.71 V and
   125 C (from 07:15 UTC) the bench read 0.0566 to 0.0694, ringing at 30 of 31 rates, with
   the pump at 163 to 318 uA and the bias at 30.1 uA, and its cold start took 7.847 us and
   ended at trim code 7, an end code, with a fitted detector offset of 5.28 degrees against
   the trim's span of -3.2 to +2.8 degrees. Nothing was changed.

Input buffer stuck at ss and -40 C and 800 MHz
   The model bench under signoff sim at ss, 1.71 V and -40 C (2026-12-24 from 07:15 UTC)
   stopped in its duty fit, because lane 0's i did not toggle at 800 MHz. With vdcc held and
   a 45% input, i toggled at 0.7 and 0.9 V and stood still at 0.5 V (low) and at 1.1 and
   1.3 V (high), and with a 55% input it stood high at 0.9 V. At 500 MHz it toggled at every
   point from 0.5 to 1.3 V. The DCC bench at the same crossing settled with vdcc at 0.68 to
   0.81 V at 800 MHz, inside that window, so the closed DCC kept i running from its
   mid-supply preset. The window is narrower than at ss and 125 C (inbuf_toggle), and the
   adjuster was not changed.

Verdicts made by the crossings script
   The first ``benches/crossings.py`` compared each figure with its row's limit itself and
   wrote pass or miss, which repeats a check that signoff makes. It now takes signoff sim's
   own verdict on each row where signoff sim made the run, and marks the passive swaps and the
   benches run by hand "not judged", with the row's limit beside the figure. The run of
   2026-12-24 from 07:29 UTC gave every figure of the earlier run again.
