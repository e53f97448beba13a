Ring supply design failures
===========================

The ring supply (``circuits/ring_supply.spice``) is a linear regulator that feeds the
ring's stages and local diodes from the rail ``vring``. Its pass device is three
``pfet_01v8_lvt`` of 1000/0.5 um, whose gate is a 16.7:1 mirror of the diode XPD. An
NMOS pair compares the reference ``vref`` (XM1) with the rail (XNS, three times as wide)
and steers its tail between XPD and a second diode XPS. This current-mode stage keeps
the pass gate referenced to VDD, so ripple above the loop's bandwidth sees only the
pass device's output conductance against the 228 pF of MOS gates on the rail.

A servo sets the tail. Copies of the two pair currents (half of XPD, a sixth of XPS)
are compared on the node ``servo``, which holds the gate of the tail XMT on 30 pF of
MOS gates, so the tail grows until a quarter of it reaches XPD. The pair then sits at
the same point at every load and the tail follows the load, which gives the loop its
DC gain. A resistor (XROF) sources a fixed 16 uA into the servo node. It keeps about
75 uA of tail at the bleed alone, so that the pass can take up a running ring at once
when standby ends. The servo settles within about 200 ns, so the rail is within 2 mV
of its new level 200 ns after any band change, including one from band 15 to band 0.

The reference is 0.863 of VDD from a 100 kohm ``res_high_po`` divider, filtered by
300 kohm and 15 pF (corner near 35 kHz). While ``settle`` is high, XSB shorts the
filter resistor, so the reference is at its level when settle falls. Nothing else
depends on settle. The servo has no preset, so an operating point taken with settle
high already holds the servo at its balance for the load, and the rail moves by less
than 0.4 mV when settle falls (the charge of XSB on the filter capacitor). At power-up
the servo node charges through XROF, and the rail is within 0.1 % of its level when
settle falls. A 25 kohm resistor (XRB) bleeds about 60 uA, which keeps the loop closed
in standby and stays above the pass device's leakage at ff and 110 C.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``vdd``, ``vss``
     - supply
     - the IP's supply
   * - ``settle``
     - in
     - high after reset until about 1.5 us after the bias starts, never in lock. It only bypasses the reference filter
   * - ``vring``
     - out
     - the ring's rail, about 0.86 of VDD. The sense gate is XNS, which the sign-off bench opens for the loop gain

Running the bench
-----------------

``benches/blocks/ring_supply_tb.sp`` runs the regulator with a
DC current sink on the rail at the bleed alone, 0.4, 0.8, 1.3 and 2.5 mA. Run it with
``make block BENCH=ring_supply CORNER=ss`` (tt, ss and ff come from
``tools/header.py``). For ss at -40 C and for ff at 110 C and 1.71 V, write the header
with ``.temp`` and ``vdd`` changed into a run folder of your own and run the deck there
with ``circuits`` linked beside it, as the make target does. A run takes about 10 s.

The bench prints, at each load, the rail, the saturation margins (Vds - Vdsat) of the
pass device, the pair, the tail and the servo devices, the rejection from VDD at 5, 20
and 50 MHz, the output noise at 100 kHz and 1 MHz with each device's share, and the
block's own current and power (its supply current less the load). It then runs a band
step (0.6 to 0.7 mA and back), the step between band 15 and band 0 as a load step
(1.03 to 0.32 mA and back), settle falling 20 ns into a run that starts from an
operating point with settle high at each load, a standby exit and entry (bleed to
0.8 mA and back), a DC sweep for the capacity, and a power-up at 0.8 mA (VDD ramped in
1 us, settle falling at 2.31 us). The step and settle errors are taken from the
operating point with settle low at the final load. Last it copies the circuit with the
gate of XNS renamed, breaks the loop there (1 GH to the rail, 1 F to the test source)
and prints the loop gain at 10 Hz, the crossover and the phase margin, or
``crossover_mhz = none``. Every failed check prints a ``fail:`` line, and ``failures``
counts them. The rail must be within 1 mV of its level from 100 ns after settle falls,
and within 2 mV from 200 ns after each load step.

Results
-------

The figures below are from the final circuit. tt, ss and ff were run with
``make block BENCH=ring_supply CORNER=c``, the two crossings with the deck and a
written header as above. Every run ended with ``failures = 0``. The rail must be at
least 1.45 V at 1.71 V with the top load.

.. list-table:: Rail (V) at each load
   :header-rows: 1

   * - Corner
     - Bleed
     - 0.4 mA
     - 0.8 mA
     - 1.3 mA
     - 2.5 mA
   * - tt
     - 1.620
     - 1.575
     - 1.566
     - 1.561
     - 1.556
   * - ss
     - 1.561
     - 1.500
     - 1.490
     - 1.484
     - 1.478
   * - ff
     - 1.686
     - 1.651
     - 1.643
     - 1.639
     - 1.634
   * - ss, -40 C
     - 1.528
     - 1.490
     - 1.483
     - 1.480
     - 1.476
   * - ff, 110 C, 1.71 V
     - 1.580
     - 1.507
     - 1.494
     - 1.487
     - 1.480

.. list-table:: Worst figure of the running loads (0.4 to 2.5 mA), and the bleed alone
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 110 C, 1.71 V
   * - rejection at 5 MHz (dB)
     - 20.8
     - 19.3
     - 21.9
     - 21.6
     - 18.2
   * - rejection at 20 MHz (dB)
     - 20.2
     - 18.4
     - 21.3
     - 21.2
     - 17.0
   * - rejection at 50 MHz (dB)
     - 24.5
     - 23.6
     - 24.8
     - 24.8
     - 22.8
   * - phase margin (degrees)
     - 58.2
     - 58.6
     - 57.9
     - 61.8
     - 57.5
   * - phase margin at the bleed (degrees)
     - 66.7
     - 70.4
     - 64.2
     - 68.6
     - 86.8
   * - crossover, bleed to 2.5 mA (MHz)
     - 1.23 to 21.0
     - 0.82 to 17.3
     - 1.74 to 25.0
     - 1.31 to 24.9
     - 0.63 to 16.8
   * - loop gain at 10 Hz, bleed to 2.5 mA (dB)
     - 22.0 to 41.5
     - 18.8 to 39.1
     - 23.6 to 42.6
     - 23.0 to 43.4
     - 12.2 to 36.8
   * - pass margin, lowest running (V)
     - 0.109
     - 0.068
     - 0.141
     - 0.131
     - 0.051
   * - pair and tail margin, lowest (V)
     - 0.433
     - 0.326
     - 0.467
     - 0.277
     - 0.374
   * - noise at 1 MHz (nV/sqrt(Hz))
     - 14.2
     - 18.3
     - 12.0
     - 12.2
     - 18.3
   * - noise at 100 kHz (nV/sqrt(Hz))
     - 34.0
     - 37.5
     - 31.9
     - 30.8
     - 38.9
   * - own power at 0.4 / 0.8 / 1.3 / 2.5 mA (mW)
     - 0.67 / 0.94 / 1.26 / 2.02
     - 0.55 / 0.79 / 1.09 / 1.78
     - 0.81 / 1.11 / 1.47 / 2.29
     - 0.65 / 0.93 / 1.27 / 2.04
     - 0.58 / 0.81 / 1.09 / 1.77
   * - supply current at the bleed alone (uA)
     - 209
     - 173
     - 253
     - 193
     - 206

The largest noise share at 1 MHz is XM1's, mostly thermal (8 to 11 nV at 0.4 mA), then
XNC and XNCM (about 7.5 nV each at ss) and XPD (about 5 nV). The reference resistor XRF
gives 25 nV at 100 kHz and 2.7 nV at 1 MHz at ss. The rail's noise at the bleed alone
is 16 to 24 nV at 1 MHz, which does not matter while the ring is stopped.

.. list-table:: Transients and capacity
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 110 C, 1.71 V
   * - settle fall, worst error from 100 ns after it, over the loads (mV)
     - +0.25
     - +0.26
     - +0.23
     - +0.17
     - +0.31
   * - load step 1.03 to 0.32 mA, peak (mV)
     - +33.2
     - +41.2
     - +26.9
     - +28.8
     - +39.7
   * - load step 1.03 to 0.32 mA, error 200 ns later and worst after (mV)
     - -1.11, -1.11
     - +0.82, -1.24
     - -0.20, +0.73
     - -0.52, +0.68
     - -0.09, -1.51
   * - load step 0.32 to 1.03 mA, peak (mV)
     - -42.5
     - -54.1
     - -34.1
     - -37.0
     - -52.6
   * - load step 0.32 to 1.03 mA, error 200 ns later and worst after (mV)
     - -0.09, -0.14
     - +0.13, -0.14
     - -0.15, -0.15
     - -0.10, -0.12
     - +0.07, -0.18
   * - band step excursion, up and down (mV)
     - -7.1, +7.0
     - -8.8, +8.6
     - -5.9, +5.8
     - -6.0, +5.8
     - -9.2, +8.9
   * - band step error 200 ns later (mV)
     - +0.00, -0.05
     - +0.07, -0.12
     - -0.03, +0.01
     - -0.01, -0.02
     - +0.07, -0.15
   * - rail in standby over the running rail at 0.8 mA (mV)
     - 54
     - 72
     - 43
     - 45
     - 87
   * - standby exit, lowest rail (mV from running)
     - -80
     - -107
     - -62
     - -73
     - -97
   * - standby exit, error after 100, 200, 500 ns (mV)
     - -14, -0.1, -0.7
     - -64, +3.0, -0.8
     - 0, -0.8, -0.7
     - -8, -0.4, -0.7
     - -55, +2.2, -0.9
   * - standby entry, peak over the standby rail (mV)
     - 34
     - 40
     - 29
     - 30
     - 30
   * - capacity, load with the rail 1 % under its 2.5 mA level (mA)
     - 12.2
     - 8.4
     - 17.8
     - 13.5
     - 8.4
   * - power-up, rail error when settle falls (%)
     - -0.02
     - -0.04
     - -0.01
     - -0.08
     - -0.01
   * - power-up, worst error from 1 us after settle falls (%)
     - -0.006
     - -0.021
     - +0.002
     - -0.046
     - +0.004

The step errors after 200 ns include the slow return of ``vref`` (about 0.6 mV, see
below). The bias starts 0.74 to 0.79 us into the ramp, so settle falls 1.52 to 1.57 us
after it. The MOS gate capacitors take 27 200 um2 on the rail (228 pF at 8.4 fF/um2),
3600 um2 on the servo node and 1800 um2 on the reference. In simulation the rail's
gates give about 0.92 of 8.4 fF/um2.

Whole oscillator
----------------

The replica loads are DC sinks, so the regulator was also run under the oscillator
(bias, V-to-I, the extracted ring on ``vring``, phase buffers) with the project's
``TuningRun`` through ngspice's shared library, the ring supply swapped into a copy of
the joined cells of ``signoff sim signoff/daplaneclock.toml rail --corner c --samples 0``.
Each run takes its operating point with settle high and drops settle 20 ns in. The
rail is averaged over 10 ns windows, and its final level is the average from 380 to
420 ns. A run of 420 ns takes about 45 s.

.. list-table:: Whole oscillator, worst rail error from 100 ns after settle falls (mV)
   :header-rows: 1

   * - Band, vctrl
     - tt
     - ss
     - ff
   * - 0, 0.45 V
     - +3.70
     - +7.45
     - +0.90
   * - 0, 0.9 V
     - +2.82
     - +6.40
     - -0.61
   * - 0, VDD - 0.45 V
     - +1.75
     - +5.27
     - -0.51
   * - 8, 0.45 V
     - +0.32
     - +1.50
     - -0.23
   * - 8, 0.9 V
     - +0.18
     - +0.99
     - -0.12
   * - 8, VDD - 0.45 V
     - +0.11
     - +0.64
     - -0.02
   * - 15, 0.45 V
     - +0.10
     - +0.50
     - -0.05
   * - 15, 0.9 V
     - +0.08
     - +0.32
     - +0.02
   * - 15, VDD - 0.45 V
     - +0.06
     - +0.21
     - +0.02

The errors in band 0 do not come from settle. The ring draws more current at its DC
operating point than when it runs, so its start at 0.2 ns is a load step down of its
own, largest in band 0, where the regulator is slowest. The same runs with settle held
high throughout give the same rail to within 0.40 mV at every time from 120 ns on (tt,
ss and ff in band 0 at 0.45 V, and ss in band 8 at 0.45 V), and that 0.3 to 0.4 mV is
the charge of XSB.

.. list-table:: Whole oscillator, band steps at vctrl 0.9 V, error 200 ns after each step and worst after it (mV)
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - 15 to 0
     - -1.56, -1.60
     - +1.77, -1.79
     - -0.80, -0.67
   * - 0 to 15
     - +0.08, +0.07
     - +0.38, +0.36
     - +0.01, +0.01
   * - 15 to 14
     - 0.00, +0.01
     - 0.00, 0.00
     - +0.01, +0.01
   * - 14 to 15
     - +0.01, +0.01
     - +0.01, +0.01
     - +0.01, +0.01
   * - 8 to 7
     - -0.09, -0.08
     - -0.18, -0.22
     - +0.02, +0.02
   * - 7 to 8
     - +0.03, +0.02
     - +0.05, +0.05
     - +0.01, +0.01

Here the final level is the average over the last 40 ns before the next step, 400 to
500 ns after this one. In band 0 at 0.9 V the ring runs at 355.4, 345.2 and 346.0 MHz
(tt, ss, ff) 200 ns after the step from band 15 and at 355.1, 345.3 and 345.8 MHz
before the next step, so it moves by at most 0.1 % after 200 ns.

Failures
--------

The rail moved with the load and had no DC gain
   A first sketch of the plain current-mode stage (lvt pass 2 x 1000/0.35, ratio 30,
   fixed 160 uA tail, pair 100/1) put the rail at 1.646, 1.574 and 1.434 V at the
   bleed, 0.4 and 2.5 mA (ss), so it missed 1.45 V at the top. Its loop gain at DC
   was 7 to 17 dB, because the pass device works near its knee and the stage's
   transconductance can be no more than that of a device in weak inversion carrying
   the pass current, so the loop gain stays near the pass device's own gain. At ff,
   110 C and 1.71 V the pass had 35 mV across it at the bleed and the loop had no
   crossover. The servo now sets the tail so that a quarter of it reaches XPD at
   every load. The rail then moves by 30 mV from 0.4 to 2.5 mA at ss, and most of that
   is the servo offset (below).

A balanced pair lost rejection at the top load
   With XNS the size of XM1 (half the tail in XPD), the rejection at 5 MHz was 12.9 dB
   at 2.5 mA at ss. The stage's transconductance is the pass current times the other
   side's share over n Vt, so XNS was made three times as wide and a quarter of the
   tail now reaches XPD. It costs twice the tail current.

The pass device leaked more than the bleed
   At ff and 110 C, 2000 um of ``pfet_01v8_lvt`` at L = 0.35 um leaks about 92 uA a
   1000 um with its gate at VDD, so it delivered 158 uA with its gate fully off. The
   rail rose to 1.566 V at the bleed alone, the servo ran to its end and the loop gain
   was -7 dB. At L = 0.5 um the leakage is 12 uA a 1000 um. The pass is now
   3 x 1000/0.5 (36 uA) for the same saturation margin, its lower output conductance
   also raised the rejection at 5 MHz at 2.5 mA at ss from 14.4 to 17.0 dB, and the
   bleed is kept at about twice the leakage.

The servo gate came up too slowly at power-up
   The first preset tied the servo gate to a 6 uA diode, which needed several
   microseconds to charge the servo capacitor. The rail was at 0.27 V when settle fell. A copy of 16
   times the bias current now feeds the preset diode XNP only while settle is high,
   and the rail is 2 to 4 % under its level when settle falls and within 0.1 % 1 us
   later.

The rail collapsed when standby ended
   With the tail at four times the diode current, the tail was 16 uA at the bleed
   alone, so the pass could at first deliver about 0.4 mA. A step from the bleed to
   0.8 mA pulled the rail down to 0.97 V, and to 0.44 V at 1.3 mA, with about 1 us to
   recover, because the servo charges its capacitor with a current that is
   proportional to the small tail. A boost that added 16 times the excess of one copy
   over the other to the tail oscillated between 1.29 and 1.50 V for about 1 us, and
   at 4 times it still reached 1.24 V and was about 60 mV low after 0.5 us. The fixed 8 uA
   into the servo node keeps about 70 uA of tail at the bleed instead, so the pass can
   take up a running ring at once. The pair then sits under a quarter at light loads,
   and the rail stands 50 to 100 mV higher in standby and 20 to 40 mV higher at
   0.4 mA than at 2.5 mA.

A faster servo cost phase margin and noise
   Halving the servo capacitor and doubling the copies (30 pF and 20 pF with copies of
   a half) brought the standby exit within 7 and 1 mV after 200 ns at ss, but the phase
   margin fell to 59 and 52 degrees, the rejection near the crossover fell with it, and
   the noise at 1 MHz at 0.4 mA reached 26.7 and 27.2 nV. The servo keeps quarter
   copies and 45 pF.

The bias block's noise reached the rail through the servo offset
   With the offset taken from a PMOS copy of ``isupply``, the bias devices XM1 and XM19
   gave 8.3 and 7.0 nV at 1 MHz at tt and 0.4 mA (30 and 18 nV at 100 kHz), because the
   offset current is an input to the servo's integrator. A 140 kohm resistor from VDD
   now sources the offset. The noise at 1 MHz at tt and 0.4 mA fell from 20.8 to
   15.7 nV. The offset now follows the supply, by about 16 % over its range.

The reference resistor made no noise
   The kit models the body of ``res_xhigh_po`` with a voltage-dependent expression,
   and ngspice's noise analysis gives such a resistor no thermal noise. XRF showed
   0.6 nV at 100 kHz instead of about 23 nV. The divider, the filter, the bleed and the
   offset resistors are ``res_high_po``, whose body is a plain resistor.

The divider set the rail too high
   Once the servo offset put the pair under a quarter, the tap at 0.862 of VDD gave a
   rail 20 to 50 mV over the tap and cut the pass margin at ff, 110 C and 1.71 V to
   31 mV at 2.5 mA. The tap is at 0.853 of VDD now, which keeps 20 mV over 1.45 V at
   ss, -40 C.

The rail crept after settle fell
   With settle high, XSY tied the servo gate to the preset diode XNP, whose level is not
   the servo's balance at the load. On the replica at tt the operating point was 8 to
   102 mV under the rail's level (bleed to 2.5 mA) and still 7 to 43 mV under 100 ns
   after settle fell. On the whole oscillator in band 8 at tt the rail crept from 1.517
   to about 1.56 V with a time constant of about 150 ns, and the ring from 843 to
   852 MHz. The preset is gone, so the operating point finds the servo's own balance.
   Switching in extra copies of XPC1, XNCM and XROF under settle, to speed the servo
   while settle is high, was tried first. With drain switches and a copy of XROF twice
   as wide, the operating point moved by 8 mV, because a resistor twice as wide is not
   half the resistance and the switches take some of the copies' Vds, and the servo
   rang when settle fell. Once the servo was made fast for the load steps (below), the
   power-up needed no help and the switched copies were dropped.

A large band step took microseconds to settle
   After a step from 1.03 to 0.32 mA (band 15 to band 0 at tt) the rail was 18 mV high
   200 ns later and 2.3 mV high after 900 ns, and 14 mV low 200 ns after the step back.
   At a fixed tail the pair's share must fall by the ratio of the loads, which costs
   about n Vt ln 3 (40 mV), and the servo took this out with a time constant of about
   350 ns, because the offset holds the pair's share near a tenth at light loads. A
   servo six times as fast (the same circuit with 7.5 pF) met the step but cut the phase
   margin at 0.4 mA at tt to 45 degrees and raised the noise by 4 nV. Its zero nears the
   crossover at light loads, and the crossover there cannot be raised by the mirror
   ratio, because the stage's transconductance is the pass current over n Vt at any
   ratio. The ratio of 16.7 raises the pass gate's pole instead (8 degrees more at
   0.4 mA for a slow servo), the copies at a half (from a quarter) lower the servo's
   noise by about 4 nV at ss, and a pair at W/L 200 in deeper weak inversion raises the
   crossover by 15 to 20 %. The servo then settles in about 150 ns with 30 pF, and the
   phase margin stays at 57 degrees or more.

The reference followed the tail
   With the faster servo, the rail still drifted 2.5 mV after the step to 0.32 mA and
   took several microseconds to return. The tail node moves about 60 mV between the two
   loads, because XM1 carries a quarter of the tail, and XM1's gate capacitance (about
   1 pF at 100/2 um) carries that step onto the 15 pF filter capacitor, which recovers
   through 300 kohm in 4.5 us. XM1 is now 100/0.5 um (50 um2 of gate), and the drift is
   0.5 to 0.7 mV. A filter capacitor four times as large cut it as far, but the
   divider then needed 0.8 us to charge it through XSB, and the rail was 3.4 % low 1 us
   after settle fell at power-up. A pair at 25/0.5 um cut it to 0.2 mV but raised the
   noise at 1 MHz by 4 nV with its flicker noise.

A resistor in series with the servo capacitor made the loop unstable
   A 2.5 kohm resistor in series with XCA, meant to damp the servo's ringing after a
   large step, added a proportional path through the tail that grows with the pair's
   share and with XMT's transconductance. The crossover at 2.5 mA rose to 27 to 34 MHz
   and the phase margin there fell below zero.

Bench pitfalls
   ngspice lowercases every control line, so the ``sed`` that renames the gate of XNS
   matches without case. A ``>`` after ``shell`` is taken by ngspice as its own output
   redirection, so the bench copies the circuit first and edits the copy in place.
   ``min`` of several values is not a control-language function and fails without a
   message, so the checks use ``vecmin`` on a vector.

Attempts
--------

The sketch rows were run on scratch decks (ideal tail reference, ideal resistors and
capacitors) at the load points shown, with ``ngspice -b`` in a scratch folder. The other
rows are the bench deck on a trial netlist, run as above. Noise is at 1 MHz at 0.4 mA,
rejection is the lowest at 5 MHz over the running loads, and power is at 0.8 mA.

.. list-table::
   :header-rows: 1

   * - Design
     - Rail ss, 0.4 / 2.5 mA (V)
     - Rejection 5 MHz, ss (dB)
     - Phase margin, lowest (deg)
     - Noise ss (nV)
     - Standby exit, ss
   * - 1. Sketch, plain stage, ratio 30, 160 uA tail
     - 1.574 / 1.434
     - 14.2
     - 88 (none at ff, 110 C)
     - 14.5
     - not run
   * - 2. Sketch, servo, balanced pair, ratio 25, L 0.35
     - 1.481 / 1.492
     - 12.9
     - 66
     - 30.2
     - not run
   * - 3. Sketch, servo, a quarter to XPD, 60 pF
     - 1.472 / 1.471
     - 14.7
     - 84
     - 18.0
     - not run
   * - 4. Bench, 3 with the real bias and a 100 uA NMOS bleed
     - 1.477 / 1.475
     - 14.4
     - 79 (none at ff, 110 C)
     - 20.6
     - not run
   * - 5. Pass 3 x 1000/0.5
     - 1.475 / 1.474
     - 17.0
     - 69
     - 21.0
     - 0.97 V lowest, about 1 us to recover
   * - 5a. 5 with a tail boost of 16 times its diode
     - not run
     - not run
     - not run
     - not run
     - 1.22 V lowest, swings from 1.29 to 1.50 V
   * - 6. Offset from a copy of isupply, 60 pF
     - 1.509 / 1.488
     - 16.2
     - 71
     - 21.3
     - -112 mV, -63 mV at 200 ns
   * - 7. 6 with 20 pF and half copies
     - 1.509 / 1.488
     - 16.4
     - 52
     - 27.2
     - -104 mV, -1 mV at 200 ns
   * - 8. 6 with res_high_po, 45 pF, 60 uA bleed, tap at 0.85
     - 1.504 / 1.474
     - 17.2
     - 68
     - 24.2
     - -103 mV, -45 mV at 200 ns
   * - 9. 8 with the offset from a resistor and the tap at 0.853
     - 1.500 / 1.472
     - 17.2
     - 69
     - 19.5
     - -112 mV, -50 mV at 200 ns
   * - 10. 9 with ratio 33 (final)
     - 1.508 / 1.475
     - 17.6
     - 63
     - 20.2
     - -107 mV, -43 mV at 200 ns

Attempt 10 lowered the block's power at 0.8 mA and tt from 0.67 to 0.59 mW, for about
6 degrees of phase margin and 1.3 dB of rejection at 20 MHz at the top load.

Rows 11 to 24 are the work on settling. They were run like the other bench rows, and
their step and settle figures, until the bench printed them, with a scratch deck that
has the bench's bias, loads and settle source (``ngspice -b`` in a scratch folder, the
load stepped from 1.03 to 0.32 mA 100 ns into a run from an operating point with settle
low). The step column is the error 200 ns after the step to 0.32 mA against the
operating point at that load, and power is at 0.8 mA at tt.

.. list-table::
   :header-rows: 1

   * - Design
     - Phase margin, lowest running, tt / ss (deg)
     - Noise at 0.4 mA, tt / ss (nV)
     - Step to 0.32 mA, error at 200 ns, tt / ss (mV)
     - Other
   * - 11. 10 with the load step and settle fall measured
     - 63.4 / 64.2
     - 16.3 / 20.2
     - +18.1 / +26.4
     - settle fall -43 mV at tt, 0.59 mW
   * - 12. 11 with a 7.5 pF servo capacitor
     - 45.3 / not run
     - 20.2 / not run
     - -1.35 / not run
     - rings after the step
   * - 13. 11 with ratio 16.7 and 22.5 pF
     - 64.8 / not run
     - 18.2 / not run
     - +7.3 / not run
     - 0.82 mW
   * - 14. 13 with 15 pF
     - 57.4 / not run
     - 18.6 / not run
     - +0.4 / not run
     - drifts 2.5 mV after 900 ns
   * - 15. 14 with no preset and a 60 pF filter capacitor
     - 56.7 / not run
     - 18.3 / not run
     - -2.1 / not run
     - power-up 3.4 % low 1 us after settle
   * - 16. 15 with copies switched in under settle, three times
     - 54.3 / not run
     - 18.7 / not run
     - -8.0 / not run
     - operating point 8 mV off
   * - 17. 14 with no preset and XM1 at 50/1
     - 57.7 / 58.4
     - 20.1 / 25.9
     - -1.7 / +3.1
     - settle fall 0.25 mV
   * - 18. 17 with XM1 at 25/0.5
     - 57.9 / not run
     - 24.2 / not run
     - -2.2 / not run
     - drift 0.2 mV
   * - 19. 17 with half copies and 30 pF
     - 56.6 / 57.3
     - 16.8 / 21.4
     - -2.3 / +1.9
     - 0.93 mW
   * - 20. 19 with XNC and XNCM at L 3
     - 58.7 / 59.1
     - 17.6 / 22.0
     - -0.5 / +4.3
     -
   * - 21. 19 with 2.5 kohm in series with XCA
     - -17 / -5
     - 15.7 / 19.5
     - +6.8 / +10.7
     - crossover 34 MHz
   * - 22. 19 with XM1 at 100/0.5
     - 57.9 / 58.1
     - 14.3 / 18.4
     - -1.1 / +1.0
     -
   * - 23. 22 with ratio 22 and 22.5 pF
     - 52.8 / 53.1
     - 15.0 / 19.4
     - -1.5 / -2.6
     - 0.79 mW
   * - 24. 22 with the tap at 0.863 (final)
     - 58.2 / 58.6
     - 14.2 / 18.3
     - -1.1 / +0.8
     - 0.94 mW

Open items
----------

Ring start in band 0 on the whole oscillator
   The ring draws more current at its DC operating point than when it runs, and in
   band 0 its start is a load step that the rail takes 150 to 250 ns to follow. In the
   oscillator runs the rail is 1.8 to 3.7 mV off at tt and 5.3 to 7.5 mV off at ss
   100 ns after settle falls, against 1 mV. Settle itself moves the rail by at most
   0.4 mV. A regulator several times faster at light loads would be needed, and the
   phase margin at 0.4 mA is 58 degrees now.

Standby exit
   The rail dips 62 to 107 mV when a 0.8 mA load starts from the bleed alone, and is
   within 3 mV 200 ns later at every corner. The relock bench will measure what the dip
   does to the loop.

Power
   The tail follows the load and the mirror ratio is 16.7, so the block's own power at
   tt is 0.94 mW at 0.8 mA and 2.02 mW at 2.5 mA (0.59 and 1.09 mW before the servo was
   made fast). A ratio of 22 saved 0.15 mW at 0.8 mA but missed the 15 to 0 step at ss.

Rejection goal at the hot fast crossing
   At ff, 110 C and 1.71 V the rejection at 5 MHz is 18.2 dB and at 20 MHz 17.0 dB, over
   the goal of 16 dB at 5 MHz and the limit of 12 dB.

Resized ring
   The loads stand in for the ring. The figures at 2.5 mA cover the resized ring's
   largest expected current, and the bench should be rerun with its real currents when
   they are known.

The bias output went unused
   Once the servo preset was removed, nothing in the regulator took the bias block's
   third output, which only fed a diode. The output (XM19, XM20 in ``bias.spice``), the
   diode XPR and the ``isupply`` port were removed. The regulator biases itself through
   the servo and its offset resistor XROF, and its design bench no longer carries the
   bias block.
