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

Pulses delivered 10 to 14 % less charge than the static current
   With the detector inputs 2 ns apart the pump gave 43.3 uA up and 41.9 uA
   down at ss (1.0 V), against 48.0 and 48.4 uA in the operating point, and
   44.7 and 43.9 against 49.3 and 49.8 uA at tt (1.064 V). These figures come
   from schematic runs of ``characterise.pump.charge_deck`` with fdiv in phase,
   2 ns late and 2 ns early, and ``pump_currents`` beside them. The switch
   timing was not the cause, because the 2 ns difference excludes both edges.
   The bias lines were. When a pulse started, the gate charge of the two up
   sources lifted ``vbp`` by 8.5 mV on its 3.6 pF, and ``vbp`` recovers
   through its diode with a time constant of about 25 ns, so the whole pulse
   ran low. At the end of each pulse the hold switches dumped the source
   node's charge into ``vbp`` as well (another 11 mV), which kept the line
   high on average while the pump pulsed. ``vcn``, the cascode gate of the
   down legs, had no decoupling and dipped 100 mV at each down turn-on.

   The attempts, all at icp = 1 on the schematic (ratio is pulsed over static
   current, up and down):

   ==========================================================  ===================  ===================
   Change                                                      tt, 1.064 V          ss, 1.0 V
   ==========================================================  ===================  ===================
   None (starting point)                                       0.906 / 0.881        0.903 / 0.866
   Source nodes held on own lines ``hp``, ``hn``; 1.8 pF       0.933 / 0.977        0.936 / 0.985
   on ``vcn``
   As above, 15 pF of PMOS gate capacitor on ``vbp`` and       0.989 / 0.993        0.983 / 0.989
   7.6 pF of NMOS gate capacitor on ``vbn``
   As above, up switch, leg select and replicas W 15 to 20     0.991 / 0.992        0.987 / 0.990
   As above, hold lines 40 mV past their gate lines (kept)     0.988 / 0.990        0.996 / 0.983
   ==========================================================  ===================  ===================

   Holding the source nodes on their own lines and decoupling the bias lines
   also moved the in-phase net charge at the lock level from -0.74 to
   -1.77 fC at tt, because the down current now rises faster. Widening the up
   switch to W 20, with its leg select and the replica switches in the
   reference branches, brought it back to -0.68 fC at tt and -0.74 fC at ss.
   A hold line at exactly the gate level (XMHPD W 16 beside XMPD) sat 6 mV on
   the conducting side of ``vbp`` and was not kept. Each hold line is a copy
   of its reference diode with about 1.7 kohm under it, 40 mV on the off side
   of its gate line, decoupled with 1.8 pF of MIM and 7.6 pF of gate
   capacitor. With that much capacitance the bias lines can no longer be
   pulled to the rails in standby, so the reference branches now stay on
   there (see the relock failures). The pump bench (``signoff sim
   signoff/daplaneclock.toml pump --corner X``, schematic blocks with the
   extracted ring) gave these figures
   for the final design. The earlier figures in brackets are from the same
   bench before the change at tt, and from the last recorded figures at ss
   and ff.

   ======  ======================  =====================  =====================  ====================
   Corner  Static phase error      Reference spur         Net charge, low end    Net charge, high end
   ======  ======================  =====================  =====================  ====================
   tt      7.0 ps (10.1)           -57.2 dBc (-56.5)      +0.25 fC (-0.16)       -0.89 fC (-0.88)
   ss      0.2 ps (7.7)            -59.0 dBc (-58.2)      +1.59 fC (+1.12)       -1.40 fC (-0.71)
   ff      18.7 ps (5.2)           -56.5 dBc (-55.7)      +1.42 fC (+0.57)       +0.74 fC (+0.06)
   ======  ======================  =====================  =====================  ====================

   The 20 mismatch samples at tt gave 0.4 to 35.3 ps of static phase error
   (27.5 ps at worst before) and a reference spur of -57.9 to -56.6 dBc. The
   wider up switch moves ff the most, and a width between 15 and 20 was not
   tried. The loop run at ss (``signoff sim signoff/daplaneclock.toml loop
   --corner ss``) locked with a static phase error of 5.4 ps (5.0 ps before),
   pulsed currents of 47.6 and 47.5 uA against 48.0 and 48.4 uA static (43.4
   and 41.8 uA pulsed before), a pump charge ratio of 1.004 and a model
   agreement of 4.5 %.

Code currents read low in the design bench
   ``pump_tb.sp`` gave 93 uA at icp = 3 and tt. Two things made it low. The
   bench's own reference, 25 uA into a W 4 / L 1 NMOS mirror, sinks about
   23.8 uA from ``vbp`` (47.6 uA at icp = 1), and the reading, 25 to 35 ns
   after the long up pulse starts, fell while ``vbp`` was still recovering
   from the four sources' gate charge (4 x 23.3 uA at icp = 3). The legs
   themselves were right. With the bias block, the operating point at tt
   (``characterise.pump.pump_currents``, schematic) gave 25.1, 50.2, 75.3 and
   100.4 uA up at 0.45 V and 24.8, 49.6, 74.4 and 99.2 uA up (24.9, 49.8,
   74.7 and 99.6 uA down) at 0.9 V for icp = 0 to 3, so the leg sizes were
   not changed. After the decoupling above, ``make block BENCH=pump
   CORNER=tt`` gave 24.1, 47.8, 71.2 and 94.2 uA up and 24.3, 48.5, 72.5 and
   96.5 uA down for icp = 0 to 3 (93.2 and 92.4 uA at icp = 3 before), and
   ``CORNER=ss`` gave 24.0, 47.7, 71.0 and 93.9 uA up and 24.2, 48.4, 72.4
   and 96.2 uA down. That is the bench's own unit times the code to within
   2.3 %.

Model bench took the static currents
   The model bench handed the model the operating-point currents, while the
   loop bench already measured the charge of 2 ns pulses. The model bench
   now takes the pulsed currents through the loop bench's
   ``pulsed_currents`` and prints the static ones beside them. At ss
   (``signoff sim signoff/daplaneclock.toml model --corner ss``) it gave
   47.75 and 47.67 uA pulsed against 47.98 and 48.38 uA static, a phase
   margin of 63.8 deg, a bandwidth of 1.47 MHz and a standby leakage of
   0.016 nA.

Design bench drove vctrl outside the compliance range
   ``pump_tb.sp`` swept vctrl over 0.45, 0.9, 1.26, 1.35 and 1.44 V at every
   corner, so its ss figures at 1.35 and 1.44 V lay above the 1.26 V end that
   the loop uses. It now reads the corner's supply (``.csparam``) and sweeps
   0.45 V, 0.9 V and VDD - 0.45 V. At tt it gave a static mismatch of
   +0.2, -1.4 and -3.5 % and a net charge of +0.25, -0.36 and -0.96 fC at
   0.45, 0.9 and 1.35 V. At ss it gave a static mismatch of +0.9,
   -1.4 and -3.4 % and a net charge of +1.52, -0.03 and -1.55 fC at 0.45,
   0.9 and 1.26 V, and a preset error of 0.17 mV on vctrl and 1.34 mV on the
   zero node.

Open
----

Disabled legs still pass charge at the high end
   A disabled leg's source node floated between its leg select and its switch.
   Tying that node to the hold line through a W 1 switch when the leg is off
   was simulated and did not help. With icp = 1 at ss, removing the two
   disabled legs from the netlist changes the in-phase net charge by the
   amounts below (schematic runs of ``characterise.pump.net_charge`` on a copy of
   the netlist without them).

   ====================================  ===========  ===========
   Design                                0.45 V       1.26 V
   ====================================  ===========  ===========
   Before this work                      +0.02 fC     -0.73 fC
   80 mV hold offset, tie switches       -0.09 fC     -1.49 fC
   80 mV hold offset, no tie switches    -0.01 fC     -1.63 fC
   Final (40 mV hold offset, no ties)    -0.07 fC     -1.27 fC
   ====================================  ===========  ===========

   The charge is a steady current, not a pulse. At 1.26 V a disabled up leg
   draws 6.8 nA from vctrl all through the cycle. Its source has ``vbp``
   (0.58 V) on its gate, so with vctrl at 1.26 V the drain acts as a source
   0.68 V above the gate, and the device conducts backwards into the parked
   source node. Every leg does the same while it is off, so the tie switches
   were not kept. Before this work the hold charge lifted ``vbp`` by about
   10 mV while the pump pulsed, which hid part of it. Stopping it needs the
   legs' gates, not their source nodes, switched off when a leg is disabled,
   or a higher ``vbp`` (wider sources). Neither was tried.

   The same conduction sets the pump's off current at the ends of the range.
   With icp = 1 at ss the operating point gives -27 nA into vctrl at 1.26 V
   and +17 nA at 0.45 V (-29 and +17 nA before this work), against -0.09 nA
   at 1.0 V. At 17 nA and 48 uA that is 14 ps of static phase error. The
   cause at the low end was not isolated.

Net charge still depends on ``vctrl`` and corner
   The net charge spans -1.40 to +1.59 fC over the compliance range at ss,
   inside the 2 fC budget. The worst case is still at ss and 0.45 V.

Output current rise of 250 to 520 ps
   The output current takes 250 to 520 ps to reach 63 % in ``pump_tb.sp``,
   because the drain of each L = 1 um source first supplies part of its
   channel charge. The reset pulse is still 12 to 14 times the slower switch
   time constant at every corner.

Source node held past its gate level
   A source node held at its on level would keep the source conducting, so
   each source node is held on its own hold line, 40 mV on the off side of
   its gate line. The hold charge goes into that line and not into ``vctrl``
   or the gate lines.

Loop bandwidth over the corners
   The filter is sized for Kvco = 200 MHz/V, and the bands that the loop uses
   give 261, 176 and 341 MHz/V at tt, ss and ff (pump bench). The table gives
   the model's closed-loop bandwidth and phase margin for each pump code, from
   ``model.linear`` with R, C1 and C2 fitted at each corner's lock level
   (``characterise.filter.filter_values``, schematic), those Kvco figures and the
   measured unit current (24.8, 24.1 and 25.9 uA).

   ======  ==================  ==================  ==================  ==================
   Corner  icp = 0             icp = 1             icp = 2             icp = 3
   ======  ==================  ==================  ==================  ==================
   tt      0.98 MHz, 63.1 deg  1.93 MHz, 63.9 deg  2.88 MHz, 60.4 deg  3.73 MHz, 56.6 deg
   ss      0.76 MHz, 63.3 deg  1.50 MHz, 63.7 deg  2.24 MHz, 60.1 deg  2.89 MHz, 56.1 deg
   ff      1.13 MHz, 61.6 deg  2.19 MHz, 64.5 deg  3.31 MHz, 62.2 deg  4.35 MHz, 58.9 deg
   ======  ==================  ==================  ==================  ==================

   Bandwidth follows Icp x Kvco almost linearly here, and the codes step the
   current by a factor of 2 between icp = 0 and 1. The stretch row's window of
   1.2 to 1.8 MHz is a ratio of 1.5, so at tt and ff no code lands in it: tt
   needs 0.62 to 0.93 times the icp = 1 current and ff 0.55 to 0.82 times.
   A per-corner code can't hold the row with 25 uA steps. Steps of 12.5 uA
   would: 37.5 uA gives 1.44 MHz at tt and 1.65 MHz at ff (64.6 and 64.3 deg)
   in the same calculation, and 50 uA holds ss at 1.50 MHz. The controller
   would then have to pick the code from a Kvco estimate, for example from
   the counts at two vctrl levels during the band search, because the band
   alone does not tell the corner. A resized filter alone can't, because
   Kvco spans 1.94 to 1 over the corners. The filter was not resized.
