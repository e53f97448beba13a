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
     - The ring is starved in every band through local bias diodes, and a small share of the starving current grows with VDD (``circuits/vtoi.spice``). The osc bench prints pushing from 1.71 and 1.89 V in every band at every corner (``pushing_worst_per_v``). The supply bench holds the row ``supply_jitter`` at every corner, which is met at tt and ss and missed at ff (pending).
   * - R2
     - A 400 to 1000 MHz span at tt does not cover ss and ff, and the PMOS mirror diode drops the V-to-I out of saturation near the top of compliance at 1.71 V.
     - blocking
     - Sixteen bands span about 340 to 1170 MHz at tt. The mirror and V-to-I stay saturated to the top of compliance. The prescaler counts to about 1.7 GHz at ff.
     - osc bench rows ``range_low``, ``range_high``, ``band_overlap`` and ``divider_top`` at every corner, and ``make crossings`` (``doc/crossings.rst``), where band 0 misses 500 MHz at ss with low resistors and capacitors (pending).
   * - R3
     - Source nodes of a source-switched pump dump about 77 fC and 21 fC into vctrl each cycle, which needs a 0.75 ns offset, and a slow switch at ss outlasts the reset pulse.
     - blocking
     - Net switching charge within 2 fC a cycle with source nodes held near their on level, L of 1 um, switch time constant under 100 ps at ss, reset delay at least three times the slower turn-on.
     - pump design bench (``benches/blocks/pump_tb.sp``), the loop row ``static_phase_error``, and the pump bench, which prints net charge at both compliance ends and turn-on times, with the row ``static_phase_error_mismatch`` over 20 samples.
   * - R4
     - The pump bench had no oscillator, so it could not get the Kvco that its spur formula needs, and a two-point Kvco over the whole compliance range is the wrong slope.
     - serious
     - The pump bench carries bias, V-to-I and ring, picks the band as the search would, and takes Kvco from 25 mV either side of the 625 MHz vctrl.
     - Pump bench rows ``reference_spur`` at every corner and ``reference_spur_mismatch``, and the spur formula's known answer in ``tests/test_pump.py``.
   * - R5
     - A 1.5 MHz crossover with C1/C2 = 20 gives a 2.21 MHz closed-loop bandwidth with 1.3 dB peaking.
     - serious
     - Loop bandwidth means the closed-loop -3 dB figure, so the crossover is near 1.0 MHz.
     - Filter sized for a 1.0 MHz crossover from the measured Kvco (``circuits/filter.spice``). The model bench prints ``bandwidth_mhz`` (stretch row ``loop_bandwidth``) at every corner, and ``tests/test_model.py`` holds the 2.21 and 1.48 MHz known answers.
   * - R6
     - Lock by count alone is reported without phase lock, for a dead pump or a target above band 15.
     - serious
     - pflag from a window flop in the PFD, and lock needs 32 clean cycles and a count within one of W.
     - pflag is built in ``circuits/pfd.spice`` and held by the pflag bench. Logic bench cases ``dead_pump_after_search``, ``target_above_band15`` and ``lock_rule_pflag_patterns``.
   * - R7
     - A divider write in standby started a search whose preset destroyed the held vctrl, and a band write during a search changed the band within a window.
     - serious
     - Divider and band writes are refused with cfg_err during a search or in standby, and a standby request waits for the search to end.
     - Logic bench cases ``divider_write_in_standby``, ``band_write_during_search`` and ``standby_during_search``, each checking the held vctrl.
   * - R8
     - cal_fail was set only in band 0 or 15, so a reversed pump failed in band 8 and 9 with no end state.
     - serious
     - cal_fail and park whenever the retried band also fails.
     - Logic bench case ``reversed_pump``.
   * - R9
     - Four count windows take 5.3 to 6.7 us, so the lock bit could not show a 4 us relock, and a counter clocked only by fdiv kept a stale count through standby.
     - serious
     - Phase-qualified lock in 32 cycles, and the count is cleared from the reference side.
     - Logic bench case ``standby_100us_from_lock`` for the lock bit within 4 us of exit, and the relock bench row ``relock``.
   * - R10
     - The plan's CPU figures added to 72 minutes at tt.
     - serious
     - Short decks, a budget line for every bench, long sweeps as make targets.
     - ``.ci/run`` prints each bench's CPU time from signoff's logs. The loop bench runs until settled, 12 to 20 minutes of one core a corner; the excess over 15 minutes at ss and ff is listed in ``signoff/pending`` (``loop_cpu_budget``).
   * - R11
     - Preset released before div_rst realigned the divider let the PFD pump up to 3 pC in one cycle, and div_rst did not hold the prescaler.
     - minor
     - div_rst is asserted a cycle before preset falls and holds the prescaler too.
     - The loop bench drops preset one reference cycle before it releases div_rst, and div_rst holds prescaler, counters and PFD (``circuits/top/divider.spice``, ``circuits/pfd.spice``). The logic bench checks on every cycle that div_rst is high a cycle before preset falls and as it falls (``tb/harness.py``).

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
     - The drift bench holds the project's own row ``drift_margin`` at every corner, for every band that a one-count search error could pick. It fails now and is listed. Logic bench case ``drift_loss_and_new_search`` covers the controller's action on loss of lock.
   * - S3
     - The search judges a band at vmid but the range rows use the compliance ends, so an end-band target that the loop could reach is refused at once with cal_fail.
     - The controller releases the loop from bands 0 and 15 too, and lets the lock timeout and the neighbour retry decide.
     - Logic bench cases ``n20_ff_table``, ``n30_ss_table``, ``end_band_0_below_preset`` and ``end_band_15_above_preset``.
   * - S4
     - Only N = 25 was ever run on transistors, so a swallow counter that wraps at S = 0 would pass every row.
     - ``divider_errors`` is the sum over all eleven settings, each run for at least two whole divided cycles after reload with the ring at its highest frequency.
     - osc bench, row ``divider_top``.

Third review
------------

The third review read the controller's revised rules and the benches still to be built, against the specification and the plan. T9 and T10 came from reruns of the landed design rather than from the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Standby stops ring and divider, so pflag rises and the count reads 0. A loss-of-lock rule then starts a search whose preset wipes the held vctrl, every count is 0, the search ends in band 15 and cal_fail parks the controller about 20 us into standby.
     - serious
     - Standby is a state of its own. Entry clears lock without setting lost, holds div_rst and suspends the pflag and count checks. Exit waits the lock timeout, then searches from the held band.
     - Logic bench case ``standby_100us_from_lock`` (auto band set, 100 us, lost = 0, band and held vctrl kept, lock back within 4 us of exit), in ``tb/test_controller.py``.
   * - T2
     - range_high at ss was 858 MHz on the schematic. A drawn ring at 0.8 of its schematic would reach only 686 MHz.
     - blocking
     - The top band reaches at least 900 MHz at ss on the schematic until the extracted ring gives the true factor.
     - osc bench row ``range_high`` at ss. The extracted ring's row ``ring_range_high`` is not built yet (pending).
   * - T3
     - The loop run starts 0.2 to 1.6 % off 625 MHz, so a model started from a pure phase step disagrees by up to 27 % at ss while its Kvco is 16 % low.
     - serious
     - The model starts from the run's measured state at release (first phase error, frequency error, vctrl) with the local Kvco of the band in use, read from the settled ring (doc/failures/loop.rst).
     - Loop bench figure ``model_error_pct`` (row ``model_agreement``) at every corner, and the pytest cases of the comparison in ``tests/test_loop.py`` (a known answer, and a wrong release frequency that fails).
   * - T4
     - The budget lines left out pflag, the faults and the ring's configuration, and the loop bench repeated the model bench, for 195 to 225 CPU minutes in all.
     - serious
     - Budget from bench times measured in CI, 180 CPU minutes in all. The loop bench measures only local Kvco, pump currents, R, C1 and C2.
     - ``.ci/run`` prints each bench's CPU time and the total (``tools/bench_times.py``).
   * - T5
     - At ff, N = 20 runs in band 2 at about -0.25 /V of pushing, about 42 ps of supply jitter, while the bench ran only at 625 MHz and pushing was measured in three bands.
     - serious
     - The supply bench runs N = 20, 25 and 30 in the bands the search picks and prints the worst. The osc bench measures pushing in every band.
     - Supply bench row ``supply_jitter`` at every corner. osc bench figure ``pushing_worst_per_v``.
   * - T6
     - The relock bench held only pump, filter and switches, so the model had no Kvco or band from the same corner and temperature.
     - serious
     - The relock bench also carries bias, V-to-I, ring and divider, and measures the restart on transistors.
     - Relock bench row ``relock`` at tt, ss and ff at 110 C.
   * - T7
     - One pump code over Kvco of 150 to 310 MHz/V gives a closed-loop bandwidth of 1.12 to 2.32 MHz.
     - minor
     - None now. The row is printed.
     - Model bench stretch row ``loop_bandwidth`` at every corner.
   * - T8
     - A target 0.1 % above band 15's top can pass the count test, assert lock, lose it and search again without end.
     - minor
     - Loss of lock within 256 cycles of a release counts as a failed try, so the retry rule ends in cal_fail.
     - Logic bench cases ``target_just_above_band15`` and ``early_losses_are_failed_tries`` in ``tb/test_controller.py``.
   * - T9
     - On a 2.0 GHz Xeon with eight simulations at once every bench ran 2.5 to 2.7 times longer than its recorded CI time, and the loop bench timed out at 30 minutes at every corner.
     - blocking
     - Every bench's minutes is at least three times its recorded time, long benches start first, and the loop bench's CPU is cut, beginning with its 16-band sweep.
     - ``minutes`` of each bench in ``signoff/daplaneclock.toml`` against the times that ``.ci/run`` prints.
   * - T10
     - The open ring's time interval error against a fitted line was 40 ps with no ripple and 200 ps with a 10 mV, 20 MHz ripple, of which the part periodic at 20 MHz was 20 ps.
     - serious
     - The ripple starts well before the window, and jitter_pp_ps is the peak-to-peak of the error's part periodic at the ripple frequency, fitted beside a slow trend. The plain figure is printed too.
     - ``tests/test_supply.py``: a known 20 ps sinusoid with a random walk and an exponential drift gives 20 ps within 5 %, and the same edges without it under 5 ps.

Review of the controller's loss rule
------------------------------------

The first controller counted a loss of lock within 256 cycles of the lock, not only of the release, as a failed try. A reviewer who had no part in the controller was given the specification, the plan and the RTL, and ran each case below in the logic bench on the RTL and on a copy with the plan's rule. The plan's rule was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - One reference glitch, or a ring 2 % slower after a supply step, about 196 cycles after a lock in band 15 (ss, N = 30) or band 0 (ff, N = 20). The extended rule ends in cal_fail at once, because the neighbour band lies outside the sixteen.
     - serious
     - A loss within 256 cycles of a release is a failed try, and any later loss starts a search from the held band.
     - Logic bench cases ``end_band_15_glitch``, ``end_band_15_supply_step`` and ``end_band_0_glitch``.
   * - C2
     - A late lock 242 cycles after the release (0.5 % below band 15's top), then a glitch 28 cycles later, ends in cal_fail.
     - serious
     - As C1.
     - Logic bench case ``late_lock_band15_glitch``.
   * - C3
     - Two glitches at tt, the second 20 cycles after the relock, end in cal_fail.
     - serious
     - As C1.
     - Logic bench case ``interior_two_glitches``. Under the plan's rule the second glitch falls within 256 cycles of a release and counts as a failed try, so the loop relocks in band 7 rather than band 6. The case is a listed miss.
   * - C4
     - One glitch after lock in an interior band relocks in the neighbour band (5, not the held 6), with vctrl near 0.95 V and less drift margin.
     - minor
     - As C1.
     - Logic bench cases ``interior_one_glitch`` and ``interior_one_supply_step``.
   * - C5
     - Standby exit and then a glitch 20 cycles after the lock. Both rules relock.
     - none
     - None.
     - Logic bench case ``standby_exit_then_glitch``.
   * - C6
     - Auto band off at a loss and set again 300 cycles later while unlocked. The saturated timeout gives an immediate neighbour retry, which fails, and cal_fail with no search.
     - serious
     - Setting auto band during a wait for lock that began without it starts a search from the held band at once.
     - Logic bench case ``auto_band_set_after_loss``.
   * - C7
     - The endless search that the extended rule guarded against was not produced by targets 0 to 0.5 % above band 15's top or by a top wandering around the target. Both rules end in cal_fail within 1,681 cycles.
     - none
     - None.
     - Logic bench cases ``t8_margin_*`` and ``t8_wander_*``.
   * - C8
     - Targets 0.2 to 0.45 % inside band 15's top give cal_fail under both rules, because the lock timeout ends before vctrl has slewed to the top of its range.
     - minor
     - Open. These targets lie above 900 MHz, outside the specification's 500 to 750 MHz at every corner.
     - Logic bench cases ``t8_margin_minus0p20pct`` to ``t8_margin_minus0p45pct`` and ``t8_margin_0p00pct``, listed misses.

Review of the phase buffer, pump standby and filter follower
------------------------------------------------------------

Three blocks had departed from the plan's wording: the phase buffer's ratioed first stage, the pump's reference branches left on in standby, and the follower that now drives ``vmid`` and the pump side of the hold switch. A reviewer who had no part in these changes read the specification, the plan, the three circuits and their failure notes, and worked the cases below. Figures marked *read* come from the failure notes and were not rerun. The other figures come from short schematic runs made for this review in ``build/work/review_dc`` (operating points, DC sweeps and 30 ns transients of the buffer, the filter, and the bias with the pump, at icp = 1), from ``make block BENCH=buffer CORNER=ss``, and from the supply bench at ss on schematic blocks with the extracted ring (``nice -n 10 signoff sim --samples 0 signoff/daplaneclock.toml supply --corner ss --out build/work/supply_ss``). The skewed corners use the kit's sf and fs models at 25 C and 1.8 V. The pump side of the hold switch is taken as about 0.1 pF, which is an estimate from its device areas. No case below is a blocking fault.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix or proposal
     - Covered by
   * - V1
     - In standby the ring parks taps 1 and 3 high, so two first stages conduct through their pull-ups. With the tap at VDD a buffer draws 131 uA at tt, 112 uA at ss, 165 uA at ff, 90 uA at ss_cold and 129 uA at ff_hot. That is 0.47 mW at tt and 0.62 mW at ff in standby, where the plan has standby stop the buffers.
     - minor
     - Proposed: give the buffer a standby input. XP1's gate goes to ``stby`` instead of vss, and a minimum NMOS gated by ``stby`` pulls ``stage1`` low, so every output sits low in standby. The tap load does not change and ``stage1`` gains under 1 fF.
     - Not covered. No bench prints standby current (``buffer_standby_current`` in ``signoff/pending``).
   * - V2
     - In normal running the pull-up conducts for about half of every period, about 0.12 mW a buffer at tt. The buffer bench gives 0.90 mW at tt with the 200 fF spine (*read*), so five buffers take 4.5 mW against their 6 mW budget line. The case holds.
     - none
     - None.
     - Loop row ``power`` at tt, and the buffer design bench's ``power_mw``.
   * - V3
     - The first stage's switching point must not move so far with process, supply and temperature that the duty cycle or the spacing shifts. It is 0.893 V at tt, ss and ff, 0.914 V at ss_cold, 0.839 V at ff_hot, and 0.832 and 0.955 V with the sf and fs models. Its low level with the tap high is 22 to 43 mV. With the buffer bench's 50 % input the output is high for 50.6 % at tt, 50.4 % at ff, 50.7 % at ss_cold, 50.9 % at ff_hot, 51.3 % with sf and 49.9 % with fs. The case holds.
     - none
     - None.
     - Phases bench row ``phase_spacing`` at every corner, and at the four crossings 0.50 to 0.67 degrees (*read*). The sf and fs models are not covered.
   * - V4
     - The ratioed stage may add supply jitter. Its switching point moves 0.246, 0.247 and 0.242 mV per mV of supply at tt, ss and ff (1.71 to 1.89 V), against about 0.5 for a tap crossing at half supply. On a tap edge of about 5 mV/ps that adds about 0.05 ps/mV, of opposite sign on rising and falling taps. At ss the buffer bench gives a delay pushing of 0.253 ps/mV, against the budget's 0.5 ps/mV. The case holds. Note that the bench's 160 ps input edges are faster than the extracted taps, so it understates the first stage's share by about 0.05 ps/mV. Under the 10 mV, 20 MHz ripple at ss the supply bench gives 24.5, 43.4 and 63.6 ps at the output against 22.2, 42.5 and 63.1 ps at the tap, for N = 20, 25 and 30, so the buffer adds 2.3 ps at most against its 10 ps budget line.
     - none
     - None.
     - Buffer design bench (``pushing_ps_per_mv``), and the supply bench row ``supply_jitter``, which is unmet because of the ring (pending).
   * - V5
     - The buffer must drive the 200 fF spine at ss. It gives 93.7 ps rise, 67.8 ps fall and 313.1 ps delay at ss, as the failure notes record. The case holds.
     - none
     - None.
     - Buffer design bench at ss.
   * - V6
     - The first stage has 3 um of gate width on the tap instead of 2.5 um, at the same area. The top band at ss fell from 809.3 to 797.9 MHz on the extracted ring (*read*). ``range_high`` still holds, but the margin is 6.4 % against the plan's 10 % at each end.
     - minor
     - None now. Any further load on the taps must be followed by the osc bench at ss.
     - osc bench row ``range_high`` at ss.
   * - V7
     - The long pull-up now times the falling outputs, so its mismatch enters the spacing. The 20-sample run gives 1.05 to 3.17 degrees, worst at sample 10 (*read*, ``build/work/phases_tt_2`` of the buffer notes). The case holds with 0.83 degrees to spare.
     - none
     - None.
     - Phases bench row ``phase_spacing_mismatch``.
   * - V8
     - The pump's reference and hold-line branches stay on in standby, where the plan has standby stop the pump. The operating point (bias and pump, switches off, ``stby`` high) gives 132 uA at tt, 129 uA at ss, 137 uA at ff, 86 uA at ss_cold and 203 uA at ff_hot. The failure notes give about 125 uA at tt.
     - minor
     - Proposed: keep the design, and change the plan to say that standby holds the pump's switches open through ``div_rst`` and keeps its bias. A bench should print the standby supply current.
     - Not covered (``pump_standby_bias`` in ``signoff/pending``).
   * - V9
     - With ``stby`` unused in the pump, only the detector's reset keeps the switches open in standby. A standby without ``div_rst`` would pump about 50 uA into the pump side, against a follower whose tail carries a few microamps, and the hold switch would close at exit on a node near a rail. The controller holds ``div_rst`` through standby and for a cycle after ``stby`` falls. At exit the bias lines have stayed at their running levels, and the relock bench at 110 C gives 0.84, 0.40 and 0.28 us at tt, ss and ff (*read*). The case holds.
     - none
     - None.
     - Logic bench rules ``standby holds div_rst with preset low`` and ``div_rst held for a cycle after stby falls``, checked in every cycle (``tb/harness.py``), and the relock bench row ``relock``.
   * - V10
     - The follower must hold the pump side and ``vmid`` at vctrl over the whole compliance range. In standby with vctrl held, the pump side sits above vctrl by 13.8, 3.5 and -3.8 mV at 0.45 V, 0.9 V and VDD - 0.45 V at tt, 13.4, 3.4 and -2.7 mV at ss, 15.6, 4.0 and -4.5 mV at ff, 11.9, 0.0 and -6.3 mV at ss_cold, and 34.7, 10.4 and 1.7 mV at ff_hot. With the pump's off current added, the largest move is 3.5 mV (ff_hot at 1.26 V) and the worst offset 36.1 mV (ff_hot at 0.45 V). Each device of the open hold switch has its gate at least 0.45 V past its source on the off side, so the offset sets no channel leakage. At exit the worst offset shares about 3.6 fC into the filter, 0.12 mV on 30 pF. The case holds.
     - none
     - None. The failure notes say the output is within 2 mV of vctrl from 1.15 V to the top of the range at 110 C, while these runs give -2.7 mV at ss and 1.26 V, which the notes should correct.
     - Relock bench row ``relock`` and the standby leakage figure, at 110 C only. The cold crossing is not covered.
   * - V11
     - The follower must be stable on its loads. A 50 mV step on vctrl with ``vmid`` as load overshoots by 3.8 mV rising and 4.3 mV falling at ff, and by 0.42 mV or less at tt, ss_cold, ff_hot, sf and fs. At ss_cold ``vmid`` moved only 15 of the 50 mV in 10 ns while the follower's own output moved 48 mV, because the minimum transmission gate hardly conducts near mid rail at 1.71 V and -40 C. Nothing needs ``vmid`` to track faster than the loop, so the case holds.
     - none
     - None.
     - Not covered (design runs for this review only).
   * - V12
     - The follower is always on and must not load vctrl. It draws 1.7 to 9.1 uA over the corners and the range (ss_cold at 0.45 V to ff at VDD - 0.45 V), and vctrl sees only its input gate. The leakage out of vctrl in standby is 0.012 to 0.019 nA at 110 C (*read*), against the 1 nA budget. The case holds.
     - none
     - None.
     - Relock bench row ``relock``, and the model bench's standby leakage.

Fourth review: the quiet ring
-----------------------------

The first complete loop missed only the two jitter rows, and both come from the ring. The plan was changed to feed the ring from a regulated rail and, in a later step, to quiet its bias, and reviewers who had no part in the change worked concrete cases through it. U2 and U3 belong to the quiet bias and to the pump code that the controller will choose, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The top band reached 812.5 MHz at ss on 1.71 V. On a 1.45 V rail its pushing gives about 751 MHz and an alpha-power estimate 718 MHz, against 825 MHz (10 % over the 750 MHz row), and n-wells left on VDD add about 60 mV of threshold.
     - blocking
     - The ring was resized for the lower rail first, with the rail on a bench source at 1.45 V, and its stage well sits on the rail. The stage tails grew to 135 and 33.8 um, the inverter NMOS to 5 um and the leg units by half, and the base leg was cut to four units so that band 0 stays low (``doc/failures/vco.rst``).
     - The ring configuration's own row ``ring_range_high_margin`` at ss on the extracted ring behind the ring supply (883 MHz in a design run), the osc bench rows at every corner, ``make crossings`` (``doc/crossings.rst``) and ``phase_spacing_mismatch``.
   * - U2
     - The random-jitter record leaves 9.4 ps of ring noise that NMOS area does not touch, so the 10 ps budget could not close, and the stage tails were missing from the area list.
     - serious
     - Stage tails join the area list, the bias mirrors are degenerated and the ss bandwidth moves to about 1.8 MHz.
     - The model bench at ss, which prints ``rj_rms_ps`` split by device group (``rj_group_*``, shown in the datasheet beside the phase-noise plot). The stage tails joined the list at L 0.7 um rather than sixteen times their area (Q2 below), and the ring's NMOS bias diode carries two stages' current in place of degenerated mirrors (``doc/failures/noise.rst``, attempts 6 to 8). The ss bandwidth stays at about 1.3 MHz until the pump code is chosen (``filter_resize``).
   * - U3
     - A Kvco measured by counts needs about 40 counts of difference, two windows do not fit in the search, and a secant over the search's range reads about 11 % high at ss.
     - serious
     - Measure in the final band at two levels straddling the lock level and round toward the higher current.
     - *not built yet* (the pump code that the controller chooses; ``filter_resize`` in ``signoff/pending``).
   * - U4
     - The half-started operating point depends on a high-value resistor in the bias path, not on the start-up latch, and the rail's reference filter alone would take 5 to 7 us to settle after power-up.
     - serious
     - Every deck takes its operating point with settle high and drops it by a PWL 20 ns into the transient, the reference resistor sits under the settle bypass, and the rail is within 1 % of its level 1 us after settle falls.
     - ``tests/test_benches.py`` (every transient deck that carries the ring supply), the rail bench's own row ``rail_settle`` (a power-up run at every corner, and at ss at -40 C in ``make crossings``), and the logic bench case ``settle_after_reset``.
   * - U5
     - The plan's CPU lines summed to more than its own cap, two benches already broke them, and the ring supply and the noise check had no line.
     - serious
     - The cap is what ``.ci/run`` prints, 240 CPU minutes; the ring supply's rejection and loop margin run on a replica load in the short rail bench.
     - The per-bench CPU times that ``.ci/run`` prints, and each bench's minutes at three times its time.
   * - U6
     - The relock bench left out the ring supply, so the rail's step at standby exit was never measured against the 4 us row.
     - minor
     - The ring supply sits inside the oscillator, so every bench with the ring carries it, and the relock bench prints the rail in standby, its lowest point after exit and its recovery.
     - Relock bench row ``relock`` at every corner at 110 C.

Review of the ring supply's plan
--------------------------------

Before the ring supply was designed, its concrete plan (a divider and RC reference, an NMOS pair whose reference side runs into a PMOS diode that the pass device mirrors about 30:1, a 200 uA tail, a 100 uA bleed and about 225 pF of decoupling) was given to a reviewer who had no part in it, with the specification and the plan. The reviewer built a sketch of it on the kit's models (operating points, AC, noise and short transients with ideal bias currents and a DC current sink as the ring) and worked the cases below. The figures come from that sketch and from the schematic ring on a 0.86 x VDD source.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a standard-threshold diode and pass device, the reference-side pair device leaves saturation at ss and -40 C (margin -0.08 V), its output conductance reaches the pass gate and rejection at 5 MHz falls to 1 to 9 dB, with the rail at 1.365 V.
     - blocking
     - Diode and pass device are low-threshold (``pfet_01v8_lvt``, L 0.5 um).
     - The design bench (``benches/blocks/ring_supply_tb.sp``) prints every saturation margin at tt, ss, ff, ss at -40 C and ff at 110 C and 1.71 V; the rail bench rows ``rail_rejection_5mhz``, ``rail_rejection_20mhz`` and ``rail_rejection_50mhz``.
   * - S2
     - The pair balances only at 3 mA, far above the ring's running currents, so the rail moves 0.18 V across the running bands, the pass device is in triode at 1.71 V hot and the loop has only 0.3 to 11 dB of DC gain.
     - blocking
     - A servo sets the tail so that the pair stays balanced at every load, which gives the loop its DC gain; the rail moves by tens of mV from the lowest running band to the top one (``doc/failures/ring_supply.rst``).
     - The rail bench at the ring's lowest and top currents (rail level at each, row ``rail_level`` at ss), and the design bench's pass margin at every load.
   * - S3
     - At a low drop the pass-to-diode ratio is far below its drawn value, so the capacity was about 2.2 mA at ff and -40 C.
     - serious
     - The tail follows the load, and the capacity is measured at the lowest drop.
     - The design bench's capacity figure at each corner (8.4 mA or more).
   * - S4
     - The settle bypass shorted the filter resistor but not the divider's own 120 kOhm, so a power-up at ss left the rail 12 % low 1 us after settle fell.
     - serious
     - A 100 kOhm divider, so its Thevenin resistance with the filter capacitor is about 0.2 us.
     - Rail bench row ``rail_settle`` at every corner.
   * - S5
     - The rail's noise was 33 nV/sqrt(Hz) at 1 MHz at ss, from the tail's reference and mirror, the pair and the diode.
     - serious
     - The tail is no longer a mirrored bias current, and the servo's copies are long and wide; the worst running load gives 18 nV/sqrt(Hz) at 1 MHz at ss.
     - The rail bench's noise figures, and the model bench's ring supply source (``rj_ring_supply_ps``).
   * - S6
     - With the bleed alone at ss and ff hot the loop had no crossover, so its margin at the bleed could not be measured.
     - serious
     - The servo keeps the loop's gain at the bleed; a loop that never reaches 0 dB prints a margin of 0, which fails the row.
     - Rail bench row ``rail_phase_margin``, which includes the bleed alone.
   * - S7
     - The buffers' delay pushing gives about 4 ps rather than 2 ps; the ring's pushing against its rail (up to 0.71 /V) needs the rail's noise under 27 nV/sqrt(Hz); the block's own power is nearer 0.7 mW than 0.5 mW.
     - minor
     - The supply bench measures at the phase outputs; the noise target is 27 nV/sqrt(Hz); the power is measured.
     - Supply bench row ``supply_jitter`` and the loop bench's power by block in the datasheet.

Review of the quiet bias
------------------------

Before the quiet bias was designed, its concrete plan was given to a reviewer who had no part in it, with the specification and the plan: the floor sink's gate behind an RC low-pass (about 0.6 Mohm and 5 pF) with an NMOS bypass on ``settle`` and a PMOS that steers the sink into ``vbp``, the floor diode and sink at a quarter of their W/L, the V-to-I's NMOS diode and the NMOS band legs at L 1.2 um, and the ring's NMOS diode and stage tails at 135.2/1.2 um. The reviewer ran the oscillator bench's own operating-point deck from the last sign-off run with the changed cells (operating points, AC runs and 200 ns transients, one thread each) and worked the cases below. The plan was fixed before any design run, and the fixes were then checked with the same decks and in the benches named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss, 110 C, 1.71 V, vctrl 1.26 V and band 15, a floor diode of W/L 1/4 needs 1.48 V on its gate, which puts the floor mirror ``xpfm`` in triode (0.23 V of Vds against 0.53 V of Vdsat). The floor falls from 104.9 to 67.1 uA, and the ring's NMOS diode carries 411 uA against 522 uA.
     - blocking
     - The floor diode and sink are lengthened at the same W/L (``xnfd`` 4/4, ``xnfo`` 16/4), which gives the same flicker as the plan's sizes and keeps 0.66 V on ``xpfm`` against 0.53 V.
     - The osc bench's ``range_high`` at ss, which runs band 15 at the top of the compliance range. No bench prints the saturation margins of the V-to-I.
   * - Q2
     - With the stage tails and the ring's NMOS diode at 135.2/1.2 um, the ring started in a three-edge mode at ff, -40 C, band 0 (1326 MHz against 273 MHz), and in its fundamental mode it ran 17 % faster at ss and reached 2009 MHz at ff, beyond the prescaler.
     - blocking
     - The tails and the ring's NMOS diode keep their width and go to L 0.7 um (33.84/0.7, six fingers, so the starving row keeps its pitch). In the same deck 33.8/1.2 and 101.4/0.9 um also started in the three-edge mode, and 33.8/0.9 and 33.84/0.7 um in the fundamental one (302 MHz at ff band 0, 889 MHz at ss band 15, 1570 MHz at ff band 15 for 0.7 um). The band legs and the V-to-I's NMOS diode keep L 1.2 um.
     - The osc bench at every corner: a higher mode in band 0 would fail ``range_low``, and ``divider_top`` runs the prescaler at the top band's frequency. No bench checks the mode itself.
   * - Q3
     - An NMOS bypass across the filter resistor cannot conduct at the floor gate's level (Vgs 0.23 V at ss with the plan's sizes, 1.06 Mohm with Q1's), so after reset the gate would charge through the resistor alone, about 22 us to 0.1 %. No operating point shows it, because at DC no current flows in the resistor.
     - serious
     - A transmission gate, the NMOS on ``settle`` and the PMOS on its inverse.
     - A power-up run of the bias block and the V-to-I alone (VDD ramped over 1 us, settle falling at 8 us) at ss, 110 C, 1.71 V and at ff, -40 C, 1.89 V puts ``fmf`` within 0.03 mV of ``fm`` 1 us after settle falls. It is a design run, not a bench. The operating-point check holds ``fmf`` within 10 mV of ``fm`` in every deck, which any bypass passes at DC.
   * - Q4
     - A PMOS that steers the sink into ``vbp`` with its gate at 0 V drops 0.71 V at ss, -40 C, 1.71 V, vctrl 1.26 V, band 15 (``vbp`` at 0.81 V), which puts the sink in triode. The floor falls to 40.6 uA against 76.5 uA, and the ring's NMOS diode current by 24 %.
     - serious
     - The sink runs into ``vbp`` through a wide NMOS switch with its gate on the inverse of ``stby``, and into VDD through a PMOS in standby.
     - ``make crossings`` at ss_cold (osc bench), outside CI.
   * - Q5
     - The plan's own scaling gave 16.4 ps at ss, over the 15 ps row, and counted on the 44 % gap between the Kvco through the ISF and the measured Kvco being a model error.
     - serious
     - The injection row was built first. It showed the gap to be the model's: the held-tap bias points overstate the gain from a bias line to the stages by 2.6 dB, because in the running ring a starving device is in triode where the ISF peaks. The model now corrects its bias-line rows onto the measured Kvco, and the ring's NMOS bias diode carries two stages' current.
     - The injection bench's row ``inject_sideband`` at ss and the model bench's ``random_jitter`` at ss.
   * - Q6
     - The tails' gates put about 6 pF on ``vbn_ring``, a pole at 25 to 34 MHz at ss in band 0, about 2 degrees at a 1 MHz crossover.
     - none
     - None.
     - The model bench's phase margin, from the settled Kvco.
   * - Q7
     - Coupling from VDD into ``vbn_ring`` at 27.5 MHz falls from 53.5 to 25.7 uV/mV at ss with the longer devices, and into ``vbp`` it does not change.
     - none
     - None.
     - The supply bench's ``supply_jitter`` at every corner.
   * - Q8
     - The three-edge mode of Q2 made the ff transient 40 % slower.
     - minor
     - Follows Q2.
     - The CPU times that ``.ci/run`` prints.
   * - Q9
     - With the 0.6 Mohm filter and settle high, every operating point had the bias started, ``xbias.start`` at 1.4e-7 V or less at ff, ss and the crossings, against 0.70 V in the half-started point of attempt 5.
     - none
     - None. A later check found a second solution of the bias block alone at ff and -40 C with the latch unflipped, reached only from a forced start; the start-up keeper went from L 2 to 4 um, after which it flips.
     - The operating-point check in every deck (``start`` under 0.1 V), ``tests/test_operating_point.py``.
