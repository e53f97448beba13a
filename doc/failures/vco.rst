Oscillator core design failures
===============================

These are the failures met while the V-to-I (``circuits/vtoi.spice``) and the
band-switched ring (``circuits/ring.spice``) were designed with
``benches/blocks/vco_tb.sp``. Each entry gives the symptom, the cause and the
fix. Open items are listed last.

Fixed
-----

Inline size comments emptied the netlist
   A ``*`` after a device line is not a comment in ngspice, so the first deck
   failed with an unknown parameter. Size reasons are written after ``$``.

No control voltage could reach the diode
   The V-to-I drain was left on a private net in the first cut, so ``vctrl``
   changed nothing. The drain now sits on ``vbp``.

PMOS diode left no headroom
   A regular ``pfet_01v8`` diode needed 1.15 V of source-gate voltage at
   50 uA, which put ``vbp`` below the level that keeps the V-to-I device
   saturated at ss. The diode, the vbn mirror and every PMOS starving leg are
   ``pfet_01v8_lvt`` devices now (0.6 V to 0.7 V at the same current).

Floor current was cut by its own switch
   The standby switch in the floor path was a regular PMOS with its source
   near 1 V, so it hardly conducted and the floor node fell to 0.23 V. It was
   replaced by an NMOS driven by the inverted ``stby``.

Frequencies drifted through the measurement window
   The PMOS starving gates load ``vbp`` with about 1.2 pF. With 35 uA in the
   diode, the bias took more than 10 ns to settle after standby, so every early
   frequency was low by up to 30 %. The floor is now scaled by four inside the
   V-to-I (about 115 uA in the diode), the bench parks only the ring for
   0.3 ns and leaves the V-to-I running, and each period is measured after
   7 ns. The remaining error is about 0.2 %.

Upper bands hardly moved
   With regular-threshold inverter PMOS devices, the ring was limited by the
   inverters in the upper bands, so band 15 ran only 1.37 times faster than
   band 0 for 2.6 times the current. The inverter devices are low-threshold
   now and the base leg was cut from 9.4 to 2.2 units.

Supply-tracking share doubled the pushing
   A poly resistor from ``vbp`` to ground, which makes the diode current grow
   with VDD, gave +430 MHz/V at 625 MHz. At constant current this ring does
   not push at -f/VDD. Its lower bands push negative and its upper bands push
   positive, so a current share that grows with VDD only helps band 0. The
   resistor was removed. A PMOS injector that lowers the diode current with VDD
   was also tried. It moved every band by the same amount and was removed too.

Band 0 ran too fast with the real bias
   The first pass was sized with a 10 uA bench floor. The constant-gm bias
   sinks 25 uA at tt, so band 0 at ``vctrl`` = 0.45 V ran at 589 MHz on the
   oscillator bench. The starving legs sat in triode (``sp0`` at 1.62 V,
   ``vbp`` 0.86 V below VDD), so halving the leg widths moved the frequency
   by less than the current. Two changes fixed it. The PMOS diode was widened
   to 28 um and the NMOS diode cut to 3.9 um, which lowers the leg overdrive and
   matches the PMOS and NMOS leg currents (3.8 and 8.3 uA per um at tt). The
   base leg was cut to 12 units of 1.1 um, which puts band 0 at 314 MHz.

Idle band legs loaded the virtual rails
   With each band switch at the rail, an idle leg stayed on through its
   gate and hung its drain and the switch junction on ``sp`` and ``sn``.
   That capacitance acts as a local reservoir, so band 0 ran faster with
   wider unit legs even though they carried no current (590 MHz with 2.0 um
   units against 484 MHz with 1.6 um units). The switch now sits between the
   leg and the stage. Band 0 then follows the base leg alone and band 15 at
   ss rose from 822 MHz to 989 MHz.

Control-block comparisons were written to a file
   ``let x = (a > b)`` is an output redirection in ngspice. The bench uses
   ``gt``.

Half-supply divider showed up as standby current
   The 200 kohm threshold divider sat on the core supply and read as 9 uA in
   standby. It moved to the tap-load supply.

Attempts in the second pass
---------------------------

The figures below come from the oscillator bench deck (real bias, phase
buffers, feed inverters and dummies), run one point at a time in a scratch
folder. The first row is the first-pass design with the real bias.

=====================================================  ========  ========  ==========  ==================
Design                                                 f_min tt  f_min ss  f_max ss    pushing 0/8/15 tt
=====================================================  ========  ========  ==========  ==================
First pass, real bias                                  589       539       1016        -8/+149/+256
Diodes 28/3.9 um, base 5 units of 1.6 um               484       511       822         not run
Same, switches at the stage                            no osc.   no osc.   1067        not run
Switches at the stage, base 12 units of 1.1 um         314       331       989         -165/+429/+825
Same, plus a PMOS injector that grows with VDD         not run   not run   not run     -208/not run/+826
=====================================================  ========  ========  ==========  ==================

The injector (``pfet_01v8`` 0.42/1.0 um from VDD into ``vbp``, gate at ground)
lowers the diode current as VDD rises. It made band 0 worse and left band 15
unchanged, because band 15 is limited by the inverters rather than by the leg
current. It was not kept.

Final figures
-------------

The oscillator bench gave these figures for the final design.

=========================  ==========  ==========  ==========
Figure                     tt          ss          ff
=========================  ==========  ==========  ==========
f_min (MHz)                313.6       329.6       273.4
f_max (MHz)                1291.3      986.7       1662.1
Overlap minimum (%)        56.6        48.8        10.0
Pushing band 0 (MHz/V)     -165.4      not kept    -205.7
Pushing band 8 (MHz/V)     +431.1      not kept    +320.6
Pushing band 15 (MHz/V)    +827.7      not kept    +1139.5
Divider errors             0           0           0
=========================  ==========  ==========  ==========

The ss pushing figures were printed but the log was replaced by the next
corner's run before it was read. Band 4 holds 625 MHz at tt and spans 551 to
737 MHz (207 MHz/V over the compliance range).

Open
----

Supply pushing in the upper bands
   The final design pushes -165, +431 and +828 MHz/V in bands 0, 8 and 15 at
   tt, far beyond the 100 MHz/V target. Band 15 is nearly inverter-limited,
   so no current share, whether common or band-dependent, reaches it. A
   supply-tracking share is not fitted. The remaining options are a base-leg
   share that grows with VDD for band 0 (an own PMOS diode in the ring fed
   by a poly resistor) together with less supply dependence in the inverters
   of the upper bands, for example by keeping the top band further from the
   unstarved limit or by regulating the ring supply.

Band overlap at ff
   At ff the bands above 1.2 GHz crowd together because the ring is close to
   its unstarved limit there. The overlap of bands 14 and 15 is 10 %, below
   the 20 % limit, and bands 10 to 13 sit between 12 % and 22 %. The lower
   bands overlap by 44 % or more at every corner. Narrower unit legs would
   lower the top bands at ff. The ss top (987 MHz) leaves room for this.

Random jitter not estimated
   No noise analysis was run on this block.
