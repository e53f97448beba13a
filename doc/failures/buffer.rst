Phase buffer and divider feed design failures
=============================================

Each ring tap drives one phase buffer and one feed inverter. The buffer
(``circuits/phase_buffer.spice``) is a three-stage tapered inverter chain that
drives a 200 fF lane spine. Taps 0, 2, 4, 1 and 3 feed ``ph0`` to ``ph4``, so
the outputs follow each other in time. The feed inverter on tap 0
(``circuits/feed_inverter.spice``) clocks the prescaler, and the four on the
other taps each drive a ``feed_dummy`` (``circuits/feed_dummy.spice``), a lumped
copy of the prescaler's clocked gates and clock wire. Every tap therefore sees
the same gate load, which the ring's band plan assumes. If you resize the
first stage of either cell, you must keep its gate area, or the ring must be
characterised again.

Two benches check these blocks. The phases bench
(``daplaneclock/benches/phases.py``) runs bias, V-to-I, ring, buffers, feed
inverters, dummies and the real prescaler on the divider feed at the 625 MHz
lock level that the band search picks. It prints ``spacing_error_deg``, the
worst distance from 72 degrees of the five time-ordered spacings of rising or
of falling outputs, averaged over eight cycles. The supply bench
(``daplaneclock/benches/supply.py``) puts a 10 mV, 20 MHz sine on VDD with
vctrl held on the filter, and prints ``jitter_pp_ps``, the peak-to-peak of the
part of the time interval error that is periodic at the ripple frequency.

Results
-------

The figures below come from the schematic. ``feed_skew`` is the delay of the
prescaler feed less the mean delay of the four dummy feeds, for rising and
falling taps.

======  =================  ================  =====================  ===============
Corner  spacing_error_deg  feed_skew (ps)    tap spacing error      duty cycle
======  =================  ================  =====================  ===============
tt      0.11               -6.0 / -5.4       0.04 deg               48.3 %
ss      0.13               -7.6 / -7.8       0.05 deg               50.3 %
ff      0.07               -4.3 / -4.6       0.05 deg               46.9 %
======  =================  ================  =====================  ===============

The mismatch run at tt (20 seeds) gives 1.09 to 3.55 degrees, worst at sample
6 on falling outputs. The dummies load their feeds slightly more than the
prescaler does, but the feed inverters keep that difference away from the
taps, so the tap spacings stay within 0.05 degrees at every corner.

Under the supply ripple the buffers add little to the ring. At tt the tap
behind ``ph0`` alone gives 33.6 ps against 34.8 ps at the output (N = 20), and
at ff 55.9 ps against 56.4 ps.

Fixed
-----

Buffer mismatch put three samples over 4 degrees
   The first buffer had a minimum-length input stage (NMOS 1/0.15, PMOS
   2/0.15) and a second stage of 4/8. In the 20-sample run at tt the worst
   spacing error was 4.43 degrees and three samples exceeded 4 degrees. The
   falling outputs spread most (1.39 to 2.08 degrees sigma a spacing, against
   0.80 to 1.31 on rising outputs). A falling output follows a rising tap,
   whose slow edge turns the threshold mismatch of the input NMOS into delay.
   Moving gate area to an NMOS of L = 0.2 (1.2/0.2 with a 1.4/0.15 PMOS)
   brought the worst sample to 3.72 degrees. Giving the NMOS two thirds of
   the 0.45 um2 (1.5/0.2 with a 1/0.15 PMOS) spread rising and falling outputs
   about equally (largest sigma 1.6 degrees on either) and brought the worst
   sample to 3.39 degrees.

Weak input pull-up shortened the high time
   The 1/0.15 input PMOS delays every rising output, and the outputs were high
   for only 42.8 % of the period at tt. The second stage became 8/4 (P/N 0.5),
   which gives 48.3 % at tt and a worst mismatch sample of 3.55 degrees.

Open
----

Spacing margin
   The worst mismatch sample sits 0.45 degrees under the limit, and the ring
   taps alone account for up to 2.5 degrees of it. A change of the ring's
   devices or of the tap load must be followed by the 20-sample run.

Supply jitter at ff
   The supply row fails at ff, with 56.4 ps at N = 20 in band 0, 51.8 ps at
   N = 25 in band 1 and 40.8 ps at N = 30 in band 4. The tap alone gives
   55.9 ps at N = 20, so the cause is the ring's pushing in its low bands at
   ff, which no buffer change can remove. At ss the row is met with 39.4 ps
   (N = 30, band 8), of which the tap gives 38.6 ps.
