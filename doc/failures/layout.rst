Ring layout failures
====================

These are the failures met while the ring (``circuits/ring.spice``) was drawn
by ``layout/ring.py`` and put back into the benches as its extracted netlist.
Each entry gives the symptom, the cause and the fix.

Fixed
-----

The drawn ring missed its top band at ss
   The first drawing passed DRC and LVS, but ``make ring CORNER=ss`` gave
   738.2 MHz on the extracted netlist against at least 750 MHz, where the
   schematic had given 934.6 MHz (a factor of 0.79). Extraction put 12.2 to
   12.6 fF on each tap against the 2 fF that the schematic estimated, because
   the five tap tracks run the width of the stage array (30 um, set by the six
   9 um fingers of each PMOS starving device). The band legs and their
   switches were widened by a quarter (PMOS unit 2.5 to 3.13 um, NMOS unit
   1.13 to 1.41 um), which raises every band's starving current alike and
   keeps the overlap between bands. A schematic with 13 fF on each tap was
   used to choose between this and wider starving devices: the wider legs gave
   805 MHz, the wider starving devices 811 MHz, but those would have changed
   the stage pitch and the split diodes of the matched rows. The extracted
   ring now reaches 809.8 MHz at ss, 1055.5 MHz at tt and 1344 MHz at ff
   (ring bench).

Every bench lost its ring when every block's fingers were joined
   The extracted ring has 322 devices against 55 in its schematic, which
   doubled the CPU time of the oscillator bench (806 s against 395 s at ss).
   Parallel fingers were first joined into one device with a multiplier
   across the whole netlist. In the ring bench, where the other blocks are
   added after the join, the top band agreed with the unjoined netlist within
   0.03 %. In the sign-off configuration the join also folded the devices that
   the schematic blocks repeat on purpose (the phase buffer's output stage,
   the bias and the V-to-I among them). The operating point then had a
   singular matrix at a tap and no bench's ring started. The cause inside
   ngspice was not pinned down. The join is now limited to the drawn ring,
   and the schematic blocks keep their repeated instances, as the design
   rules ask. A test keeps a schematic block unchanged.

Open
----

Phase spacing over mismatch
   On the schematic the worst of the 20 mismatch samples was 3.55 degrees.
   On the extracted ring it is 6.62 degrees (tt sample 6), and 4 of the 20
   samples lie above 4 degrees. The taps alone spread at most 2.6 degrees,
   and the phase buffers add the rest, because the drawn ring's tap wiring
   slows the tap edges that turn the buffers' first-stage threshold mismatch
   into delay. A run of the unjoined extracted netlist gave the same spread
   (mean 2.9 against 3.2 degrees, worst 4.49 degrees with other draws), so the
   finger joining is not the cause. A larger first stage would load the taps
   and cost the top band its margin at ss, so the row stands in
   ``signoff/pending``.

Supply jitter at ss
   The drawn ring runs slower, so at ss the loop needs band 13 for N = 30 and
   band 6 for N = 25, where pushing is +0.3 to +0.39 /V. The supply bench now
   gives 77.8 ps at ss (39.4 ps on the schematic) and 42.9 ps at ff (56.4 ps).
   The row was already missed at ff and stands in ``signoff/pending``.

Band 0 at the hot crossings
   Widening the legs raised band 0 with every other band, and the extracted
   ring's band 0 now stops at 545.5 MHz at ff at 110 C and 1.71 V and at
   512.7 MHz at ss with low resistors and capacitors (``doc/crossings.rst``).

Since then
   The phase buffers' first stage became one ratioed input NMOS that times
   both tap edges, and the worst mismatch sample fell to 3.17 degrees
   (``doc/failures/buffer.rst``). The ring was resized for supply rejection,
   which brought supply jitter to 61.5 ps at ss and 59.1 ps at ff and let
   band 0 reach below 500 MHz at both hot crossings (``doc/failures/vco.rst``
   and ``doc/crossings.rst``). Supply jitter still stands in
   ``signoff/pending``.
