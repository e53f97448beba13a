Detector, pump and filter design failures
=========================================

These are the failures met while the detector, pump and filter were designed
with ``benches/blocks/pump_tb.sp`` and then checked with the pump bench
(``daplaneclock/benches/pump.py``). Each entry gives the symptom, the cause and
the fix. Open items are listed last.

Fixed
-----

Inline size comments emptied the netlist
   ngspice reported an incomplete netlist because a ``*`` after a device line
   is not a comment. Size reasons are written after ``$`` instead.

Pump current was 2 uA instead of 50 uA
   The standby isolation between ``ibias`` and the reference diode was a PMOS
   with its gate at ground and its source at about 0.58 V, so it never turned
   on. It was replaced by an NMOS driven by the inverted ``stby``.

Down current changed 3 % across the compliance range
   An L = 1 um NMOS source alone gave about 3 % change from 0.45 V to 1.35 V,
   and with the PMOS side the mismatch reached about 5 %. A low-threshold
   cascode (W = 4, L = 0.5) was added to every down leg and to the reference
   branch, which brought the tt mismatch within 2 %.

Hold switches dropped 190 mV at mid rail
   The filter hold gate and the drain-side leg select gates used regular PMOS
   devices, which hardly conduct near 0.9 V. The leg select was moved to the
   rail side of each switch, where it has full gate drive, and the hold gate
   PMOS became a low-threshold device.

Slow current rise through the leg select gates
   Selecting legs by switching their gate lines put a few kilohm in series with
   each gate, so the source swing coupled into a soft gate node and the current
   settled over several hundred picoseconds. All legs now share the stiff
   ``vbp`` and ``vbn`` lines, each with 3.6 pF of MIM decoupling.

Start-up pulse spoiled the first measures
   The operating point left both detector flops set, so the bench saw one
   reset pulse near 1 ns. The bench now holds ``rst`` high for the first 3 ns,
   as ``div_rst`` does in the PLL.

Reset pulse of 1.15 ns
   The first delay chain used L = 0.5 inverters. Four L = 0.25 inverters then
   gave 630 ps at tt and 830 ps at ss. The chain now has two of them, see the
   net charge entry below.

Net charge per cycle of -3.5 to -4.2 fC
   The up source current started about 150 ps later than the down current,
   because the W = 8 rail switches charged the up source node (about 100 fF)
   with a 46 ps time constant and the source only conducts in the last 0.3 V
   of that swing. The attempts, at icp = 1 and zero offset, were:

   ===================================================  ==========================  ==========================
   Change                                               tt, 0.45 / 0.9 / 1.35 V     ss, 0.45 / 0.9 / 1.26 V
   ===================================================  ==========================  ==========================
   None (starting point)                                -3.5 / -3.7 / -4.2 fC       not run
   Up switch and leg select W 8 to 16                   -0.8 / -1.1 / -1.6 fC (1)   not run
   Up switch and leg select W 24                        -0.1 / -0.4 / -0.9 fC (1)   +1.9 / +1.3 / +0.2 fC (1)
   W 24, reset chain four to two stages                 -0.5 / -0.8 / -1.3 fC (1)   +1.4 / +0.7 / -0.2 fC (1)
   W 16, reset chain removed (290 ps)                   -1.8 / -2.1 / -2.4 fC (1)   -0.9 / -1.7 / -3.2 fC (1)
   W 16, 0.9 pF MIM on ``vcn``                          -1.3 / -1.8 / -2.2 fC (1)   -0.4 / -1.4 / -2.8 fC (1)
   W 20, two stages, 6/12 output drivers                 0.0 / -0.3 / -0.8 fC       +1.7 / +1.0 / -0.1 fC
   W 19, two stages, 6/12 output drivers                -0.2 / -0.5 / -1.0 fC       +1.4 / +0.7 / -0.4 fC
   ===================================================  ==========================  ==========================

   (1) Pump output held directly, without the filter hold switch. That
   reads 0.1 to 0.4 fC more positive than ``pump_tb.sp``.

   The up switch width was later reduced to 15 um together with the down
   pulse fix below, and the net charge is now measured by the pump bench.

   The replica switches in the reference branches follow the up switch width,
   so the static currents stay matched. The wider ``pfd_drive`` keeps the
   ``upb`` edges sharp with the larger gate load. A shorter reset pulse did not
   help on its own, because the up plateau current is a few microamps above
   the down plateau current while the bias lines are disturbed, and that
   charge offsets the late up edge. The ``vcn`` capacitor made the result more
   negative and was removed.

Down pulse 38 ps wider than the up pulse
   The ``dnb`` hold driver was a small inverter while ``upb`` had the wide
   ``pfd_drive``, so ``qd`` and ``qu`` carried different loads, and at tt the
   ``dn`` pulse was 498 ps wide against 460 ps for ``upb``. ``dnb`` now has the
   same ``pfd_drive`` as ``upb``, and ``dn`` is driven through
   ``pfd_predrive``, whose PMOS is 2.2 times the NMOS. The up switch, its leg
   select and their replicas in the reference branches went from W 19 to
   W 15 with this change. The pump bench gave the figures below at icp = 1,
   with the inputs in phase. The pulses are taken at the ``vctrl`` level for
   625 MHz and the net charge at each end of the compliance range.

   ======  ============  ==========  ==========  ===================  ====================
   Corner  Range ends    ``upb``     ``dn``      Net charge, low end  Net charge, high end
   ======  ============  ==========  ==========  ===================  ====================
   tt      0.45, 1.35 V  472 ps      481 ps      -0.15 fC             -0.86 fC
   ss      0.45, 1.26 V  635 ps      634 ps      +1.12 fC             -0.71 fC
   ff      0.45, 1.44 V  373 ps      365 ps      +0.57 fC             +0.06 fC
   ======  ============  ==========  ==========  ===================  ====================

Open
----

Net charge still depends on ``vctrl`` and corner
   The net charge spans -0.86 to +1.12 fC over the compliance range and the
   three corners, inside the 2 fC budget, with the worst case at ss and
   0.45 V. The static phase error is measured at the 625 MHz level of
   ``vctrl``, where it is 9.7 ps at tt, 7.7 ps at ss and 5.2 ps at ff. Two
   seeded mismatch samples at tt gave 9.5 and 1.3 ps. The full 20-sample
   run has not been made.

Disabled legs leak charge at ss
   When a leg is off, the node between its leg select and its switch floats.
   Every pulse charges that node through the source, and it leaks away
   through the off select device. At ss and icp = 1 (with W 16 up switches) a
   disabled down leg carried about 0.6 fC a cycle at 0.45 V, and a disabled up
   leg 0.2 fC at 1.26 V. Tying the floating node to the bias line when the leg
   is off should stop this. It was not simulated. Removing the two down leaks
   would add about 1.2 fC at ss, 0.45 V, so the up switch width must be
   retuned with it.

Output current rise of 250 to 520 ps
   The pump bench measures the source node time constant at 39 ps (up) and
   18 ps (down) at tt, and 47 ps and 27 ps at ss. The output current takes
   250 to 520 ps to reach 63 % in ``pump_tb.sp``, because the drain of each
   L = 1 um source first supplies part of its channel charge. The reset pulse
   is still 12 to 14 times the slower time constant at every corner.

Source node held at the gate level
   A source node held at its on level would keep the source conducting, so
   each source node is held at its own gate line instead (Vgs = 0). The hold
   charge goes into the decoupled bias line and not into ``vctrl``.

Up current falls off above 1.26 V at ss
   At ss the supply is 1.71 V, so 1.35 V is outside the compliance range.
   ``pump_tb.sp`` still drives 1.35 V at every corner, where ss gives -15 fC a
   cycle. The pump bench takes the high end as VDD - 0.45 V at each corner.
