Ring layout
===========

The ring is the only drawn block. ``layout/ring.py`` draws it on klayout.db
with the SKY130 layers and rules, and ``make layout`` writes
``build/layout/ring.gds`` (top cell ``ring``, 63.2 um by 83.6 um, 5278 um2).
The GDS is built by every CI run and never committed. Every port of
``circuits/ring.spice`` is labelled on metal in the top cell, with the two
supplies ``vdd`` and ``vring`` labelled on their own tap rings and ``vss`` on
the p-tap ring.

.. image:: ../plots/ring_layout.png

The plot comes from ``tools/plot_layout.py``, which renders the GDS with
KLayout's layout view.

Floorplan
---------

The five stages are identical 6 um columns side by side. Each column holds,
from top to bottom, its PMOS starving device (six 22.5 um fingers), the inverter
PMOS, the tap tracks, the inverter NMOS and its NMOS starving device (six
5.64 um fingers at L 0.7 um). The PMOS starving devices form one continuous row with the
PMOS bias diode split into two halves at its ends, so that the diode's
centroid sits on the array's centre, and with tied-off dummies beyond them.
The NMOS row is drawn the same way with the NMOS bias diode, whose halves are each as wide as a stage, so that it carries two stages' current. Each row has a
4 um metal1 supply strap beside it, and every starving source is fully
contacted, because IR drop in the starving rails moves the frequency with
supply.

The five taps run on metal3 tracks of equal length across the stage array,
with a vss shield below and a vring shield above, and each stage reaches its
input and output track through metal2 and via2. The tracks are in the order
0, 2, 4, 1, 3. Neighbouring tracks then carry taps two stages apart, whose
edges are only 72 degrees apart, so their coupling slows the ring far less
than coupling between neighbouring stages would.

The band legs are 19 unit pairs (base 4 units, legs of 1, 2, 4 and 8 units)
in one symmetric interleaved row with the 1-unit leg in the middle and
dummies at both ends, for the PMOS legs and for the NMOS legs. Their switches
sit in rows of their own. ``vbp_ring`` and ``vbn_ring`` run up the left side
and across their own starving rows, away from the taps. Each park device
sits in its stage's column, and the logic inverters are in columns to the
right. n-tap rings surround the PMOS groups and p-tap rings the NMOS groups,
so the wells are tied inside the block.

Supplies and wells
------------------

The ring has two supplies. The stage well holds the PMOS starving devices
with the PMOS bias diode, the inverter PMOS devices and the two PMOS park
devices, and its n-well and tap ring sit on ``vring``. The PMOS band legs,
their switches and the PMOS devices of the logic inverters sit in a second
n-well on ``vdd``, because the V-to-I references the legs' gates to VDD and
the logic must swing the switch gates to VDD. That well is L-shaped. It runs
across the top of the cell over the leg array and down the right side over
the logic columns, and has its own tap ring. The two wells are 1.27 um apart
(the kit's nwell.2a spacing), so their tap rings are 1.63 um apart, and the
logic columns moved right by that gap and one more tap ring. The PMOS
starving row's fingers stay at 22.5 um, because every point of the p-diffusion
must lie within 15 um of an n-tap (LU.3) and the taps sit only above and
below the row.

Checks
------

``make drc`` and ``make lvs`` build the layout and run
``signoff run signoff/daplaneclock_ring.toml --only drc`` or ``--only lvs``.
The drawing has no error in Magic's full rules or in the KLayout deck that
signoff runs (``sky130A_mr.drc``), and netgen matches it to
``circuits/ring.spice`` (55 devices in each netlist as netgen counts them
after joining parallel fingers, 15 ports). The planted fault
``ring_leg_contact`` drops the via that joins the band switches' common
drains to the bias diodes, and LVS must fail on it.

That deck checks the nitride poly cut's enclosure of a poly contact only
inside the core area (licon.6, 0.045 um), so the drawing keeps the kit's
0.1 um outside it (licon.15) itself: ``NPC`` in ``layout/ring.py`` sizes
every npc box from the contacts that it covers. The kit's other KLayout deck,
``sky130A.lydrc``, has that rule among its front-end rules, which are off
unless switched on. Run with them on, outside CI, it
finds no licon.15 error in the drawing, and reports 30 m1.3ab pairs and one
licon.12 polygon. Each m1.3ab pair is two edges at zero distance, where the
deck's wide-metal region meets the rest of the same metal1 shape. The licon.12
polygon is the whole 22.5 um PMOS starving diffusion: the deck marks any
diffusion under a gate that is over 5.7 um wide, whatever its contacts, and
every source and drain strip of that row is contacted along its width.

Extraction
----------

Every bench of ``signoff/daplaneclock.toml`` simulates the extracted ring
(capacitance only), and ``signoff/daplaneclock_ring.toml`` holds the row
``ring_range_high`` on it. Extraction puts these loads on the ring's nets
(``signoff extract`` on the drawing resized for the ring's rail):

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
   * - tap0 to tap4
     - 12.4 to 12.7 fF each, within 3 % of each other
   * - vbp_ring
     - 128.5 fF
   * - vbn_ring
     - 68.0 fF

The whole cell carries 782 fF of wiring capacitance. The schematic had
estimated 2 fF a tap and 10 fF on each bias line, and these estimates were
removed from ``circuits/ring.spice`` when the ring was drawn.

The oscillator bench was run on the extracted ring and on its bare schematic
(``signoff sim signoff/daplaneclock.toml osc --corner tt,ss,ff --samples 0``,
with and without ``--schematic``, on the drawing before the tails were
widened). The extracted ring ran at this share of its bare schematic over
the 16 bands:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bottom of compliance
     - Top of compliance
   * - tt
     - 0.780 to 0.791
     - 0.763 to 0.769
   * - ss
     - 0.747 to 0.759
     - 0.740 to 0.747
   * - ff
     - 0.840 to 0.851
     - 0.796 to 0.803

The first drawing reached 738 MHz at ss, so the band legs and their switches
were widened by a quarter (``doc/failures/layout.rst``). The extracted ring
then covered 434.6 to 1054.8 MHz at tt, 404.6 to 809.2 MHz at ss and 449.6 to
1343.9 MHz at ff. The stage tails and their local diodes were then widened by
half and the base leg cut from 12 to 8 units, which lowers the supply
jitter at ss and lets band 0 reach lower at the hot crossings
(``doc/failures/vco.rst``). That ring covered 320.4 to 1039.3 MHz at tt,
311.3 to 824.3 MHz at ss and 317.9 to 1291.0 MHz at ff on VDD.

The stages then moved to their own rail, ``vring``, which a regulator will
hold about 0.26 V below VDD (1.45 V at ss). On that rail the top band fell
to 714 MHz at ss, so the ring was resized (``doc/failures/vco.rst``): the
PMOS starving devices and their diode grew from 81 to 135 um, the NMOS ones
from 13.5 to 33.8 um, the inverter NMOS from 4 to 5 um, and the leg unit
and its switches by half, with the base leg cut to 4 of the new units. The
drawing grew by 16 um in height, most of it in the PMOS starving row and the
gap between the two n-wells. For random jitter the NMOS starving devices then
went to L 0.7 um at the same width (six fingers in the same pitch), the NMOS
band legs to L 1.2 um, and the NMOS bias diode to two stages' width with the
PMOS band legs and their switches twice as wide (``doc/failures/noise.rst``). With the rail on a bench source at VDD - 0.26 V
the extracted ring covers 303.6 to 1135.6 MHz at tt, 304.9 to 856.9 MHz at
ss and 280.2 to 1474.1 MHz at ff, with at least 38.1 % overlap between
neighbouring bands.

Simulation of the extracted netlist
-----------------------------------

Magic extracts every finger as a device of its own (290 in the present drawing), which
doubled the run time of every bench that carries the ring. The benches
therefore join the drawn ring's parallel fingers before they simulate
(``daplaneclock/fingers.py``). The schematic blocks are left exactly as
written. Fingers with the same model, gate, bulk,
channel nets, W and L become one kit device with the finger's W and L and
the finger count as its multiplier ``m``. The finger keeps its model bin,
and the kit's ``mult`` is set to the same count so that its mismatch is that
of the whole area. Junction areas and perimeters are shared out on their own
nets, and dummies whose four terminals are on one net are dropped. Every
extracted capacitor stays. The ring bench gave 809.8 MHz at ss on the
netlist as extracted and 810.1 MHz with the fingers joined, in 23 s of CPU
against 37 s, and ``tests/test_fingers.py`` checks in ngspice that a joined
kit device draws the current of its fingers.
