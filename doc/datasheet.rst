daplaneclock datasheet
======================

daplaneclock is a receive clock for four lanes of a 5x blind-oversampling receiver at 625 Mb/s per lane, on SKY130. It is an integer-N charge-pump PLL that multiplies a 25 MHz reference by N = 4P + S (20 to 30) and delivers five phases of the result, 72 degrees apart, so that at 625 MHz the phases step 320 ps through each bit. The oscillator is a five-stage current-starved ring with 16 bands, fed from its own regulated rail, and the divider is a pulse-swallow divider of TSPC cells. A tri-state PFD, a source-switched charge pump, a second-order passive filter with hold and preset switches, a constant-gm bias, the ring supply (a linear regulator that feeds the ring's stages from the rail vring) and five phase buffers complete the analog part. A small SystemVerilog controller, clocked by the reference, picks the band, watches lock and handles standby.

The analog part is transistor-level SPICE (``circuits/``, top cell ``daplaneclock``), and the ring is the one drawn block (``doc/layout.rst``). The controller is ``rtl/controller.sv`` and is described in full in ``doc/controller.rst``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Condition
     - Min
     - Typ
     - Max
     - Note
   * - Supply vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
     - one supply for the whole IP
   * - Temperature
     - -40 C
     - 25 C
     - 110 C
     -
   * - Reference
     -
     - 25 MHz
     -
     - CMOS levels, through the IP's own input buffer
   * - Output frequency
     - 500 MHz
     - 625 MHz
     - 750 MHz
     - N = 20 to 30, nominal N = 25 (P = 6, S = 1)
   * - Load on each phase
     -
     - 200 fF
     -
     - one lane spine
   * - Pump current
     - 25 uA
     - 50 uA
     - 100 uA
     - Icp = 25 uA x (1 + icp)
   * - vctrl span of the bands
     - 0.45 V
     -
     - VDD - 0.45 V
     - The bands, the range rows and the band tables hold over this span. A band that you write yourself must reach the target inside it.

The sign-off corners are tt (1.80 V, 25 C), ss (1.71 V, 110 C, high resistance and capacitance) and ff (1.89 V, -40 C, low resistance and capacitance).

Ports
-----

Analog top level
~~~~~~~~~~~~~~~~

The subcircuit ``daplaneclock`` in ``circuits/top/daplaneclock.spice`` has these ports. Every digital input is a CMOS level referred to vdd and vss, and you normally drive it from the controller's output of the same name.

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Dir
     - Meaning
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref
     - in
     - 25 MHz reference
   * - ph0 to ph4
     - out
     - the five phases in time order (ring taps 0, 2, 4, 1 and 3), each for a 200 fF load
   * - band0 to band3
     - in
     - oscillator band, 0 is the slowest
   * - p0 to p2, s0, s1
     - in
     - divider setting, N = 4P + S
   * - icp0, icp1
     - in
     - pump current code
   * - stby
     - in
     - standby: stops ring, buffers, divider and pump, opens the hold switch and keeps the bias and the ring supply running
   * - settle
     - in
     - closes the bypass across the ring supply's reference filter, so that the rail is at its level at once; high after reset until the bias has started, never in lock
   * - preset
     - in
     - ties vctrl and the filter's zero node to the preset level through the preset switches (band search). The hold switch opens only in standby, so the pump still pulls vctrl from that level during a search
   * - div_rst
     - in
     - holds the prescaler and counters loaded and the PFD reset
   * - fdiv
     - out
     - divided clock, to the controller
   * - pflag
     - out
     - high for a cycle when UP or DN is still high about 1 ns after a detector input edge

Controller
~~~~~~~~~~

The module ``controller`` in ``rtl/controller.sv`` has these ports. The reference is called ``ref_clk`` because ``ref`` is a SystemVerilog keyword.

.. list-table::
   :header-rows: 1
   :widths: 30 8 62

   * - Port
     - Dir
     - Meaning
   * - ref_clk
     - in
     - 25 MHz reference, also the register bus clock
   * - rst_n
     - in
     - asynchronous reset, active low, released through a synchroniser
   * - fdiv
     - in
     - divided clock from the analog part
   * - pflag
     - in
     - detector window flag, synchronised by two flops
   * - sel, we, addr[2:0], wdata[7:0]
     - in
     - register bus, sampled on the rising reference edge
   * - rdata[7:0]
     - out
     - read data, valid from the edge that samples a read
   * - band[3:0], p[2:0], s[1:0], icp[1:0]
     - out
     - band, divider setting and pump code, to the analog part
   * - stby, preset, div_rst, settle
     - out
     - loop controls, each straight from a flop

Registers
---------

A write is a cycle with sel and we high, and a read a cycle with sel high and we low. Addresses 6 and 7 read as zero, and writes to addresses 4 to 7 are ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 14 48 30

   * - Addr
     - Register
     - Fields
     - Reset
   * - 0
     - control
     - [0] standby, [1] auto band, [2] start
     - standby 0, auto band 1, start 0
   * - 1
     - divider
     - [2:0] P, [4:3] S
     - P = 6, S = 1 (N = 25)
   * - 2
     - band
     - [3:0] band, written by the search or by you (see the vctrl span of the bands under operating conditions)
     - 8
   * - 3
     - pump
     - [1:0] icp
     - 1 (50 uA)
   * - 4
     - status (read only)
     - [0] lock, [1] lost, [2] cal_fail, [3] cfg_err, [6:4] state
     - 0
   * - 5
     - count (read only)
     - fdiv count of the last 32-cycle window
     - 0

The state field reads 0 (idle), 1 (band search or release), 2 (waiting for lock), 3 (locked), 4 (standby) or 5 (parked with cal_fail). lost and cfg_err are sticky and clear on a status read. A divider write is refused, with cfg_err set and the old setting kept, when N lies outside 20 to 30, when S >= P, or while a search, release or standby is under way. A band write is refused during a search, release or standby.

Operation
---------

After reset the controller is idle with preset, div_rst and settle asserted. settle falls 66 reference edges after reset is released, and a search waits for it. Write the divider register if you need an N other than 25, then write control with start and auto band set. The controller holds preset for 8 reference cycles, searches the 16 bands by counting fdiv edges in 32-cycle windows, releases the loop in the band picked and asserts lock after 32 clean cycles. A cold start at N = 25 locks in about 10 us. A loss of lock sets lost, and with auto band set the controller searches again from the band it held.

Set the standby bit to stop the loop while keeping its state. The ring and divider stop, the pump's switches stay open, and the filter holds vctrl while a follower drives the pump side of its hold switch to the vctrl level. The bias, the pump's reference branches and the follower stay on, so that the loop needs no start-up at exit. The ring supply holds its running state: its servo is held, and a shunt on the rail draws the current that the ring drew before standby, so the rail does not move at exit. Standby therefore saves the buffers' and the divider's power but not the ring's current, and the first stages of the two phase buffers whose taps park high draw a static current (``signoff/pending``). When you clear the bit, the loop restarts from the held band and vctrl and relocks within the relock row's figure below. If no band can reach the target, the controller parks with cal_fail and preset and div_rst asserted.

Performance
-----------

Every figure below comes from the last whole sign-off run, ``signoff run signoff/daplaneclock.toml``, at the corners named above. The transistor rows (Source "extracted ring") simulate the drawn ring's extracted netlist, capacitance only, with every other block as its schematic with estimated wire loads. signoff's own values file marks these figures ``schematic``, because every block but the ring is one. Model rows come from the phase-domain model, fed with block simulations made in the same run at the same corner. Random jitter is an estimate from simulated sensitivities (the ring's impulse sensitivity function) and device noise from ``.noise``, integrated from 10 kHz to 100 MHz, and not the result of a noisy transient.

A dash marks a corner at which the row is not judged, and "worst of 20" is the worst of the 20 fixed-seed mismatch samples at tt. The relock row is run at 110 C at each corner. "not yet run" means that the bench behind the row has not run yet, so no figure exists. Stretch rows are printed and gate nothing. The last four rows (pflag and band drift) are the project's own.

.. include:: datasheet/results.rst

Rows that are not met stand in ``signoff/pending`` with their cause, and the open-rows table repeats that reason.

Ring supply
-----------

The ring's five stages, their local bias diodes and their n-well run from the rail vring, which the ring supply (``circuits/ring_supply.spice``) regulates to about 0.86 of VDD, so that a ripple on VDD above the loop bandwidth reaches the ring attenuated. The V-to-I, the band legs, the buffers, the divider, the detector and the pump stay on VDD. The reference is a filtered fraction of VDD, so slow supply changes pass to the rail and the loop and the held band take them up. An NMOS pair compares the rail with the reference and steers its tail into a PMOS diode that the pass device mirrors, so the pass gate follows VDD at high frequency and the pass device acts as a current source towards a ripple. A slow servo sets the tail so that the pair stays balanced at every load, and about 230 pF of MOS gates decouple the rail. In standby the servo is held and a shunt on the rail takes the ring's place as the load, so the rail stays at its running level and the ring restarts on it. settle bypasses the reference filter while the bias starts.

The rail bench runs the ring supply alone on a DC replica of the ring's current, from its bleed alone to the ring's top band, and the supply bench measures the ripple that reaches the rail inside the whole oscillator.

.. include:: datasheet/ring_supply.rst

Power
-----

The loop bench measures the supply power of the locked PLL at tt over the last 16 reference cycles, and each block's share through a zero-volt source in that block's supply branch. The sources sit between the supply node and each block, so the circuit is unchanged, and the bench fails when the blocks do not add up to the supply's power within 0.1 %. The total includes the two testbench inverters that load fdiv and pflag.

.. include:: datasheet/power.rst

The controller is not part of the loop bench, so its power is not in the table. The plan's budget was 23 mW (ring and V-to-I 12 mW, buffers 6 mW, divider 3 mW, PFD, pump, filter and bias 1.5 mW, controller 0.5 mW) against the specification's 34 mW.

Area
----

The ring is measured from its layout (the bounding box of the top cell of ``build/layout/ring.gds``), and the controller from its routed layout when the flow bench has run. Every other block is an estimate from its netlist in ``circuits/``. Each transistor's W x L (and each poly resistor's body) is summed and multiplied by the layout factor of the drawn ring, which is the ring's measured box over the gate area of ``circuits/ring.spice``. That factor covers the ring's contacts, guard rings, wiring and spacing, and it is carried over to the other analog blocks because they are drawn in the same style. A MOS gate capacitor (drain, source and bulk on one net, as on the pump's bias lines) is one large gate on its own diffusion, so it is counted at 1.2 times its gate area for its contacts and tap rather than at the ring's factor. Blocks made of minimum-size logic devices (the divider and the PFD) are likely to be larger than this estimate, because their contacts and spacing outweigh their gates far more than in the ring. Each MIM capacitor is placed on the pitch of its side plus 1.48 um, which is the metal3 enclosure of the capacitor (0.14 um a side) and the 1.2 um spacing between bottom plates in the PDK's rules. The MIM capacitors can also sit above other circuits, so their share is an upper bound.

.. include:: datasheet/area.rst

Plots
-----

.. figure:: ../plots/tuning_tt.png

   Tuning curves of the 16 bands at tt, with the ring extracted. The shaded band is the 500 to 750 MHz range.

.. figure:: ../plots/tuning_ss.png

   Tuning curves at ss, with the ring extracted.

.. figure:: ../plots/lock_tt.png

   Lock transient at tt from the loop bench of the sign-off run, with the ring extracted: vctrl and the phase error at the detector after a release with a 2 ns error. The shaded band is the 250 ps lock window.

.. figure:: ../plots/noise_ss.png

   Phase noise by group of sources at ss. This is an estimate from simulated sensitivities and device noise (the model bench), not a measured or simulated noisy spectrum.

The table below gives each group's random jitter at ss from the model bench that printed it. A group's figure is the loop's jitter from that group's noise sources alone, so the squares of the figures add up to the square of the total. The ring's devices are grouped by the part of the ring or its bias that holds them, and the divider, detector and buffers are estimated from ``.noise`` at each switching node's crossing of mid-supply.

.. include:: datasheet/noise.rst

.. figure:: ../plots/ring_layout.png

   Layout of the ring, 63.2 um by 83.6 um.

The tuning curves come from design runs of ``tools/plot_tuning.py`` (``make plots``) on the circuits and layout of 793570c, before the quiet bias, and have not been made again since; the range and overlap rows of the results table are the present circuits' figures. The noise plot is made by ``make jitter``, and the layout plot by ``tools/plot_layout.py``.

Regenerating
------------

``make datasheet`` runs ``tools/datasheet.py`` on ``build/signoff/daplaneclock``, the folder that a whole sign-off run leaves, and rewrites the tables in ``doc/datasheet/``. It fails, and writes nothing in place of a figure, when the run is missing, when a row has no figure or verdict, or when a value can't be read. A sign-off run made before the loop bench measured each block's power has no power by block. For such a run, ``--power-run FOLDER`` takes the power from the tt loop run of a ``signoff sim`` folder, and the power table names that run. In the same way, ``--noise-run FOLDER`` takes the random jitter by group from the ss model run of a ``signoff sim`` folder when the sign-off run predates the groups.
