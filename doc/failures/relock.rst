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

Open
----

vctrl leaks up through the preset switches in standby
   The filter's vctrl rises in standby instead of drooping. The relock bench at
   110 C measured these figures after 100 us of standby:

   ======  ================  ===============  ======================
   Corner  Leakage (nA)      vctrl change     Restart frequency error
   ======  ================  ===============  ======================
   tt      4.4 into vctrl    +9.7 mV          +0.11 %
   ss      0.65 into vctrl   +1.5 mV          -0.09 %
   ff      25.6 into vctrl   +63 mV           +2.2 %
   ======  ================  ===============  ======================

   The budget is 1 nA. The preset divider is unpowered in standby, and its top
   switch (``XMDP``, W = 20) leaks more than its bottom switch (``XMDN``,
   W = 8), so ``vmid`` floats to 1.73 V at tt and 1.79 V at ff. The four
   preset switches are off but see about 0.6 V across them, and they leak from
   ``vmid`` into vctrl and the C1 node. With the whole PLL held in standby at
   its operating point and vctrl forced to 1.147 V, the vctrl current was
   4.4 nA at tt and 25 nA at ff. With ``vmid`` also forced to 1.147 V it fell
   to 35 pA and 32 pA. Turning the hold switch on in standby changed it by 2 %
   at tt and under 1 % at ff, so the hold switch and the pump side are not the
   path.

   The relock row still passes at every corner (0.76, 0.76 and 1.68 us at tt,
   ss and ff). The fix belongs to the filter and has not been tried. You can
   keep ``vmid`` near the held level in standby, or balance the leakage of the
   two divider switches so that ``vmid`` floats near the preset level, and then
   rerun the relock bench at ff.

Pump side of the hold switch is not held at the vctrl level
   The pump side of the open hold switch drifts away from vctrl in standby (to
   1.23 V at tt, 1.05 V at ss and 1.01 V at ff after 100 us, against a vctrl
   of 1.16, 0.98 and 1.14 V). Its operating point in standby is near 0.04 V.
   The hold switch leaks so little that this did not move vctrl measurably,
   but the filter does not yet drive the pump side to the vctrl level as the
   architecture describes.
