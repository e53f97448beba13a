Bias and phase buffer design failures
=====================================

The bias is a beta multiplier (4:1 NMOS pair over a res_high_po resistor, lvt PMOS
mirror) with a latched start-up and two cascoded NMOS outputs. The phase buffer is a
three-stage tapered inverter chain. The failures below were met while you would size
these blocks with ``benches/blocks/bias_tb.sp`` and ``benches/blocks/buffer_tb.sp``.

Bias
----

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Output mirrors left saturation near 0.4 V
     - A single narrow diode (W=1, L=4) put the cascode gate at 1.30 V, so the
       mirror devices sat at 0.46 V drain voltage.
     - The cascode gate is made by a half-size copy of the cascode over a triode
       foot device, which holds the mirror drains near 0.2 V and tracks temperature.
   * - Spread of 1.7 % over the output range at tt
     - With a shorter diode (W=1, L=1) the mirror drains fell to 0.155 V, at the
       edge of saturation.
     - Same fix as above.
   * - Spread of 3.6 % at the fast hot corner (ff, 1.71 V, 110 C)
     - The current rises to 38.5 uA when hot, and the W=8 mirror and cascode
       devices ran out of headroom at 0.4 V.
     - The mirror and cascode devices were widened to W=16, which gives 0.78 %.
   * - A second solution with the start-up latch unflipped at ff, -40 C, 1.89 V
     - With the keeper XM15 at L 2 um, a start with ``start`` near 0.8 V held
       against the sense device XM14, so the injector stayed on and the block
       drew 0.61 mA against 0.37 mA. No bench's operating point landed there,
       but a 20 us transient from it never left it.
     - XM15 went to L 4 um. From the same start ``start`` falls to 5e-8 V at ff
       and -40 C, and the bias bench starts in 7.16, 7.20 and 7.29 us at tt, ss
       and ff with 24.97, 24.87 and 26.10 uA, as before.

Phase buffer
------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Rising and falling delays differed by 23 ps at tt
     - The fixed first stage has a weak PMOS (W=2), so its rising output is slow.
     - The second stage P/N ratio was lowered to 2 and the output stage raised to
       2.75, which leaves 2 ps at tt and 15 ps at ss.

Testbenches and netlists
------------------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Failed measures in the supply loop of ``buffer_tb.sp`` went uncounted
     - Vectors belong to the plot they were made in, so the sentinel defined after
       the first ``tran`` was missing in later plots.
     - The sentinel is defined again inside the loop.
   * - A size comment could change a device
     - ngspice does not treat ``*`` after the fields of a device line as a comment,
       so a ``w=8`` in such a remark overrides the device width.
     - Size reasons beside a device are written after ``$``, which ngspice strips.
