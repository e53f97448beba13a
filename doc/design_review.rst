Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. The table keeps each fault that was shown with a failing case, the fix that went into the plan, and the test or run that covers it now. A cover marked *not built yet* is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A starved ring at constant current runs at f ~ I/(C VDD) and pushes at about -f/VDD (-350 MHz/V at 625 MHz). A 10 mV, 20 MHz ripple then gives 88 ps peak to peak against 40 ps.
     - blocking
     - A share of the starving current grows with VDD so that dI/I follows dVDD/VDD. Pushing is measured in each band and corner.
     - The ring is starved in every band through local bias diodes, and a small share of the starving current grows with VDD (``circuits/vtoi.spice``). The osc bench prints ``pushing_mhz_per_v`` from 1.71, 1.80 and 1.89 V in bands 0, 8 and 15 at every corner. The supply bench and its row are not built yet.
   * - R2
     - A 400 to 1000 MHz span at tt does not cover ss and ff, and the PMOS mirror diode drops the V-to-I out of saturation near the top of compliance at 1.71 V.
     - blocking
     - Sixteen bands span about 340 to 1170 MHz at tt. The mirror and V-to-I stay saturated to the top of compliance. The prescaler counts to about 1.7 GHz at ff.
     - osc bench rows ``range_low``, ``range_high``, ``band_overlap`` and ``divider_top`` at every corner. The crossing runs are not built yet.
   * - R3
     - Source nodes of a source-switched pump dump about 77 fC and 21 fC into vctrl each cycle, which needs a 0.75 ns offset, and a slow switch at ss outlasts the reset pulse.
     - blocking
     - Net switching charge within 2 fC a cycle with source nodes held near their on level, L of 1 um, switch time constant under 100 ps at ss, reset delay at least three times the slower turn-on.
     - pump design bench (``benches/blocks/pump_tb.sp``) and the loop row ``static_phase_error``. The pump bench of the sign-off configuration is not built yet.
   * - R4
     - The pump bench had no oscillator, so it could not get the Kvco that its spur formula needs, and a two-point Kvco over the whole compliance range is the wrong slope.
     - serious
     - The pump bench carries bias, V-to-I and ring, picks the band as the search would, and takes Kvco from 25 mV either side of the 625 MHz vctrl.
     - Not built yet (pump bench, spur formula test).
   * - R5
     - A 1.5 MHz crossover with C1/C2 = 20 gives a 2.21 MHz closed-loop bandwidth with 1.3 dB peaking.
     - serious
     - Loop bandwidth means the closed-loop -3 dB figure, so the crossover is near 1.0 MHz.
     - Filter sized for a 1.0 MHz crossover from the measured Kvco (``circuits/filter.spice``). The model bench and its pytest case are not built yet.
   * - R6
     - Lock by count alone is reported without phase lock, for a dead pump or a target above band 15.
     - serious
     - pflag from a window flop in the PFD, and lock needs 32 clean cycles and a count within one of W.
     - pflag is built in ``circuits/pfd.spice`` and exercised in its design bench. The logic bench cases are not built yet.
   * - R7
     - A divider write in standby started a search whose preset destroyed the held vctrl, and a band write during a search changed the band within a window.
     - serious
     - Divider and band writes are refused with cfg_err during a search or in standby, and a standby request waits for the search to end.
     - Not built yet (controller and its bench).
   * - R8
     - cal_fail was set only in band 0 or 15, so a reversed pump failed in band 8 and 9 with no end state.
     - serious
     - cal_fail and park whenever the retried band also fails.
     - Not built yet (controller and its bench).
   * - R9
     - Four count windows take 5.3 to 6.7 us, so the lock bit could not show a 4 us relock, and a counter clocked only by fdiv kept a stale count through standby.
     - serious
     - Phase-qualified lock in 32 cycles, and the count is cleared from the reference side.
     - Not built yet (controller, relock bench).
   * - R10
     - The plan's CPU figures added to 72 minutes at tt.
     - serious
     - Short decks, a budget line for every bench, long sweeps as make targets.
     - ``.ci/run`` prints each bench's CPU time from signoff's logs. The loop bench runs until settled, 12 to 20 minutes of one core a corner; the excess over 15 minutes at ss and ff is listed in ``signoff/pending`` (``loop_cpu_budget``).
   * - R11
     - Preset released before div_rst realigned the divider let the PFD pump up to 3 pC in one cycle, and div_rst did not hold the prescaler.
     - minor
     - div_rst is asserted a cycle before preset falls and holds the prescaler too.
     - The loop bench drops preset one reference cycle before it releases div_rst, and div_rst holds prescaler, counters and PFD (``circuits/top/divider.spice``, ``circuits/pfd.spice``). The controller assertion is not built yet.

Second review
-------------

A second set of cases came from reading the plan and the specification, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - pflag sampled only after the reference edge never sees an early divided clock, because the reference edge clears the detector first. A ring 2% fast slips about 0.8 ns a cycle, shows pflag for one or two cycles in fifty, and is reported locked.
     - A second window flop samples UP or DN about 1 ns after the fdiv edge, and both flops are ORed into pflag.
     - Built in ``circuits/pfd.spice``. The pflag bench holds it to the project's own rows ``pflag_late``, ``pflag_early`` and ``pflag_in_phase`` at every corner.
   * - S2
     - A band chosen at one temperature and supply extreme can leave too little vctrl range for drift to the other extreme, and the plan defines no action on loss of lock.
     - A bench picks the band at one extreme, including the worst search error, and requires vctrl within compliance at the opposite extreme.
     - The drift bench holds the project's own row ``drift_margin`` at every corner, for every band that a one-count search error could pick. It fails now and is listed. The controller's action on loss of lock is not built yet.
   * - S3
     - The search judges a band at vmid but the range rows use the compliance ends, so an end-band target that the loop could reach is refused at once with cal_fail.
     - The controller releases the loop from bands 0 and 15 too, and lets the lock timeout and the neighbour retry decide.
     - Not built yet (controller, cases N = 20 at ff and N = 30 at ss).
   * - S4
     - Only N = 25 was ever run on transistors, so a swallow counter that wraps at S = 0 would pass every row.
     - ``divider_errors`` is the sum over all eleven settings, each run for at least two whole divided cycles after reload with the ring at its highest frequency.
     - osc bench, row ``divider_top``.
