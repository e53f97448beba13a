Relock design failures
======================

These failures were met while the relock bench was brought up. Each entry gives
the symptom, the cause and the fix. Open items are listed last.

Fixed
-----

Band search refused the ring at ff
   At ff and 110 C the bench stopped with "the ring ran at 995 MHz, faster than
   50 steps a cycle of the tuning run". The search's time step had been sized
   for a ring 1.4 times the 625 MHz target, but band 8 at the preset level ran
   at 995 MHz. The search now takes its step from ``common.step_guess`` for
   band 15 at the preset level, as the supply bench does, so every band that
   the search can visit stays above 50 steps a cycle.

vctrl leaked up through the preset switches in standby
   The filter's vctrl rose in standby instead of drooping. The relock bench at
   110 C measured these figures after 100 us of standby:

   ======  ================  ===============  ======================
   Corner  Leakage (nA)      vctrl change     Restart frequency error
   ======  ================  ===============  ======================
   tt      4.4 into vctrl    +9.7 mV          +0.11 %
   ss      0.65 into vctrl   +1.5 mV          -0.09 %
   ff      25.6 into vctrl   +63 mV           +2.2 %
   ======  ================  ===============  ======================

   The budget is 1 nA. The preset divider is unpowered outside preset, and its
   top switch (``XMDP``, W = 20) leaks more than its bottom switch (``XMDN``,
   W = 8), so ``vmid`` floated to 1.73 V at tt and 1.79 V at ff, and the four
   off preset switches leaked from it into vctrl and the C1 node. With
   ``vmid`` forced to the vctrl level the leakage fell to 35 pA.

   The filter now carries a follower, a five-transistor amplifier in unity
   gain with an lvt input pair and lvt loads. A long-channel PMOS biases it,
   and its tail carries 3.7 to 5.8 uA at 110 C over the corners. Its input
   is vctrl. Its output drives ``vmid`` through a minimum transmission gate
   whenever preset is low, and the pump side of the hold switch through
   another one in standby. Every switch on vctrl then
   sees only the follower's error. The standby operating point at 110 C
   (``characterise.pump.standby_leakage_deck``, schematic, icp = 1, vctrl held)
   gave these currents out of vctrl:

   ======  ===========  ===========  ===============
   Corner  0.45 V       1.15 V       VDD - 0.45 V
   ======  ===========  ===========  ===============
   tt      0.013 nA     0.017 nA     0.018 nA
   ss      0.013 nA     0.017 nA     0.018 nA
   ff      0.012 nA     0.017 nA     0.019 nA
   ======  ===========  ===========  ===============

   Before the change the same deck gave -5.3, -4.4 and -3.9 nA at tt, -0.74,
   -0.59 and -0.55 nA at ss and -31.4, -25.3 and -21.6 nA at ff (negative
   raises vctrl). The follower's output is within 2 mV of vctrl from 1.15 V to
   the top of the range at every corner, and 14 to 43 mV above it at 0.45 V,
   where its tail runs out of headroom. A first version with regular PMOS
   loads stopped 150 mV short of the top of the range, and the lvt loads
   replaced them. Outside standby the follower also keeps ``vmid`` at vctrl,
   so the pump's off current into vctrl at ss and 1.0 V fell from 0.58 nA to
   0.09 nA.

   The relock bench (``signoff sim signoff/daplaneclock.toml relock --corner
   X``, schematic blocks with the extracted ring, 110 C) then gave:

   ======  ============  ===========  =============  ===============  ==========  ==========
   Corner  Leakage       vctrl droop  Pump side at   Restart          Relock      Before
                                      exit (lock)    frequency error
   ======  ============  ===========  =============  ===============  ==========  ==========
   tt      0.017 nA      -0.33 mV     1.171 V        -0.16 %          0.84 us     1.24 us
                                      (1.169 V)
   ss      0.013 nA      -0.17 mV     0.992 V        -0.14 %          0.40 us     0.76 us
                                      (0.990 V)
   ff      0.014 nA      -0.29 mV     0.880 V        -0.12 %          0.28 us     1.60 us
                                      (0.866 V)
   ======  ============  ===========  =============  ===============  ==========  ==========

   The droop is negative because the entry's charge injection lifts vctrl by
   a few tenths of a millivolt, while the leakage is read from the slope over
   the second half of the standby. The lock bit came at 1.48 us at every
   corner. The planted fault ``tests/faults/relock_hold_bypass.patch`` still
   applies, and on a patched copy the relock bench at tt gave 79.3 us, with
   lock not asserted 80.1 us after exit, so the row still catches it.

Pump side of the hold switch floated in standby
   The pump side of the open hold switch drifted away from vctrl in standby
   (to 1.23 V at tt, 1.05 V at ss and 1.01 V at ff after 100 us, against a
   vctrl of 1.16, 0.98 and 1.14 V), and its operating point in standby was
   near 0.04 V. The follower above now drives it to the vctrl level in
   standby, so the hold switch closes at exit with almost no voltage across
   it: 2, 2 and 14 mV at tt, ss and ff in the relock runs above.

Pump bias lines in standby
   The pump used to pull ``vbp`` to VDD and ``vbn`` to ground in standby. Once
   the bias lines carried 19 pF and 11 pF against the pulse shortfall (see the
   pump's failures), ``vbp`` alone would have to move about 1.2 V, or 23 pC,
   on 25 to 39 uA at exit, which is 0.6 to 0.9 us by hand calculation. A
   relock run of that version at ff was stopped before its restart had
   finished, so it gave no figure. The pump's reference branches now stay on
   in standby, while the detector's reset holds every switch open, and the
   relock runs above read the bias lines settled at the second reference
   edge after release. This costs about 125 uA at tt in standby.

Open
----

No relock item is open.
