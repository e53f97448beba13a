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

``make crossings`` was run again on 2026-12-23 on the circuits of the ring supply's landing: the resized ring (extracted) on the ring supply's rail, with the rail bench added to the crossing benches. These runs took their operating points with device bypass on, before ``ngspice.with_operating_point`` existed (``doc/failures/loop.rst``), and whether each deck started from a true operating point was not checked. Figures are from the schematic of every block but the ring (output in ``build/crossings/``, not kept).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12

   * - Row
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - osc: range_low (at most 500 MHz)
     - 240.7
     - 344.6
     - 388.5
     - 182.5
   * - osc: range_high (at least 750 MHz)
     - 841.8
     - 1208
     - 934.7
     - 1267
   * - osc: band_overlap (at least 20 %)
     - 59.2
     - 34.8
     - 28.2
     - 71.0
   * - osc: divider_top (errors)
     - 0
     - 0
     - 0
     - 0
   * - phases: phase_spacing (at most 4 degrees)
     - 0.84
     - 0.79
     - 0.63
     - 0.78
   * - pflag: late, early, in phase
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
     - 1, 1, 0
   * - pump: static phase error (ps)
     - 50.1, then the bench failed
     - 9.5
     - 2.5
     - bench failed
   * - pump: reference_spur (at most -35 dBc)
     - **not measured**
     - -56.0
     - -60.0
     - **not measured**
   * - rail: rejection at 5, 20, 50 MHz (at least 12 dB)
     - 21.1, 27.0, 32.5
     - 17.9, 19.7, 27.2
     - 19.2, 22.6, 29.6
     - **not measured**
   * - rail: phase margin (at least 45 degrees)
     - 59.0
     - 56.8
     - 58.1
     - **not measured**
   * - rail: level at ss supply (at least 1.45 V), settle (at most 1 %)
     - 1.474, 0.002
     - 1.497, 0.005
     - 1.493, 0.004
     - **not measured**

Three bench runs gave no figure, and each stands as a finding (``signoff/pending``, ``crossing_bench_failures``):

- pump at ss_cold: the net charge at vctrl 0.45 V still moved by 0.40 fC a cycle after 8 cycles, so the bench stopped; the static phase error before it was 50.1 ps, the largest of any corner or crossing.
- pump at ff_rc_high: the charge or ripple at -127.4 ps of offset still moved after 8 cycles.
- rail at ff_rc_high: band 15 ran at 1269 MHz, faster than the 50 time steps a cycle that the tuning run's step allows, so the bench refused it.
