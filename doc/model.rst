Phase-domain model
==================

The phase-domain model is the Python package ``model`` at the project's root. It holds the loop's linear equations, an event-driven simulation of detector, pump, filter, oscillator and divider that steps one reference period at a time, a model of the controller's rules for cold start and relock, and the output phase noise by source. It runs no circuit simulation. The benches measure the blocks at their corner and pass the results in, so every figure that the model gives is a model figure. Random jitter and phase noise are estimates from simulated sensitivities and device noise, and are labelled as such wherever they are printed.

Parameters
----------

``LoopParameters`` holds one corner's measured loop quantities. It is a frozen dataclass built by keyword, and it refuses a missing, non-finite, non-positive or out-of-range value with ``ModelError`` (a ``ValueError``). ``LoopParameters.from_mapping`` also refuses an unknown name.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
     - Default
   * - ``reference_hz``
     - reference frequency
     - 25 MHz
   * - ``modulus``
     - N, from 20 to 30
     - required
   * - ``kvco_hz_per_v``
     - local gain of the band in use at its vctrl
     - required
   * - ``icp_up_a``, ``icp_down_a``
     - pump current magnitudes at ``pump_code``
     - required
   * - ``r_ohm``, ``c1_f``, ``c2_f``
     - filter: R in series with C1, C2 across both
     - required
   * - ``pump_code``
     - code at which the currents were measured
     - 1
   * - ``net_charge_c``
     - charge that the pump's switching leaves on vctrl each cycle (positive raises vctrl)
     - 0
   * - ``reset_delay_s``
     - width of the detector's reset pulse
     - 0.3 ns
   * - ``pflag_window_s``
     - delay after an edge at which pflag samples UP and DN
     - 1 ns
   * - ``release_delay_s``
     - delay from the reference edge to the release of div_rst
     - 0
   * - ``leakage_a``
     - current drawn from vctrl with the hold switch open in standby (positive lowers vctrl)
     - 0
   * - ``preset_v``, ``vdd``
     - preset level and supply
     - 0.9 V, 1.8 V
   * - ``pump_fault``
     - ``none``, ``dead`` or ``reversed``
     - ``none``

``BandTable(vctrl_v, frequencies_hz)`` holds the frequency of each band (one row a band) at a few vctrl points, which should include both ends of the compliance range and the preset level. ``frequency(band, vctrl)`` interpolates on straight lines and holds the end values outside the points. ``kvco``, ``vctrl_for`` and ``scaled`` give the local slope, the inverse and a drifted copy.

``model.plan`` gives the plan's starting values (Kvco of 200 MHz/V, 50 uA, N = 25, a 1.0 MHz crossover and C1/C2 = 20, sized as ``circuits/filter.spice`` sizes the filter) and a made-up table of 16 bands. They serve the tests and the controller bench. They are not measured figures.

Linear loop
-----------

The open-loop gain is

   G(s) = Icp / (2 pi) x Z(s) x 2 pi Kvco / s / N,    Z(s) = (1 + s R C1) / (s (C1 + C2)(1 + s R C1 C2 / (C1 + C2)))

where Icp is the mean of the up and down currents. ``model.linear`` gives ``open_loop_gain``, ``closed_loop`` (N G / (1 + G)), ``error_transfer`` (1 / (1 + G)), ``crossover_hz``, ``phase_margin_deg``, ``bandwidth_hz`` and ``peaking_db``. Loop bandwidth always means the closed-loop -3 dB frequency. ``filter_for_crossover`` sizes R, C1 and C2 for a crossover with 1 + C1/C2 = 21, which puts the phase-margin peak of atan(20 / (2 sqrt 21)) = 65.4 degrees at the crossover. ``error_response`` gives the continuous-time phase error after a start with a phase error, a frequency error or both.

Event-driven loop
-----------------

``Loop(parameters, bands, vctrl=None)`` simulates the loop one reference period at a time. ``reference_cycle(controls)`` runs the period that starts at a reference edge with the controller's outputs held through it, and returns a ``Cycle``. Inside the period it finds every event in time order: the reference edge, divided edges, the end of the detector's reset pulse, the release of div_rst and the pflag samples. Between events the pump current is constant, so the filter follows its closed form and the ring's phase is the integral of the band table's frequency over vctrl(t), taken by four-point Gauss-Legendre quadrature. A divided edge falls when the ring has run N cycles since the last one, and its time is found by Newton steps on that integral. One period costs about 0.2 ms, so a bench can step the loop through thousands of periods.

.. list-table:: Controls, held through one period
   :header-rows: 1

   * - Field
     - Meaning
   * - ``band``
     - oscillator band, 0 to 15
   * - ``program``, ``swallow``
     - P and S (N = 4P + S); ``None`` runs at the parameters' modulus
   * - ``pump_code``
     - scales the measured currents by (1 + code) / (1 + measured code); ``None`` keeps them
   * - ``standby``
     - ring, divider and pump stopped, hold switch open, vctrl droops by ``leakage_a``
   * - ``preset``
     - vctrl and the zero node held at ``preset_v`` exactly, with the pump cut off. In the circuit the hold switch stays closed during a search, so the pump pulls vctrl away from the preset level against the preset switches and divider; the model leaves that pull out
   * - ``divider_reset``
     - prescaler, counters and detector held; released on the period's reference edge

.. list-table:: Cycle, what one period gave
   :header-rows: 1

   * - Field
     - Meaning
   * - ``divided_edges``
     - times of divided edges from the period's reference edge, usually none or one
   * - ``pflag``
     - UP or DN still high ``pflag_window_s`` after a reference or divided edge, for the controller to read at the next reference edge
   * - ``phase_error_s``
     - first divided edge against its nearest reference edge, positive late, or ``None``
   * - ``vctrl_v``, ``frequency_hz``
     - vctrl and ring frequency at the period's end (zero in standby)
   * - ``start_s``, ``charge_c``
     - time of the period's reference edge, and the pump's charge into the filter

The detector is tri-state. A reference edge raises UP and a divided edge raises DN, and once both are high they fall together ``reset_delay_s`` later, with ``net_charge_c`` added to vctrl. In lock the loop therefore settles at a static phase error of -((Iup - Idn) x reset delay + net charge) / I. When div_rst is released, the detector misses the reference edge of that period, and the first divided edge falls N ring edges later. vctrl and the zero node are held within the supply rails, which stands in for the pump's compliance. You can replace ``loop.parameters`` or ``loop.bands`` between periods, for example to let the bands drift with temperature or to kill the pump.

``Loop.from_state(parameters, phase_error_s, frequency_hz, vctrl_v, zero_v=None)`` starts a loop at the release of div_rst, with its first divided edge exactly ``phase_error_s`` from the next reference edge and the ring on the straight line of slope Kvco through ``frequency_hz`` at ``vctrl_v``. ``run(cycles)`` then returns the phase error at every divided edge. The loop bench uses it from the transistor run's measured state at release, so the model sees the same phase and frequency step. ``compare.largest_gap_pct`` gives the largest cycle-by-cycle gap between the two responses as a share of the starting error.

.. code-block:: python

   from model import Loop, LoopParameters, largest_gap_pct

   parameters = LoopParameters(modulus=25, kvco_hz_per_v=kvco, icp_up_a=up, icp_down_a=down,
                               r_ohm=r, c1_f=c1, c2_f=c2)
   loop = Loop.from_state(parameters, first_error, release_hz, release_vctrl)
   model_errors = loop.run(len(transistor_errors))
   gap = largest_gap_pct(transistor_errors, model_errors, first_error)

A small phase step agrees with ``error_response`` within 3 % of the step, once the linear response is read half a period late. The continuous model spreads each cycle's charge over the period after its edge, while the sampled loop takes it at the edge.

Controller rules
----------------

``model.controller.Controller`` follows the controller in ``rtl/`` one reference edge at a time, with the same steps, counters and registers: the sequencer's steps (idle, preset wait, trial, release, acquire, locked, standby, wake and failed), the count window and its fdiv counter, the lock detector with its two-flop pflag synchroniser, and the register checks. It lets the model run a cold start and a relock by itself. ``step(cycle)`` takes the period that has just ended, its pflag and its divided edges, and returns the controls for the next one. ``write(address, value)`` and ``read_status()`` are taken on the next step, as the register bus takes them. ``Controller()`` starts on the sequencer's first edge after reset, with start set and settle high for its 64 edges (the ``settle_cycles`` argument shortens the wait), and ``Controller.released(band)`` starts on the edge that releases div_rst after standby. The logic bench steps a ``Controller`` beside the RTL on the same inputs and requires the same outputs, lock and state code in every cycle of every case, so the two cannot drift apart unnoticed.

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
   * - Band trial
     - preset and the band set, 9 periods of wait, a count window of W = 32 periods, the count read 4 periods after the window closes (47 periods a trial)
   * - Search
     - from band 8, down when the count is above W and up otherwise, by 4, 2 and 1 bands and then single bands, until a band at or below W and its faster neighbour above W are both counted; the count nearer W wins, the slower band on a tie. It ends in band 0 on a count above W, and in band 15 on a count at or below W
   * - Walk
     - the same, in single bands from the band held, after a late loss of lock, a failed try after standby, or auto band set during a wait
   * - Release
     - div_rst asserted with preset, preset dropped a period later, div_rst released a period after that
   * - Lock
     - count windows every 38 periods from the release; lock after 32 periods in a row with pflag low and the last count within one of W
   * - Loss of lock
     - 4 periods with pflag high within 8, or a count two or more away from W; sets the sticky lost bit
   * - Failed try (auto band set)
     - no lock within 256 periods of a release, or a loss within them. The neighbour on the side of the last count two or more from W is tried once after 8 periods of preset, or the held band when no count was that far out. cal_fail parks the controller with preset and div_rst asserted when that try fails or would leave band 0 or 15
   * - Auto band cleared
     - no timeout and no failed try; a loss only sets lost and returns to waiting in the same band
   * - Standby
     - entered from a wait or from lock, never during a search or while parked; clears lock without setting lost, asserts div_rst and stby; exit holds div_rst for one period, then releases it, and a failed try after exit walks from the held band

``runs.cold_start(parameters, bands)`` runs loop and controller from the first edge after reset, with start written at once, until lock or cal_fail, so its time includes the 64 edges for which settle holds the search off. Its ``lock_s`` is the time of the reference edge at which lock is asserted, which the model bench prints as ``cold_start_us``. A run that never locks stops at cal_fail or at the limit of 4000 reference cycles, and ``lock_s`` is None. The bench then prints ``cal_fail = 1`` (when the controller parked), a comment line that says no lock was reached and after how many cycles, and the whole limit (160 us) as ``cold_start_us``. That is a lower bound, so the cold start row is missed. The run's own length is never printed, because cal_fail can stop it well inside 30 us. ``runs.relock(parameters, phase_error_s, frequency_hz, vctrl_v, exit_to_release_s=None)`` starts from a measured restart (vctrl after the droop, the first divided edge's error and the ring's frequency) and returns ``relock_s``, the time from standby exit until the phase error stays within 100 ps of its final value (the mean of the last 16 edges), and ``lock_s``, the time at which the controller's lock rule asserts lock. ``runs.relock_after_standby`` runs the whole sequence in the model: cold start, lock, standby with leakage, exit and relock.

These figures come from ``python3 -m model``, which runs the model alone with the plan's starting values and the made-up band table. They show what the model does and are no figure of the design.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - crossover, phase margin, bandwidth, peaking
     - 1.00 MHz, 65.4 degrees, 1.48 MHz, 1.34 dB
   * - cold start to lock at N = 20, 25, 30
     - 10.6, 9.56, 10.52 us (bands 3, 6, 8)
   * - relock after 100 us of standby at 1 nA
     - 1.36 us, lock bit at 1.64 us
   * - relock from a 10 ns first-edge error
     - 2.28 us, lock bit at 2.64 us

Phase noise
-----------

``noise.phase_noise`` gives the single-sided output phase noise S_phi(f) (rad^2/Hz) of each source on an offset grid, and ``PhaseNoise.jitter_s`` its integral from 10 kHz to 100 MHz as rms jitter at the carrier N x fref. L(f) = S_phi / 2 in dBc/Hz. Each interval of the grid is integrated as a power law through its end points, which is exact for the straight lines of a log-log plot.

The ring uses the impulse-sensitivity-function method of Hajimiri and Lee (A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998), with flicker up-converted through the ISF's DC value. The sensitivity g(x) = Gamma(x) / q_max (rad/C) over the cycle x comes from charge kicks, so q_max itself is not needed. Each independent current-noise source at a node has density w(x) + k(x) / f over the cycle. White noise reaches the phase through every harmonic of g and flicker only through its mean, so for a ring of n identical nodes

   S_phi,free(f) = n x (sum of mean(g^2 w) + sum of mean(g sqrt k)^2 / f) / (2 pi f)^2.

This is the time average of the cyclostationary noise with single-sided densities. A constant g and stationary noise give n g^2 w / (2 pi f)^2, and a sensitivity symmetric about zero gives no flicker term at all. Published forms of the 1/f^2 expression differ in their density conventions by a factor of 2, so check the convention before you compare a figure with one.

.. list-table:: Inputs
   :header-rows: 1

   * - Source
     - Input
     - Reaches the output through
   * - ring
     - ``RingNoise``: carrier frequency, kick phases (cycle fractions) and edge shift per kicked charge (s/C), bias-point phases and their white (A^2/Hz) and flicker (A^2) densities, one row a source, from ``.noise``
     - 1 / (1 + G)
   * - pump
     - ``Spectrum`` of the output current noise with both sources on (A^2/Hz), times ``pump_duty`` (the reset pulse over the period unless given)
     - (2 pi N / Icp)^2 x abs(G / (1 + G))^2
   * - filter resistor
     - ``Spectrum`` in V^2/Hz (``resistor_spectrum`` gives 4kTR)
     - C1 / ((C1 + C2)(1 + s R C1 C2 / (C1 + C2))) x 2 pi Kvco / s x 1 / (1 + G)
   * - divider, detector, reference buffer
     - timing noise S_t at the detector's input, as rms seconds a reference edge (white, 2 sigma^2 / fref) or a ``Spectrum`` in s^2/Hz
     - N^2 (2 pi fref)^2 x abs(G / (1 + G))^2, as the reference would
   * - phase buffer
     - timing noise S_t at the output, as rms seconds an output edge (white, 2 sigma^2 / f) or a ``Spectrum`` in s^2/Hz
     - (2 pi f0)^2, not shaped
   * - reference
     - none, taken as noiseless
     -

``noise.switching_timing`` gives the timing noise of a logic node's edges from the current noise of the devices on it. The node crosses mid-supply at a slope dV/dt, carried by a current I, so its charge has built up over tau = VDD / (2 dV/dt). White current noise S_w moves each edge's charge independently with a variance of S_w tau / 2, and the edge by that charge over I, so the edges at their rate spread sigma^2 = S_w tau / (2 I^2) as 2 sigma^2 / rate over 0 to rate / 2. Flicker k / f is slow against an edge and gives k tau^2 / (I^2 f). Seen from the node's voltage, both are the node's noise voltage over its slope at the threshold. A node's timing noise adds to every later edge of its chain, so the nodes of a chain add as ``Spectrum`` sums.

``noise.by_group`` splits the output noise into groups. Each ``Group`` names its rows with shell-style patterns, and every row (a ring device by its instance, every other source by its name) must match exactly one group, or the split fails. A group's ring noise is that of a ring with its rows alone, through the same loop, so the groups add up to the total in power. Each group's integral runs on its own power-law steps, so the jitter powers add up to the total's within about 0.001 %.

The ISF needs at least 8 kicks, and 20 to 50 resolve the edges of a five-stage ring. Between kicks and between bias points the model interpolates on straight lines around the cycle, so a kick that misses an edge's peak lowers the estimate.

``noise.write_table(folder, result, corner, kind, labels)`` leaves ``phase_noise.dat`` in a run folder, and ``noise.read_table`` reads it back. Its comment lines give the label, ``corner``, ``carrier_hz``, ``rms_jitter_ps`` and a readable label for each column, and its columns are ``frequency_hz``, one column a source or group (the kind) in dBc/Hz and ``total``. A column that carries no noise is left out. The reader refuses a table whose total is not the sum of its columns. The model bench writes its table by group. ``tools/plot_noise.py RUN_FOLDER OUTPUT.png`` draws each column and the total from such a table, labelled as a model estimate with its corner and the run it came from, and ``make jitter`` runs it on the slow corner's model bench.

Model bench
-----------

The model bench measures the blocks on transistors at one corner with the modules of ``daplaneclock/characterise/``, one for each block, passes the results to the model and prints the model's figures. You run it one corner at a time, for example ``signoff sim signoff/daplaneclock.toml model --corner ss``, and ``make jitter`` also draws ``plots/noise_ss.png`` from the slow corner's table. Every block simulation runs at the lock level of the band in use, so the parameters describe the loop as it sits in lock at that corner.

.. list-table:: Block simulations
   :header-rows: 1

   * - Quantity
     - Simulation
     - Printed as
   * - band, lock level, Kvco
     - One oscillator transient reads the 16 bands at the preset level, picks the band as the search does, finds the level for 625 MHz and reads two more points 25 mV either side of it. A line through the three gives Kvco and the lock level.
     - ``band``, ``lock_v``, ``kvco_mhz_per_v``
   * - up and down current, mismatch
     - Operating points of bias, pump and filter with vctrl held at the lock level, through the closed hold switch
     - ``icp_up_ua``, ``icp_down_ua``, ``icp_mismatch_pct``
   * - R, C1, C2
     - AC sweep of the admittance on vctrl from 10 kHz to 100 MHz with the pump off and the V-to-I attached, fitted within 2 %
     - ``r_kohm``, ``c1_pf``, ``c2_pf``
   * - switching charge, reset pulse
     - Detector, pump and filter for six reference cycles with ref and fdiv in phase and vctrl held at the lock level, read over the last three. Device bypass is off in this run, and the three cycles must agree within 0.1 fC.
     - ``net_charge_fc``, ``switching_charge_fc``, ``reset_pulse_ps``
   * - standby leakage
     - Operating point with stby asserted and vctrl held, positive when it lowers vctrl
     - ``standby_leakage_na``
   * - ring ISF
     - 40 triangular kicks of 2 fC into tap0, alternate in sign, in one transient with the divider held in reset. Kick n sits 5n cycles after the first plus the n-th point of a base-2 van der Corput sequence, so the kicks spread over the cycle while the ring runs within about 0.2 % of the planned period (further off they can bunch: 0.5 % slow leaves 0.11 of the cycle unsampled); kicks that leave more than 0.1 of the cycle unsampled fail the measurement, and the bench then runs the transient once more with the kicks planned on the period it measured
     - ``isf_peak_ps_per_fc``, ``isf_mean_ps_per_fc``
   * - ring device noise
     - ``.noise`` of tap0's current with the five taps held at 39 bias points of the undisturbed cycles, crowded where tap0 switches
     - ``noise_bias_points``
   * - pump and resistor noise
     - ``.noise`` of the pump's output current with up and dn both asserted, and of the current through the filter resistor with both its ends held
     - ``rj_pump_ps``, ``rj_resistor_ps``
   * - divider, detector and buffer noise
     - A transient of the divider feed, a phase buffer with its spine, the divider and the detector on the pump, clocked by a replay of tap0's measured cycle, finds each switching node's crossing of mid-supply on three chains: tap0 to dn through the divider, ref to up, and tap0 to ph0. At each crossing every port and gate of these blocks is held at its level then, and ``.noise`` of the current that the node draws from its holding source gives the node's current noise. Nodes inside a stack stay free, so that the lower device's noise reaches the node above it.
     - ``rj_divider_ps``, ``rj_detector_ps``, ``rj_reference_buffer_ps``, ``rj_phase_buffer_ps``
   * - power (ss only)
     - The whole PLL in the lock band with a sense source in each block's supply branch, released from the preset level as the loop bench releases it, over the two reference cycles after the first divided edge
     - ``power_mw``, ``fom_db``

Each device's noise is fitted as white + k / f. The ring's white level is the mean over 0.5 to 10 MHz, and its flicker is fitted over 0.1 to 3 MHz, because the up-converted flicker gives most of the ring's jitter there. The kit's flicker falls as 1/f^0.84 to 1/f^0.93, so the fit reads a little high far from its span. The pump and the resistor are fitted over 10 kHz to 2 MHz. A switching node's current noise is fitted as w + c / f^alpha from 10 kHz to 1 GHz, and k is c f^(1 - alpha) at the middle of 10 kHz to 1 MHz on a log scale for the divider and detector, which the loop passes up to its bandwidth, and of 10 kHz to 100 MHz for the phase buffer. A device of the stage that drives tap0 is taken as each node's own source. Every other device sits in the bias lines, which move all stages at once, so its noise is summed coherently over the five nodes and over the PMOS and NMOS halves.

vctrl moves the stages exactly as a bias line does, through the starving devices' gates. The bench predicts Kvco from the ISF and from the change of tap0's current per volt on vctrl at each bias point, and prints the prediction as ``kvco_isf_mhz_per_v`` beside its gap to the measured Kvco (``kvco_isf_gap_pct``). The prediction reads 88 to 94 % high at ss on the drawn ring behind the ring supply (``k2_model_ss``, with kicks over the whole cycle), because the bias points hold the taps still. The inner node between a starving device and its inverter then settles to its DC level, while in the running ring it is still near its rail as an edge starts, so the starving device sits in triode and hardly follows its gate just where the ISF peaks. Driving the taps along their free-running waveform instead of holding them brought the same ISF within 4 % of the measured Kvco in a design run at ss; that run's ISF came from kicks that, as the bench then placed them, sampled only part of the cycle (``doc/failures/noise.rst``), so the 4 % has not been read again with kicks over the whole cycle. The bench therefore scales every bias-line row, white and flicker, by the squared ratio of the measured Kvco to the predicted one, and prints the correction as ``bias_path_correction_db``. A correction beyond 6 dB either way fails the bench. The stage's own devices keep the ISF's figures, which the noisy transient below checks. The injection bench checks the corrected path against transistors at 5 MHz.

The reference is taken as noiseless. ``rj_rms_ps`` is a model estimate from simulated sensitivities and device noise, and the bench says so in a comment line before it. It is never a jitter measured in a transient, because a transient without noise sources has no random jitter. The bench also prints the loop's crossover, phase margin, bandwidth and peaking at N = 25, and the cold start of the model's controller on a band table built from the measured bands.

The bench splits ``rj_rms_ps`` into the groups below, prints each as ``rj_group_NAME_ps`` and prints a check line that compares the groups' summed power with the total. It fails when they differ by more than 0.01 %, and when a noise row matches no group or two, so a device that a redesign adds must be placed before the bench runs again. Extraction leaves the outer finger of each starving row of the drawn ring with every terminal but its bulk on the bias line. Such a finger carries no current, and it keeps its extracted name (for example ``xring.x63``). The ``dummies`` group takes the ring's numbered devices, and the bench fails when one of them is not shorted in this way in the run's netlist.

.. list-table:: Noise groups
   :header-rows: 1

   * - Group
     - Rows
   * - ``nmos_chain``
     - the stage tails (``xring.xnt*``), the V-to-I's and the ring's NMOS diodes, the NMOS band legs and their switches
   * - ``pmos_legs``
     - the V-to-I's PMOS diode and mirror, the ring's local PMOS diode, the stage tails on the rail (``xring.xpt*``), the PMOS band legs and their switches
   * - ``floor_path``
     - the bias block, and the V-to-I's floor mirror, sink, switch, pull-up and filter devices
   * - ``inverters_input``
     - the stage inverters, the V-to-I's input device, its degeneration and supply-share resistors and their switches, and the small logic of the ring and V-to-I (band and standby inverters, park devices, clamps)
   * - ``ring_supply``
     - the model's ring supply source
   * - ``pump``, ``resistor``
     - the pump and the filter resistor
   * - ``divider_buffers``
     - the divider, detector, reference buffer and phase buffer sources, and the noise that the phase buffers, divider feed and its dummies put on the ring's taps
   * - ``bench_loads``
     - the testbench's diode load on the pump bias, load inverter on dclk and code source resistors
   * - ``dummies``
     - the shorted dummy fingers of the drawn ring

At ss the bench also measures the whole PLL's supply power in the same run and prints it as ``power_mw``, with ``fom_db`` = 10 log10((rj_rms_ps / 1 s)^2 x power / 1 mW).

.. list-table:: Model bench at N = 25, extracted ring and the schematic of every other block
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, Kvco (MHz/V)
     - 3, 248
     - 4, 135
     - 2, 364
   * - Kvco through the ISF (MHz/V)
     - 354 (+42.9 %)
     - 262 (+94.4 %)
     - 458 (+25.7 %)
   * - bias-line correction (dB)
     - -3.10
     - -5.78
     - -1.98
   * - phase margin (degrees)
     - 64.2
     - 64.6
     - 64.3
   * - bandwidth (MHz)
     - 1.80
     - 1.15
     - 2.31
   * - cold start (us), band
     - 13.32, 3
     - 12.60, 4
     - 12.64, 2
   * - ring flicker corner (MHz)
     - 1.16
     - 0.61
     - 2.05
   * - rj_rms_ps (estimate)
     - 15.83
     - 14.68
     - 17.07

Every row comes from the model bench of the whole ``.ci/run`` of 7bd1311 (2026-12-24), on the extracted ring behind the ring supply and the schematic of every other block, with the controller rules of the RTL. None of the three cold starts ended in cal_fail. The random-jitter row is specified at ss; tt and ff are printed, not bounded. The Kvco through the ISF lies 26 to 94 % above the measured Kvco, which the bias-line correction takes up. At ss the measured Kvco, 135 MHz/V, is read before the ring has settled, where the transistor loop of the same run settles with 162 MHz/V (``signoff/pending``, ``tuning_reading_settle``), so the ss bandwidth and the ss estimate are both taken at the lower gain.

The charge run holds vctrl with a bench source and reads the charge through it, so anything that moves C1 during the run is read as pump charge. With device bypass on, ngspice's operating point at ff (reached through true gmin stepping) stopped on a false solution with the detector's and filter's inverters near mid-rail, so the preset switches and the preset divider were half on and C1's node sat at 0.94 V against 1.15 V on vctrl. C1 then recharged through R for the whole run, and the bench read -424.8 fC a cycle, which parked the model's controller with cal_fail. The charge run now turns bypass off, which gives the true operating point with C1 at vctrl, and it fails when its three measured cycles differ by more than 0.1 fC. doc/failures/loop.rst gives the figures.

In the sign-off run of 7bd1311 the ring gives almost all of the jitter at every corner, and the pump, the filter resistor and the ring supply give under 2.5 ps each. The largest group at every corner is the stage tails with the common NMOS chain, and the largest single device at ss is the stage tail ``xnt4``, a stage's own device (``doc/failures/noise.rst``).

.. list-table:: Random jitter by group at ss, model bench of the whole ``.ci/run`` of 7bd1311
   :header-rows: 1

   * - Group
     - ps rms
   * - stage tails and common NMOS chain
     - 12.16
   * - PMOS legs and diodes
     - 5.69
   * - floor path
     - 4.36
   * - stage inverters and V-to-I input
     - 2.95
   * - charge pump
     - 2.14
   * - ring supply
     - 1.36
   * - filter resistor
     - 0.97
   * - divider, detector and buffers (divider 0.13, detector 0.17, reference buffer 0.02, phase buffer 0.10)
     - 0.24
   * - testbench loads
     - 0.01
   * - dummy fingers of the drawn ring
     - 0.0003
   * - total, ``rj_rms_ps``
     - 14.68

The same run measured 7.61 mW for the whole PLL (``power_mw``), which gives ``fom_db`` = -207.9 dB. The bench took 524 s of CPU at ss, of which the ISF took about 220 s in two kicked runs, because the first one's kicks left 0.105 of the cycle unsampled (one kicked run took 86 s in the run of c0bf3ee, with kicks four cycles apart). Before the quiet bias (run of 793570c) the same table gave 67.50 ps, 55.93 ps of it from the floor path.

Noise check by injection
------------------------

The injection bench (``daplaneclock/benches/inject.py``, ``make inject``) checks the model's bias-line path against transistors at ss, where its row ``inject_sideband`` holds the gap to 2 dB. It finds the band and lock level for 625 MHz as the model bench does, takes the ISF and the gain from a current into ``vbp`` to tap0's current at the same held-tap bias points (.ac at 5 MHz), and predicts the peak frequency deviation through the ISF's DC part with the model's correction onto the measured Kvco. A sine of about 400 nA at 5 MHz then drives ``vbp`` in a transient of the free-running ring with vctrl held at the lock level. Every tap's rising and falling edges are fitted together with a cubic trend and a 5 MHz sine over two whole periods from 200 ns, which gives the peak phase deviation beta and the sideband 20 log10(beta/2). The bench prints the measured and predicted sidebands, their gap and the gap of the uncorrected ISF path (``isf_gap_db``), and costs about 235 s of CPU at ss.

In a design run on the circuits before the quiet bias, 195, 390 and 780 nA gave 2.176, 2.168 and 2.163 MHz/uA, so the response is linear, and 50 steps a cycle gave 1 % less than the bench's 100. The uncorrected path read 3.3 dB high, the same as the Kvco's 3.2 dB. Of the gap, 2.6 dB came from the held taps (driving the taps along their waveform gave 2.29 MHz/uA against 2.17 MHz/uA measured), 0.25 dB from the ring supply's own response, which the model's tables leave out by holding the rail on a source, and 0.2 dB from adding the two halves' sizes. On the quiet bias (run ``q3_inject_ss`` of ``doc/failures/noise.rst``) the measured sideband is -18.39 dBc against -18.09 dBc predicted, a gap of -0.30 dB, and -4.0 dB without the correction.

Noise check in a transient
--------------------------

The noise check runs the free-running ring in a transient with seeded white noise currents across the devices that the model's ring noise comes from, and compares the white phase noise that the transient shows with the model's white level for the same devices. It is a design run outside sign-off. You start it with ``make noisecheck``, which runs ``tools/noise_transient.py`` at ss through ``signoff sim benches/noisecheck.toml noisecheck --corner ss --out build/noisecheck`` and leaves its figures in ``build/noisecheck/spec/noisecheck/ss/command.log``. The code is ``daplaneclock/noisecheck.py``. A run takes about 18 CPU minutes on one ngspice thread.

The check takes the lock point, the ISF and the ring's device noise exactly as the model bench does (``lock_point``, ``ring_sensitivity``, ``ring_device_noise`` and ``ring_rows`` of ``characterise.ring``), so the model's figure is the bench's own ``RingNoise`` white part. It names no device. It takes devices from those tables, largest first within each group, until they carry 99 % of the group's white level. A device listed in ``characterise.ring.STAGE_DEVICES`` is a stage device, and its copies in the other four stages are found by the stage number in its name and must have their taps moved on by one stage for each stage between. Every other device is a bias-line device, common to all stages.

The tables give each device's noise as it reaches tap0, not the device's own. A probe run repeats the model's ring noise deck at the same 39 bias points with a 1 TOhm resistor across each chosen device's channel (drain to source, or the two ends of a resistor). The resistor's own 4kT/R at tap0 gives the transfer from the channel to tap0, and the device's own density is its thermal noise at tap0 over that transfer, both averaged over the model's white fit band of 0.5 to 10 MHz.

.. list-table:: Device noise over the cycle and its source in the transient
   :header-rows: 1

   * - Devices
     - Own density over the 39 bias points (ss)
     - Source in the transient
   * - bias lines (bias block, V-to-I, band legs, local diodes)
     - the same at every point within 0.3 %, for example 9.5e-24 A^2/Hz for ``xbias.xm1``
     - stationary, at that density
   * - stage tails (``xnt``, ``xpt``)
     - follows the drain, 4.3e-23 to 1.07e-22 A^2/Hz for ``xnt4``
     - level from a table of the drain-source voltage
   * - stage inverters (``xni``, ``xpi``)
     - follows the gate drive, 1.7e-28 to 7.2e-23 A^2/Hz for ``xni4``
     - level from a table of the gate drive

The model sees every device's noise at tap0 change over the cycle. For a bias-line device that change comes from the transfer alone, which switches with the stage's halves, and the transient gives the same transfer by itself, so a stationary source at the device's own density is exact. A stage device's own density changes too, and its source follows the device's own terminals through a table built from the bias points, clamped at the table's ends. The cycle average would not do. An inverter that is off has no noise of its own, but a source across it reaches tap0 in full (its transfer is near 1), just when the other half drives the edge, so an average source would put noise where the device has none. A table of the device's own terminal voltage also needs no cycle phase, which a free-running ring loses as it drifts.

Each source is a behavioural current n(t) sqrt(W), where n(t) is unit white noise (1 /Hz single-sided) and W the device's density. The unit noises are seeded samples (seed 20250611) every fiftieth of a cycle, joined by straight lines and read by XSPICE's filesource from files of 16 columns each, because filesource reads lines of at most 511 characters. Straight lines between samples roll the noise off as sinc^4, which keeps 98.5 % of ``xnt4``'s white phase noise through the ISF's harmonics (95.5 % of ``xni4``'s). ngspice's trrandom and trnoise set a breakpoint at every sample, and with a sample every step the restarts after them tripled a trial run. An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole run, which takes 45 % more steps, so the deck sets ``xtrtol`` back to 7. The step is at most a hundredth of a cycle (16 ps), with KLU and bypass off, as in the ISF run.

The transient is the oscillator level as the benches build it, with the ring supply in, vctrl held at the lock level through the bench's 100 Ohm source and the divider feed on its dummy load. After settle falls it settles for 250 ns, and four segments follow in the same run:

.. list-table:: Segments of the noise transient
   :header-rows: 1

   * - Segment
     - Sources on
     - Cycles measured
     - Cycles left out first
   * - off
     - none
     - 400
     - 0
   * - stage
     - stage devices, in all five stages
     - 1200
     - 20
   * - bias
     - bias-line devices
     - 1200
     - 100, while the pbias line fills with noise (about 50 ns)
   * - all
     - both
     - 1200
     - 20

Each of the ten edge classes (five taps, rising and falling) gives its time error from a straight line through the segment's edges, and a spacing more than half a period from the median fails the run. The mean square of the error's change over delays of 10 to 100 cycles (about 1 to 10 MHz) is averaged over the classes and fitted with a line through the origin, weighted by 1/delay^3 because its scatter grows as delay^1.5. Its slope c gives L(f) = f0^2 c / f^2, and the model's level is its white coefficient summed over the nodes, over 2 (2 pi f)^2. A white error on each edge would add a constant and lift a line through the origin, and the segment without sources bounds what the simulator adds. The sources run at their own density. ``NOISE_SCALE`` can raise every density and the tool then scales the result back, which holds only while the ring stays linear in the noise. The slope of a random walk of 1200 cycles scatters by 13.7 % (0.6 dB), from 200 seeded walks.

.. list-table:: Noise check at ss, extracted ring behind the ring supply, quiet bias, band 4 at 1.0145 V
   :header-rows: 1

   * - Figure (L at 1 MHz in dBc/Hz)
     - stage
     - bias
     - all
   * - noise sources
     - 20 (4 devices in 5 stages)
     - 15
     - 35
   * - model's white level, same devices, bias lines corrected by -5.78 dB
     - -96.69
     - -100.31
     - -95.12
   * - transient, delays 10 to 100 cycles
     - -95.47
     - -97.46
     - -94.84
   * - gap (dB)
     - +1.22
     - +2.85
     - +0.28
   * - transient, delays 10 to 29 and 34 to 100 cycles
     - -95.73, -94.70
     - -97.40, -97.65
     - -94.85, -94.82
   * - segment without sources below it (dB)
     - 25.7
     - 23.7
     - 26.3

The figures come from ``make noisecheck`` on the circuits of 64f9297, whose ISF kicks cover the whole cycle (``doc/failures/noise.rst``), about 18 CPU minutes (1100 s). The 15 bias-line devices carry 99.06 % of their group's white level and the four stage devices all of theirs. The segment without sources gives -121.2 dBc/Hz. The ring ran at 621.6 MHz.

The total lies 0.3 dB above the model, within the 3 dB goal; the stage devices lie 1.2 dB and the bias lines 2.8 dB above it. The two groups alone add to -93.3 dBc/Hz in the transient against -94.8 dBc/Hz with both in, 1.5 dB apart where each figure scatters by 0.6 dB, so the split between the groups is less certain than the total. For white noise spread over many bias devices the Kvco correction reads about 2.8 dB too strong, while for the injection into ``vbp`` it holds within 0.3 dB. ``rj_rms_ps`` is not rescaled by these gaps. Flicker is not checked here. On the circuits of 4bfa064, with the ISF of kicks that sampled only part of the cycle, the same check gave +1.06 dB for the stage devices, +2.47 dB for the bias lines and +1.12 dB in all; on the circuits of 41b2231, before the quiet bias and the correction, +0.53 dB, -2.23 dB and -2.52 dB.

Note that the model's tables hold the ring on a bench source at its rail level, while the transient has the ring supply in, and that the segment without sources follows the settling time directly, so any drift left from settling counts against the floor. When the circuits change, you rerun ``make noisecheck``. A device that the model's ``STAGE_DEVICES`` does not list counts as a bias-line device for the model and the check alike, and the check then puts its source into one stage only, so a grown NMOS chain must be listed there first.

Tests
-----

``tests/test_model.py``, ``tests/test_model_noise.py``, ``tests/test_model_control.py`` and ``tests/test_model_bench.py`` hold the known answers: the closed-loop bandwidth of a 1.5 MHz and a 1.0 MHz crossover (2.21 and 1.48 MHz), the plan filter's phase-margin peak, a factor of two in Kvco or Icp, refused parameter sets, the event-driven step response against the linear one, the static phase error from mismatch and net charge in both orders, pflag for a 2 ns error either way and in lock, N ring cycles a divided edge, the standby droop, a dead or reversed pump, the cold start that the bench prints with and without lock, the integral of flat and sloped phase noise, the ring's closed forms, white timing noise at the detector through a second-order loop against its noise bandwidth (which catches a factor of 2 in N), a switching node's timing noise and its factor of 2 in slope or current, the split by group and its failure on a row in no group or two, every row of a recorded ss run in exactly one group, the figure of merit, the switching chains found backwards from synthetic edges, the held and free nodes of a netlist, the fit of w + c / f^alpha, the table's round trip and its garbled forms, and the controller's rules. The ``tests/test_characterise_*.py`` files hold the bench's own known answers: pump currents from a printed log, the filter fit, the switching charge, the net charge of a settled run and the failure of one whose C1 still recharges, the ISF from synthetic edges and its refusal of kicks bunched in part of the cycle, the kick plan's cover of the cycle over a ring within 0.2 % of its planned period and at five offsets out to 1 %, and its bunching 0.54 % slow, the bias points, the split of a noise table into devices, the coherent sum of bias-line noise, Kvco through the ISF for a flat sensitivity, the standby deck and the sign of its leakage.
