Logic
=====

The SIMQ logic calibrates and watches the analog core. It is synthesisable SystemVerilog in
``rtl/``, one module a file, with ``simq_logic`` as its top level. The register block
(``simq_regs``) is an APB3 subordinate on ``pclk``. The sequencer (``simq_ctrl``) runs on
``clk8``, the input divided by 8 (62.5 to 100 MHz), which exists only once the input buffer
runs. Enable, power-down, the sticky status bits and the ``clk8`` watchdog
(``simq_watchdog``) therefore live in the ``pclk`` domain. Levels cross through two-flop
synchronisers (``simq_sync``), and events through a toggle handshake (``simq_handshake``).
The found band, trim, t0 and t1 are held on ``clk8`` from their done event and taken on
``pclk`` together when that event arrives, so they never cross bit by bit.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Width
     - Direction
     - Function
   * - ``pclk``
     - 1
     - in
     - APB clock, 25 to 200 MHz (50 MHz by default)
   * - ``PRESETn``
     - 1
     - in
     - APB reset, active low, asserted asynchronously
   * - ``PSEL``, ``PENABLE``, ``PWRITE``
     - 1
     - in
     - APB3 control
   * - ``PADDR``
     - 8
     - in
     - byte address
   * - ``PWDATA``
     - 32
     - in
     - write data
   * - ``PRDATA``
     - 32
     - out
     - read data, 0 outside a read
   * - ``PREADY``
     - 1
     - out
     - always 1 (no wait states)
   * - ``PSLVERR``
     - 1
     - out
     - asserted in the access phase of a transfer to an unmapped address
   * - ``clk8``
     - 1
     - in
     - sequencer clock from ``simq_div8``
   * - ``dec``
     - 1
     - in
     - comparator decision, latched by ``simq_sense`` on the rising edge of ``clk8``
   * - ``band``
     - 3
     - out
     - delay-line band (0 fastest, 7 slowest)
   * - ``trim``
     - 4
     - out
     - signed trim code, -8 to +7 in two's complement
   * - ``swap``
     - 1
     - out
     - rotation of the sensor's latch inputs
   * - ``preset``
     - 1
     - out
     - holds ``vctrl`` at the search voltage and gates the pump
   * - ``dcc_en``
     - 1
     - out
     - enables the duty integrator
   * - ``sel``
     - 3
     - out
     - sensor code
   * - ``pd``
     - 1
     - out
     - power-down of the bias, high while CTRL.enable is 0
   * - ``locked``
     - 1
     - out
     - lock held and ``clk8`` present
   * - ``irq``
     - 1
     - out
     - interrupt, CTRL.irq_en and any of STATUS.lol, band_fail, trim_fail and clk_missing

The parameter ``MISSING_CYCLES`` of ``simq_logic`` (default 50) sets the watchdog's limit in
``pclk`` cycles. The default gives 1 us at 50 MHz, and for 1 us at another ``pclk`` it is set
to the ``pclk`` rate in MHz. The watchdog trips falsely only if the limit is shorter than the
heartbeat's step (4 ``clk8`` cycles, 64 ns at 500 MHz) and the up to 3 ``pclk`` cycles that the
synchroniser adds. The default holds at every ``pclk`` up to the highest, 200 MHz, where it
counts 250 ns against 79 ns, and a scaled limit holds with more margin. The lowest ``pclk``
must see every heartbeat step (40 ns at 800 MHz), which sets the 25 MHz.

Registers
---------

Every register is 32 bits wide, and bits not listed read 0 and ignore writes. A transfer to
any other address, including an address that is not a multiple of 4, answers ``PSLVERR`` and
changes nothing. A write to a read-only field, or to ID, changes nothing and answers no
error.

.. list-table::
   :header-rows: 1
   :widths: 9 11 12 68

   * - Address
     - Register
     - Reset value
     - Content
   * - 0x00
     - ID
     - 0x53494D51
     - constant, "SIMQ" in ASCII
   * - 0x04
     - CTRL
     - 0x00000000
     - enable and the run options
   * - 0x08
     - BAND
     - 0x00000404
     - forced band and the band in use
   * - 0x0C
     - TRIM
     - 0x00000000
     - forced trim, the trim in use and the two searched codes
   * - 0x10
     - STATUS
     - 0x00000000
     - progress and sticky flags
   * - 0x14
     - TIMING
     - 0x0040070C
     - settle cycles, decisions a step and duty wait
   * - 0x18
     - LOCK
     - 0x00000840
     - lock count and loss count

.. list-table:: Fields
   :header-rows: 1
   :widths: 12 10 8 70

   * - Register
     - Bits
     - Access
     - Field
   * - CTRL
     - 0
     - RW
     - enable. Its low level resets the sequencer asynchronously and sets ``pd``.
   * - CTRL
     - 1
     - W, R
     - start. A write of 1 together with enable = 1 starts the sequence from the bias step,
       also while one runs. It reads 1 until the sequencer has taken the request.
   * - CTRL
     - 2
     - RW
     - auto_restart. A loss of lock, or the return of ``clk8`` after a watchdog event,
       restarts the sequence.
   * - CTRL
     - 3
     - RW
     - force_band. The band search and the guard step are skipped and BAND.forced is used.
   * - CTRL
     - 4
     - RW
     - force_trim. The trim search is skipped and TRIM.forced is used.
   * - CTRL
     - 5
     - RW
     - irq_en
   * - BAND
     - 2:0
     - RW
     - forced band (reset 4)
   * - BAND
     - 10:8
     - R
     - found band, taken at each band_done (reset 4)
   * - TRIM
     - 3:0
     - RW
     - forced trim code (signed)
   * - TRIM
     - 11:8
     - R
     - found trim code, the mean of t0 and t1 (or the forced code), taken at each trim_done
   * - TRIM
     - 19:16
     - R
     - t0, the code found with swap = 0 (signed)
   * - TRIM
     - 27:24
     - R
     - t1, the code found with swap = 1 (signed)
   * - STATUS
     - 0
     - R
     - busy, the sequence runs or watches lock
   * - STATUS
     - 1
     - W1C
     - band_done
   * - STATUS
     - 2
     - W1C
     - trim_done
   * - STATUS
     - 3
     - R
     - locked, as the ``locked`` output
   * - STATUS
     - 4
     - W1C
     - lol, loss of lock or a missing ``clk8``
   * - STATUS
     - 5
     - W1C
     - band_fail
   * - STATUS
     - 6
     - W1C
     - trim_fail
   * - STATUS
     - 7
     - W1C
     - clk_missing
   * - TIMING
     - 7:0
     - RW
     - settle cycles after every change of band, trim, swap or sel (reset 12, 0 is taken as 1)
   * - TIMING
     - 11:8
     - RW
     - decisions a step (reset 7, 0 is taken as 1)
   * - TIMING
     - 23:16
     - RW
     - duty wait in ``clk8`` cycles (reset 64)
   * - LOCK
     - 7:0
     - RW
     - lock count, in-window decisions before ``locked`` (reset 64, 0 is taken as 1)
   * - LOCK
     - 15:8
     - RW
     - loss count, consecutive out-of-window decisions at one tap for a loss of lock (reset 8,
       0 is taken as 1)

A sticky bit is cleared by a write of 1 and kept by a write of 0. An event in the same
``pclk`` cycle as the clear wins. The sequencer takes TIMING, LOCK, the forced values and
the CTRL options when it takes a start, so they must be written before the start and can't
change a sequence that runs. The found band is taken on band_done, and the found trim, t0
and t1 on trim_done, in the same ``pclk`` cycle as the sticky bit, so a read never mixes two
codes. During a search they still read the codes of the search before.

The default settle count is 12 because the sensor's filter has its slower pole near 24 ns in
the circuit, and five time constants (120 ns) are 12 cycles of ``clk8`` at 800 MHz. At lower
rates the same count waits longer.

Sequence
--------

A step that makes a decision first waits the settle cycles and then takes the majority of
the given number of decisions (more than half must be 1, so an even count breaks a tie
toward 0). The settle count must be at least 1, because a decision made on one rising edge
of ``clk8`` is sampled by the logic on the next.

.. list-table::
   :header-rows: 1
   :widths: 10 56 16 18

   * - Step
     - Outputs and rule
     - Cycles (default)
     - Time at 500 MHz (computed from the cycles, not a run)
   * - bias
     - ``preset`` = 1, ``sel`` = 000, waits for the bias to start
     - 24
     - 0.38 us
   * - duty
     - ``dcc_en`` = 1, waits the duty wait
     - 64
     - 1.02 us
   * - band
     - ``preset`` = 1, ``sel`` = 101. A 3-bit binary search from band 4. A decision of 1
       (too slow) clears the trial bit.
     - 3 x 19
     - 0.91 us
   * - acquire
     - ``preset`` = 0, ``sel`` = 011, waits
     - 24
     - 0.38 us
   * - guard
     - ``sel`` = 011, then 100. Below 0.65 V the band rises by one, above 1.05 V it falls
       by one, and acquire runs again, at most twice and never back to the band just left.
     - 2 x 19
     - 0.61 us
   * - trim
     - ``sel`` = 000. A 4-bit binary search with swap = 0 gives t0, then with swap = 1
       gives t1. The decision is inverted while swap = 1. Trim is set to the mean of t0 and
       t1, rounded up.
     - 8 x 19
     - 2.43 us
   * - lock
     - ``sel`` alternates between 001 and 010, 32 decisions each after the settle cycles.
       ``locked`` is asserted after the lock count of in-window decisions that include both
       taps.
     - 2 x 44
     - 1.41 us
   * - total
     -
     - 447
     - 7.15 us

Each trim search ends on the highest code whose decision reads late, or on -8, so its
crossing lies between that code and the next. The mean rounded up is therefore the code
nearest to the mean of the two crossings. A guard move adds an acquire and a guard step, 43
cycles after a move up and 62 after a move down (0.69 and 0.99 us at 500 MHz), and an end code
adds one step to its search. A cold start at 500 MHz with a move down would take about
8.25 us, past the 8 us limit, so the search voltage must land the searched band below the
upper inner tap there.

The lock step goes on once ``locked`` is asserted. Each window tap keeps its own count of
consecutive decisions outside the window, which only an inside decision at that tap clears.
When either count reaches the loss count, ``locked`` is cleared and lol is set, before the
first lock too (except at an end band, below). With auto_restart the sequence then goes back
to the band search, and otherwise the lock step starts counting again. A tap is read for 32
of every 88 cycles at the default timing, so with ``vctrl`` outside one end a loss count L
takes at least L and at most (ceil(L/32) + 1) x 88 cycles, and every loss count from 1 to
255 fires. With ``force_band`` the band step is
replaced by a wait of the settle cycles at the forced band, with ``preset`` held.

Failures
--------

band_fail is set only when the band in use is an end band (0 or 7) and filtered ``vctrl`` is
outside the window (0.5 to 1.2 V) for the loss count of consecutive decisions at one tap. It
is tested in two places. When the guard step would move past an end band, the sensor
compares the window tap on that side (``sel`` 001 below, 010 above). In the lock step, the
same rule applies before the first lock, and band_fail is then set instead of lol. After a
lock, an end band that loses the window sets lol like any other band. A band_fail ends the
sequence with ``preset`` = 1 and ``dcc_en`` = 0, and auto_restart does not restart it.

trim_fail is set when t0 or t1 ends at an end code (-8 or +7) and one more step at that code
still points outward (late at +7, early at -8). An end code whose decision points inward is
no failure. The sequence goes on to the lock step with the trim that the search gave.

The watchdog counts ``pclk`` cycles since the last change of a heartbeat, the Gray code of
bits 3 and 2 of a counter on ``clk8``. The heartbeat steps every 4 ``clk8`` cycles, and each
of its bits holds for 8, so one bit changes at a time and a slow ``pclk`` still sees every
level. After ``MISSING_CYCLES`` without a change while enabled, it sets clk_missing and lol
and holds ``locked`` low. With auto_restart a start is sent, and it waits in the handshake
until ``clk8`` returns.

Reset
-----

``PRESETn`` resets every register at once. The sequencer's reset is ``PRESETn`` and
CTRL.enable, asserted asynchronously and released on ``clk8`` through two flops, so its
outputs hold ``preset`` = 1, ``band`` = 4, ``trim`` = 0, ``swap`` = 0, ``dcc_en`` = 0 and
``sel`` = 000 while ``clk8`` is absent, and ``pd`` = 1 while the block is not enabled. The
handshake's ``clk8`` side is reset by ``PRESETn`` alone, so a start written together with
enable waits until the sequencer leaves reset, and a start still pending when enable falls is
taken after the next enable.

Bring-up
--------

The bring-up code in ``sw/`` (``simq.h`` and ``simq.c``) is plain C99. It programs the
registers, runs the calibration and reports lock. It reaches the registers only through three
callbacks of the host, so the same code runs on the chip's host processor and in the logic
bench. ``simq.h`` gives every register's address and every field's mask and shift as
``simq_regs`` decodes them. ``make sw`` builds ``build/sw/libsimq.so`` from source with
``-std=c99 -pedantic -O2 -Wall -Wextra -Werror``.

.. list-table:: Host callbacks in ``struct simq_host``
   :header-rows: 1
   :widths: 40 60

   * - Callback
     - Function
   * - ``int read(void *context, uint32_t address, uint32_t *value)``
     - one APB read, returning nonzero where the transfer answered ``PSLVERR``
   * - ``int write(void *context, uint32_t address, uint32_t value)``
     - one APB write, with the same return
   * - ``void wait(void *context, uint32_t cycles)``
     - returns after the given number of ``pclk`` cycles

A calibration is one call of ``simq_calibrate``, which runs these steps:

1. ID is read. Unless it reads 0x53494D51, the call returns ``SIMQ_ERROR_ID`` and writes
   nothing.
2. The sticky STATUS bits are cleared, and CTRL is written with enable, start and the chosen
   options (auto_restart and irq_en only, since a forced band or trim is no calibration).
3. STATUS is polled at most the given number of times, with the given wait in ``pclk``
   cycles before each read.
4. Once a read shows locked together with trim_done, BAND and TRIM are read and the call
   returns ``SIMQ_OK`` with the found band, trim, t0 and t1. The block is left enabled and
   locked.

Each poll looks at clk_missing first, then band_fail, then trim_fail, and only then at
locked. A missing ``clk8`` stops the sequencer wherever it was, so it is reported ahead of
the flags that it may leave. A trim_fail is reported as soon as it is seen, although the
sequencer goes on to lock at the end code, because the trimmed quadrature then lies outside
what the trim can correct. locked counts only together with trim_done, because a lock from
before the start still reads until the sequencer takes the start.

The polls bound the wait. A poll every 1 us (50 cycles at the default 50 MHz ``pclk``) and
20 polls cover the 7.15 us cold start, a guard move and the end-code steps with margin. A
read with a reserved bit set in STATUS, BAND or TRIM (an all-ones read from an empty bus, for
example) returns ``SIMQ_ERROR_GARBLED``.

.. list-table:: Functions
   :header-rows: 1
   :widths: 34 66

   * - Function
     - Action
   * - ``simq_check_id(host)``
     - reads ID and compares it with 0x53494D51
   * - ``simq_enable(host)``
     - checks ID, clears the sticky STATUS bits and writes CTRL = enable, which releases
       ``pd``
   * - ``simq_power_down(host)``
     - writes CTRL = 0
   * - ``simq_start(host, options)``
     - clears the sticky STATUS bits and writes CTRL = enable, start and the options
   * - ``simq_wait_lock(host, polls, cycles, result)``
     - polls STATUS as above and fills ``result``
   * - ``simq_read_codes(host, result)``
     - reads the found band, trim, t0 and t1 into ``result``, the codes signed
   * - ``simq_calibrate(host, options, polls, cycles, result)``
     - ``simq_check_id``, ``simq_start`` and ``simq_wait_lock``
   * - ``simq_error_name(code)``
     - the name of a return code

``struct simq_result`` holds the last STATUS word read, the number of polls made, and the
band, trim, t0 and t1 read back. ``simq_wait_lock`` reads the codes on every return but an
argument error, failures included.

.. list-table:: Return codes
   :header-rows: 1
   :widths: 24 8 68

   * - Code
     - Value
     - Cause
   * - ``SIMQ_OK``
     - 0
     - locked, with this run's trim_done
   * - ``SIMQ_ERROR_ID``
     - -1
     - ID does not read 0x53494D51
   * - ``SIMQ_ERROR_BUS``
     - -2
     - a transfer answered ``PSLVERR``
   * - ``SIMQ_ERROR_GARBLED``
     - -3
     - a reserved bit of STATUS, BAND or TRIM read 1
   * - ``SIMQ_ERROR_BAND``
     - -4
     - STATUS.band_fail
   * - ``SIMQ_ERROR_TRIM``
     - -5
     - STATUS.trim_fail
   * - ``SIMQ_ERROR_CLOCK``
     - -6
     - STATUS.clk_missing
   * - ``SIMQ_ERROR_TIMEOUT``
     - -7
     - no lock within the given polls
   * - ``SIMQ_ERROR_ARGUMENT``
     - -8
     - a null host or result, zero polls or cycles, or an option other than auto_restart and
       irq_en

Every error except ``SIMQ_ERROR_ID`` and ``SIMQ_ERROR_ARGUMENT`` leaves CTRL at 0. ``pd`` is
then high, the sequencer is held in reset (``preset`` = 1, ``dcc_en`` = 0, ``swap`` = 0),
``locked`` and ``irq`` are low, and auto_restart and irq_en are off. STATUS keeps its sticky
flags and BAND and TRIM keep their codes for diagnosis until the next enable or start. An ID
error, whether the read fails or gives another value, and an argument error write nothing.
This is the rule for every host of the block.

Note that a start which ``clk8`` never took stays pending through the power-down (CTRL.start
reads 1) and runs at the next enable, as the reset rules above state. After an absent
``clk8`` has been reported, ``simq_enable`` followed by ``simq_wait_lock`` therefore
completes that calibration.

Verification
------------

The reset test (``tests/logic/reset_tb.sv``) runs in Icarus and counts every output bit that
reads x or z at any time through reset, enable, start, disable and a second reset, with and
without ``clk8``. It also compares the safe outputs at seven points. With x on ``dec`` it
counts unknown bits, which shows that the count works (``tests/test_logic_reset.py``). Lint
(``verilator --lint-only -Wall``) and a Yosys read and synthesis run in
``tests/test_logic_tools.py``.

The bring-up code has its own tests (``tests/test_bringup.py``), which call the built
library through ctypes on a register model in Python that plays a scripted STATUS word a
read. They give a known answer for every return code, both orders of two failure flags, a
wrong ID, garbled STATUS, BAND and TRIM words and a bus error, and they compare every address
and field of ``simq.h`` with ``rtl/simq_regs.sv``.

The logic bench (``benches/logic.py``) runs the reset test and then the cases of
``tests/logic/logic_cases.py`` in one Icarus run, with cocotb driving ``clk8`` at an
eighth of the input rate, ``pclk`` at 50 MHz unless a case says otherwise and
``simq.model.Loop`` on the fits ``tests/cases/fit_tt.json``, ``fit_ss.json`` and
``fit_ff.json``. On each falling edge of ``clk8`` the plant reads the logic's outputs, runs
one ``clk8`` cycle of the model, and drives its decision just after the next rising edge.
Each case is a list of checks, and a check that fails is printed as a miss and counted in
``failures``. The bench stops with an error when a fit is missing or garbled, when Icarus
can't run, or when a case crashes.

The bench builds the bring-up code from source into its run folder (``make sw`` with
``SW_BUILD`` set there) and stops with an error when it does not build. The bring-up cases
load the library through ctypes and call it in a thread made by cocotb's ``bridge``. The
host callbacks wrap the plant's APB transfers and ``pclk`` waits with ``resume``, so every
register call of the C code runs as one transfer on the simulated bus while the simulation
waits for it. An exception in a callback answers the C code with a bus error and is raised
again once the call returns, so it counts as a crash and never as a result.

The bench compiles the logic with ``SIMQ_METASTABILITY`` defined. Every synchroniser then
takes each changed bit one cycle late at random (a fixed seed, never twice running), as a
flop that samples a changing input may resolve either way. A code that crosses bit by bit
then reads torn for a cycle, where the plain simulation moves all bits on the same edge. The
reset test, lint and synthesis see the plain synchroniser.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - cold start
     - tt, ss and ff at 500, 650 and 800 MHz: lock within 8 us, no flag, landing inside the
       window, lane 0's mean interval within 0.5 degree of 90 after trim. ss at 800 MHz must
       lock in band 0 and ff at 500 MHz in band 7.
   * - starting band
     - ss at 800 MHz. Each band is forced through BAND and CTRL.force_band and held for 4 us,
       then a start without the force must lock in the cold start's band.
   * - out of range
     - ff at 400 MHz and ss at 900 MHz, where the model gives the end band no lock point
       inside the window: band_fail, no lock, end band, sequence stopped, clear on a write of 1.
   * - trim ends
     - tt at 650 MHz. The trim step and the untrimmed phase are measured with forced codes,
       and lane 0's error is set so that the crossing lies above +7, below -8 (trim_fail) and
       between -8 and -7 (no trim_fail, trim -8).
   * - sensor offsets
     - Offsets that differ between the swap states: the mean interval ends at 90 degrees
       minus the mean of the two offsets, within 0.5 degree, and t0 - t1 follows their
       difference.
   * - guard step
     - tt delays slowed by 1.2 at 800 MHz must land inside the inner taps. A second case slows
       them until the model's own search lands outside, and the guard must move one band
       toward the middle.
   * - loss of lock
     - A lock at 500 MHz, then 800 MHz without a reset: lol, and with auto_restart a relock in
       a new band.
   * - loss counts after a lock
     - Loss counts 8, 32, 33 and 255 at tt. A lock at 500 MHz then 800 MHz (band 4, ``vctrl``
       above the window) and a lock at 650 MHz then 400 MHz (band 2, below): lol within
       (ceil(L/32) + 1) x 88 cycles and not before L, ``vctrl`` outside that end, ``locked``
       low, no band_fail.
   * - loss counts at an end band
     - The same loss counts before the first lock, with the rate changed on band_done and the
       trim forced: ss 800 to 900 MHz in band 0 (above) and ff 500 to 400 MHz in band 7
       (below). band_fail within the same cycles and not before L, never locked, sequence
       stopped with ``preset`` held, BAND reads the end band.
   * - clk8 stopped
     - clk_missing after 1 us and not after 0.6 us, lol, ``locked`` low, ``irq``, then a
       relock once ``clk8`` returns.
   * - pclk range
     - tt with the default ``MISSING_CYCLES`` and ``pclk`` at 200 MHz (the highest) and 400 MHz
       (twice that) at 500 MHz, and at 25 MHz (the lowest) at 800 MHz: lock, then 4 us with no
       clk_missing and no lol, then a stopped ``clk8`` must set clk_missing within
       ``MISSING_CYCLES`` ``pclk`` cycles and 0.5 us.
   * - torn reads
     - tt at 650 MHz. TRIM is read in back-to-back transfers and sampled in every ``pclk``
       cycle from the start to 40 cycles after trim_done. Every read must give a trim, t0 and
       t1 that the sequencer held together, in the order held, and the last read the found
       codes.
   * - registers
     - Reset values, three patterns through every writable field, writes to ID and STATUS,
       six unmapped addresses (``PSLVERR``, nothing changed), start ignored while disabled.
   * - forced
     - Forced band and trim reach the outputs and the registers with no search made.
   * - bring-up calibration
     - The C code's ``simq_calibrate`` at tt, ss and ff at 500 and 800 MHz: ``SIMQ_OK``,
       STATUS locked, band, trim, t0 and t1 as the sequencer holds them and as the cold start
       found, lock within 8 us, landing inside the window, phase within 0.5 degree of 90, CTRL
       left at enable alone. ``simq_power_down`` then sets ``pd`` and ``preset``.
   * - bring-up failures
     - ``SIMQ_ERROR_BAND`` at ff and 400 MHz, ``SIMQ_ERROR_TRIM`` at tt and 650 MHz with lane
       0's error at +6 degrees, ``SIMQ_ERROR_CLOCK`` with ``clk8`` stopped 1 us after
       band_done and with ``clk8`` absent, and ``SIMQ_ERROR_TIMEOUT`` after exactly 3 polls at
       tt and 500 MHz. Each must leave CTRL at 0 (start still pending where ``clk8`` was
       absent), ``pd`` and ``preset`` high, ``dcc_en``, ``swap``, ``locked`` and ``irq`` low,
       the sequencer stopped, its flag kept and BAND as the result reports it. With ``clk8``
       absent, a later ``simq_enable`` and ``simq_wait_lock`` must lock.

Results
-------

The figures below come from one run of ``signoff sim signoff/simq.toml logic --corner tt``
(2026-12-23 from 19:04 UTC, commit 778dde9), on the model with the fits of ``tests/cases``
(block benches on the schematic at each corner, from 2026-12-22). It took 41 s on one core
and ended with ``failures = 0`` and ``unknown_outputs = 0`` over 53 cases and 408 checks. The
lock time runs from the CTRL write that starts the sequence to the rising edge of
``locked``, and the phase is lane 0's mean quadrature interval after trim.

.. list-table:: Cold starts with the default timing
   :header-rows: 1
   :widths: 10 12 12 8 16 16 14

   * - Corner
     - Input
     - Lock
     - Band
     - Trim (t0, t1)
     - Landing vctrl
     - Phase
   * - tt
     - 500 MHz
     - 7.26 us
     - 4
     - 1 (1, 1)
     - 0.882 V
     - 90.49 deg
   * - tt
     - 650 MHz
     - 5.57 us
     - 2
     - 2 (2, 2)
     - 0.878 V
     - 90.03 deg
   * - tt
     - 800 MHz
     - 4.53 us
     - 0
     - 2 (2, 2)
     - 0.692 V
     - 90.02 deg
   * - ss
     - 500 MHz
     - 7.26 us
     - 1
     - 3 (3, 3)
     - 0.723 V
     - 90.14 deg
   * - ss
     - 650 MHz
     - 5.57 us
     - 0
     - 3 (3, 3)
     - 0.716 V
     - 90.30 deg
   * - ss
     - 800 MHz
     - 4.53 us
     - 0
     - 4 (4, 4)
     - 0.964 V
     - 90.14 deg
   * - ff
     - 500 MHz
     - 7.26 us
     - 7
     - 2 (2, 2)
     - 0.815 V
     - 90.04 deg
   * - ff
     - 650 MHz
     - 5.57 us
     - 5
     - 2 (2, 2)
     - 0.894 V
     - 90.11 deg
   * - ff
     - 800 MHz
     - 4.53 us
     - 3
     - 2 (2, 2)
     - 0.888 V
     - 90.14 deg

The lock time depends only on the cycle count, so it is the same at every corner. At ff and
400 MHz band 7 would hold at 0.245 V, and at ss and 900 MHz band 0 at 1.272 V, and both set
band_fail. The trim cases at tt and 650 MHz measured a step of 0.524 degree a code, against
0.489 expected from the trim current and the switched pump's slope, and an untrimmed phase of
91.04 degrees. The 1.2 times slower die at 800 MHz landed in band 0 at 0.896 V with no guard
move. The guard move was made with the search voltage lowered to 0.718 V at 650 MHz, where
the search picked band 0 and the guard moved to band 1, which landed at 0.720 V.

The loss-count cases read the cycles below from the rate change to the lol or band_fail
pulse, at the new rate's ``clk8``.

.. list-table:: Cycles to a loss of lock
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Loss count
     - lol, above (tt, band 4)
     - lol, below (tt, band 2)
     - band_fail, above (ss, band 0)
     - band_fail, below (ff, band 7)
   * - 8
     - 33
     - 10
     - 63
     - 19
   * - 32
     - 77
     - 90
     - 87
     - 43
   * - 33
     - 114
     - 91
     - 144
     - 100
   * - 255
     - 673
     - 704
     - 702
     - 658

In the torn-read case TRIM was sampled in 264 ``pclk`` cycles while the sequencer set nine
sets of codes, and the reads changed once, from the reset codes to the found ones. The
``pclk`` cases held lock for 4 us with no clk_missing at 25, 200 and 400 MHz.

The model bench's cold start at tt and 500 MHz locked in 7.239 us (band 6, trim 1) with the
default timing, on the model fitted in the same run to the extracted line and the other
blocks' schematics (``signoff sim signoff/simq.toml model --corner tt``, 2026-12-23 from
18:47 UTC, commit 61a33b4, 5.6 minutes). The same run gave an f_bw/f_in of 0.0183 to 0.02435.

The bring-up cases come from a later run of ``signoff sim signoff/simq.toml logic --corner
tt`` (2026-12-24 from 05:44 UTC, commit 67579e2) on the same fits. It took 59 s alone on one
core and ended with ``failures = 0`` and ``unknown_outputs = 0`` over 64 cases and 542 checks,
and the bring-up cases took about 7 s of it (the same cases run alone by hand). Each
calibration found the band and trim of the cold start at the same corner and rate. The lock
time runs from the end of the C code's CTRL write, and the host sees the lock at the next
poll.

.. list-table:: Calibrations by the bring-up code, 20 polls 1 us apart
   :header-rows: 1
   :widths: 10 12 10 8 12 8 18 14

   * - Corner
     - Input
     - Return
     - Polls
     - Lock
     - Band
     - Trim (t0, t1)
     - Phase
   * - tt
     - 500 MHz
     - ok
     - 7
     - 7.23 us
     - 5
     - 1 (1, 1)
     - 90.47 deg
   * - tt
     - 800 MHz
     - ok
     - 5
     - 4.53 us
     - 1
     - 2 (2, 2)
     - 90.13 deg
   * - ss
     - 500 MHz
     - ok
     - 7
     - 7.23 us
     - 2
     - 3 (3, 3)
     - 90.12 deg
   * - ss
     - 800 MHz
     - ok
     - 5
     - 4.53 us
     - 0
     - 4 (4, 4)
     - 90.20 deg
   * - ff
     - 500 MHz
     - ok
     - 7
     - 7.25 us
     - 7
     - 2 (2, 2)
     - 90.01 deg
   * - ff
     - 800 MHz
     - ok
     - 5
     - 4.53 us
     - 4
     - 2 (2, 2)
     - 90.15 deg

.. list-table:: Failure paths of the bring-up code
   :header-rows: 1
   :widths: 46 18 10 26

   * - Case
     - Return
     - Polls
     - Codes read back
   * - ff at 400 MHz
     - band_fail
     - 5
     - band 7
   * - tt at 650 MHz, lane 0's error +6 degrees
     - trim_fail
     - 5
     - t0 7, t1 7
   * - tt at 650 MHz, ``clk8`` stopped 1 us after band_done
     - clk_missing
     - 5
     - band 3
   * - ``clk8`` absent
     - clk_missing
     - 1
     - band 4 (reset)
   * - tt at 500 MHz, 3 polls
     - timeout
     - 3
     - band 4 (reset)

Every failure left CTRL at 0 (with the start pending where ``clk8`` was absent), ``pd`` and
``preset`` high and its flag set. After the absent ``clk8`` returned, ``simq_enable`` and
``simq_wait_lock`` locked in 6 polls.

The planted fault ``tests/faults/logic_swap.patch`` drops the inversion of the swapped
decision. The second search then runs to an end code. Applied to a copy of the tree at
commit 27eb0e0 (``benches/logic.py`` by hand, 2026-12-23 at 19:05 UTC), it gave
``failures = 43``, with misses in every cold start, starting-band, trim, sensor-offset and
guard case and in the clk8 case (an ``irq`` from trim_fail), against 0 for the clean tree.
Applied in the same way to commit 4b69033, which has the bring-up cases (2026-12-24 at 05:40
UTC), it gave ``failures = 98`` over 64 cases. Every calibration by the bring-up code then
returned trim_fail with t1 at -8, and so did the enable after the absent ``clk8``.

Physical design
---------------

The logic is placed and routed by the kit's stock OpenROAD flow scripts for sky130hd, driven
by ``flow/run.sh`` with the configuration ``flow/config.mk`` and the constraints
``flow/simq_logic.sdc``. The script runs synthesis (Yosys with the slang front end), floorplan,
placement, a clock tree for each of ``clk8`` and ``pclk``, global and detailed routing and the
final extraction in a run folder of its own (``build/flow`` by hand, ``$SIGNOFF_DIR`` under
signoff), on two threads. ``make flow`` runs it through the ``flow`` bench, which reads the
reports and prints the figures below.

The flow times two corners of the kit's sky130_fd_sc_hd Liberty together, and its timing
repair works on both. No library is characterised at 125 C, so the slow corner is
``ss_100C_1v60``, whose 1.60 V costs more delay than the last 25 C do at 1.71 V. The fast
corner is ``ff_n40C_1v95``. Every cell and net delay carries a derate of 0.95 early and 1.05
late, and the clocks a setup uncertainty of 0.2 ns and a hold uncertainty of 0.05 ns. Once
the trees are built, the constraints are read again with the clocks propagated and timing is
repaired with margins of 0.1 ns for setup and 0.05 ns for hold.

.. list-table:: Constraints
   :header-rows: 1
   :widths: 30 70

   * - Ports or paths
     - Constraint
   * - ``clk8``, ``pclk``
     - 10 ns (100 MHz) and 5 ns (200 MHz), the highest rates
   * - APB inputs and ``PRESETn``
     - 1 ns after ``pclk`` at most, 0 at least
   * - ``PRDATA``, ``PREADY``, ``PSLVERR``, ``pd``, ``locked``, ``irq``
     - 1 ns before ``pclk``
   * - ``dec``
     - 3 ns after ``clk8`` at most, 0 at least
   * - ``band``, ``trim``, ``swap``, ``preset``, ``dcc_en``, ``sel``
     - 2 ns before ``clk8``
   * - ``PADDR``, ``PSEL`` and ``PWRITE`` to ``PRDATA``
     - two ``pclk`` cycles for setup, because the host holds them from the setup phase
   * - every path between ``clk8`` and ``pclk``
     - 5 ns at most, with clock latency left out, and no hold check
   * - inputs and outputs
     - driven by ``sky130_fd_sc_hd__buf_2``, loaded with 20 fF

The two clocks are asynchronous. Their paths meet only at the synchronisers, the handshakes,
the found codes held still from their done events and the settings that the sequencer takes
with a start, so each crossing is bounded by one ``pclk`` period rather than cut.

The power is OpenSTA's estimate on the routed and extracted netlist with both clocks at their
highest rates and every input toggling 0.1 times a period of the clock that it is timed to,
propagated through the logic. The bench prints the higher of the two corners.

.. list-table:: Flow results (``signoff sim signoff/simq.toml flow --corner tt``, 2026-12-24 from 05:53 UTC, commit 34c7ee5, routed and extracted layout)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - slow
     - fast
     - Bench figure
   * - worst setup slack (ns)
     - 0.128 (CTRL.start to ``PRDATA[1]``)
     - 2.140
     - ``setup_slack_ns`` = 0.1283
   * - worst hold slack (ns)
     - 0.201
     - 0.083
     - ``hold_slack_ns`` = 0.0828
   * - power (mW)
     - 3.60
     - 5.24
     - ``logic_power_mw`` = 5.24
   * - routing DRC and antenna violations
     -
     -
     - ``violations`` = 0

The worst ``clk8`` setup slack at the slow corner is 0.36 ns, on the sequencer's count of
readings outside the window. The routed design holds 290 flip-flops, 1,195 other logic cells, 263 buffers added by
timing repair and 48 clock buffers and inverters, in 18,742 um2 at 44% utilisation. The run
took 410 s alone on two threads (10.7 minutes of CPU), most of it in detailed routing (254 s)
and global routing (79 s).
