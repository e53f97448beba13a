Ring supply design failures
===========================

The ring supply (``circuits/ring_supply.spice``) is a linear regulator that feeds the
ring's stages and local diodes from the rail ``vring``. Its pass device is three
``pfet_01v8_lvt`` of 1000/0.5 um, whose gate is a 33:1 mirror of the diode XPD. An
NMOS pair compares the reference ``vref`` (XM1) with the rail (XNS, three times as wide)
and steers its tail between XPD and a second diode XPS. This current-mode stage keeps
the pass gate referenced to VDD, so ripple above the loop's bandwidth sees only the
pass device's output conductance against the 228 pF of MOS gates on the rail.

A servo sets the tail. Copies of the two pair currents are compared on the node
``servo``, which holds the gate of the tail XMT on 45 pF of MOS gates, so the tail grows
until a quarter of it reaches XPD. The pair then sits at the same point at every load
and the tail follows the load, which gives the loop its DC gain. A resistor (XROF)
sources a fixed 8 uA into the servo node. It keeps about 70 uA of tail at the bleed
alone, so that the pass can take up a running ring at once when standby ends.

The reference is 0.853 of VDD from a 100 kohm ``res_high_po`` divider, filtered by
300 kohm and 15 pF (corner near 35 kHz). While ``settle`` is high, XSB shorts the
filter resistor and XSY ties the servo gate to XNP, a diode that a copy of the bias
current (XPQ, 16 times ``isupply``) feeds only under settle, so the rail is at its level
when settle falls. A 25 kohm resistor (XRB) bleeds about 60 uA, which keeps the loop
closed in standby and stays above the pass device's leakage at ff and 110 C.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - ``vdd``, ``vss``
     - supply
     - the IP's supply
   * - ``isupply``
     - in
     - about 6 uA that the constant-gm bias sinks through XPR (``bias`` output XM19, XM20)
   * - ``settle``
     - in
     - high after reset until about 1.5 us after the bias starts, never in lock
   * - ``vring``
     - out
     - the ring's rail, about 0.86 of VDD. The sense gate is XNS, which the sign-off bench opens for the loop gain

Running the bench
-----------------

``benches/blocks/ring_supply_tb.sp`` runs the real bias block and the regulator with a
DC current sink on the rail at the bleed alone, 0.4, 0.8, 1.3 and 2.5 mA. Run it with
``make block BENCH=ring_supply CORNER=ss`` (tt, ss and ff come from
``tools/header.py``). For ss at -40 C and for ff at 110 C and 1.71 V, write the header
with ``.temp`` and ``vdd`` changed into a run folder of your own and run the deck there
with ``circuits`` linked beside it, as the make target does. A run takes about 10 s.

The bench prints, at each load, the rail, the saturation margins (Vds - Vdsat) of the
pass device, the pair, the tail and the servo devices, the rejection from VDD at 5, 20
and 50 MHz, the output noise at 100 kHz and 1 MHz with each device's share, and the
block's own current and power (its supply current less the load). It then runs a band
step (0.6 to 0.7 mA and back), a standby exit and entry (bleed to 0.8 mA and back), a
DC sweep for the capacity, and a power-up at 0.8 mA (VDD ramped in 1 us, settle
falling at 2.31 us). Last it copies the circuit with the gate of XNS renamed, breaks
the loop there (1 GH to the rail, 1 F to the test source) and prints the loop gain at
10 Hz, the crossover and the phase margin, or ``crossover_mhz = none``. Every failed
check prints a ``fail:`` line, and ``failures`` counts them.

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
     - 1.633
     - 1.579
     - 1.567
     - 1.560
     - 1.552
   * - ss
     - 1.582
     - 1.508
     - 1.493
     - 1.484
     - 1.475
   * - ff
     - 1.693
     - 1.652
     - 1.641
     - 1.635
     - 1.629
   * - ss, -40 C
     - 1.536
     - 1.490
     - 1.481
     - 1.475
     - 1.470
   * - ff, 110 C, 1.71 V
     - 1.601
     - 1.518
     - 1.501
     - 1.491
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
     - 20.2
     - 17.6
     - 21.9
     - 21.3
     - 16.5
   * - rejection at 20 MHz (dB)
     - 18.2
     - 16.1
     - 19.9
     - 20.1
     - 14.8
   * - rejection at 50 MHz (dB)
     - 23.8
     - 23.5
     - 23.5
     - 23.0
     - 22.9
   * - phase margin (degrees)
     - 63.4
     - 64.2
     - 63.1
     - 67.8
     - 62.8
   * - phase margin at the bleed (degrees)
     - 67.7
     - 72.4
     - 65.6
     - 70.4
     - 88.5
   * - crossover, bleed to 2.5 mA (MHz)
     - 0.98 to 17.4
     - 0.65 to 14.3
     - 1.40 to 20.7
     - 1.08 to 21.0
     - 0.53 to 13.7
   * - loop gain at 10 Hz, bleed to 2.5 mA (dB)
     - 20.5 to 38.9
     - 16.4 to 36.6
     - 22.5 to 39.9
     - 21.9 to 41.1
     - 10.1 to 33.9
   * - pass margin, lowest running (V)
     - 0.113
     - 0.071
     - 0.147
     - 0.138
     - 0.051
   * - pair and tail margin, lowest (V)
     - 0.387
     - 0.366
     - 0.428
     - 0.237
     - 0.436
   * - noise at 1 MHz (nV/sqrt(Hz))
     - 16.3
     - 20.2
     - 13.4
     - 13.3
     - 20.5
   * - noise at 100 kHz (nV/sqrt(Hz))
     - 34.9
     - 40.6
     - 31.4
     - 31.1
     - 40.8
   * - own power at 0.4 / 0.8 / 1.3 / 2.5 mA (mW)
     - 0.46 / 0.59 / 0.74 / 1.09
     - 0.38 / 0.49 / 0.63 / 0.95
     - 0.57 / 0.70 / 0.87 / 1.25
     - 0.43 / 0.57 / 0.72 / 1.08
     - 0.42 / 0.53 / 0.66 / 0.98
   * - supply current at the bleed alone (uA)
     - 183
     - 154
     - 219
     - 168
     - 185

The largest noise share at 1 MHz is XM1's, mostly thermal (7 to 13 nV at the running
loads), then XNC and XNCM (about 7 nV each at ss) and XPD (5 to 8 nV). The reference
resistor XRF gives 24 nV at 100 kHz and 2.6 nV at 1 MHz at ss. The rail's noise at the
bleed alone is 17 to 25 nV at 1 MHz, which does not matter while the ring is stopped.

.. list-table:: Transients and capacity
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 110 C, 1.71 V
   * - band step excursion, up and down (mV)
     - -8.9, +8.7
     - -11.0, +10.8
     - -7.3, +7.2
     - -7.3, +7.2
     - -11.4, +11.2
   * - band step error 320 ns later (mV)
     - -1.1, +1.1
     - -1.9, +1.9
     - -0.6, +0.6
     - -0.9, +0.9
     - -1.6, +1.6
   * - rail in standby over the running rail at 0.8 mA (mV)
     - 69
     - 92
     - 53
     - 57
     - 103
   * - standby exit, lowest rail (mV from running)
     - -82
     - -107
     - -65
     - -71
     - -100
   * - standby exit, error after 100, 200, 500 ns (mV)
     - -50, -27, -6
     - -83, -43, -12
     - -34, -17, -4
     - -46, -25, -5
     - -75, -37, -10
   * - standby entry, peak over the standby rail (mV)
     - 46
     - 51
     - 39
     - 39
     - 41
   * - capacity, load with the rail 1 % under its 2.5 mA level (mA)
     - 13.3
     - 9.6
     - 18.6
     - 16.4
     - 8.5
   * - power-up, rail error when settle falls (%)
     - -3.4
     - -3.8
     - -3.0
     - -4.0
     - -2.0
   * - power-up, worst error from 1 us after settle falls (%)
     - -0.03
     - -0.08
     - -0.01
     - -0.10
     - -0.02

The bias starts 0.77 to 0.81 us into the ramp, so settle falls 1.50 to 1.54 us after it.
The MOS gate capacitors take 27 200 um2 on the rail (228 pF at 8.4 fF/um2), 5360 um2 on
the servo node and 1800 um2 on the reference. In simulation the rail's gates give
about 0.92 of 8.4 fF/um2.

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

Open items
----------

Standby exit
   The rail dips 65 to 107 mV when a 0.8 mA load starts from the bleed alone and is
   still 4 to 12 mV low 500 ns later. This comes from the current-mode stage, whose
   pair must swing several n Vt to take up the load, and then from the servo. The
   relock bench will measure what it does to the loop.

Power at the top load
   The tail follows the load, so the block's own power at tt is 0.59 mW at 0.8 mA but
   0.74 mW at 1.3 mA and 1.09 mW at 2.5 mA.

Rejection goal at the hot fast crossing
   At ff, 110 C and 1.71 V the rejection at 5 MHz is 16.5 dB at 2.5 mA and at 20 MHz
   14.8 dB, against a goal of 16 dB at 5 MHz and a limit of 12 dB.

Resized ring
   The loads stand in for the ring. The figures at 2.5 mA cover the resized ring's
   largest expected current, and the bench should be rerun with its real currents when
   they are known.
