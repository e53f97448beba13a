Ring supply design failures
===========================

The ring supply (``circuits/ring_supply.spice``) is a linear regulator that feeds the
ring's stages and local diodes from the rail ``vring``. Its pass device is three
``pfet_01v8_lvt`` of 1000/0.5 um, whose gate is a 16.7:1 mirror of the diode XPD. An
NMOS pair compares the reference ``vref`` (XM1) with the rail (XNS, three times as wide)
and steers its tail between XPD and a second diode XPS. This current-mode stage keeps
the pass gate referenced to VDD, so ripple above the loop's bandwidth sees only the
pass device's output conductance against the 228 pF of MOS gates on the rail.

A servo sets the tail. Copies of the two pair currents (XPC1, 0.69 of XPD, and XPC2, a
sixth of XPS) are compared on the node ``error``, which reaches the node ``servo``
through the hold switch (XHN, XHP). The servo node holds the gate of the tail XMT on
30 pF of MOS gates, so the tail grows until the pair reaches its balance. The pair then
sits at nearly the same point at every load and the tail follows the load, which gives
the loop its DC gain. A resistor (XROF) adds about 15 uA to the XPC1 side, which keeps
about 55 uA of tail at the bleed alone. XPC1 and XROF feed the error node through the
cascode XRC, whose gate is on the tail node, so their currents do not depend on the
error node's voltage. The servo settles within about 200 ns, so the rail is within
2 mV of its new level 200 ns after any band change, including one from band 15 to
band 0.

While ``stby`` is high the ring is stopped and its current moves to a shunt on the
rail, so the regulator keeps its running state. The hold switch opens and XCA holds
the tail at its running level, and the error current sets the gate of the shunt XSH
(through XDN and XDP, on 20 pF of MOS gates) in place of the tail. The shunt settles
within about 1 us where it sinks the current that the ring drew before standby, so the
pass, the pair and the tail stay at their running point and the rail stays within
2 mV of its running level. When ``stby`` falls, XSS opens the shunt's path within the
edge, the ring takes its current back, and the hold switch returns the error current
to the servo. On the design bench the rail moves by about 3 mV at most at exit and is within
1.3 mV of its running level from 50 ns after it. The shunt draws the ring's running
current through the whole standby, so the regulator saves no power in standby.

The reference is 0.863 of VDD from a 100 kohm ``res_high_po`` divider, filtered by
300 kohm and 15 pF (corner near 35 kHz). While ``settle`` is high, XSB shorts the
filter resistor, so the reference is at its level when settle falls. Nothing else
depends on settle. The servo has no preset, so an operating point taken with settle
high already holds the servo at its balance for the load, and the rail moves by less
than 0.4 mV when settle falls (the charge of XSB on the filter capacitor). At power-up
the start-up device XST charges the servo while the rail is below about 1 V, and the
rail is within 0.1 % of its level when settle falls. A 25 kohm resistor (XRB) bleeds
about 60 uA, which keeps the loop closed with the ring stopped and stays above the pass
device's leakage at ff and 110 C.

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
   * - ``stby``
     - in
     - the oscillator's standby, high while the ring is stopped. It holds the tail and moves the ring's current to the shunt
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
with ``circuits`` linked beside it, as the make target does. A run takes about 20 s.

The bench prints, at each load, the rail, the saturation margins (Vds - Vdsat) of the
pass device, the pair, the tail and the servo devices, the rejection from VDD at 5, 20
and 50 MHz, the output noise at 100 kHz and 1 MHz with each device's share, and the
block's own current and power (its supply current less the load). It then runs a band
step (0.6 to 0.7 mA and back), the step between band 15 and band 0 as a load step
(1.03 to 0.32 mA and back), settle falling 20 ns into a run that starts from an
operating point with settle high at each load, a standby of 100 us at each running
load, a DC sweep for the capacity, and a power-up at 0.8 mA (VDD ramped in 1 us, settle
falling at 2.31 us). The step and settle errors are taken from the operating point with
settle low at the final load. In the standby run ``stby`` rises and the load falls to
the bleed 1 us in, as when the controller stops the ring, and 100 us later ``stby``
falls and the load returns, both with 0.1 ns edges. Its errors are taken from the rail
just before entry, and it also prints the servo node's drift over the standby and the
supply current in standby. Last it copies the circuit with the gate of XNS renamed,
breaks the loop there (1 GH to the rail, 1 F to the test source) and prints the loop
gain at 10 Hz, the crossover and the phase margin, or ``crossover_mhz = none``, first
with ``stby`` low and then in standby, with a bench source holding the servo node at
its running level and the load at the bleed. Every failed check prints a ``fail:``
line, and ``failures`` counts them. The rail must be within 1 mV of its level from
100 ns after settle falls, within 2 mV from 200 ns after each load step, and at
standby exit it must move by less than 5 mV and be within 2 mV from 50 ns after exit.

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
     - 1.611
     - 1.569
     - 1.563
     - 1.560
     - 1.559
   * - ss
     - 1.554
     - 1.499
     - 1.492
     - 1.489
     - 1.489
   * - ff
     - 1.677
     - 1.643
     - 1.637
     - 1.634
     - 1.633
   * - ss, -40 C
     - 1.512
     - 1.478
     - 1.474
     - 1.473
     - 1.473
   * - ff, 110 C, 1.71 V
     - 1.581
     - 1.513
     - 1.503
     - 1.498
     - 1.495

.. list-table:: Worst figure of the running loads (0.4 to 2.5 mA), and the bleed alone
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 110 C, 1.71 V
   * - rejection at 5 MHz (dB)
     - 21.0
     - 18.1
     - 21.2
     - 21.2
     - 17.0
   * - rejection at 20 MHz (dB)
     - 20.3
     - 17.9
     - 21.5
     - 22.9
     - 16.1
   * - rejection at 50 MHz (dB)
     - 24.9
     - 23.3
     - 25.5
     - 25.5
     - 22.1
   * - phase margin (degrees)
     - 57.4
     - 57.4
     - 57.6
     - 61.3
     - 56.9
   * - phase margin at the bleed (degrees)
     - 63.8
     - 65.5
     - 62.8
     - 64.4
     - 82.9
   * - crossover, bleed to 2.5 mA (MHz)
     - 1.22 to 20.1
     - 0.83 to 16.6
     - 1.70 to 23.6
     - 1.25 to 24.6
     - 0.67 to 16.2
   * - loop gain at 10 Hz, bleed to 2.5 mA (dB)
     - 22.7 to 63.8
     - 20.1 to 56.9
     - 24.0 to 67.9
     - 24.2 to 59.7
     - 12.9 to 50.3
   * - standby phase margin, 0.4 to 2.5 mA (degrees)
     - 73.0
     - 77.2
     - 65.9
     - 84.8
     - 65.1
   * - pass margin, lowest running (V)
     - 0.105
     - 0.057
     - 0.143
     - 0.135
     - 0.034
   * - pair and tail margin, lowest (V)
     - 0.426
     - 0.302
     - 0.471
     - 0.279
     - 0.340
   * - servo copy and mirror margin, lowest (V)
     - 0.230
     - 0.204
     - 0.270
     - 0.134
     - 0.285
   * - noise at 1 MHz (nV/sqrt(Hz))
     - 14.7
     - 18.6
     - 12.3
     - 13.1
     - 17.8
   * - noise at 100 kHz (nV/sqrt(Hz))
     - 32.8
     - 36.2
     - 30.8
     - 29.9
     - 37.0
   * - own power at 0.4 / 0.8 / 1.3 / 2.5 mA (mW)
     - 0.60 / 0.88 / 1.23 / 2.10
     - 0.54 / 0.81 / 1.15 / 2.02
     - 0.70 / 0.98 / 1.34 / 2.22
     - 0.52 / 0.79 / 1.13 / 1.95
     - 0.62 / 0.89 / 1.23 / 2.11
   * - supply current at the bleed alone, stby low (uA)
     - 181
     - 154
     - 216
     - 147
     - 199

.. list-table:: Transients and capacity
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 110 C, 1.71 V
   * - settle fall, worst error from 100 ns after it, over the loads (mV)
     - +0.24
     - +0.25
     - +0.23
     - +0.16
     - +0.30
   * - load step 1.03 to 0.32 mA, peak (mV)
     - +38.0
     - +46.8
     - +30.7
     - +35.1
     - +42.7
   * - load step 1.03 to 0.32 mA, error 200 ns later and worst after (mV)
     - -1.36, -1.44
     - +1.56, -1.71
     - -0.81, -0.80
     - -0.93, -1.01
     - +0.04, -1.73
   * - load step 0.32 to 1.03 mA, peak (mV)
     - -49.9
     - -62.1
     - -40.3
     - -48.3
     - -56.5
   * - load step 0.32 to 1.03 mA, error 200 ns later and worst after (mV)
     - -0.02, -0.14
     - +0.30, +0.30
     - -0.15, -0.15
     - +0.07, -0.13
     - +0.06, -0.17
   * - band step excursion, up and down (mV)
     - -7.4, +7.2
     - -9.0, +8.7
     - -6.2, +6.0
     - -6.5, +6.2
     - -9.1, +8.9
   * - band step error 200 ns later (mV)
     - +0.04, -0.09
     - +0.10, -0.16
     - -0.03, -0.00
     - +0.04, -0.08
     - +0.08, -0.15
   * - capacity, load with the rail 1 % under its 2.5 mA level (mA)
     - 12.9
     - 8.0
     - above 20
     - 13.6
     - 7.9
   * - power-up, rail error when settle falls (%)
     - -0.02
     - -0.04
     - -0.01
     - -0.08
     - -0.01
   * - power-up, worst error from 1 us after settle falls (%)
     - -0.006
     - -0.020
     - +0.002
     - -0.051
     - +0.004
   * - power-up, overshoot while settle is high (%)
     - 3.9
     - 2.0
     - 4.5
     - 4.1
     - 0.0

.. list-table:: Standby of 100 us at 0.4, 0.8, 1.3 and 2.5 mA
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 110 C, 1.71 V
   * - rail in standby less the running rail (mV)
     - -0.4, +0.0, +0.3, +0.8
     - -0.4, +0.1, +0.5, +1.3
     - -0.6, -0.1, +0.1, +0.5
     - +0.6, +0.8, +1.0, +1.5
     - -1.9, -0.6, +0.0, +0.9
   * - largest move at exit (mV)
     - -1.6, -1.4, -1.4, -1.3
     - -1.8, -1.5, -1.4, +1.3
     - -1.6, -1.4, -1.4, -1.5
     - -0.6, +0.8, +1.0, +1.5
     - -3.0, -2.0, -1.7, -1.4
   * - error 50 ns after exit (mV)
     - +0.5, +0.0, -0.3, -0.6
     - +0.4, -0.0, -0.5, -1.0
     - +0.6, +0.2, -0.1, -0.2
     - -0.5, -0.7, -0.9, -1.0
     - +1.1, +0.5, -0.2, -0.7
   * - error 100 ns after exit (mV)
     - +0.4, -0.0, -0.1, -0.1
     - +0.5, -0.1, -0.2, -0.3
     - +0.3, +0.0, -0.0, -0.0
     - -0.2, -0.2, -0.1, -0.3
     - +1.0, +0.1, -0.1, -0.2
   * - worst error from 50 ns after exit (mV)
     - +0.5, -0.0, -0.3, -0.5
     - +0.5, -0.1, -0.5, -1.0
     - +0.6, +0.2, -0.1, -0.2
     - -0.5, -0.7, -0.8, -1.0
     - +1.3, +0.5, -0.2, -0.7
   * - entry peak over the running rail (mV)
     - 79, 99, 112, 132
     - 92, 113, 126, 146
     - 67, 86, 99, 117
     - 77, 96, 108, 124
     - 77, 99, 115, 136
   * - servo drift over the standby (mV)
     - -0.029, -0.027, -0.025, -0.021
     - -0.032, -0.029, -0.026, -0.019
     - -0.031, -0.030, -0.029, -0.026
     - -0.023, -0.023, -0.022, -0.019
     - -0.033, -0.029, -0.025, -0.019

In the standby table each cell lists the four running loads in order. The largest move
at exit is the first nanosecond's, when the shunt has opened and the load has not yet
returned in full, and the error 50 to 100 ns later is the charge that the error node
brings from the shunt's gate onto the servo capacitor, which is largest at light loads
on a hot fast corner (the shunt's gate sits 0.3 V above the servo there). The servo
node drifts by under 0.04 mV in 100 us at every corner, and by 0.039 mV at ff, 110 C
and 1.89 V, so junction and switch leakage on the 30 pF node do not matter. The entry
peak is harmless, because the ring is stopped while the shunt's gate comes down from
VDD. The supply current in standby is the running one (0.72 mA at a 0.4 mA load at ss,
against 0.71 mA running).

The step errors after 200 ns include the slow return of ``vref`` (about 0.6 mV, see
below). The bias starts 0.74 to 0.79 us into the ramp, so settle falls 1.52 to 1.57 us
after it. The MOS gate capacitors take 27 200 um2 on the rail (228 pF at 8.4 fF/um2),
3600 um2 on the servo node, 2380 um2 on the shunt's gate and 1800 um2 on the
reference. In simulation the rail's gates give about 0.92 of 8.4 fF/um2.

Whole PLL, standby and relock
-----------------------------

The relock bench runs the whole PLL at 110 C through 100 us of standby. These runs used
the final circuit with ``make layout`` first:
``signoff sim signoff/daplaneclock.toml relock --corner c --samples 0 -j 1 --out build/work/relock_c``.
The rail figures are its mean over the second half of the standby, its lowest after
exit, its mean over the last reference period, and the time until it stays within 1 %.

.. list-table:: Relock bench, 100 us of standby at 110 C
   :header-rows: 1

   * - Figure
     - ss, before
     - ss
     - tt
     - ff
   * - relock (us, at most 4)
     - 3.28
     - 0.439
     - 0.239
     - no figure
   * - rail in standby (V)
     - 1.563
     - 1.4938
     - 1.5724
     -
   * - rail lowest after exit (V)
     - 1.426
     - 1.4937
     - 1.5718
     -
   * - rail at the end of the run (V)
     - 1.496
     - 1.4967
     - 1.5853
     -
   * - rail recovery into 1 % (ns)
     - not recorded
     - 13
     - 0
     -
   * - phase error at the model's hand-off (ns)
     - 1.9
     - 1.00
     - 0.22
     -
   * - vctrl at the hand-off (V)
     - 29 mV from lock
     - 1.112 (lock 1.078)
     - 1.035 (lock 1.021)
     -

The run at ff stopped before its standby, with ``band 2 does not rise with vctrl near
0.986 V``, in the search for the lock level. The old regulator swapped into the same
joined cells fails in the same way at the same step (627.2 then 627.9 MHz for vctrl
0.985 then 0.978 V), because the rail is still walking 20 to 40 mV from its
operating point while the search measures 18 ns windows. It does not come from this
change, and it belongs to the tuning run (``daplaneclock/benches/tuning.py``).

The bench starts its standby 2 ns after an operating point at which the ring has not
run, so the shunt holds the current of the ring's operating point rather than its
running current, and the rail at exit still moves with the difference (up by 16 mV at
ss and 18 mV at tt within 20 ns, back within 3 mV at ss by 150 ns). The same run with
the entry moved to 1.5 us, so that the ring runs first, gave relock 0.559 us at ss and
0.639 us at tt, with the rail 1.4943 V in standby and 1.4886 V at its lowest after exit
at ss, and again a rise of 14 mV (ss) and 18 mV (tt) in the first 20 ns. That rise comes
from the ring itself, whose bias lines take 11 to 14 ns to recover (``bias_recovery_ns``),
so it draws less than its running current while the shunt has already opened. The run
with the entry moved was a design run with a local change to
``daplaneclock/benches/relock.py`` (``ENTRY`` 1.5 us, and the step limit kept until
entry), which is not committed.

The rail bench at ss (``signoff sim signoff/daplaneclock.toml rail --corner ss
--samples 0 -j 1 --out build/work/rail_ss``) met every row: rejection 19.1, 24.3 and
31.2 dB at 5, 20 and 50 MHz, phase margin 56.1 degrees, rail 1.491 V with the top band
(0.947 mA), and the rail within 0.0035 % 1 us after settle falls at power-up. Its
``standby_ua`` (154 uA) is the bleed alone with ``stby`` low, not the standby current.
The planted fault ``tests/faults/ring_supply_reference_cap.patch``, applied to a copy
of the project with its context moved to the new netlist, still fails the same run
(rejection 3.1 dB at 5 MHz and phase margin 41.6 degrees at ss).

Whole oscillator
----------------

The runs in this section were made on the regulator before it had a standby input, and
they were not repeated on the final circuit, whose servo balance and copies differ
(the replica's step figures above moved by under 1 mV).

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

The rail dipped when standby ended
   On the whole PLL at ss and 110 C, after 100 us of standby, the rail went from
   1.563 V in standby to 1.426 V after exit and was still at 1.428 V 120 ns later,
   against 1.496 V in lock. The ring's frequency lagged while the rail recovered, the
   phase error at the model's hand-off grew to 1.9 ns and relock took 3.28 us (0.36 us
   with the ring on VDD). The design bench showed the same on its replica, 107 mV down
   and still 64 mV down 100 ns after a step from the bleed to 0.8 mA at ss. In standby
   the servo walked the tail down to its balance for the bleed alone, and at exit the
   pass had to carry about nine times the current at once. The pair can only do that by
   moving off its balance by about n Vt ln 9 (about 100 mV on the rail), until the servo
   has built the tail up again. The regulator now keeps its running state through
   standby: XCA holds the tail, and the shunt XSH, set by the servo's own error current,
   takes the place of the ring on the rail. At exit nothing in the regulator has to
   move, and the rail stays within 3 mV on the design bench.

Holding the tail alone left the rail 120 mV high
   Opening the servo node with a switch pair in standby, so that XCA held the tail at
   its running level, kept the tail to within 0.05 mV over 100 us. But with the running
   tail and the bleed alone the pair has to pass about a tenth of its running share to
   XPD, so the rail stood 120 mV over its running level in standby at ss (0.5 mA), fell
   at exit and undershot by 39 mV 100 ns later. A held tail does not hold the pass
   current, so the ring's current has to go somewhere in standby, which is the shunt.

The error node's voltage moved the balance
   In standby the error node sits at the shunt's gate, 0.1 to 0.5 V from the servo's
   level, and every current into it that depends on its voltage moves the balance that
   the shunt finds. XPC1 at L 0.5 um with 1 V across it changes by about 0.5 % for each
   10 mV, and XROF at 70 kohm by about 1 %, which put the standby rail 3.5 mV high at ss. The
   cascode XRC now holds XPC1's drain and XROF. With its gate on the servo node it left
   XPC1 0.05 V from triode at 2.5 mA and allowed the error node only up to about 0.85 V,
   which the shunt's gate passes at light loads on the hot fast corners, so its gate is
   on the tail node. A cascode under XNCM (gate on the servo node) changed nothing and
   left XNCM 0.04 V from triode, so it was dropped. XNCM at L 6 um leaves the
   standby rail within 1.5 mV of its running level.

The shunt's loop had no margin
   The first shunt ran the standby loop with about 2 pF on its gate, because the
   capacitor XCD was first wired with its drain on the node instead of its gate. The
   standby loop had 1 degree of phase margin at ss and oscillated with a larger copy. At
   10 pF the margin was 75 to 80 degrees at ss but 48 to 50 degrees at ff and at ff, 110 C
   and 1.71 V at 0.4 mA. XCD now gives about 20 pF and the margin is at least 65 degrees.

The cascode slowed the large band step
   With XPC1 at 110 um (0.61 of XPD at the cascode's lower drain voltage), the error
   200 ns after the step from 1.03 to 0.32 mA rose from 0.82 to 2.28 mV at ss and failed
   the 2 mV check. Without the cascode, XPC1's drain at about 1 V made it about 0.74 of
   XPD at light loads, and the copy ratio sets where the servo balances. At 125 um the
   error is +1.56 mV at 200 ns and -1.71 mV at worst after it at ss, and at 135 um
   +1.07 and -1.95 mV, so the faster copy rings more.

The servo did not start at power-up at ss and -40 C
   With the error current through XRC, the tail node sits at about 1.15 V while the tail
   is off, and XRC barely conducts at -40 C. The servo node reached 0.3 V 7 us into the
   power-up at ss, -40 C, and the rail never came up (88 % low 1 us after settle fell).
   At ff the rail was 87 % low when settle fell. The start-up device XST, a PMOS from the
   copy node to the error node with its gate on the rail, charges the servo while the
   rail is below about 1 V and is off with the rail up (its gate then sits above its
   source).

A strong start-up device broke the whole PLL's operating point
   With XST at 6/1 um, the operating point of the relock bench's transient at ss lost
   its dynamic gmin stepping, and true gmin stepping ended on a state with the reference
   tap at 1.70 V instead of 1.48 V. The reference then recovered through the filter
   through the whole standby and the bench failed with ``the trace has not settled by
   its end``. A plain ``op`` of the same deck, and the old regulator in the same deck,
   converged. XST at 2, 3 and 4 um converged, and 4/1 um brings the rail within 1 % 2.05 us
   into the power-up at ss, -40 C, 0.26 us before settle falls. Note that a deck whose
   reference is not 0.863 of VDD at its operating point has met this again.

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

Rows 25 to 37 are the work on standby. Rows 25 to 29 were run at ss with a scratch deck
(``ngspice -b`` in a scratch folder) that holds the circuit, a DC sink of 0.5 mA and a
``stby`` source through 1 kohm, takes its operating point with ``stby`` low, raises
``stby`` and drops the load to the bleed 1 us in, and reverses both 100 us later (the
load with 2 ns edges). Rows 30 to 35 used the same deck at the loads shown with 0.1 ns
load edges, and a second scratch deck for the standby loop gain, with the servo node
held at its running level by a bench source as the bench now does. Rows 36 and 37 are
the bench itself. Each error is taken from the rail just before entry.

.. list-table::
   :header-rows: 1

   * - Design
     - Rail in standby less running (mV)
     - Lowest after exit (mV)
     - Error 50 / 100 ns after exit (mV)
     - Other
   * - 25. 24 with the stby port only
     - +65
     - -72
     - -41 / -66
     - bench, 0.8 mA: +72, -107, -64 at 100 ns
   * - 26. 25 with the servo node held (switch pair XHN, XHP)
     - +120
     - -39
     - +12 / -39
     - servo drift 0.05 mV in 100 us
   * - 27. 26 with a shunt (120/1 um) set by the error current
     - +3.5
     - -1.3
     - -0.7 / -1.2
     - about 2 pF on the shunt's gate (XCD wired as a transistor)
   * - 28. 27 with XROF through a cascode
     - +2.2
     - -1.1
     - -0.5 / -1.0
     -
   * - 29. 28 with XPC1 through the cascode (gate on the servo node)
     - +0.5
     - -0.6
     - -0.2 / -0.6
     - standby margin 1 degree, oscillates with XPC1 at 120 um
   * - 30. 29 with XCD wired as a capacitor (10 pF), 0.4 / 0.8 / 1.3 / 2.5 mA
     - +0.1 / +1.3 / +2.3 / +13.7
     - -0.3 / -1.4 / -2.4 / -7.2
     - at 2.5 mA -5.2 / -1.1
     - standby margin 75 and 80 degrees at 0.4 and 1.3 mA; the shunt runs out at 2.5 mA
   * - 31. 30 with the shunt at 400/1 um, 0.4 / 1.3 / 2.5 mA
     - -1.4 / +0.7 / +2.4
     - -1.4 / -1.3 / -2.3
     - at 0.4 mA +0.6 / +0.4
     -
   * - 32. 31 with a cascode under XNCM
     - -1.4 / +0.7 / +2.4
     - -1.4 / -1.0 / -1.7
     - at 0.4 mA +0.4 / +0.2
     - XNCM 0.04 V from triode, dropped
   * - 33. 31 with XRC at 40/2 um, 0.4 / 2.5 mA
     - -0.6 / +1.4
     - -0.6 / -1.3
     - at 0.4 mA +0.4 / +0.1
     - XPC1 in triode at 2.5 mA, rail 1.436 V there
   * - 34. 33 with XRC's gate on the tail node and XROF at 28 kohm, 0.4 / 1.3 / 2.5 mA
     - -0.7 / +0.4 / +1.2
     - -2.1 / -1.6 / -1.5
     - at 0.4 mA +0.4 / +0.6
     - rails within 3 mV of row 24 at 0.8 to 2.5 mA
   * - 35. 34 with the shunt at 300/1 um, XRC at 200/2 um and 20 pF
     - -0.4 (0.4 mA)
     - -1.7
     - +0.4 / +0.5
     - standby margin at least 63 degrees (48 to 50 at 10 pF); ff, 110 C, 1.89 V at 0.4 mA: -2.7 in standby, +1.5 at 100 ns
   * - 36. 35 in the bench, XPC1 at 110 um
     - -0.4 to +1.3
     - -1.8
     - +0.4 / +0.5
     - step to 0.32 mA 2.28 mV at 200 ns at ss (fails); with XPC1 at 135 um the step passes and the power-up at ss, -40 C fails
   * - 37. 36 with XPC1 at 125 um and XST (final)
     - -0.4 to +1.3
     - -1.8
     - +0.4 / +0.5
     - step to 0.32 mA +1.56, -1.71 mV at ss; every corner passes

Open items
----------

Ring start in band 0 on the whole oscillator
   The ring draws more current at its DC operating point than when it runs, and in
   band 0 its start is a load step that the rail takes 150 to 250 ns to follow. In the
   oscillator runs the rail is 1.8 to 3.7 mV off at tt and 5.3 to 7.5 mV off at ss
   100 ns after settle falls, against 1 mV. Settle itself moves the rail by at most
   0.4 mV. A regulator several times faster at light loads would be needed, and the
   phase margin at 0.4 mA is 57 degrees now.

The ring's own restart on the whole PLL
   The shunt opens within the ``stby`` edge, but the ring's bias lines take 11 to 14 ns
   to recover, so for about 20 ns the ring draws less than its running current and the
   rail rises by 14 to 18 mV (relock bench with the ring running before entry, ss and
   tt). A shunt that opens over the same time would cancel much of it. It was not tried,
   because the ring's recovery time depends on the corner and the relock row is met by
   a wide margin.

The relock bench holds the operating point's current
   The relock bench enters standby 2 ns after an operating point at which the ring has
   not run, so the shunt learns the current of the ring's operating point and the rail
   moves with the difference at exit (16 mV at ss and 18 mV at tt, and the rail ends
   13 mV over its standby level at tt). Entering standby after the ring has run, as the
   controller does, needs a change to ``daplaneclock/benches/relock.py``.

Standby power
   The shunt draws the ring's running current through standby, so the block draws in
   standby what it draws running (0.72 mA at ss with a 0.4 mA load). The datasheet's
   standby section says standby saves power, which stays true for the rest of the PLL
   but not for the ring's current.

Relock at ff
   The relock bench at ff fails in its search for the lock level before the standby
   (``band 2 does not rise with vctrl near 0.986 V``), with the old regulator as well,
   because the rail is still settling from its operating point while the search
   measures. This belongs to the tuning run.

Power
   The tail follows the load and the mirror ratio is 16.7, so the block's own power at
   tt is 0.88 mW at 0.8 mA and 2.10 mW at 2.5 mA (0.94 and 2.02 mW before the standby
   hold). A ratio of 22 saved 0.15 mW at 0.8 mA but missed the 15 to 0 step at ss.

Rejection goal at the hot fast crossing
   At ff, 110 C and 1.71 V the rejection at 2.5 mA is 17.0 dB at 5 MHz and 16.1 dB at
   20 MHz (18.2 and 17.0 dB before the standby hold), over the goal of 16 dB at 5 MHz and
   the limit of 12 dB. The rail now stands about 15 mV higher at the top load, which
   leaves the pass 0.034 V from triode there.

The band 15 to 0 step at ff, 110 C and 1.89 V
   At this corner, which is not one of the bench's, the worst error from 200 ns after
   the step to 0.32 mA is -2.34 mV against the bench's 2 mV (-2.01 mV before the standby
   hold).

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

The servo swung with a heavier ring in the loop at ss
   With the ring's PMOS bias diode drawn two stages wide, the ring drew 0.73 mA from the
   rail at ss in band 4 against 0.52 mA before. In the whole ``.ci/run`` of 26d4ace the
   transistor loop at ss then never locked within its 6 us. Its phase error took kicks of
   400 to 600 ps every 1.6 to 2 us, and in the same cycles the regulator's own supply
   current swung between 1.17 and 1.46 mA while the ring's current from the rail stayed
   within 0.72 to 0.73 mA, so the servo's tail moved by about 0.25 mA with no change of
   load. The sign-off run before, at 0.52 mA, shows the same current moving between 0.86
   and 0.94 mA and smaller kicks. The free-running ring at ss in band 4, with vctrl held
   on a source and no pump, held its rail within 0.15 mV and its frequency within 0.04 %
   over 3 us, so the swing needs the loop's vctrl ripple. The PMOS diode went back to one
   stage's current, which brings the rail's load back to its earlier level. The servo
   itself was not changed, and its behaviour under a rippling load is not covered by the
   rail bench, which steps a replica load (``ring_supply_servo_ripple`` in
   ``signoff/pending``).
