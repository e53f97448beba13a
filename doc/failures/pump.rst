Detector, pump and filter design failures
=========================================

These are the failures met while the detector, pump and filter were designed
with ``benches/blocks/pump_tb.sp``. Each entry gives the symptom, the cause and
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
   The first delay chain used L = 0.5 inverters. It now uses four L = 0.25
   inverters, which give a 630 ps pulse at tt and 830 ps at ss.

Open
----

Net charge per cycle above 2 fC
   With zero offset the pump delivers -3.5 to -4.2 fC a cycle at tt (down
   charge in excess), which moves the lock point by 72 to 91 ps. The likely
   causes are the charge that the cascode source node draws from the output
   each cycle and the unequal drain share of the channel charge of the two
   L = 1 um sources. A shorter reset pulse and a hold for the cascode node
   have not been tried.

Output current rise of 300 to 500 ps
   The switch itself settles the source node with a 46 ps (up) and 18 ps
   (down) time constant at tt, and 61 ps and 25 ps at ss. The output current
   takes 300 to 500 ps to reach 63 % because the drain of each L = 1 um source
   first supplies part of its channel charge.

Source node held at the gate level
   A source node held at its on level would keep the source conducting, so
   each source node is held at its own gate line instead (Vgs = 0). The hold
   charge goes into the decoupled bias line and not into ``vctrl``.

Up current falls off above 1.26 V at ss
   At ss the supply is 1.71 V, so 1.35 V is outside the compliance range. The
   bench still drives 1.35 V at every corner, where ss gives -15 fC a cycle.
