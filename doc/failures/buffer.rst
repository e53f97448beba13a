Phase buffer and divider feed design failures
=============================================

Each ring tap drives one phase buffer and one feed inverter. The buffer
(``circuits/phase_buffer.spice``) is a four-stage tapered chain that drives a
200 fF lane spine and does not invert. Its first stage is ratioed: one NMOS
(3/0.15) carries the whole 0.45 um2 of gate on the tap, and a long PMOS (3/0.5)
with its gate on vss pulls up. It switches near 0.89 V at tt and draws about
130 uA while the tap is high. Stages two to four are inverters of rising width,
and the output stage has four legs. Taps 0, 2, 4, 1 and 3 feed ``ph0`` to
``ph4``, so the outputs follow each other in time. The feed inverter on tap 0
(``circuits/feed_inverter.spice``) clocks the prescaler, and the four on the
other taps each drive a ``feed_dummy`` (``circuits/feed_dummy.spice``), a lumped
copy of the prescaler's clocked gates and clock wire. Every tap therefore sees
the same gate load, which the ring's band plan assumes. If you resize the
first stage of either cell, you must keep its gate area, or the ring must be
characterised again. Note that the width on the tap matters too: the buffer's
first stage went from 2.5 to 3 um of gate width at the same area, and the ring's
top frequency at ss fell from 809.3 to 797.9 MHz.

Two benches check these blocks. The phases bench
(``daplaneclock/benches/phases.py``) runs bias, V-to-I, ring, buffers, feed
inverters, dummies and the real prescaler on the divider feed at the 625 MHz
lock level that the band search picks. It prints ``spacing_error_deg``, the
worst distance from 72 degrees of the five time-ordered spacings of rising or
of falling outputs, averaged over eight cycles. The supply bench
(``daplaneclock/benches/supply.py``) puts a 10 mV, 20 MHz sine on VDD with
vctrl held on the filter, and prints ``jitter_pp_ps``, the peak-to-peak of the
part of the time interval error that is periodic at the ripple frequency.
You can run the buffer alone with ``make block BENCH=buffer CORNER=tt``
(``benches/blocks/buffer_tb.sp``), which drives it from a 200 ps ramp through
1 kohm.

Results
-------

The figures below come from the extracted ring with the schematic buffers,
from ``nice -n 5 signoff sim signoff/daplaneclock.toml phases --corner tt --out
build/work/phases_tt_2`` and the same command at ss and ff with ``--samples 0``.
``feed_skew`` is the delay of the prescaler feed less the mean delay of the
four dummy feeds, for rising and falling taps.

======  =================  ================  =====================  ===============
Corner  spacing_error_deg  feed_skew (ps)    tap spacing error      duty cycle
======  =================  ================  =====================  ===============
tt      0.57               -5.1 / -5.3       0.64 deg               50.7 to 50.8 %
ss      0.50               -7.7 / -6.9       0.57 deg               49.9 to 50.0 %
ff      0.55               -3.8 / -4.0       0.60 deg               51.3 to 51.5 %
======  =================  ================  =====================  ===============

At the crossing corners of ``benches/crossings.toml`` (``signoff sim
benches/crossings.toml phases --corner NAME --samples 0``) the spacing error
is 0.63 degrees at ss_cold, 0.67 at ff_hot, 0.50 at ss_rc_low and 0.54 at
ff_rc_high, with the outputs high for 48.6 to 52.5 % of the period.

The mismatch run at tt (20 samples, ``build/work/phases_tt_2``) gives 1.05 to
3.17 degrees with a mean of 2.38 degrees, worst at sample 10 on rising
outputs. No sample exceeds 4 degrees, so the row holds with 0.83 degrees to
spare. The taps alone spread up to 2.53 degrees.

The buffer bench gives these figures with the 200 fF spine.

======  =================  ===========  ========  ==================
Corner  out rise / fall    delay        power     delay pushing
======  =================  ===========  ========  ==================
tt      77.5 / 52.3 ps     256.6 ps     0.90 mW   0.262 ps/mV
ss      93.7 / 67.8 ps     313.1 ps     0.81 mW   0.253 ps/mV
ff      64.7 / 40.9 ps     204.1 ps     1.01 mW   0.257 ps/mV
======  =================  ===========  ========  ==================

The previous three-stage buffer gave 71.3 / 94.9 ps, 282.9 ps, 0.72 mW and
0.241 ps/mV at tt on the same bench.

Under the supply ripple the buffers add little to the ring. At tt
(``build/work/supply_tt``, extracted ring) the output gives 19.6 ps at N = 20
in band 0 against 17.5 ps from its tap alone. That is the worst of the three
settings and the same figure as with the previous buffer.

Fixed
-----

Buffer mismatch put four samples over 4 degrees on the extracted ring
   With the drawn ring, whose 12 fF of wiring a tap slows the tap edges to
   about 210 ps (20 to 80 %), the three-stage buffer below gave 1.87 to 6.62
   degrees in the 20-sample run at tt (``build/work/phases_tt_0``, mean 3.20,
   four samples over 4 degrees, worst at sample 6 on rising outputs). A
   one-off sensitivity run, not kept in the project, on the extracted ring at
   tt (band 2, fixed vctrl, a 10 mV gate offset on each device in turn,
   threshold sigma from the kit's mismatch model) showed what times each edge. Every edge follows the device
   that turns on, about 0.2 ps a mV, close to the inverse of the tap's slew
   rate. The 1/0.15 input PMOS (15.1 mV sigma) gave 3.4 ps sigma on rising
   outputs and the 1.5/0.2 NMOS (10.8 mV) 2.3 ps on falling outputs, for 3.55
   and 2.79 ps a buffer in all. A larger input area would have helped, but
   4 fF more on every tap slowed the ring by 8.3 % at tt, against the 7.3 %
   that range_high at ss had left.

   The first attempt gave the whole tap gate to one NMOS (3/0.15, 8.4 mV
   sigma) that times both edges, with a long PMOS (3/0.5) on vss as pull-up.
   The stage then drove a smaller second stage (2/0.2 and 3/0.15), a third
   (6/12) and the old output stage, four stages in all, so that the first
   stage stays light. The run ``nice -n 5 signoff sim signoff/daplaneclock.toml
   phases --corner tt --out build/work/phases_tt_1`` gave 0.91 to 3.15
   degrees (mean 2.31, worst at sample 11, none over 4), and 0.61 degrees
   without mismatch. Its outputs were high for 53.3 to 55.8 % of the period,
   because the pull-up makes the first stage rise slowly. Its first stage was
   kept.

   The second attempt retuned the later stages for duty cycle: a second stage
   of 2.5/0.2 and 2.5/0.15, whose strong NMOS catches the slow rise early, a
   third of 5/14 and output legs of 5/10. The sensitivity run gives 2.43 and
   2.25 ps a buffer for rising and falling outputs. The same command with
   ``--out build/work/phases_tt_2`` gave the figures under Results, and
   ``signoff sim signoff/daplaneclock.toml osc --corner ss --samples 0`` gave
   a range_high of 797.9 MHz and a worst overlap of 77.1 % at ss. This design
   was kept.

Buffer mismatch put three samples over 4 degrees on the schematic ring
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
   which gave 48.3 % at tt and a worst mismatch sample of 3.55 degrees on the
   schematic ring.

Open
----

Spacing margin
   The worst mismatch sample sits 0.83 degrees under the limit, and the ring
   taps alone account for up to 2.5 degrees of it. A change of the ring's
   devices, its tap wiring or the tap load must be followed by the 20-sample
   run.

Standby current
   In standby the ring parks taps 1 and 3 high, so the first stages of their
   two buffers draw about 130 uA each. The buffer has no standby input to stop
   this.

Supply jitter at ff
   The figures here come from the schematic ring with the three-stage buffer.
   The supply row fails at ff, with 56.4 ps at N = 20 in band 0, 51.8 ps at
   N = 25 in band 1 and 40.8 ps at N = 30 in band 4. The tap alone gives
   55.9 ps at N = 20, so the cause is the ring's pushing in its low bands at
   ff, which no buffer change can remove. At ss the row was met with 39.4 ps
   (N = 30, band 8), of which the tap gave 38.6 ps.
