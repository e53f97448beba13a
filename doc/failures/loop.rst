Loop bring-up and integration failures
======================================

The loop was first closed with every block behavioural (``benches/behavioural/``), and the blocks were then swapped for transistors a group at a time. Each swap was run at tt from the preset band and vctrl with N = 25, the pump at 50 uA, and 5 us after div_rst was released. The behavioural ring keeps its bring-up fit (f = (6 + band) x 56.8 MHz at 0.9 V, 0.3/V slope), which is not the transistor ring's table, so only the last row has the real oscillator gain. The swaps used the first-cut pump and detector, before their switch edges were balanced.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Locked
     - Static phase error (ps)
     - Settling to 250 ps (us)
     - Initial error (ns)
   * - none
     - yes
     - 7.4
     - 2.40
     - 1.94
   * - bias
     - yes
     - 11.1
     - 2.36
     - 1.94
   * - bias, filter
     - yes
     - 12.9
     - 2.60
     - 1.94
   * - bias, filter, pump
     - yes
     - 65.8
     - 2.68
     - 1.94
   * - bias, filter, pump, PFD
     - yes
     - 90.7
     - 2.72
     - 1.95
   * - bias, filter, pump, PFD, divider
     - yes
     - 78.1
     - 1.92
     - 1.54
   * - all blocks
     - yes
     - see the README
     - see the README
     - see the README

The rows come from the swap sequence that ``make bringup`` runs, made on the first-cut pump and detector. They are a record of the bring-up, not figures of the design.

Behavioural filter had no DC path
   The first all-behavioural run stopped in gmin stepping with a singular matrix at vctrl, because the filter was capacitors alone between two current sources. The behavioural filter got the preset switch to mid-supply that the real filter has.

Behavioural ring did not start
   A 1 fA kick left the quadrature oscillator near its rest point for tens of nanoseconds, so no band could be measured. The kick was raised to 10 fA and the amplitude loop made faster.

Three microseconds did not show the static phase error
   With a 1.0 MHz crossover and the filter zero at about 0.22 MHz, the phase error has a slow tail with a time constant near 0.46 us. After 3 us the mean error of the last 16 cycles was still 110 ps in the all-behavioural loop, and the swaps with the real filter were not within 250 ps. The loop bench then ran 5 us after release. It now runs until the error has settled (see the next entry but one).

Pump and detector gave 66 to 91 ps of static phase error
   The first-cut pump turned its up current on about 150 ps after its down current, which left about -3.5 fC a cycle. Wider up switches and stronger detector drivers brought the transistor loop to 16 to 18 ps at every corner (``doc/failures/pump.rst``).

Initial phase error missed its 2 ns by up to 1.3 ns
   The bench placed the reference from the divider latency that the oscillator bench measures. The divider can start up to one ring cycle late, depending on the ring's phase when div_rst falls, so the first error came out between 1.4 and 3.3 ns. The loop bench now runs a short probe to the first divided edge and moves the reference edges by the difference, keeping the release time, so the ring's phase at release is unchanged.

Oscillator frequency read during bias settling
   The V-to-I bias takes more than 10 ns to settle after standby, and the oscillator bench first measured from 5 ns, which read band 0 up to 8% fast. It now measures from 15 ns in a 40 ns run, and the divider is released at 20 ns.

Loop run passed 30 minutes in CI
   The first CI run of the loop bench timed out at tt and ff after 30 minutes. Two causes added up. Each bench ran four simulations at once while signoff ran one bench on each core, so the loop's long transient shared its core with three others. And that transient alone took over 30 minutes on a free core at tt: 582 transistors, 219,000 time points in 5 us at a 32 ps maximum step, and the default sparse solver (the ``signoff sim`` run of the old bench at tt was stopped by its 30-minute time-out). The benches now run one simulation at a time, since signoff hands each bench one core. Every deck sets KLU and device bypass, which ran a 190 ns stretch of the whole PLL in 44 s against 67 s and moved a ring's frequency by 0.09 %, less than a time-step change does. The loop deck keeps only the four vectors that the bench reads (0.6 GB against 4 GB). The long run stops once the phase error has settled instead of at a fixed 5 us.

Loop run stopped at a fixed time
   The settled error was reached at different times at each corner: 2.6 to 3.9 us after release at tt and ff, and 5.2 us at ss, where the oscillator gain is lowest. The loop bench now runs the whole PLL through ngspice's shared library in stretches of eight reference cycles, from 2 us after release, and stops at 6 us or once it has settled (``loop.has_settled``). Settled means that every error of the last 16 cycles is within 250 ps and that the static phase error is known to within 5 ps (one standard error). The static error is fitted over at least five windows of eight cycles, as the mean error at which C1 would stop moving, so a slow tail of the filter does not hold the run open.

Initial error set by a separate probe run missed by a ring cycle
   At ss the probe run put the first divided edge 2.0 ns late, and the main run, with the reference moved by the probe's result, put it 0.45 ns late. The reference's edges before release reach vctrl through the detector, the pump and the preset switch, so moving them moved the ring's phase at release, and the divider started one ring cycle (1.6 ns) earlier. There is no separate probe now: each try runs the whole PLL to its first divided edge, and a try that misses 2 ns by more than 0.25 ns moves the reference and starts again; the try that hits runs on as the loop run.

Oscillator bench read a ring that was still settling
   The oscillator bench started each run with a standby release, or from the operating point with a kick into a ring tap, and measured from 15 ns or 5 ns. At ff and -40 C the ring's period moved from 0.83 ns to 2.62 ns over the first 100 ns in band 0 at the bottom of the compliance range, and the drift bench read -11 % at tt from such a run. ngspice's operating point (reached only by gmin stepping) leaves the constant-gm bias in a high-current state, from which it settles through its 450 fF hold capacitors and the V-to-I's large diode gates in about 100 ns where the V-to-I current is least. The oscillator bench now steps the band code through one transient: the first band waits 120 ns for the bias, each later band 5 ns, which a band step needs (the period settles within one cycle), and each band is measured over 20 ns. Every frequency must come from a run whose two halves agree within 1 % (``measure.settled_frequency``), so a ring still settling fails the bench rather than giving a figure.


Loop run passed its CPU limit on the slower machine
   CI recorded 1864 s of CPU at tt, 2449 s at ss and 2403 s at ff, against 2340 s (39 minutes) a corner on the slower machine. The bench now searches the band inside the loop's own transient with preset and div_rst asserted, stepping the band code as the controller does. The bias settles once (120 ns), and each of the four or five bands read then needs 5 ns to settle and 20 ns to be measured. One trial release with preset still asserted gives the divider's latency, so the first real release hit its 2 ns within 0.25 ns at the first or second try. The run stops on the settling rule above. The table gives the schematic runs on the slower machine. The phase buffer's first stage was resized twice while these runs were made, so the three corners did not all run on the same phase buffer.

   .. list-table::
      :header-rows: 1

      * - Corner
        - CPU to release (s)
        - Run after release (us)
        - Model's inputs (s)
        - CPU in all (s)
      * - tt
        - 83
        - 2.96
        - 82
        - 715
      * - ss
        - 68
        - 3.60
        - 89
        - 690
      * - ff
        - 195, two tries
        - 2.00
        - 86
        - 698

Model disagreed with a run that starts off frequency
   The loop run starts in the band that the search picks, 2 % above 625 MHz at tt (band 2) and ss (band 4), so its response is dominated by that frequency error and not by the 2 ns phase step. A model started at 625 MHz cannot follow it. The bench now starts the model from the run's own state at release: the first divided edge's error, the ring's mean frequency over the divided period up to the reference edge before that edge, and the mean vctrl and C1 level over the same stretch. Kvco comes from two oscillator runs 25 mV either side of the vctrl at lock in the band in use, and R, C1 and C2 from an AC fit at the same vctrl.

Pump pulses delivered less than the static current
   With the pump's static currents from an operating point, the model came within 11.0 % of the 2 ns step at tt, 17.6 % at ss and 4.0 % at ff. The transistor loop undershot further (-1.82 ns against the model's -1.67 ns at tt, -2.72 ns against -2.47 ns at ss). Along the run the ring followed the measured Kvco (300 against 303 MHz/V at tt), but the filter's charge, read before each pulse, rose by only 0.90 (tt), 0.84 (ss) and 0.93 (ff) of the static current times the phase error (``pump_charge_ratio``, the median over cycles with at least 0.2 ns of error). A detector and pump run with vctrl held at its lock level and fdiv 2 ns late or early then gave 43.4 uA up and 41.8 uA down at ss, against 48.0 and 48.4 uA static. The bench now gives the model the pulsed currents, from three such runs (fdiv in phase, 2 ns late and 2 ns early, the charge of the in-phase reset pulse taken off).

   With the pulsed currents the model came within 6.7 % at tt, 2.9 % at ss and 2.9 % at ff, and ``pump_charge_ratio`` rose to 1.00 (tt), 0.95 (ss) and 1.03 (ff).

Model's charge run read C1's recharge at ff
   The model bench's cold start at ff ended in cal_fail, and the bench printed the run's length (29.44 us in CI, 30.8 us in ``signoff sim signoff/daplaneclock.toml model --corner ff --out build/work/model_ff``) as ``cold_start_us``. The charge run gave -424.8 fC a cycle there, and its kept cycles read -456.8, -424.0 and -393.4 fC, falling with R x C1 (0.54 us). The run's initial solution had stby and preset at 0 V but the filter's stbyb and presetb at 0.86 V, the detector's nodes near mid-rail and the pump's bias off, so the preset switches and divider were half on and C1's node sat at 0.937 V against 1.149 V on vctrl. ngspice reached it by true gmin stepping after dynamic gmin stepping failed, with device bypass on (``.option klu bypass=1`` from ``decks.SPICE_OPTIONS``). The bench's deck, run again by ``ngspice -b`` in ``build/work/probe_ff`` with more vectors saved, showed this. The same deck with ``.option bypass=0`` converged by dynamic gmin stepping to a true solution (stbyb and presetb at 1.89 V, C1's node at vctrl) and read 0.20, 0.24, 0.22, 0.22, 0.22 fC over the last five cycles, in 24 s of CPU. At tt and ss the old deck (``build/work/oldcharge_X``) also reached a true solution, and read -0.57 and -0.22 fC with 0.10 and 0.14 fC of spread over the kept cycles.

   The charge run now turns bypass off and fails when a kept cycle departs from their mean by more than 0.1 fC. An ``.ic`` on C1's node alone was not tried, because the false solution would still start the pump's bias off and the preset switches half on. The model bench (``signoff sim signoff/daplaneclock.toml model --corner X --out build/work/model2_X``, extracted ring, every other block schematic) then gave:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - net charge at the lock level (fC), spread
        - -0.60, 0.006
        - +0.28, 0.017
        - +0.22, 0.004
      * - pump bench net charge at 0.45 V and VDD - 0.45 V (fC)
        - -0.16, -0.86
        - +1.12, -0.68
        - +0.57, +0.10
      * - cold start (us), band, cal_fail
        - 10.44, 2, 0
        - 10.08, 6, 0
        - 12.20, 0, 0
      * - phase margin (degrees), bandwidth (MHz)
        - 63.99, 1.91
        - 63.84, 1.47
        - 64.51, 2.19
      * - rj_rms_ps (model estimate)
        - 71.1
        - 64.2
        - 67.4

   The pump bench rows come from ``signoff sim signoff/daplaneclock.toml pump --corner X --samples 0``. The last recorded cold starts were 9.56 us in band 2 at tt and 11.52 us in band 5 at ss. The charge fix moved the tt and ss net charge by under 0.6 fC, and this tree's tt Kvco (258 MHz/V) differs from the table's earlier run, so those changes are not the fix's alone. The loop bench takes its pulsed currents from the same charge deck, at fdiv in phase and 2 ns either way. Its ff run with the fix (``signoff sim signoff/daplaneclock.toml loop --corner ff --out build/work/loop_ff``) locked with 8.2 ps of static phase error, gave 46.96 and 47.12 uA pulsed and a model error of 1.97 %, in 1217 s of CPU. The loop bench was not rerun at tt or ss.

Cold start without lock read as met
   On a run that never locked the model bench printed the run's length as ``cold_start_us``. cal_fail stops the run early, so a failed calibration could print under 30 us and meet the stretch row. The bench now prints ``cal_fail`` and, without lock, the whole limit of 4000 reference cycles (160 us) as a lower bound with a comment line saying that no lock was reached (``tests/test_model.py``).

Whole PLL started from a false operating point behind the ring supply
   With the ring supply in place, the loop bench at ff ran 6 us after release without settling (1938 s of CPU). Its deck's operating point, which ngspice reached by true gmin stepping after dynamic gmin stepping failed, with device bypass on, was not a solution: every logic inverter whose input sat at a rail stood near mid-rail (the ring supply's stby_b at 0.97 V with stby at 0 V), the ring supply's divider tap stood at 1.869 V and its reference at 1.885 V against 1.630 V, and the ring drew 30 mA from its rail against 1.2 mA. The reference then came back through the filter's 4.5 us while the loop ran. The same deck gave a false point at tt too (tap 1.783 V against 1.553 V) and a true one at ss. Op-only copies of the deck (``/tmp`` work runs, not kept) showed:

   - without bypass and without KLU, dynamic or true gmin stepping reached the true point at tt, ss and ff in about 7 s;
   - KLU without bypass needed source stepping at ff (100 s);
   - gminfactor 2 or 3, rshunt, more direct iterations, or taking out the start-up device, the settle bypass, the standby hold or the decoupling each left dynamic gmin stepping failing in the whole PLL; the ring supply alone needs dynamic gmin stepping, and converges directly without its start-up device or its settle bypass;
   - ``.nodeset`` or ``.ic`` on a node that a top-level source sets stops ngspice with 'out of memory' under KLU, and ``option bypass=1`` given after a 2 ps stretch run without bypass stopped the transient with 'Too many iterations'.

   Every transient deck with bypass now takes its operating point from the first point of a run of the same deck without bypass and KLU, with the deck's own ``.ic`` kept, written as ``.ic`` on every node that no top-level source or own ``.ic`` sets (``ngspice.with_operating_point``, ``tests/test_operating_point.py``); the transient then converges on it directly. It costs about 7 s of CPU for the whole PLL. This is the fault that the charge run above met, now handled for every deck.

Loop run at ff slowed three times once the divider ran
   From the true operating point, 50 ns of the loop after release took 60 to 80 s of CPU at ff against 14 to 20 s with the divider held in reset, with 4100 time points against 2200 (``/tmp`` work runs of the loop deck, not kept). The divider's and the pump's high-impedance nodes were read as ringing on the trapezoidal rule, and the loop deck was given ``xmu=0.4`` from one 50 ns stretch that took 20 s with it. ``xmu=0.4`` also raised the ring's frequency by about 1 % (band 3 at 667.8 against 661.2 MHz in the loop bench's search at ff), which the loop takes up but a tuning figure would not, so only the loop deck sets it.

   Open. The fix did not hold, and the loop at ff behind the ring supply has not finished since:

   - ``signoff sim signoff/daplaneclock.toml loop --corner ff`` with ``xmu=0.4`` (2026-12-23) released at 825 ns on its second try (409 s of CPU), reached 2.00 us after release at 3548 s and 2.32 us at 4137 s, not settled, and was stopped by the bench's 70 minute limit, so ``power``, ``lock_typical``, ``lock_every_corner`` and ``model_agreement`` had no ff figure.
   - Batch runs of the same ff deck with ``rusage`` (``/tmp`` work runs, not kept), 100 or 300 ns after a release: ``xmu=0.4`` took 540 s for 300 ns against 430 s without it, so it does not speed the run. About 20 Newton iterations a time point after release against 4.3 before it. The divider running is the trigger: with the detector's inputs tied low and the divider on an ideal clock and reset it stays at 20, with the divider held and the detector released it is 4.3, and the divider alone with the same ``.ic`` takes 3.9. From ngspice's own operating point, where the ring supply's reference sits at VDD and the rail at 1.86 V, it is 4.5. The rail's MOS capacitors replaced by linear ones, ``itl4=30``, ``gmin=1e-10``, ``rshunt`` of 1e12 or 1e9 ohm, ``abstol`` of 1e-11 or 1e-10 alone, bypass off and Gear integration all left it at 110 to 580 s for 300 ns. ``chgtol=1e-16`` gave 80 s for 100 ns at 5.2 iterations a point, but doubled the time before release.
   - ``vntol=1e-5`` with ``abstol=1e-10`` gave 40 s for 100 ns at 5.3 iterations a point, and the sign-off bench at ff then reached 2.00 us after release at 801 s. It was rejected: the loop still did not settle (phase error wandering between -10 and -590 ps and vctrl falling 8 mV a microsecond, 3.4 us after release), and a run at a fixed vctrl showed the ring supply's filtered reference, a 300 kohm and 15 pF node, wandering by 6 mV, which the looser tolerances let through.
   - The ring's frequency at a fixed vctrl (preset held, divider held, band 3 at ff, 1.6 us after the band search of the loop bench) wanders by 0.3 %, 662.6 to 664.4 MHz over 40 ns windows, with default tolerances and device bypass on: the rail moves by 2.25 mV rms from one ring cycle to the next, irregularly, with a correlation of 0.88 between the rail and the ring's period. The same run with bypass off gives 0.069 mV rms on the rail and 0.26 ps rms on the period against 1.27 ps. This comes from ngspice's device bypass on the ring supply's large devices (the pass device is 3000/0.5 um), and partly from KLU (below), not from the circuit, and it is enough to keep the loop's phase error outside 250 ps at ff. With bypass off (and ``xmu=0.4``) the run after release is slower still, 1190 s for 300 ns at ff.
   - The Newton iterations come from KLU. The same 100 ns with ngspice's Sparse solver (``.option sparse`` after the deck's option line) took 40.5 s at 4.3 iterations a point, against 149 s at 20.7 with KLU, with the ring supply in place and from the same ``.ic``; before release Sparse is slower (45 against 24 s for 100 ns). With the ring supply replaced by an ideal source at its rail level, Sparse gave the same 4.3. Sparse with bypass off took 70.5 s for the 100 ns after release, also at 4.3 iterations a point, and 57 s for the 100 ns before it.
   - The rail's wander at a fixed vctrl is 2.25 mV rms with KLU and bypass on, 1.17 mV with Sparse and bypass on, and 0.069 mV with KLU and bypass off (1 us runs of the same deck).

   Second fix, not yet signed off: the loop deck uses Sparse and no longer sets ``xmu``. ``signoff sim signoff/daplaneclock.toml loop --corner ff`` with it (2026-12-23) released at 824 ns on its second try (370 s of CPU) and reached 2.00 us after release at 1087 s against 3548 s with KLU; the phase error came within 100 ps about 1.95 us after release and its cycle-to-cycle spread fell to about 30 ps against 100 to 170 ps with KLU. What is left: the rail's wander under bypass (bypass off on the loop deck costs about 1.5 times the CPU), the loop bench's minutes against its new time, and the tt and ss loop runs and the whole sign-off on the new deck. Whether the same bypass wander sits in the supply and osc benches has not been run.

   The whole ``.ci/run`` on a clean clone of the branch with this deck (2026-12-23, 68022bb) then ran the loop bench at every corner within its minutes: locked at tt, ss and ff, settled 1.96, 1.72 and 1.84 us after release (runs of 3.28, 3.60 and 2.96 us), static error 4.4, 15.6 and 8.4 ps, 7.73, 7.13 and 8.64 mW, in 1236, 1210 and 1441 s of CPU. But ``model_agreement`` broke: the model's phase-error response from the run's own state at release differs by 4.9 % at tt, 19.6 % at ss and 25.1 % at ff of the 2 ns step, against at most 20 % (2.2, 7.0 and 5.8 % before the ring supply, and 11.8 and 14.6 % at tt and ss in the KLU design runs with the ring supply). At ff the loop starts 6.4 % fast (665.2 MHz at 1.094 V against 625 MHz) and vctrl falls by 0.11 V to lock, so the ring's current, which follows its frequency, falls by about 6 %; the rail's response to that load step and the rail's wander under bypass are neither in the model, which is the likely cause, not yet checked. ``.ci/run`` printed 13443 s of CPU over 70 finished bench runs (2 unfinished, rail and model at ff) against the 14400 s it may print, in 36 minutes of wall time; the ring configuration ended SIGNOFF PASS, the main one SIGNOFF FAIL, with the rail bench's planted fault not judged because its row fails without it, and ``make datasheet`` stopped on the missing ff verdict of ``phase_margin``. The same run stopped the rail and model benches at ff, where band 15 ran at 1473 and 1287 MHz, faster than 50 steps a cycle of the tuning run's fixed step, so their ff rows had no value. The ring supply does not land until ``model_agreement`` holds at every corner again and those benches run at ff.

Model agreement broke at ff with the ring supply
   Cause: the model's Kvco. The loop run starts off frequency (at ff 6.4 % fast, 665 MHz at 1.094 V, locking at 0.98 V), so the frequency error that Kvco sets over the first cycles dominates the response: the phase error reaches about -5.8 ns from its 2 ns start, and a few percent of error in Kvco moves the largest gap by ten or more percent of the step. The loop bench took Kvco from two oscillator-bench sweeps, each started from the operating point and read 120 ns after it. Behind the ring supply that is too early. A tuning run of band 3 at ff held for 240 ns at each level showed the ring creeping up by about 0.8 % over 150 ns once settle falls (609.5 to 614.2 MHz at 0.955 V) while the rail and the bias settle, and, after a 50 mV step of vctrl, overshooting by 0.04 % and settling within about 80 ns. Settled, the band gives 614.18 and 632.02 MHz at 0.955 and 1.005 V, 357 MHz/V, where the sweeps read 614.74 and 630.45 MHz, 314 MHz/V (338 MHz/V before the bias block's resize).

   Fix: the loop bench reads Kvco in one tuning run, the lower level 250 ns after the start and the upper 100 ns or more after its step (``characterise_ring.kvco_settled``, with a known-answer test on a ring that creeps and lags). The whole ``.ci/run`` of 35e0a85 gave 4.1, 14.0 and 11.4 % at tt, ss and ff with it, but that commit also bent the model's ring, as below.

   Tried and withdrawn: a curved tuning law in the model. Before the Kvco's error was found, the model's ring was given a parabola, first through three oscillator-bench points (the Kvco pair and one at the release level) and then through the run's own release and lock with the local Kvco at lock, where the two lay 25 mV or more apart. Offline, on the same waves and measured parameters, the largest gap was:

   .. list-table:: Largest gap, % of the 2 ns step (offline, on the waves of the runs named)
      :header-rows: 1

      * - Model ring, Kvco
        - tt
        - ss
        - ff
      * - straight line, Kvco from the two sweeps (the bench as it was; design runs ``loop_tt``, ``loop_ss``, ``loop_ff4``)
        - 4.9
        - 19.6
        - 25.1
      * - parabola through three oscillator-bench points, same waves
        - 2.6
        - 21.6
        - 10.6
      * - parabola through the run's release and lock, same waves
        - 3.3
        - 9.9
        - 12.0
      * - parabola through the run's release and lock, settled Kvco (``.ci/run`` of 35e0a85)
        - 4.1
        - 14.0
        - 11.4
      * - straight line, settled Kvco (``.ci/run`` of 35e0a85)
        - 3.7
        - 10.6
        - 6.8

   With the settled Kvco the straight line agrees better at every corner, so the parabola, which also leaned on the run's own lock level, was taken out. The whole ``.ci/run`` of 793570c (2026-12-24), with the straight line, the settled Kvco and the bias block's pbias capacitor at 1.8 pF, gave 5.0, 10.4 and 8.7 % at tt, ss and ff, with Kvco 237, 158 and 358 MHz/V, and the loop locked at every corner (settled 2.00, 1.72 and 1.67 us after release, 1205 to 1253 s of CPU). The oscillator-bench parabola had not helped at ss because the oscillator bench's ring and the loop's ring differ by a few tenths of a percent at the same vctrl (band 5 at 1.033 V at ss: 615.5 MHz in the loop run during preset, 616.6 MHz in a tuning run without device bypass once settled, about 617.0 MHz in the sweep), an offset that over the first cycles is as large as the whole gap allowed. The oscillator bench's sweeps and the other benches' tuning runs still read the ring before it has settled (``signoff/pending``, ``tuning_reading_settle``).

Tuning runs stopped at ff on a guessed step
   Cause: a tuning run's time step is fixed before the ring runs, from ``step_guess`` or a multiple of the target, and the rail and model benches at ff found band 15 at 1473 and 1287 MHz, above the guesses' 1250 MHz, so they stopped. Once past that, the model bench at ff stopped again in the rail pushing run, which settled its bias in the start band, band 8 at 953 MHz, before stepping to band 3.

   Fix: a tuning run that the ring outruns starts again from its operating point at a fiftieth of the cycle that it reached, less a tenth, up to three times (``tuning.at_fine_step``), in every bench that guesses its step; the rail pushing run settles in the band that it measures. ``signoff sim`` of the rail bench at ff then ran (195 s of CPU, every rail row met), and the model bench at ff ran to its end (429 s). In the whole ``.ci/run`` of 793570c both ran at every corner, with every rail row met.

Model agreement at ss after the quiet bias
   Cause: in the whole ``.ci/run`` of 4bfa064 the loop at ss gave ``model_error_pct`` = 20.2 % against 20 %. The loop bench released the loop about 50 ns after it set the searched band, while the ring still crept from the band step: the frequency against the settled tuning line was 3.2 MHz high 170 ns before the release and 1.2 MHz high at it, and it fell to within 0.5 MHz about 0.5 us later. The model, started from the first divided period's 626.45 MHz, kept a frequency error that the transistor ring lost by itself, and its response carried a tail of -480 ps where the run's phase error was back near zero. The controller holds each trial band for 8 reference cycles before it counts, and the final band through its 32-cycle window, so on the chip the ring has settled by the release.

   Fix: the loop bench holds the final band for at least 8 reference cycles before the trial release (``SEARCH_WAIT_CYCLES`` in ``daplaneclock/benches/loop.py``). The loop at ss (``signoff sim signoff/daplaneclock.toml loop --corner ss``, run ``q5_loop_ss``) then released at 625.43 MHz and gave 12.97 %, locked, with a static phase error of 6.5 ps. The run settled at 5.2 us instead of 2.6 us, because the ring supply's servo swings kick the phase by 100 to 200 ps (``ring_supply_servo_ripple`` in ``signoff/pending``), which costs about 750 s of CPU more at ss.

Lock-level searches started from a reading taken just after a band step
   Cause: the supply bench at ff stopped with "band 1 does not rise with vctrl near 1.064 V" in the ``.ci/run`` of 4bfa064. Its lock-level search started from the frequency that the band search had read 3 ns after a small band step, before the ring had settled, so the next reading 26 mV lower came out no slower.

   Fix: ``TuningRun.lock_level`` sets the band and level and takes its first reading from ``settle_bias``, which runs until two stretches agree within 0.3 %. A stretch that a slow band leaves with too few edges is lengthened up to three times. The supply bench at ff then gave 22.5 ps and 27.9 dB (run ``q5_supply_ff``).
