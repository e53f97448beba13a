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
     - **bench stopped**
   * - osc: range_high (at least 750 MHz)
     - 936.7
     - 1167.2
     - 1056.5
     - **bench stopped** (band 15 at VDD 1298 MHz)
   * - osc: band_overlap (at least 20 %)
     - 87.8
     - 77.8
     - 75.8
     - **bench stopped**
   * - osc: divider_top (errors)
     - 0
     - 0
     - 0
     - **bench stopped**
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

Two findings stand open in ``signoff/pending``.

At ss_rc_low the low resistance raises the V-to-I current at the bottom of the compliance range, and band 0 cannot go below 555.5 MHz, so the divider setting N = 20 (500 MHz) cannot lock there. ff_hot keeps only 1.2 % below 500 MHz for the same reason. Band 0 must reach lower, for example with a smaller floor current or a longer V-to-I resistor in the lowest bands.

At ff_rc_high the osc bench stopped on its own limit, not on the circuit. Band 0 at the bottom of the compliance range runs so slowly that its 20 ns window holds only five edges, and the bench needs seven for a frequency. The window must grow with the period before this corner can be judged. The pump bench at the same corner found 625 MHz in band 6, so the ring runs there.

The 95 runs took 4404 s of CPU in all, most of it in the pump bench's mismatch samples.
