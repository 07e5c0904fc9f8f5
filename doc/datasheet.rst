SIMQ quadrature clock generator
===============================

SIMQ takes the chip PLL's 500 to 800 MHz clock and delivers I, Q, IB and QB to each of four
receive lanes, sixteen outputs in all, for quarter-rate samplers at 2 to 3.2 Gb/s a lane. It
is built on SKY130 (sky130_fd_pr devices, 1.8 V core) and contains a delay-locked loop, a
duty-cycle corrector, a calibration sensor and the logic that runs the calibrations.

Design
------

The input buffer squares ``ck_in`` through a current-starved duty adjuster and a
complementary driver with cross-coupled pairs, and makes ``i`` and ``ib``. A pump-and-capacitor
integrator (DCC) reads the duty of lane 0's loaded ``i`` and ``ib`` and sets the adjuster's
control ``vdcc``. The pre-driver outputs feed the delay line, two latched pseudo-differential
current-starved stages with a 3-bit MIM band bank on each starved node. Stage 1 makes ``q``
and ``qb``, and stage 2 exists so that ``q`` and ``qb`` carry the load that ``i`` and ``ib``
carry. An XOR detector compares ``i`` with ``q``, and a cascoded current-steering charge pump,
scaled by band, drives the 1.09 pF loop capacitor on ``vctrl``, which sets both stages'
starving current. The loop holds ``q`` 90 degrees after ``i``.

Sixteen two-stage lane buffer chains drive the outputs. Their taper comes from the slope-based
estimate of supply-induced timing error, which follows each stage's error with its sign along
the chain. A TSPC divide-by-8 makes ``clk8`` for the logic and the sensor.

The calibration sensor is an edge-set, edge-reset latch on lane 0's rising edges, set by
``i`` and ``ib`` and reset by ``q`` and ``qb``, whose filtered output a clocked comparator
decides on each ``clk8`` edge. A rotation swap makes the same measure with the opposite sign,
so the mean of the two searched trim codes is free of the sensor's own offset. The trim is a
signed 4-bit current (codes -8 to 7) added to the pump. The sensor's input mux also compares
filtered ``vctrl`` with the window ends (0.5 and 1.2 V) and the inner taps (0.65 and
1.05 V), which serve the band search, the guard step and lock detection.

The logic (``simq_logic``) runs on ``clk8`` and has an APB3 register block on ``pclk``. After
enable it starts the bias, lets the DCC settle, searches the band, acquires, checks the
guard taps, searches the trim in both swap states and then watches lock. The logic chapter
(``doc/logic.rst``) gives its sequence, timing and failure rules.

.. code-block:: text

   ck_in -> input buffer -> i, ib --------------> 16 lane buffers -> lane0..3 i, ib, q, qb
              ^ vdcc          |  stage 1 -> q, qb -> stage 2 (load)
             DCC <- lane 0    |     ^ vctrl
                              +-> XOR detector -> charge pump, trim -> C_loop -> vctrl
                              +-> divide-by-8 -> clk8 -> sensor, logic
   lane 0 i, ib, q, qb -> sensor -> dec -> logic -> band, trim, swap, preset, dcc_en, sel, pd

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Least
     - Typical
     - Greatest
   * - Supply ``vdd`` (V)
     - 1.71
     - 1.8
     - 1.89
   * - Junction temperature (C)
     - -40
     - 27
     - 125
   * - Input rate (MHz)
     - 500
     -
     - 800
   * - Input duty (%); at slow process, 1.71 V, -40 C and 800 MHz a 60% input fails to
       start the block: ``i`` stays static with ``vdcc`` at its mid-supply preset, so
       ``clk8`` never runs and the sequencer never enables the DCC
     - 40
     - 45
     - 60
   * - Input source, as characterised
     - 100 ohm and 20 fF with 60 ps edges
     -
     -
   * - Load on each output (fF)
     -
     - 120
     -
   * - ``pclk`` (MHz)
     - 25
     - 50
     - 200

The benches run at three corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and
capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Function
   * - ``ck_in``
     - in
     - clock from the chip PLL, 500 to 800 MHz
   * - ``laneN_i``, ``laneN_ib``, ``laneN_q``, ``laneN_qb`` (N = 0 to 3)
     - out
     - 0, 180, 90 and 270 degree clocks, 120 fF each
   * - ``clk8``
     - out
     - input divided by 8, to the logic
   * - ``band0`` to ``band2``
     - in
     - band code of the delay line and pump
   * - ``trim0`` to ``trim3``
     - in
     - signed trim code
   * - ``swap``
     - in
     - sensor rotation
   * - ``preset``
     - in
     - holds ``vctrl`` at the search voltage
   * - ``dcc_en``
     - in
     - enables the DCC, otherwise ``vdcc`` sits on its mid-supply divider
   * - ``sel0`` to ``sel2``
     - in
     - sensor input select (latch, window ends, inner taps, band xor)
   * - ``pd``
     - in
     - power-down of the bias
   * - ``dec``
     - out
     - the sensor comparator's decision
   * - ``vdd``, ``vss``
     -
     - 1.8 V supply and ground

The logic's ports (APB3, ``clk8``, the analog-side codes, ``locked`` and ``irq``) are given
in the logic chapter.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 14 64

   * - Address
     - Register
     - Reset value
     - Content
   * - 0x00
     - ID
     - 0x53494D51
     - constant
   * - 0x04
     - CTRL
     - 0x00000000
     - enable, start, auto_restart, force_band, force_trim, irq_en
   * - 0x08
     - BAND
     - 0x00000404
     - forced band, found band
   * - 0x0C
     - TRIM
     - 0x00000000
     - forced trim, found trim, t0, t1
   * - 0x10
     - STATUS
     - 0x00000000
     - busy, band_done, trim_done, locked, lol, band_fail, trim_fail, clk_missing
   * - 0x14
     - TIMING
     - 0x0040070C
     - settle cycles, decisions a step, duty wait
   * - 0x18
     - LOCK
     - 0x00000840
     - lock count, loss count

Bit fields, access rules and the sequence's timing are in the logic chapter.

Bring-up
--------

The host calibrates the block with the C code in ``sw/`` (``simq.h`` and ``simq.c``), which
reaches the registers through the host's own read, write and wait callbacks. The sequence
is:

1. With ``ck_in`` running, ``simq_calibrate`` reads ID, clears the sticky STATUS bits and
   writes CTRL with enable and start (and auto_restart or irq_en if chosen).
2. The logic starts the bias, lets the DCC settle, searches the band, acquires, checks the
   guard taps and searches the trim in both swap states. At 500 MHz this takes 7.15 us at
   the default timing, counted from the sequence's cycles (the model's cold start read
   7.239 us in the CI run named under Results).
3. The code polls STATUS a bounded number of times (20 polls 1 us apart cover a cold start
   with a guard move) and returns ``SIMQ_OK`` once locked and trim_done read together, with
   the found band, trim, t0 and t1.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Return
     - Cause
   * - ``SIMQ_OK``
     - locked after this start's trim
   * - ``SIMQ_ERROR_BAND``
     - no band holds ``vctrl`` inside the window (the input rate is out of range)
   * - ``SIMQ_ERROR_TRIM``
     - a trim search ended at an end code that still points outward
   * - ``SIMQ_ERROR_CLOCK``
     - ``clk8`` stopped for 1 us (no input clock)
   * - ``SIMQ_ERROR_TIMEOUT``
     - no lock within the given polls
   * - ``SIMQ_ERROR_ID``, ``SIMQ_ERROR_BUS``, ``SIMQ_ERROR_GARBLED``, ``SIMQ_ERROR_ARGUMENT``
     - the registers can't be read as expected, or a call's arguments are wrong

On every error but an ID or argument error the code writes CTRL to 0, so the block is
powered down with ``preset`` held and the DCC off, and STATUS, BAND and TRIM keep their
values for diagnosis. The logic bench runs this code through cocotb on the model fitted at
tt, ss and ff, at 500 and 800 MHz, and drives each error path (the logic chapter,
Bring-up and Results).

Results
-------

Every figure in the table comes from one CI run of the project's sign-off
(``signoff run signoff/simq.toml``), the CI run of 2026-12-25 from 19:06 UTC at commit
7a2c1f3 on 8 cores, which ended SIGNOFF OPEN with every missed row in ``signoff/pending`` and
the three planted faults caught. The delay line is
simulated from its extraction (Magic, capacitance only) and every other block from its
schematic with junction areas and estimated wire loads. Rows with mismatch samples give the
range over the samples. Rows ``bandwidth_low``, ``bandwidth_high`` and ``cold_start`` come
from the sampled loop model fitted in the same run to the blocks' simulations, and the logic
rows from the logic in Icarus. A missed row stands in ``signoff/pending`` with its reason.

.. include:: results.rst

The random-jitter rows are estimates, because ngspice's devices are silent in transient. The
rj bench reads each timing node's impulse sensitivity from small charge kicks in a transient
and the current noise of the devices that drive it from ``.noise`` at the cycle's bias points,
and integrates from 10 kHz to 100 MHz with the line's share through the loop's high-pass
(``doc/random_jitter.rst`` gives the method and what it leaves out). The flow bench routes
the logic with the kit's stock OpenROAD flow and times it at the slow and fast Liberty
corners with a 5% derate (the logic chapter, Physical design). The logic's own power is
reported beside the power row from the flow (``logic_power_mw``).

Limitations
-----------

The rows marked missed stand in ``signoff/pending`` with their reasons. The quadrature and
duty rows miss because the delay stage's rise and fall difference (``line_rise_fall``) lies
outside every loop, the supply-jitter row because the input buffer and line have no filtered
rail yet, and the model's agreement with the transistors because the model's pump is fitted
with ``vctrl`` held. The input buffer's crossing skew gives no figure for one mismatch sample
at each corner, whose ``vdcc`` does not settle within the bench's count.

Between the characterised corners, the specification's ranges also allow slow process at
-40 C, fast process at 1.71 V and 125 C, and each process with the other passive corner. At
these crossings (``make crossings``, 2026-12-24 from 07:29 UTC, schematic blocks with the
extracted line, and the model bench by hand, ``doc/crossings.rst``) the bias current spreads from 12.5 to 32.3 uA against
about 20 uA at the characterised corners, and the loop bandwidth falls out of its window at
all four: at slow process, 1.71 V and -40 C the closed loop on transistors settles too
slowly for the bandwidth floor at 800 MHz. At slow process, 1.71 V and -40 C the calibration fails at 800 MHz, so
the block does not lock there. At the search voltage the sensor reads bands 4 to 7 early,
so the band search walks away from band 0, the only band that locks there. Each miss there stands in
``signoff/pending``.

Plots
-----

.. figure:: plots/tuning_tt.png

   Stage delay against ``vctrl`` for the eight bands at tt, read settled by the line bench on
   the extracted line in the CI run named in the title. The shaded regions are the window
   and the inner taps, and the dashed lines the quarter periods at 500 and 800 MHz.

.. figure:: plots/lock_tt.png

   Closed loop on transistors at tt and 800 MHz from a 30 degree error, extracted line, as
   the loop bench ran it in the CI run named in the title.

.. figure:: plots/phase_noise_ss.png

   Phase noise at lane 0's worst output by source at ss and 500 MHz, an estimate from charge
   kicks and ``.noise`` on the rj bench's run named in the title.

.. figure:: plots/layout.png

   The delay line as drawn by ``layout/simq_delay_line.tcl``.
