Controller design failures
==========================

Every figure here comes from the logic bench, which runs the RTL in Icarus around the phase-domain model with the band tables in ``tests/cases/``, or from the model bench on the extracted ring. None is a transistor figure.

A second glitch moved the loop to a worse band
----------------------------------------------

``interior_two_glitches`` locks at N = 25 on the tt table in band 6, forces pflag high until lock drops more than 256 cycles after the release, and does it again 20 cycles after the loop has relocked. The second loss falls within 256 cycles of the release that followed the first, so it is a failed try. The retry then went to the neighbour on the side of the last count that differed from W, and a count of exactly W moved up. The loop relocked in band 7 at 0.615 V, 0.22 V below the preset level and 0.165 V above the bottom of the compliance range, where a temperature drift can lose it again. The target (625 MHz) lies inside the specification's range, so this was taken as a fault of the retry rule, not of the case.

The glitch changes no count, so the side that the retry read was set by the sampling noise of a 32-cycle window. Two changes were simulated with ``nice -n 5 signoff sim signoff/daplaneclock.toml logic --out build/work/logic``.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Retry rule
     - interior_two_glitches
     - Kept
   * - neighbour on the side of the last count other than W (first RTL)
     - relocked in band 7 at 0.615 V, listed miss
     - replaced
   * - the held band again when no count since the release and no search count of the held band differs from W
     - relocked in band 7 at 0.615 V, because band 6 counts 32.05 at preset and a window of 31 or 33 still sets the side
     - no, reverted
   * - a count error is a window two or more away from W, as in the loss rule, and the held band is tried again when there is none
     - relocked in band 6 at 0.830 V, case passes
     - yes

With the kept rule the bench gives 0 failures in 52 cases and 7 listed misses, all band 15 cases outside the specification's range. ``early_losses_are_failed_tries`` now retries band 6 itself and parks with cal_fail after the second early loss, as before. A target beyond band 15 still reaches cal_fail at once, because band 15 counts far below W at preset, and a dead or reversed pump still parks. ``tests/test_model_control.py`` pins the side rule in the model, and the bench compares the model's controller with the RTL in every cycle.

Cold start at ff ended in cal_fail
----------------------------------

CI printed a cold start of 29.44 us at ff against 8.6 and 10.6 us at tt and ss. The model bench's log shows ``no lock within 4000 reference cycles (cal_fail 1); cold_start_us is the run's length``, so the figure is the length of a run that failed, and it passed the 30 us stretch row only by chance. The search picked band 0 and the neighbour retry band 1, and neither locked.

The cause lies in the bench's input, not in the controller or its model. The model bench measured a net switching charge of -357.8 fC a cycle at ff (-0.73 fC at tt, 0.19 fC at ss), while the pump bench gives 0.64 and 0.10 fC at ff and the transistor loop locks at ff with a static phase error of 3.9 ps. In the charge run at ff a current of 11.7 uA leaves vctrl between the pump pulses in the first cycle and decays to 8.4 uA by the sixth, with a time constant of about 0.5 us. That matches R x C1 = 13.75 kOhm x 39.1 pF = 0.54 us, so the filter's C1 was not at the vctrl level when the run started, and its charging through R was read as switching charge. A net charge of -358 fC needs a phase offset near 7 ns, so pflag stays high and lock never comes.

The model's cold start was rerun outside the bench on the ff parameters printed in the CI run's log. With the measured -357.8 fC it ends in cal_fail after 770 cycles (30.8 us) with the rules of the RTL. With the net charge set to -0.7 fC it locks in band 0 after 10.76 us with the old rules and after 11.92 us with the rules of the RTL. The charge run must start C1 at the vctrl level, or settle for several R x C1 before it measures, and the model bench should print no cold start figure for a run that ends in cal_fail.
