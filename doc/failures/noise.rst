Random jitter design failures
=============================

The random-jitter row allows 15 ps rms from 10 kHz to 100 MHz at ss. Its figure, ``rj_rms_ps``, is a model estimate from simulated sensitivities and device noise on the extracted ring (see the Phase noise section of ``doc/model.rst``). Two checks against transistors, a noisy transient and a 5 MHz injection, are described in ``doc/model.rst``. The ring gives almost all of it, and its noise comes from devices whose current noise moves every stage at once: the bias block, the V-to-I and the ring's own band legs and bias diodes.

Every figure below comes from the model bench at ss on the extracted ring, run as

.. code-block:: sh

   nice -n 5 signoff sim signoff/daplaneclock.toml model --corner ss --out build/work/RUN

The split by device group is taken from that run's ring noise tables with the bench's own ``ring_rows`` and ``phase_noise``. The floor path is the bias block and the V-to-I's floor mirror (``xnf``, ``xpfd``, ``xpfm``, ``xnfd``, ``xnfo`` and what was added to them). The other bias lines are the V-to-I's main diode and mirror and the ring's band legs and bias diodes. As a check on the white + k / f fit, each run was also integrated with every device's sampled spectrum at each offset. The two agree within 1.5 % in every run below, so the fit is not the cause of the figure.

Noise split at ss
-----------------

.. list-table:: Ring jitter by group at ss (ps rms, model estimate, extracted ring)
   :header-rows: 1

   * - Group
     - Before (``model_ss_base``)
     - Attempt 1 (``model_ss_a1``)
     - Attempt 5 (``model_ss_a5``)
   * - floor path
     - 59.1
     - 56.5
     - 5.9
   * - of which the bias block
     - 51.9
     - 54.7
     - 2.3
   * - of which the V-to-I floor mirror
     - 28.3
     - 14.3
     - 5.5
   * - other bias lines
     - 28.1
     - 27.6
     - 27.8
   * - stage devices
     - 9.3
     - 9.1
     - 9.2
   * - ring, pump, resistor
     - 66.09, 2.23, 1.11
     - 63.56, 2.25, 1.12
     - 29.90, 2.24, 1.12
   * - ``rj_rms_ps``
     - 66.1
     - 63.6
     - 30.0

Before any change the largest single devices were the bias block's unit device ``xbias.xm1`` (36.2 ps alone) and the floor diode ``xvtoi.xnfd`` (24.2 ps). Once the floor path is filtered they are the ring's NMOS bias diode ``xring.xnd`` (18.8 ps), the V-to-I's NMOS diode ``xvtoi.xnd`` (17.8 ps), the stage starving device ``xring.xnt4`` (8.9 ps) and the NMOS base leg ``xring.xnlb`` (6.6 ps). All of them are L = 0.3 um devices, and flicker gives 26.9 of their 27.8 ps.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - ``rj_rms_ps`` at ss
     - Floor path
     - Result
   * - 1, larger floor mirror devices
     - 63.6
     - 56.5
     - reverted, more pushing at ff
   * - 2, filtered floor gate
     - 31.6
     - 11.0
     - replaced by 3
   * - 3, filter and larger floor sink
     - 29.5
     - 5.0
     - replaced by 4
   * - 4, faster filter
     - 29.6
     - 5.5
     - failed relock and osc, replaced by 5
   * - 5, steered floor
     - 30.0
     - 5.9
     - reverted, unreliable operating point
   * - 6, quiet bias
     - 24.3
     - 7.7
     - kept, built on by 7
   * - 7, V-to-I's NMOS diode at four times the legs' share
     - 22.0
     - 7.7
     - kept, built on by 8
   * - 8, ring bias diodes two stages wide, model path corrected
     - 14.1
     - 4.6
     - the loop at ss failed to lock, PMOS half undone
   * - 8, NMOS bias diode alone two stages wide
     - 15.7 (14.5 in the design run)
     - 4.4
     - kept, the row is still missed

Attempt 1 (run ``model_ss_a1``)
   The floor mirror devices were given sixteen times their gate area at the same W/L (``xnfd`` 4/4, ``xnfo`` 16/4) and the PMOS pair four times (8/2.8), because flicker falls with W x L. The V-to-I part fell from 28.3 to 14.3 ps. The bias block, which the mirror only copies, stayed the largest source at 54.7 ps, so the total fell only to 63.6 ps. Phase margin was 63.6 degrees and the closed-loop bandwidth 1.53 MHz. The oscillator bench (``signoff sim ... osc --corner CORNER --samples 0``) gave 397.0 to 805.0 MHz with 78.2 % overlap at ss and 447.5 to 1342.9 MHz with 87.7 % at ff. The longer devices cut the floor's channel-length modulation, which had made the floor grow with VDD. Pushing in band 0 at ff went to -0.221 /V against -0.184 /V in ``signoff/pending``, where the supply row already fails, while band 15 at ss improved to +0.330 /V against +0.386 /V. For 2.5 ps of jitter this was not worth the worse supply row at ff, and the change was reverted. tt was not run.

Attempt 2 (run ``model_ss_a2``)
   An RC low-pass (``xrf``, 330 um of res_xhigh_po or about 2.3 Mohm at tt, and ``xcf``, a 5 pF MIM capacitor) was put between the floor diode and the gate of the floor sink, so that everything ahead of the sink is filtered far below the loop bandwidth. The floor mirror was kept biased in standby and the sink switched at its source, so that the filter holds its level. The bias block fell to 0.8 ps and the floor path to 11.0 ps, all of it the sink ``xnfo`` itself, and the total to 31.6 ps.

Attempt 3 (run ``model_ss_a3``)
   Attempt 2 with the sink and its diode at sixteen times their area, as in attempt 1. The floor path fell to 5.0 ps and the total to 29.5 ps.

Attempt 4 (run ``model_ss_a4``)
   The corner of attempt 3's filter was near 10 kHz at ss (16 us), so the resistor was cut to 110 um (30, 39 and 52 kHz at ss, tt and ff), which settles within about 40 us after power-up. The total was 29.6 ps. Two benches then failed. The relock bench at ss (``signoff sim ... relock --corner ss --at temp=110``) found the pump still pulsing 3 ns after every reference edge up to edge 20, because switching the large sink at its source moved its channel charge onto the filter and left the floor a few percent low for microseconds after exit. The oscillator bench at ss gave a range_low of 200.1 MHz against 404.4 MHz, because its initial operating point left the floor gate at 0.84 V instead of 1.10 V and the filter held that error through the 0.5 us run.

Attempt 5 (run ``model_ss_a5``)
   The sink stayed on in standby, and its current was steered to ``vbp`` by a PMOS switch while running and to VDD in standby, so its gate charge hardly moved at exit. The total was 30.0 ps, the relock bench at ss and 110 C gave 0.80 us (0.76 us in ``doc/failures/relock.rst``), and the oscillator bench gave 392.7 to 802.0 MHz at ss and 425.1 to 1047.2 MHz at tt. At ff it gave a range_low of 380.9 MHz against 449.6 MHz. Its initial operating point had stopped the bias block half started (``start`` at 0.70 V, the floor gate at 0.93 V instead of 1.07 V), which the bias leaves within 20 ns but the filter holds for microseconds. The same deck finds the right operating point with the old V-to-I and with the filter resistor at 80 kohm, and the wrong one with 800 kohm, even without the capacitor. A start-up without the latch (a weak load against the ``nbias`` sense) passed the bias bench at tt, ss and ff but found the same wrong point, and so did the bias with its injector disabled, so the start-up is not the cause. Every bench starts from an operating point, so the filter was reverted as well. Its floor section is kept here for a later try, once the benches' operating point of the bias is reliable:

   .. code-block:: spice

      XPFD ifloor ifloor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
      XPFM fm ifloor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
      XNFD fm fm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
      XRF fm fmf vss sky130_fd_pr__res_xhigh_po w=0.35 l=110
      XCF fmf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
      XNFO fo fmf vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
      XPFS vbp stby fo vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
      XPFB fo stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

   It replaces ``xnf``, ``xpfu`` and the old floor devices. In standby it draws about 150 uA that the old floor switch had cut.

The ring supply raised it, and the bias block's unit device took it back
   Cause: with the ring on the ring supply's lower rail (about 1.50 V at ss), the model bench at ss on the extracted ring gave 79.4 ps (``signoff sim signoff/daplaneclock.toml model --corner ss``, 2026-12-23, run ``model_ss``), 8.1 ps above the 71.3 ps of the last sign-off run before it, against the 3 ps that the ring supply may add. The ring supply's own output noise gives 1.35 ps of it. The rest is the ring's: at the lower swing a unit of bias current moves the ring's frequency more, and the same bias devices lead, ``xbias.xm1`` at 43 ps alone, the V-to-I's floor diode ``xvtoi.xnfd`` at 28.8 ps, ``xvtoi.xnd`` at 23.9 ps, the ring's ``xnd`` at 22.8 ps and ``xbias.xm12`` at 18.6 ps.

   Fix: the bias block's beta-multiplier devices, ``XM1`` and the four ``XM2`` units, went from W/L = 4/1 to 8/2 um, four times their gate area at the same W/L, and the degeneration resistor from 16.3 to 15.45 um long to keep 25 uA at tt (the longer devices had lowered it to 23.0 uA). The bias bench (``make block BENCH=bias CORNER=...``) gives 24.97, 24.87 and 26.10 uA at tt, ss and ff against 25.06, 24.35 and 26.16 uA before. The model bench at ss (run ``model_ss2``, with the resistor at 15.4 um, 0.5 % more current) then gave 69.6 ps, with ``xbias.xm1`` at 27.3 ps alone, Kvco 156.9 MHz/V, 1.35 MHz of bandwidth and 64.2 degrees of phase margin. The row still needs the quiet bias of the next step.

   At 15.4 um the whole loop deck's operating point at ff did not converge: dynamic gmin, true gmin and source stepping each failed, and ngspice's transient operating point had not finished after 10 minutes. The old sizes and the resistor at 15.0, 15.3, 15.45, 15.5 and 15.8 um each converged in 8 to 16 s (``/tmp`` work runs of the loop bench's operating-point deck, not kept). So whether the whole PLL's operating point is found turns on the Newton path, and a small change of size can lose it by chance; at 15.45 um the loop decks at tt, ss and ff converge (by dynamic gmin stepping at tt and ss, by source stepping at ff) with the bias started. This stays open under ``bias_operating_point``.

   The same resize raised supply jitter. The whole ``.ci/run`` of 35e0a85 gave 34.5, 41.0 and 41.8 ps at tt, ss and ff against 31.8, 37.9 and 37.9 ps before it, failing the row at ss and ff. An AC run of the bias block alone (VDD with a unit AC source, ``ivco`` and ``ipump`` held at 0.9 V) showed why: the core's larger NMOS gates, 80 um2 on ``nbias`` against 20, raised the coupling from VDD to ``ivco`` at 7 to 27 MHz from 4.4 to 4.7 nA a mV to 5.0 to 5.8 at ff. ``XC1``, which holds ``pbias`` to VDD, went from 15 x 15 to 30 x 30 um (about 1.8 pF), which brings it to 3.5 to 4.1 nA a mV at ff, 3.0 to 3.5 at tt and 2.6 to 3.0 at ss, below the old block at every corner; start-up in the bias bench is unchanged at 7.14 to 7.27 us. The supply bench (``signoff sim signoff/daplaneclock.toml supply --corner ss`` and ``--corner ff``) then gave 37.9 ps at ss and 34.9 ps at ff.

The quiet bias
--------------

Attempts 6 to 8 were made after a review of the quiet-bias plan (``doc/design_review.rst``, Q1 to Q9), on the extracted ring behind the ring supply. Each is a model bench run at ss,

.. code-block:: sh

   DAPLANECLOCK_WORKERS=1 signoff sim signoff/daplaneclock.toml model --corner ss --out build/runs/RUN

and attempts 6 and 7 are given before the model's bias-line correction below, attempt 8 after it. The floor path column counts the floor sink ``xnfo`` with the bias block.

Attempt 6 (run ``q1_model_ss``)
   The floor sink's gate sits behind a low-pass (``xrf``, 110 um of res_xhigh_po, about 0.6 Mohm, and ``xcf``, a 50 x 50 um MIM capacitor of about 5 pF), with a transmission-gate bypass closed by ``settle``. The sink stays on in standby and is steered into VDD then, through a PMOS, and into ``vbp`` while running, through a wide NMOS on the inverse of ``stby``. The floor diode and sink are 4/4 and 16/4 um. The V-to-I's NMOS diode and the NMOS band legs went from L 0.3 to 1.2 um at the same width, and the ring's NMOS bias diode and stage tails from 33.8/0.3 to 33.84/0.7 um, six fingers in the same pitch. 135.2/1.2 um, the plan's size, and 33.8/1.2 um both started the ring in a three-edge mode in band 0 at ff (``doc/design_review.rst``, Q2). The estimate fell from 67.5 to 24.3 ps. The bias block, 52 ps before, now gives 2.1 ps. The leading devices were the ring's NMOS diode ``xring.xnd`` (13.6 ps alone), the V-to-I's NMOS diode ``xvtoi.xnd`` (11.4 ps), the stage tail ``xnt4`` (8.5 ps) and the floor sink (7.3 ps). Flicker gave 19.3 ps and white noise 14.4 ps. The longer devices cut flicker less than their area predicts: ``xvtoi.xnd`` at four times its area lost 7 dB of flicker and the ring's NMOS diode at 2.3 times lost 4.4 dB, because the kit's flicker coefficients change with the length bin.

Attempt 7 (run ``q2_model_ss``)
   The V-to-I's NMOS diode went to 15.6/1.2 um and its PMOS mirror ``xpm`` to 112/1.4 um, so that the diode carries four times the current it sends to each unit of band leg. Its noise then reaches the legs at a quarter of its power. The estimate was 22.0 ps, with ``xvtoi.xnd`` at 6.2 ps alone. The extra current is about 0.3 mW at ss.

The model's bias-line path
   The injection row, built for this step, showed that the model overstated every bias line's gain into the stages. A 5 MHz sine into ``vbp`` gave a sideband 3.3 dB under the model's prediction, and the Kvco through the ISF was 44 % over the measured one, the same 3.2 dB. The model takes each device's gain into tap0's current at bias points with the taps held. With the taps held, the inner node between a starving device and its inverter settles to its DC level. In the running ring that node is still near its rail as an edge starts, so the starving device is in triode and hardly follows its gate where the ISF peaks. Driving the taps along their free-running waveform gave 2.29 MHz/uA through the same ISF, against 2.17 MHz/uA measured and 3.09 MHz/uA from held taps. The model bench now scales the bias lines' rows by the squared ratio of the measured Kvco to the Kvco through the ISF, printed as ``bias_path_correction_db``, because vctrl reaches the stages through the same gates. The stage's own devices keep the ISF's figures. The noisy transient of ``doc/model.rst`` puts the stage devices within 0.5 dB of the model's white level.

Attempt 8 (runs ``q3_model_ss`` and ``q4_model_ss``)
   Both ring bias diodes were drawn two stages wide (``xnd`` 67.68/0.7 um, ``xpd`` 270/0.7 um), with every band leg and switch twice as wide, so that each diode and its legs carry twice a stage tail's current and reach each tail at half their noise power. The V-to-I's lines reach the tails as before. The starving rows keep their pitch, and the layout passes DRC and LVS. With the correction (-3.9 dB) the estimate was 14.1 ps (``q3_model_ss``). In the whole ``.ci/run`` of 26d4ace, however, the transistor loop at ss did not lock within its 6 us. Its phase error took kicks of 400 to 600 ps every 1.6 to 2 us, and in the same cycles the ring supply's own current swung between 1.17 and 1.46 mA while the ring drew a steady 0.73 mA from the rail, against 0.86 to 0.94 mA and 0.52 mA in the sign-off run before the quiet bias. The PMOS diode on the rail carried the doubled current, so it and the NMOS band legs that feed it went back to one stage's current, and only the NMOS diode, which the PMOS legs feed from VDD, stays two stages wide. The estimate is then 14.5 ps (``q4_model_ss``): stage tails and NMOS chain 11.9, PMOS legs and diodes 5.6 and floor path 4.4 ps, with a correction of -4.9 dB. The stage tail ``xnt4``, a stage's own device, is the largest single source. Band 4 locks with Kvco 143.1 MHz/V, and the closed-loop bandwidth is 1.23 MHz. The PLL draws 7.6 mW at ss in the same run, for a figure of merit of -208.0 dB.

In the whole ``.ci/run`` of 298d6a9, where the lock-level search starts from a settled reading (``doc/failures/loop.rst``), band 4 locks at 1.014 V with Kvco 134.7 MHz/V and a closed-loop bandwidth of 1.15 MHz, and the estimate is 15.66 ps, so the row is still missed. The 14.5 ps of ``q4_model_ss`` came from a lock level read before the ring had settled. Even at 14.5 ps the margin was small: the noisy transient of ``doc/model.rst`` puts the ring's white phase noise 1.1 dB above the model on these circuits, which would make the estimate about 16.0 ps (``random_jitter`` in ``signoff/pending``). The next steps are the loop bandwidth at ss, which moves with the pump code, and the stage tails' white noise, which only a lower gm/I of the tails reaches. All the figures of this section came from an ISF whose kicks sampled only part of the cycle; with kicks over the whole cycle the same circuits give 14.68 ps and the noisy transient lies 0.3 dB above the model in all (next section).

The ISF's kicks sampled a fifth of the cycle
--------------------------------------------

Cause: the model bench planned its 40 kicks 4 + 1/36 cycles apart on the target's period, so that their phases would walk once round the cycle. In the whole ``.ci/run`` of c0bf3ee the kicked ring at ss ran at 621.9 MHz, 0.5 % slow of the 625 MHz plan at the bench's lock level of 1.014 V (the injection bench, whose lock level at ss is 1.036 V, runs the same deck at 625.4 MHz; why the two lock levels differ is listed under ``tuning_reading_settle``). Over four cycles that error takes back most of the 1/36 step, so the 40 kicks fell between 0.29 and 0.50 of the cycle, and the model interpolated the rest of the ISF on a straight line from 3 ps/fC back to 0.8 ps/fC across the other four fifths. The ISF read a mean of 3.4 ps/fC where the sensitivity of a ring node is close to zero on average. The fault ``floor_bypass_in_lock`` showed it: its copy ran at 621.6 MHz, its kicks fell between 0.24 and 0.37, its ISF mean read 1.7 ps/fC, and the model bench stopped on its 6 dB guard for the bias-line correction (7.9 dB) instead of printing a floor-path figure. The two copies' tap waveforms agree within 10 mV, and where their kicks overlap (0.29 to 0.37) their shifts agree within 0.1 ps/fC, at the bench's step of period / 100 and at a quarter of it (design runs of the recorded ISF decks in ``/tmp``, not kept), so the circuit and the step were not the cause.

Fix: kick n now sits 5n cycles after the first plus the n-th point of a base-2 van der Corput sequence, so every few kicks spread over the cycle while the ring runs within about 0.2 % of the planned period (0.54 % slow still leaves 0.11 of it unsampled), and a measurement whose kicks leave more than 0.1 of the cycle unsampled fails. Where the first run leaves such a gap, the bench runs the kicked transient once more with the kicks planned on the period that run measured between its kicks. At ss (run ``k2_model_ss``) the first run left 0.105 unsampled, and the second gave an ISF with a positive lobe of 5.4 ps/fC where tap0 falls, a negative lobe of -4.3 ps/fC where it rises, a mean of 0.13 ps/fC and kicks at the same phase agreeing within 0.03 ps/fC. ``kvco_isf_mhz_per_v`` is 262 MHz/V against 253 before, so the bias-line correction hardly moved (-5.8 dB against -5.5 dB), and ``rj_rms_ps`` is 14.68 ps against 15.66 ps: the stage's own devices, which keep the ISF's figures, lost the flicker that the false mean had up-converted. The fault's copy then printed a floor path of 24.3 ps against 6 ps, and the clean design 4.4 ps. The injection bench at ss (run ``k2_inject_ss``) gives a sideband 0.32 dB from the model's prediction.
