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
