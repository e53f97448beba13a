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

Band switches and idle legs charged the virtual rails
   In the second-pass ring every band switch hung its junction and, when on,
   its channel on ``sp`` and ``sn``. Between edges these nodes charged to the
   rail and then dumped their charge into the output, which jumped to about
   1 V before the leg current took over. The jump grows with VDD, so the upper
   bands pushed positive and behaved as if unstarved. Stronger inverters and
   narrower units alone did not cure it (attempts A to D below). The band legs
   now feed two local bias diodes inside the ring (``vbp_ring`` and
   ``vbn_ring``), and each stage has a single starving device a side.
   Each leg's switch now sits between the leg's drain and its local diode
   rather than at the leg's source, which is harmless because the band code
   is static and no stage edge reaches that node.
   The worst overlap at ff rose from 10 % to 86 %, and the pushing of bands
   0, 8 and 15 at tt fell from -165, +431 and +828 MHz/V to -90, -7 and
   +86 MHz/V.

Local PMOS diode ran in deep overdrive
   With the stage legs 1.6 times the local diodes (attempt F), the PMOS local
   diode carried 340 uA at 5 um and sat 0.7 V past saturation, so the stage
   legs ran in triode. The PMOS stage legs and their diode are 36 um wide now.

NMOS unit leg below the model range
   A 0.34 um NMOS unit leg made ngspice stop with ``could not find a valid
   modelname``, because the ``nfet_01v8`` bins start at 0.36 um. Keep every
   NMOS at 0.42 um or wider.

Lumped tap loads ran the design bench slow
   With a capacitor standing in for the phase buffer and the feed inverter
   beyond their first stage, ``vco_tb.sp`` ran the ring about 20 % slower than
   the oscillator bench (1051 MHz against 1291 MHz in band 15). The bench now
   loads every tap with the real ``phase_buffer`` into 200 fF and a
   ``feed_inverter`` into ``feed_dummy``, on their own supply.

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

Second-pass figures
-------------------

The oscillator bench gave these figures for the second-pass design.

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

Attempts in the third pass
--------------------------

Each point below is one run of the oscillator bench deck (real bias, phase
buffers, feed inverters and dummies) on a trial netlist, at vctrl 0.45 V and
VDD - 0.45 V for the range and at 0.9 V for pushing. Units are in um (PMOS,
NMOS), f_b15 is band 15 at VDD - 0.45 V, "n.r." was not run and "slow" ran
below 200 MHz, too slow for the bench's window.

======================================================================  =========  =========  =========  ===================
Design                                                                  f_min tt   f_b15 tt   f_b15 ss   pushing 0/8/15 tt
======================================================================  =========  =========  =========  ===================
A. Second pass, inverters 8/4                                           below 200  981        n.r.       slow/-263/+528
C. Inverters 6/3, units 0.6/0.42                                        271        1088       n.r.       -31/+206/+594
D. Inverters 8/4, units 0.6/0.42                                        below 200  902        n.r.       slow/+66/+367
E. Local bias diodes, stage legs 8/4, inverters 4/2                     262        678        n.r.       -51/-6/+48
F. E with local diodes 5/2.5                                            418        917        711        -5/+109/+226
G. Units 1.65/0.75, stage legs 12/6, inverters 6/3                      306        788        656        -65/n.r./+47
H. G with inverters 4/2                                                 404        942        754        -30/n.r./+175
I. H with PMOS stage legs 24                                            431        1014       816        -41/n.r./+181
J. I with inverters 8/4                                                 n.r.       n.r.       612        -84/n.r./-28
K. Units 2.15/0.98, stage legs 31/8, inverters 6/3                      n.r.       n.r.       873        -75/n.r./+133
L. Units 2.5/1.13, stage legs 36/9, inverters 8/4                       404        1028       856        -93/-12/+79
M. L with the supply-tracking share (final)                             408        1032       858        -90/-7/+86
======================================================================  =========  =========  =========  ===================

Attempt B (units 0.75/0.34) did not run, see above. Stronger inverters make
the pushing more uniform but load the taps, so every step up in inverter size
needed about 1.5 times the band current to hold the top frequency.

The ring pushes between -0.35 f/VDD (band 0) and +0.18 f/VDD (band 15) at tt,
not at -f/VDD. The legs gain current with VDD through channel-length
modulation and the remaining charge sharing on ``sp`` and ``sn`` adds a
little more in the upper bands. A share that gives dI/I = dVDD/VDD would
therefore push every band by about +0.9 f/VDD, far beyond the limit. The
share resistor (``XRS``, 0.35 by 117 um of ``res_xhigh_po`` from ``vbp`` to
ground, switched off in standby) is sized to balance bands 0 and 15 instead,
and carries about 1 % of the diode current.

Third-pass figures
------------------

The oscillator bench gave these figures for the third-pass design (attempt M).

=========================  ==========  ==========  ==========
Figure                     tt          ss          ff
=========================  ==========  ==========  ==========
f_min (MHz)                408.0       405.2       382.0
f_max (MHz)                1032.2      858.5       1199.0
Overlap minimum (%)        81.3        74.7        86.3
Kvco band 5 (MHz/V)        214.2       148.5       290.7
Kvco band 7 (MHz/V)        226.3       153.7       312.8
Pushing band 0 (MHz/V)     -90.0       -32.9       -134.5
Pushing band 8 (MHz/V)     -6.8        +70.8       -90.7
Pushing band 15 (MHz/V)    +85.8       +171.3      -18.3
Divider errors             0           0           0
=========================  ==========  ==========  ==========

Kvco is the slope over the compliance range (0.45 V to VDD - 0.45 V). Band
5 holds 625 MHz at mid-range at tt and band 7 does so at ss.

The design bench ``vco_tb.sp`` gave these figures for the same design. Its
range and pushing figures agree with the oscillator bench to within 1 %.
Saturation margins are taken in band 15 with vctrl at VDD - 0.45 V, and
power is the core supply (ring and V-to-I) with the tap loads on their own
supply.

================================================  ==========  ==========
Figure                                            tt          ss
================================================  ==========  ==========
Band that holds 625 MHz at vctrl VDD/2            5           7
Kvco at 625 MHz, VDD/2 +- 0.1 V (MHz/V)           264         185
Power at 625 MHz (mW)                             1.78        1.70
Power in band 15 at VDD/2 (mW)                    2.45        2.16
Saturation margin, V-to-I device (V)              0.347       0.317
Saturation margin, vbn mirror (V)                 0.642       0.524
Saturation margin, floor copy (V)                 0.622       0.485
Saturation margin, PMOS band base leg (V)         0.522       0.403
Saturation margin, NMOS band base leg (V)         0.601       0.464
Local PMOS diode current and Vdsat (uA, V)        553, 0.48   523, 0.55
Local NMOS diode current and Vdsat (uA, V)        379, 0.22   335, 0.27
Standby current (uA)                              0.003       0.051
================================================  ==========  ==========

Note that the local Kvco at 625 MHz in tt (264 MHz/V) is above the 250 MHz/V
aim, while the slope over the whole compliance range in the same bands is 214
to 231 MHz/V. The tuning curve bends upward, so the slope is lowest near
vctrl = 0.45 V.

Fixed in the fourth pass
------------------------

Top band short of the layout allowance at ss
   Band 15 reached 858 MHz at ss on the schematic. A drawn ring runs slower
   than its schematic, so the schematic must reach 900 MHz at ss (750 MHz over
   an assumed 0.85) until the extracted ring gives the true factor. The PMOS
   stage tails and their local diode (``XPT0`` to ``XPT4`` and ``XPD`` in
   ``ring.spice``) were widened from 36 to 54 um for headroom at ss, the V-to-I
   input device (``XNV``) is now a low-threshold device, and its degeneration
   resistor was shortened from 14 to 12 um. Band 15 now reaches 933 MHz at ss
   with vctrl at VDD - 0.45 V.

Preset level near the knee of the tuning curves
   Equal divider arms put the preset vctrl at 0.84 V at tt, 0.17 V above the
   knee of the first loop's tuning curves and 0.5 V below the top of the
   compliance range. A band picked at the preset level then had little room
   downward when the chip cooled. The divider arms in ``filter.spice``
   (``XRDT`` and ``XRDB``) are now 4.2 and 9.8 um long, which gives 1.068 V at
   tt (0.59 VDD), 1.114 V at -40 C and 1.89 V, and 1.029 V at 110 C and
   1.71 V. With the low-threshold V-to-I the curves at tt are flat below about
   0.65 V at both extremes, so the linear span runs from 0.65 V to 1.44 V when
   cold and to 1.26 V when hot. The preset lies about 0.07 V above the middle
   of each. The hot curves start higher and rise more slowly than the cold
   ones, and the two cross near 1.2 V, so a band keeps most of its range over
   temperature.

Fourth-pass figures
-------------------

The oscillator bench gave these figures for the fourth-pass design. The range
is taken over vctrl from 0.45 V to VDD - 0.45 V, pushing at vctrl 0.9 V, and
the top frequency in band 15 with vctrl at VDD.
The tuning curves at tt and ss are plotted in ``plots/tuning_tt.png`` and
``plots/tuning_ss.png`` (``tools/plot_tuning.py``).

===============================  ==========  ==========  ==========
Figure                           tt          ss          ff
===============================  ==========  ==========  ==========
f_min (MHz)                      429.5       426.4       400.0
f_max (MHz)                      1147.4      932.7       1370.7
Top frequency (MHz)              1273.0      1007.0      1568.9
Overlap minimum (%)              85.6        80.1        89.9
Kvco band 0 (MHz/V)              239         171         312
Kvco band 15 (MHz/V)             342         210         517
Worst pushing (/V)               -0.192      +0.226      -0.307
Band of the worst pushing        0           15          0
Divider errors                   0           0           0
Bench CPU (s)                    537         398         599
===============================  ==========  ==========  ==========

Pushing is printed as the slope of frequency against supply (1.71 V and
1.89 V) divided by the mean frequency, per volt. The least-squares slope
through three equally spaced supplies does not depend on the middle one, so
the bench runs only the two ends. Two runs at each of ss and ff, whose time
steps differed by up to 0.1 %, gave band frequencies up to 0.15 % apart and
pushing up to 0.012 /V apart, so read the figures to about 0.01 /V. The
figures for every band are:

====  ========  ========  ========
Band  tt (/V)   ss (/V)   ff (/V)
====  ========  ========  ========
0     -0.192    -0.070    -0.307
1     -0.169    -0.051    -0.283
2     -0.139    -0.022    -0.250
3     -0.114    +0.003    -0.238
4     -0.079    +0.036    -0.200
5     -0.057    +0.056    -0.175
6     -0.037    +0.077    -0.152
7     -0.016    +0.093    -0.137
8     +0.013    +0.120    -0.110
9     +0.032    +0.139    -0.093
10    +0.054    +0.150    -0.074
11    +0.067    +0.168    -0.057
12    +0.083    +0.184    -0.036
13    +0.093    +0.196    -0.018
14    +0.108    +0.214    -0.004
15    +0.120    +0.226    +0.010
====  ========  ========  ========

The drift bench picks a band at the preset level at one temperature and
supply extreme, with the controller's binary search and a count window of 32
reference cycles, and measures at the other extreme the range of every band
that a one-count error could have picked. Its first recorded run gave:

==============================  ==========  ==========  ==========
Figure                          tt          ss          ff
==============================  ==========  ==========  ==========
Preset level, cold (V)          1.114       1.121       1.090
Preset level, hot (V)           1.029       1.033       1.026
Band picked cold (candidates)   2 (2, 3)    4 (4)       1 (1)
Band picked hot (candidates)    2 (2)       3 (3, 4)    0 (0, 1)
Margin, picked cold (%)         9.7         10.2        14.3
Margin, picked hot (%)          17.5        12.5        13.5
drift_margin_pct                9.7         10.2        13.5
Bench CPU (s)                   63          54          41
==============================  ==========  ==========  ==========

A count window of 32 cycles is enough, so the controller can keep it. Every
margin is limited by the top of the held band's range, with 15 % to 36 % left
below the target, so a slightly lower preset level would balance the two
ends.

Supply jitter on the drawn ring
-------------------------------

On the extracted ring the supply bench gave 77.8 ps at ss, 42.9 ps at ff and
19.6 ps at tt, against 40 ps. Each attempt a1 to a7 below changed the ring's
sizes, was redrawn with ``layout/ring.py`` into a scratch GDS and run on the
extracted netlist with the supply bench at ss and ff::

   nice -n 5 signoff sim build/work/NAME/daplaneclock.toml supply --corner ss --out build/work/supply_ss_NAME

The scratch configuration differs from ``signoff/daplaneclock.toml`` only in
the path of the GDS (and for v1 in the path of the schematics). Each figure is the bench's jitter_pp_ps from the
extracted ring, with the band that the search picked in parentheses. A dash
was not run, and a run stopped early gives only its first settings.

======  ==========  ==========  ==========  ==========  ==========  ==========
Design  ss N = 20   ss N = 25   ss N = 30   ff N = 20   ff N = 25   ff N = 30
======  ==========  ==========  ==========  ==========  ==========  ==========
Landed  31.0 (1)    53.0 (6)    77.8 (13)   42.9 (0)    36.8 (0)    24.6 (3)
a1      no figure   no figure   no figure   \-          \-          \-
a2      24.1 (0)    41.3 (3)    61.7 (9)    49.0 (0)    stopped     stopped
a3      12.7 (3)    31.2 (9)    50.8 (15)   63.9 (0)    stopped     stopped
a4      11.7 (0)    24.3 (1)    43.7 (5)    \-          \-          \-
a5      \-          \-          \-          75.4 (1)    64.6 (3)    52.4 (5)
a6      no figure   no figure   no figure   \-          \-          \-
a7      20.9 (3)    42.7 (8)    61.5 (13)   59.1 (1)    46.1 (3)    31.6 (6)
v1      25.2 (3)    45.4 (7)    64.3 (12)   53.1 (0)    37.5 (3)    25.4 (6)
======  ==========  ==========  ==========  ==========  ==========  ==========

The landed ring has PMOS and NMOS tails (with their local diodes) of 54 and
9 um, inverters of 8 and 4 um, leg units of 3.13 and 1.41 um and a base leg
of 12 units. The attempts changed these sizes:

- a1: inverters 12 and 6 um.
- a2: tails 81 and 13.5 um.
- a3: a2 with inverters 12 and 6 um.
- a4: tails 108 and 18 um, inverters 12 and 6 um, leg units and switches
  1.5 times wider.
- a5: a4 with a base leg of 8 units.
- a6: every ring device twice as wide, base leg of 8 units.
- a7: a2 with a base leg of 8 units, kept.
- v1: a7 with the V-to-I's supply-tracking resistor (``XRS`` in
  ``vtoi.spice``) cut from 117 to 12 um (about 70 kohm), so that its share
  of the diode current grows about tenfold. It ran with the schematics
  copied into ``build/work/v1/circuits`` and was reverted.

Stronger inverters alone (a1) load the taps, so band 15 at ss fell below
750 MHz. Wider tails (a2) lower the tails' saturation voltage at ss, and the
ring then reaches 750 MHz in band 9 rather than band 13. Stronger inverters
on wider tails (a3) and more current in the legs (a4) make the ring more
starved at ss and lower its figure there, but the same change pushes ff
further negative (a5). In a6 the benches' finger joining stopped on an
extracted perimeter written as ``1.06744k``, so no figure was obtained.
The larger supply-tracking share (v1) lowered ff by 6.0 ps and raised ss by
2.8 ps. It shifts the pushing of both corners upward and leaves their spread,
and a share a little smaller than a7's would balance them near 60 ps. a7
keeps the tails of a2 and cuts the base leg from 12 to 8 units, so that band
0 reaches lower at the hot crossings. It was kept because it lowers the
worst figure from 77.8 ps to 61.5 ps while the range rows still hold. At tt
its figure rose from 19.6 ps to 30.5 ps, because N = 20 now runs in band 2,
where the ring pushes at -0.17 /V.

The kept ring gave these figures on the extracted netlist (``signoff sim
signoff/daplaneclock.toml osc --corner C --samples 0`` and ``supply --corner
C``). Pushing is the static figure at vctrl 0.9 V.

=============================  ==========  ==========  ==========
Figure                         tt          ss          ff
=============================  ==========  ==========  ==========
f_min (MHz)                    320.4       311.3       317.9
f_max (MHz)                    1039.3      824.3       1291.0
Top frequency (MHz)            1136.2      879.5       1446.5
Overlap minimum (%)            76.2        67.5        82.5
Kvco band 0 (MHz/V)            176         130         228
Kvco band 15 (MHz/V)           273         163         424
Pushing band 0 (/V)            -0.283      -0.182      -0.351
Pushing band 15 (/V)           +0.197      +0.294      +0.104
Divider errors                 0           0           0
Supply jitter N = 20 (ps)      30.5 (2)    20.9 (3)    59.1 (1)
Supply jitter N = 25 (ps)      13.5 (5)    42.7 (8)    46.1 (3)
Supply jitter N = 30 (ps)      12.9 (8)    61.5 (13)   31.6 (6)
=============================  ==========  ==========  ==========

The kept ring also holds the other rows that the change could move:

- drift_margin is 8.0 % at ss (``signoff sim signoff/daplaneclock.toml drift
  --corner ss --samples 0``).
- ``signoff run signoff/daplaneclock_ring.toml`` ends SIGNOFF PASS (DRC, LVS,
  extraction, the fault ring_leg_contact, and ring_range_high at 1039.4,
  824.7 and 1290.9 MHz at tt, ss and ff).
- At the hot crossings band 0 now reaches 409.4 MHz at ss_rc_low and
  401.8 MHz at ff_hot, against 512.7 and 545.5 MHz before
  (``signoff sim --samples 0 benches/crossings.toml osc --corner ss_rc_low``
  and ``--corner ff_hot``). The top of the range is 914.8 and 1108.0 MHz, with
  61.7 % and 65.1 % overlap.

Why 40 ps is out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~

For a 10 mV, 20 MHz ripple the time interval error is 159 ps for each 1 /V
of pushing relative to frequency, so 40 ps allows 0.25 /V. The bench's
figures divided by 159 ps give the pushing that the ring shows at 20 MHz:

===============================  ===========  ===========  ==========
Design                           ss, 750 MHz  ff, 500 MHz  Spread
===============================  ===========  ===========  ==========
Landed                           +0.49 /V     -0.27 /V     0.76 /V
a7 (kept)                        +0.39 /V     -0.37 /V     0.76 /V
v1                               +0.40 /V     -0.33 /V     0.74 /V
a4 and a5                        +0.27 /V     -0.47 /V     0.75 /V
===============================  ===========  ===========  ==========

The signs come from the oscillator bench's static pushing at vctrl 0.9 V on
the kept ring, which is +0.260 /V in band 13 at ss and -0.314 /V in band 1
at ff (``signoff sim signoff/daplaneclock.toml osc --corner ss --samples 0``
and ``--corner ff``). The slow, hot ring at 750 MHz
works close to its inverters' limit and speeds up with VDD, while the fast,
cold ring at 500 MHz is fully starved and slows down with VDD. Every sizing
moved both ends by the same amount in the same direction, so the spread of
about 0.75 /V stayed, against 0.5 /V that 40 ps allows even when both ends
are centred. A supply-tracking share in the V-to-I also shifts both ends
together (v1, and the second and third passes above), so the best that sizes
and a common share can reach is about 0.75 / 2 x 159 = 60 ps, which a7 already
gives. The band-to-band slope of pushing (0.3 /V on the landed ring and 0.46 to
0.48 /V on the kept one, band 0 to band 15 at each corner) would need
compensation per band on top of that, and the V-to-I has no band input.

Meeting 40 ps therefore needs a ring supply that is cleaner than VDD. With
the kept ring, the ripple that reaches the ring must be at most
10 mV x 40 / 61.5 = 6.5 mV at 20 MHz, so a regulated or filtered ring supply
with at least 4 dB of rejection at 20 MHz (6 dB for margin) at every corner
is needed. That is a new block and an architecture change, which needs its
own review before design work.

Resized for the ring's rail
---------------------------

A regulator will feed the five stages, their local PMOS diode (``XPD``) and
the PMOS park devices from a rail ``vring``, at least 1.45 V when VDD is
1.71 V (ss) and about VDD - 0.26 V elsewhere. The band legs, their switches
and the band and standby inverters stay on VDD. ``ring.spice`` has the new
port ``vring`` after ``vdd``, and the oscillator ties it to ``vdd`` until the
regulator is in place.

Top band short on the lower rail
   With the rail on a bench source at 1.45 V, the extracted ring's top band
   (band 15, vctrl at VDD - 0.45 V) fell from 812.5 MHz on 1.71 V to
   714.3 MHz at ss, against at least 825 MHz (750 MHz with 10 % for the
   regulator). The PMOS side is short of headroom: the PMOS diode's
   source-gate voltage at the top band's current leaves the starving devices
   close to triode on the lower rail, so extra PMOS current buys little. The
   inverters were already about the right size, and larger ones only load
   the taps. The fix is wider starving devices on both sides with their
   local diodes, a leg unit half as large again and a stronger inverter
   NMOS (attempt M1 below).

Band 0 rose with the wider starving devices
   Attempt k3 met the top band, but band 0 at vctrl 0.45 V rose from about
   306 MHz to 384 MHz at ss, 398 MHz at tt and 383 MHz at ff, which would
   have put band 0 near 510 MHz at ss_rc_low. The wider starving devices
   cause it (attempts L0 to L3), not the rail. The base leg was therefore
   cut from 8 to 6 of the old units (4 of the new ones), which brings band 0
   back to about 305 MHz at ss.

Each attempt below changed the sizes in ``layout/ring.py`` and
``ring.spice``, was drawn into a scratch GDS, and ran on its extracted netlist
with the ring bench, through a scratch configuration that differs from
``signoff/daplaneclock_ring.toml`` only in the paths of the schematic and
the GDS, and with an uncommitted edit of ``circuits/top/oscillator.spice``
that puts the ring's ``vring`` on a source at VDD - 0.26 V::

   nice -n 5 signoff sim build/work/NAME/ring.toml ring --corner ss -j 1 --out build/work/ring_ss_NAME

f_b15 is band 15 at vctrl = VDD - 0.45 V. The landed ring had PMOS and NMOS
starving devices (with their diodes) of 81 and 13.5 um, inverters of 8 and
4 um, leg units (and their switches) of 3.13 and 1.41 um and a base leg of
8 units. Unit factors are relative to the landed unit, and the base leg
keeps its width unless the line says otherwise.

======  ==============================================================  ==========  ==========
Name    Change from the landed ring                                     f_b15 ss    other
======  ==============================================================  ==========  ==========
r0      none, on the rail                                               714.3
inv12   inverters 12 and 6 um                                           667.2
base6   units x 4/3, base 6 units                                       747.4
        base6 with inverters 10 and 5 um                                739.8
        base6 with inverters 6 and 3 um                                 719.1
        base6 with PMOS starving devices of 108 um                      766.7
pn_a    PMOS units x 4/3 only                                           752.3
pn_b    NMOS units x 4/3 only                                           724.5
tail    PMOS starving devices of 135 um only                            745.8
c1      PMOS units x 2 only                                             791.7
c2      PMOS units x 4/3, PMOS starving devices of 135 um               788.3
c3      PMOS units x 4/3, inverter NMOS 5 um                            759.5
d1      PMOS units x 2, PMOS starving devices of 135 um                 832.1
d2      PMOS units x 2, NMOS starving devices of 20.25 um               818.1
d3      PMOS units x 3                                                  820.4
e1      units x 2, PMOS starving devices of 135 um                      856.1
e2      PMOS units x 2, NMOS units x 4/3, PMOS starving 135 um          842.1
e3      PMOS units x 2.5, starving devices of 135 and 20.25 um          878.3
f1      e1 with inverters 10 and 5 um                                   875.3
f2      e1 with inverter NMOS 5 um                                      871.7       ff 1648.3
f3      e1 with inverter PMOS 10 um                                     854.5
f4      e1 with inverter NMOS 6 um                                      872.9
f5      f2 with NMOS starving devices of 20.25 um                       905.1
j1      units x 2 (base 4 units), inverter NMOS 5 um                    809.6
j2      j1 with starving devices of 162 and 27 um                       907.0
h1      units x 1.64 (base 6 units), starving 135 and 20.25 um,         859.0       ff 1543.9
        inverter NMOS 5 um
i1      units x 4/3 (base 6 units), starving 135 and 20.25 um,          818.6
        inverter NMOS 5 um
i2      i1 with starving devices of 162 and 27 um                       851.0       tt 1125.5, ff 1459.4
k1      i2 with PMOS starving devices of 135 um                         840.0
k3      i2 with starving devices of 135 and 33.8 um                     855.7       tt 1131.9, ff 1469.2
M2      k3 with units x 1.6 (base 4 units, 6.4 old units)               871.2       band 0 321.7
M1      k3 with units x 1.5 (base 4 units, 6 old units), kept           857.5       band 0 305.0
======  ==============================================================  ==========  ==========

A trial with a base of 5 units was dropped, because the mirrored leg row can
only hold an even number of base units and its drawing did not match its
schematic. i2 failed Magic's LU.3 rule: a PMOS finger of 27 um leaves the
middle of the row more than 15 um from the n-taps above and below it, so the
PMOS starving fingers stop at 22.5 um.

The band 0 figures come from the same scratch configurations with a bench
that runs band 0 at vctrl 0.45 V with the oscillator bench's sweep (longer
windows for a slow band), then band 15:

======  =============================================  ==========  ==========
Name    Change from k3                                 band 0 ss   f_b15 ss
======  =============================================  ==========  ==========
L0      none                                           384.1       855.7
L1      starving devices back to 81 and 13.5 um        under 330   \-
L2      NMOS starving devices back to 13.5 um          333.2       785.5
L3      PMOS starving devices back to 81 um            345.9       818.2
======  =============================================  ==========  ==========

L1 ran too slowly for the ring bench's window, so it has no figure. The
kept ring (M1) has PMOS and NMOS starving devices with their diodes of 135
and 33.8 um, inverters of 8 and 5 um, leg units and switches of 4.7 and
2.12 um (3.18 um for the NMOS switch unit) and a base leg of 4 units
(18.8 and 8.48 um, against 25.04 and 11.28 um before). Band 15 carries
89.3 um of PMOS leg against 72 um before.

The kept ring gave these figures on the extracted netlist, with the rail on
its bench source, from ``signoff sim signoff/daplaneclock.toml osc --corner C
--samples 0 -j 1``, ``signoff sim signoff/daplaneclock_ring.toml ring --corner C
-j 1``, ``signoff sim signoff/daplaneclock.toml phases --corner C --samples 0
-j 1`` and, for the mismatch row, the same at tt with ``-j 3`` and its 20
samples. The landed ring's figures on 1.71 to 1.89 V, from the last whole
sign-off run, are in parentheses.

=================================  ===================  ===================  ===================
Figure                             tt                   ss                   ff
=================================  ===================  ===================  ===================
Rail (V)                           1.54                 1.45                 1.63
ring_range_high, ring bench (MHz)  1135.5               857.5 (812.5)        1474.6
f_min, band 0 at 0.45 V (MHz)      303.6 (314)          304.9 (305.7)        280.2 (311.1)
f_max (MHz)                        1135.6 (1023)        856.9 (812.5)        1474.1 (1269)
Top, band 15 at VDD (MHz)          1204.2               889.0                1601.9
Overlap minimum (%)                53.6 (76.1)          38.1 (67.7)          66.0 (82.4)
Divider errors, N = 20 to 30       0                    0                    0
phase_spacing (deg)                0.674 (0.684)        0.641 (0.588)        0.748 (0.717)
phase_spacing_mismatch (deg)       3.08 of 20 (3.67)    \-                   \-
=================================  ===================  ===================  ===================

At the hot crossings (``signoff sim --samples 0 -j 1 benches/crossings.toml
osc --corner ss_rc_low`` and ``--corner ff_hot``, rail at 1.45 V) band 0
reaches 390.8 MHz at ss_rc_low and 369.0 MHz at ff_hot, against 409.4 and
401.8 MHz before. The top of the range is 908.0 and 1178.3 MHz, the overlap
27.9 % and 34.0 %, and the divider counts every setting at 928.2 and
1216.5 MHz. The mismatch run's worst sample is sample 14, and its 20 samples
spread from 1.27 to 3.08 degrees. The overlap fell because each band step is
now a quarter of the base leg's current rather than an eighth.

The taps now swing to the rail, while the phase buffers and feed inverters
stay on VDD. An operating point of one phase buffer and one feed inverter
with its dummy, with the input at VDD - 0.26 V, gives these supply currents
(the input at VDD in parentheses). The buffer's first stage is ratioed, so
its current follows the input high level hardly at all, and the feed
inverter's PMOS stays below its threshold. The phase spacing figures above
show no loss of speed or balance.

==========================  ==============  ==============  ==============
Supply current (uA)         tt              ss              ff
==========================  ==============  ==============  ==============
Phase buffer, input high    130.9 (130.9)   111.5 (111.6)   164.8 (164.8)
Feed inverter, input high   0.019 (0.0003)  0.112 (0.004)   0.006 (0.0001)
==========================  ==============  ==============  ==============

``vco_tb.sp`` has a bench source ``VRING`` on the rail at VDD - 0.26 V. It
pushes the rail by 0.09 V either side with VDD held, and VDD by 0.09 V
either side with the rail held, and it reports the rail's current (the
stages and ``XPD``). The figures below come from ``vco_tb.sp`` run on the
extracted ring (fingers joined) in place of ``circuits/ring.spice``, in a
scratch folder at each corner. The regulator must carry the rail currents,
which are taken at vctrl = VDD - 0.45 V unless the line says otherwise.
Pushing is relative to the frequency, per volt, at vctrl = VDD / 2.

==========================================  ==========  ==========  ==========
Figure                                      tt          ss          ff
==========================================  ==========  ==========  ==========
Rail current, band 0 (uA)                   351         297         428
Rail current, band 8 (uA)                   812         666         1021
Rail current, band 15 (uA)                  1135        921         1436
Rail current, band 15, vctrl VDD (uA)       1300        1038        1673
Pushing against the rail, band 0 (/V)        -0.468      -0.156      -0.823
Pushing against the rail, band 8 (/V)        +0.244      +0.467      -0.010
Pushing against the rail, band 15 (/V)       +0.440      +0.726      +0.211
Pushing against VDD, band 0 (/V)             +0.257      +0.312      +0.281
Pushing against VDD, band 8 (/V)             +0.191      +0.213      +0.213
Pushing against VDD, band 15 (/V)            +0.150      +0.142      +0.174
Standby current on the rail (uA)             0.003       0.052       0.001
==========================================  ==========  ==========  ==========

Against its rail the ring pushes over a wider span than it did against VDD,
from -0.82 /V (band 0, ff) to +0.73 /V (band 15, ss). With the rail held,
VDD still pushes every band by +0.14 to +0.31 /V. A scratch copy of ``vco_tb.sp``
that moved one supply at a time at ss in band 0 put +0.28 /V on the
V-to-I, band legs and logic, +0.08 /V on the bias and -0.05 /V on the tap
loads, so most of it is the legs' current rising with VDD through the V-to-I
and the legs themselves. At 159 ps for each
1 /V, that share alone is 22 to 50 ps at a 10 mV, 20 MHz ripple, which the
regulator does not remove.

Until the regulator is in place the oscillator ties ``vring`` to ``vdd``, and
the ring then runs faster at the top and slower at the bottom than on its
rail. ``signoff run signoff/daplaneclock_ring.toml`` ends SIGNOFF PASS with
``ring_range_high`` at 1245.3, 996.1 and 1541.9 MHz at tt, ss and ff. The
oscillator bench at ff (``signoff sim signoff/daplaneclock.toml osc --corner
ff --samples 0 -j 1``) gives band 0 at 214.9 MHz, f_max 1541.9 MHz, 68.9 %
overlap, no divider error at 1712.8 MHz and pushing of -0.65 /V in band 0.
It took 1344 s of CPU, because band 0 at 1.89 V needs the long windows.

Open
----

Supply jitter over its limit
   The kept ring (a7) gives 61.5 ps at ss and 59.1 ps at ff against 40 ps.
   The spread of about 0.75 /V between ss at 750 MHz and ff at 500 MHz holds
   for every sizing tried, so the row needs a regulated or filtered ring
   supply with at least 4 dB of rejection at 20 MHz (see above).

Pushing through VDD with the rail held
   On its own rail the resized ring still moves with VDD by +0.14 to
   +0.31 /V, through the V-to-I and the band legs, which stay on VDD. That
   alone is 22 to 50 ps at the supply jitter row's ripple and is not
   removed by the regulator (see "Resized for the ring's rail").

Oscillator gain above the loop's starting values
   Kvco over the compliance range of the kept ring runs from 130 MHz/V
   (band 0, ss) to 424 MHz/V (band 15, ff), against 120 to 300 MHz/V assumed
   for the first
   filter. The filter must be resized from the gain of the bands that the
   search picks.

Random jitter not estimated
   No noise analysis was run on this block.
