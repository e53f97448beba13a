Crossing corners
================

The sign-off corners move transistors, supply, temperature and passives together. Each block's shortest bench was also run once at four crossings of them, outside CI, with ``make crossings`` (``benches/crossings.toml``, mismatch samples left out except where noted). Every figure below comes from the schematic, run on 2026-12-22 on the circuits of this landing.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12

   * - Corner
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - Transistors
     - ss
     - ff
     - ss
     - ff
   * - Supply, temperature
     - 1.71 V, -40 C
     - 1.71 V, 110 C
     - 1.71 V, 110 C
     - 1.89 V, -40 C
   * - Resistors and capacitors
     - high
     - low
     - low
     - high
   * - osc: range_low (at most 500 MHz)
     - 356.3
     - 493.8
     - **555.5, missed**
     - 267.5
   * - osc: range_high (at least 750 MHz)
     - 936.7
     - 1167.2
     - 1056.5
     - 1089.2
   * - osc: band_overlap (at least 20 %)
     - 87.8
     - 77.8
     - 75.8
     - 92.1
   * - osc: divider_top (errors)
     - 0
     - 0
     - 0
     - 0
   * - pump: band for 625 MHz, Kvco (MHz/V)
     - 6, 357
     - 0, 248
     - 0, 194
     - 6, 447
   * - pump: static phase error (ps)
     - 44.0
     - 3.1
     - 8.3
     - 24.8
   * - pump: 20 mismatch samples, worst static phase error (ps)
     - 60.5
     - 24.3
     - 33.9
     - 44.4
   * - pump: reference spur, worst of nominal and 20 samples (dBc)
     - -54.7
     - -53.9
     - -55.6
     - -54.4
   * - pflag: late, early, in phase
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
   * - phases: spacing error (deg)
     - 0.18
     - 0.07
     - 0.12
     - 0.08

One finding stands open in ``signoff/pending``. At ss_rc_low the low resistance raises the V-to-I current at the bottom of the compliance range, and band 0 cannot go below 555.5 MHz, so the divider setting N = 20 (500 MHz) cannot lock there. ff_hot keeps only 1.2 % below 500 MHz for the same reason. Band 0 must reach lower, for example with a smaller floor current or a longer V-to-I resistor.

The first osc run at ff_rc_high stopped on the bench's own limit, not on the circuit. Band 0 at the bottom of the compliance range ran so slowly that its 20 ns window held only five edges, and seven are needed for a frequency. A sweep that meets such a band now runs again with 80 ns windows, and the osc figures above for ff_rc_high come from that second run. Pushing there reaches -0.40 /V in band 0, the worst of any corner run, against the plan's 0.16 /V.

The first 95 runs took 4404 s of CPU in all, most of it in the pump bench's mismatch samples, and the second osc run at ff_rc_high took 686 s.

Drawn ring
----------

Once the ring was drawn and its band legs widened by a quarter, osc was run again at the two crossings that had failed or nearly failed, on the extracted ring (``signoff sim --samples 0 benches/crossings.toml osc --corner ss_rc_low`` and ``--corner ff_hot``). Both now miss range_low, so the finding above still stands and is worse at ff_hot. The other crossings were not run again on the drawn ring.

.. list-table::
   :header-rows: 1

   * - Extracted ring
     - ff_hot
     - ss_rc_low
   * - osc: range_low (at most 500 MHz)
     - **545.5, missed**
     - **512.7, missed**
   * - osc: range_high (at least 750 MHz)
     - 1086.5
     - 879.1
   * - osc: band_overlap (at least 20 %)
     - 75.4
     - 73.2
   * - osc: divider_top (errors)
     - 0
     - 0

The ring was then resized for supply rejection (tails 1.5 times wider and an 8-unit base leg, ``doc/failures/vco.rst``), which also lowers band 0. On that extracted ring, band 0 reaches 401.8 MHz at ff_hot and 409.4 MHz at ss_rc_low, and the top reaches 1108.0 and 914.8 MHz with overlaps of 65.1 and 61.7 %, from the same two commands. Both crossings now hold the range, and the finding is closed. ss_cold and ff_rc_high were not run again on the resized ring.

Rerun on the ring behind the ring supply
----------------------------------------

``make crossings`` was run again on 2026-12-24 on the circuits of commit 793570c: the resized ring (extracted) on the ring supply's rail, the bias block with its beta-multiplier devices at four times their gate area and its 1.8 pF ``pbias`` capacitor, and the rail bench among the crossing benches (ss_cold from ``make crossings``, the other three from the same ``signoff sim`` command run one crossing each, at the same time). Every deck took its operating point from a run without device bypass (``ngspice.with_operating_point``). Figures are from the schematic of every block but the ring (output in ``build/crossings/``, not kept). Every bench gave its figures at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12

   * - Row
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - osc: range_low (at most 500 MHz)
     - 238.8
     - 354.3
     - 392.4
     - 179.8
   * - osc: range_high (at least 750 MHz)
     - 835.9
     - 1214
     - 936.7
     - 1262
   * - osc: band_overlap (at least 20 %)
     - 59.6
     - 32.5
     - 27.6
     - 71.5
   * - osc: divider_top (errors)
     - 0
     - 0
     - 0
     - 0
   * - phases: phase_spacing (at most 4 degrees)
     - 0.83
     - 0.79
     - 0.63
     - 0.79
   * - pflag: late, early, in phase
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
   * - pump: static phase error (ps)
     - 49.4
     - 9.5
     - 1.8
     - 28.3
   * - pump: reference_spur (at most -35 dBc)
     - -58.2
     - -56.8
     - -60.0
     - -56.7
   * - rail: rejection at 5, 20, 50 MHz (at least 12 dB)
     - 21.1, 27.0, 32.5
     - 17.9, 19.6, 27.1
     - 19.2, 22.6, 29.5
     - 21.5, 24.2, 30.3
   * - rail: phase margin (at least 45 degrees)
     - 59.0
     - 56.8
     - 58.1
     - 54.8
   * - rail: level at the top current (at least 1.45 V at the lowest supply), settle (at most 1 %)
     - 1.474, 0.002
     - 1.497, 0.005
     - 1.493, 0.004
     - 1.632, 0.003

The three benches that gave no figure in the run of 2026-12-23 ran through this time. The pump at ss_cold and at ff_rc_high settled within its cycles; this run's decks took their operating points without bypass where the earlier run's did not, and which of the changes since then made the difference was not run apart. At ss_cold its static phase error, 49.4 ps, is still the largest of any corner or crossing. The rail bench at ff_rc_high, where band 15 runs at 1265 MHz, restarted its tuning run on a finer step (``tuning.at_fine_step``). The osc runs took 783 to 1510 s of CPU a crossing.
