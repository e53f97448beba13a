Loop bring-up and integration failures
======================================

The loop was first closed with every block behavioural (``benches/behavioural/``), and the blocks were then swapped for transistors a group at a time. Each swap was run at tt from the preset band and vctrl with N = 25, the pump at 50 uA, and 5 us after div_rst was released. The behavioural ring keeps its bring-up fit (f = (6 + band) x 56.8 MHz at 0.9 V, 0.3/V slope), which is not the transistor ring's table, so only the last row has the real oscillator gain. The swaps used the first-cut pump and detector, before their switch edges were balanced.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Locked
     - Static phase error (ps)
     - Settling to 250 ps (us)
     - Initial error (ns)
   * - none
     - yes
     - 7.4
     - 2.40
     - 1.94
   * - bias
     - yes
     - 11.1
     - 2.36
     - 1.94
   * - bias, filter
     - yes
     - 12.9
     - 2.60
     - 1.94
   * - bias, filter, pump
     - yes
     - 65.8
     - 2.68
     - 1.94
   * - bias, filter, pump, PFD
     - yes
     - 90.7
     - 2.72
     - 1.95
   * - bias, filter, pump, PFD, divider
     - yes
     - 78.1
     - 1.92
     - 1.54
   * - all blocks
     - yes
     - see the README
     - see the README
     - see the README

The rows come from the swap sequence that ``make bringup`` runs, made on the first-cut pump and detector. They are a record of the bring-up, not figures of the design.

Behavioural filter had no DC path
   The first all-behavioural run stopped in gmin stepping with a singular matrix at vctrl, because the filter was capacitors alone between two current sources. The behavioural filter got the preset switch to mid-supply that the real filter has.

Behavioural ring did not start
   A 1 fA kick left the quadrature oscillator near its rest point for tens of nanoseconds, so no band could be measured. The kick was raised to 10 fA and the amplitude loop made faster.

Three microseconds did not show the static phase error
   With a 1.0 MHz crossover and the filter zero at about 0.22 MHz, the phase error has a slow tail with a time constant near 0.46 us. After 3 us the mean error of the last 16 cycles was still 110 ps in the all-behavioural loop, and the swaps with the real filter were not within 250 ps. The loop bench now runs 5 us after release, where the tail is below a few picoseconds.

Pump and detector gave 66 to 91 ps of static phase error
   The first-cut pump turned its up current on about 150 ps after its down current, which left about -3.5 fC a cycle. Wider up switches and stronger detector drivers brought the transistor loop to 16 to 18 ps at every corner (``doc/failures/pump.rst``).

Initial phase error missed its 2 ns by up to 1.3 ns
   The bench placed the reference from the divider latency that the oscillator bench measures. The divider can start up to one ring cycle late, depending on the ring's phase when div_rst falls, so the first error came out between 1.4 and 3.3 ns. The loop bench now runs a short probe to the first divided edge and moves the reference edges by the difference, keeping the release time, so the ring's phase at release is unchanged.

Oscillator frequency read during bias settling
   The V-to-I bias takes more than 10 ns to settle after standby, and the oscillator bench first measured from 5 ns, which read band 0 up to 8% fast. It now measures from 15 ns in a 40 ns run, and the divider is released at 20 ns.
