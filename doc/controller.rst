Controller
==========

The controller starts the loop, picks the oscillator band, watches lock and handles standby. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``controller`` at the top. Every flop runs on the reference clock except a counter of divided-clock edges, which runs on fdiv. The reset is asynchronous and active low, and its release is synchronised to the reference.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Contents
   * - ``controller_pkg``
     - timing constants, register addresses, reset values and state codes
   * - ``registers``
     - register bus, write checks, sticky status bits
   * - ``sequencer``
     - start-up, band search, release, lock timeout and retry, standby
   * - ``count_window``
     - count window timing and the read of the held count
   * - ``fdiv_counter``
     - the counter clocked by fdiv
   * - ``lock_detector``
     - pflag synchroniser, clean-cycle count, loss rule
   * - ``reset_sync``
     - reset release synchroniser

Ports
-----

The reference input is called ``ref_clk`` in the RTL, because ``ref`` is a SystemVerilog keyword.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Meaning
   * - ref_clk
     - in
     - 25 MHz reference, also the clock of the register bus
   * - rst_n
     - in
     - asynchronous reset, active low
   * - fdiv
     - in
     - divided clock, only its rising edges are counted
   * - pflag
     - in
     - detector window flag, synchronised by two flops
   * - sel, we, addr[2:0], wdata[7:0]
     - in
     - register bus, sampled on the reference edge
   * - rdata[7:0]
     - out
     - read data, valid from the edge that samples a read
   * - band[3:0], p[2:0], s[1:0], icp[1:0]
     - out
     - oscillator band, divider setting (N = 4P + S) and pump code
   * - stby, preset, div_rst
     - out
     - loop controls, each straight from a flop
   * - settle
     - out
     - closes the bypass switches of the bias filter and the ring supply's reference filter, straight from a flop; high in reset and for 64 edges after it, then low until the next reset

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 14 48 30

   * - Addr
     - Register
     - Fields
     - Reset
   * - 0
     - control
     - [0] standby, [1] auto band, [2] start
     - standby 0, auto band 1, start 0
   * - 1
     - divider
     - [2:0] P, [4:3] S
     - P = 6, S = 1 (N = 25)
   * - 2
     - band
     - [3:0] band, written by the search or by you
     - 8
   * - 3
     - pump
     - [1:0] icp, Icp = 25 uA x (1 + icp)
     - 1 (50 uA)
   * - 4
     - status (read only)
     - [0] lock, [1] lost, [2] cal_fail, [3] cfg_err, [6:4] state
     - 0
   * - 5
     - count (read only)
     - count of the last window
     - 0

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - State
     - Meaning
   * - 0
     - idle, preset and div_rst asserted
   * - 1
     - band search or release
   * - 2
     - loop released, waiting for lock
   * - 3
     - locked
   * - 4
     - standby, including the cycle that leaves it
   * - 5
     - parked with cal_fail

A status read clears lost and cfg_err unless the same edge sets them again. Writes to addresses 4 to 7 are ignored.

Normal operation
----------------

After reset the controller is idle with preset, div_rst and settle asserted. Write start with auto band set to run the sequence below. Clearing start returns the controller to idle from any state.

1. Preset is held for 8 reference cycles, so that the bias and vctrl settle at the preset level.
2. The band search counts fdiv edges in windows of W = 32 reference cycles, with preset asserted and div_rst released. Each trial band is held for 9 cycles before its window runs, and its count is read 4 cycles after the window closes, 47 cycles a trial. The search starts in band 8 and moves down by 4, 2 and 1 bands when the count is above W, and up otherwise. It goes on in single steps until a band counted at or below W and its neighbour counted above W are both known, then picks the one whose count lies nearer W (the slower one on a tie). A search that reaches band 0 with a count above W, or band 15 with a count at or below W, ends there.
3. The loop is released from the band picked, bands 0 and 15 included. div_rst is asserted, preset falls on the next edge and div_rst falls on the edge after that.
4. Count windows then run one after another, every 38 cycles. Lock is asserted after 32 cycles in a row with pflag low, once the last window read within one of W.

A cold start at N = 25 locks about 10 us after the search begins (9.6 us at tt in the logic bench), and 12.2 us after reset when start is written during settle. An accepted divider write starts a new search. With auto band cleared, no search is run. The loop is released in the band that the band register holds, and the controller waits for lock with no timeout and never changes the band itself. A loss of lock then only sets lost and returns the controller to waiting. If you set auto band while it waits in this way, it searches from the held band at once, as after a loss of lock.

Start-up
--------

settle closes the bypass switches across the resistors of the bias filter and of the ring supply's reference filter, so that the filtered lines follow their unfiltered level while the bias starts, rather than charging for tens of microseconds. It is asserted asynchronously as soon as rst_n is low. After rst_n rises, the reset synchroniser takes two reference edges and settle falls on the ``SETTLE_CYCLES`` (64) edge after that, 66 edges (2.64 us) after the release. The bias starts within about 1 us of power-up, so the count leaves more than twice that. With settle low the filters hold their level through their resistors alone.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Reference edge after rst_n rises
     - settle and sequencer
   * - 1 and 2
     - reset synchroniser, settle high
   * - 3 to 65
     - settle high, sequencer idle
   * - 66
     - settle falls, sequencer still idle
   * - 67
     - search begins if start is set

settle stays low from then until the next reset, through every search, lock, loss, standby and wake, because the bias and the ring supply stay on in standby. It is therefore never high while lock is asserted. A start written before settle falls is held, and the search begins on the edge after it falls, so that no trial counts across the step that opening the bypasses gives the filtered lines. A reset at any time, also in lock, clears lock and raises settle at once.

Lock, loss and retries
----------------------

Lock is lost after 4 cycles with pflag high within 8, or after a window two or more away from W. The lost bit is then set and stays until a status read. With auto band set, the controller searches again, walking one band at a time from the band it held until the count changes side, and picks between the last two bands as in the first search.

A try fails when lock does not follow within 256 cycles of a release, or when lock is lost within 256 cycles of the release. Both spans are counted from the release, never from the lock, so a loss 256 cycles or more after the release starts a search from the held band however soon it follows the lock. The early-loss rule is there so that a target just outside band 15 or band 0 ends in cal_fail rather than in repeated searches. After a failed try the neighbouring band on the side of the last count error is tried once, from preset. A count error is a window two or more away from W, as in the loss rule, because a count within one of W says nothing about the side. The last count error since the release decides, and before the loop has read one, the picked band's own count in the search does. When neither is in error, the held band itself is tried again from preset, so that a disturbance shortly after a release does not move the loop to a worse band. The controller parks with cal_fail, preset and div_rst asserted when the retry fails too, or when the neighbour would lie beyond band 0 or 15. An accepted divider write, or start cleared and set again, leaves the parked state.

Standby
-------

Standby is a state of its own. Set the standby bit and the controller enters it on the next edge if it is waiting for lock or locked. A request made during a search or a release waits until the loop has been released, and a request made while parked waits for the next search to end. Entry clears lock without setting lost, asserts stby and div_rst, and leaves preset low, so that the held vctrl is untouched. The pflag and count checks are suspended, and the count windows stop with the fdiv counter cleared.

When you clear the standby bit, stby falls with div_rst still held, and div_rst falls ``WAKE_CYCLES`` (one) edges later. The prescaler has no reset of its own and takes its reset state only after two ring edges with div_rst high, while the ring is stopped through standby. The relock bench measures the restart of the extracted ring 5.7 to 7.2 ns after stby falls at tt, ss and ff and counts 21 or 22 ring cycles before div_rst falls, so one cycle leaves a wide margin. Lock is then judged afresh under the normal rule, and returns about 1.7 us after exit in the bench. If it has not returned after 256 cycles, or is lost within 256 cycles of the exit, the controller searches again from the held band, as after a loss of lock. No neighbour retry is made after standby.

Refused writes
--------------

A refused write keeps the old setting and sets cfg_err.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Register
     - Refused when
   * - divider
     - N = 4P + S lies outside 20 to 30, or S >= P, or a search, release or standby is under way
   * - band
     - a search, release or standby is under way, or the controller loads the band on the same edge
   * - control, pump
     - never

Count window and crossing
-------------------------

The window length is ``WINDOW`` in ``rtl/controller_pkg.sv``. The count and window widths follow from it, and it can be raised up to 64 before the count outgrows its register. The lock rule, the bench's checks and the search's comparisons all take W from there.

The fdiv counter samples the window flag on fdiv before it counts, so a window edge near an fdiv edge moves the count by one at most. Its clear comes from a reference flop as an asynchronous clear, so a stopped ring still leaves an empty count. The count is read without a synchroniser 4 reference cycles after the window closes. This is safe while fdiv runs above 6.25 MHz, since the count then stops changing within one fdiv period of the close. The slowest point of the ring, band 0 at the bottom of the vctrl compliance range, gives 12.7 MHz (ff) to 13.6 MHz (tt) at N = 30. Timing analysis must treat the count bits and the window flag as a crossing between the two clocks, not as paths to be closed.

Verification
------------

``python3 benches/run.py logic`` runs the whole bench in ``build/logic``, or in ``$SIGNOFF_DIR`` under signoff. It needs ``iverilog``, ``vvp`` and ``yosys`` on the path and cocotb in Python. It prints each missed check with its case, then the figures below. A missing tool, a crash, a synthesis error or an unparsed result ends it with a non-zero exit instead.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - failures
     - checks missed over every case
   * - cases
     - cases run
   * - reset_unknown_outputs
     - outputs that were ever unknown after a reset in the Icarus reset test

The bench runs three steps. The reset test (``tb/reset_test.sv``) runs in Icarus alone. It powers up in reset with the idle bus lines and pflag unknown and fdiv stopped, runs through settle, resets again in the middle of a band search and runs through settle again, and reads every register, checking every output (settle included) in every cycle. Yosys then reads the RTL with ``read_slang``, runs ``synth -top controller`` and ``check -assert``, and any problem that the check reports stops the bench. The same synthesis runs in ``tests/test_logic.py``, which fails when Yosys is missing.

The cases (``tb/test_controller.py`` and ``tb/test_losses.py``) run the controller in Icarus under cocotb. In each reference period the harness (``tb/harness.py``) reads the controller's outputs, runs one period of the phase-domain model's ``Loop`` with them, drives the fdiv edges at the times that the model returns and sets pflag 1 ns after the edge for the next period. The model uses a band table from ``tests/cases/``, a 50 uA pump with the filter sized for 200 MHz/V and a 1.0 MHz crossover and, in the 100 us standby case, 1 nA of leakage on vctrl. The held level in the standby checks is the filter's charge over C1 + C2, because charge still moves between C1 and C2 after the last pump pulse. Every case also checks these rules in every period:

- div_rst is high a cycle before preset falls and as it falls.
- stby comes only in the standby state, with div_rst high and preset low, and div_rst stays high for a cycle after stby falls.
- The search counts only with preset asserted.
- Every count window lasts W cycles, is read 4 cycles after it closes, and reads within one of the fdiv edges driven in it.
- After stby falls, div_rst stays high for at least 4 ring cycles of the model's ring, counted after an allowance of 20 ns for the transistor ring's restart.
- The model's controller (``model.controller.Controller``), stepped on the same pflag, fdiv edges and bus transfers, gives the same outputs, settle included, lock and state code as the RTL in every cycle. It starts on the sequencer's first edge after reset.
- settle is never high while lock is asserted, rises only with rst_n low, and holds the controller idle while it is high.

Each case begins once settle has fallen after the power-up reset, so that its own timing counts from the start write.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - cold_start_n25
     - register reset values, search from band 8 with halving steps, lock within 30 us, band within one count of the nearest at preset, phase error within 250 ps, status and count registers
   * - settle_after_reset
     - settle falls 66 edges after the power-up reset is released, rises with lock falling as soon as rst_n goes low in lock, falls 66 edges after that reset is released with start written meanwhile, the controller idles until then and searches on the next edge, lock follows, and settle stays low through standby and wake
   * - n20_ff_table, n30_ss_table
     - lock at N = 20 on the ff table and N = 30 on the ss table, band choice, settling, no cal_fail
   * - end_band_0_below_preset, end_band_15_above_preset
     - a target 4 % beyond band 0 (ff, N = 20) or band 15 (ss, N = 30) at the preset level but inside its range: the loop is released from the end band and locks at least 50 mV from preset
   * - target_above_band15, target_below_band0
     - a target 5 % outside every band: the search ends in the end band, cal_fail within 800 cycles, lock never asserted, parked with div_rst high
   * - target_just_above_band15
     - a target 0.1 % above band 15's top: cal_fail after exactly one search
   * - dead_pump_after_search, reversed_pump
     - cal_fail within 800 cycles and lock never asserted
   * - early_losses_are_failed_tries
     - a loss within 256 cycles of the release tries the neighbour on the side of the last count error, or the held band when no count was in error, without a search, and a second loss within 256 cycles of the retry's release parks with cal_fail
   * - late_loss_walks_from_held_band
     - a loss more than 256 cycles after the release starts a new search from the held band, with lost set and no cal_fail
   * - drift_loss_and_new_search
     - a band table that slows until the held band cannot reach: lock lost, sticky lost bit, a walk up from the held band and lock in a faster band
   * - count_rule_with_pflag_stuck_low
     - with pflag held low, a count two or more from W alone drops lock within three windows
   * - lock_rule_pflag_patterns
     - with auto band off, pflag high one cycle in 20 never gives lock, 3 high cycles in 8 keep it, 4 in 8 drop it, and the band never changes
   * - standby_during_search
     - standby waits for the search to end, no preset and the held level kept in standby, band kept, lock after exit
   * - divider_write_in_standby
     - refused with cfg_err, N, band and held level kept, lock within 4 us of exit
   * - band_write_during_search
     - refused with cfg_err, the band stays on the trial and the search goes on to lock
   * - standby_100us_from_lock
     - 100 us of standby on the ss table with auto band set: lost stays 0, band kept, held level moves only by leakage, no preset or search, lock within 4 us of exit
   * - standby_exit_restarts_the_divider
     - two standby exits at N = 20 on the ss table, the slowest ring: at least 4 ring cycles with div_rst high after the ring's restart, the first divided edge within 10 ns of the reference, lock within 4 us
   * - standby_exit_after_drift
     - the band table slows in standby until the held band cannot reach: no search for 256 cycles after exit, then a search from the held band and lock in a faster band, with lost and cal_fail clear
   * - bad_divider_writes
     - N = 19, S >= P and N = 31 refused with cfg_err, a status read clears it, N = 26 is taken and locks

The cases in ``tb/test_losses.py`` disturb the loop after it has locked. Each disturbance is a glitch (pflag forced high until lock drops) or a supply step (every band 2 % slower from then on). Unless stated otherwise, a case checks that lock returns with no cal_fail in the band nearest the target at preset.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - end_band_15_glitch, end_band_15_supply_step, end_band_0_glitch
     - the end band cases above, disturbed more than 256 cycles after the release but within 256 of the lock
   * - interior_one_glitch, interior_one_supply_step
     - the same at N = 25 on the tt table
   * - interior_two_glitches
     - a second glitch 20 cycles after the loop has relocked from the first
   * - late_lock_band15_glitch
     - band 15's top 0.5 % above the target, so lock comes late, then a glitch 20 cycles after it
   * - standby_exit_then_glitch
     - a glitch 20 cycles after lock returns from standby, and the search starts in the held band
   * - auto_band_set_after_loss
     - a loss with auto band cleared that the held band cannot recover, then auto band set 300 cycles later: the search starts in the held band and the loop locks
   * - t8_margin_*
     - band 15's top from 2 % above the target to 0.5 % below it: at most two searches, and lock holding at the end when the target lies inside the band or cal_fail when it lies outside
   * - t8_wander_*
     - band 15's top wandering sinusoidally near the target, by up to 1.2 %: at most two searches

Known misses
~~~~~~~~~~~~

These cases are listed with their causes in ``tests/cases/logic_misses.txt``. They run every time, their misses are printed as ``listed_misses`` and kept out of ``failures``, and each stands in ``signoff/pending``. A listed case that passes again is reported so that it can be taken off the list. Every listed case sets a target within 0.45 % of band 15's top. The oscillator bench gives band 15's top as 809 MHz at ss, 1055 MHz at tt and 1344 MHz at ff, so no divider setting of the specification (500 to 750 MHz) reaches these targets, and the controller is not changed for them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Cause
   * - t8_margin_minus0p20pct to t8_margin_minus0p45pct
     - With the target 0.2 % to 0.45 % inside band 15's top, the loop takes 258 to 441 cycles from the release to lock, which is longer than the 256-cycle lock timeout, so the controller gives cal_fail. With LOCK_TIMEOUT set to 511 all six cases lock.
   * - t8_margin_0p00pct
     - With the target exactly at band 15's top, the loop does not lock even with LOCK_TIMEOUT set to 511.

``interior_two_glitches`` was listed until the retry rule changed. Its second glitch falls within 256 cycles of a release, so it is a failed try, and the loop was moved to band 7 at 0.62 V. It now relocks in band 6, as doc/failures/controller.rst records.

The band tables are made by ``tools/band_tables.py CORNER``, which runs the oscillator bench at that corner through ``signoff sim`` and then sweeps the 16 bands at the preset level on the same run's header and cells. Each table holds every band's frequency at the two ends of the vctrl compliance range and at the preset level, and the model interpolates on straight lines between them. Run it again whenever the ring changes.

``tests/faults/logic_lock_clean_count.patch`` is a deliberate bug for the faults check. It stops a high pflag from clearing the clean-cycle counter, so lock counts pflag-low cycles in total rather than in a row. ``lock_rule_pflag_patterns`` then misses two checks, and the comparison with the model's controller misses in most cases.
