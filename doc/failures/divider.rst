Divider design failures
=======================

Counter bits toggled twice on one clock edge
--------------------------------------------

In the first version of the counter flop, the clock pfet of the input stage sat
at the supply end of the three-high mux stack. With the counter clock high, the
flop's own output fed back into its mux and turned on a pfet of the stack, so
the charge held on the stack nodes was shared onto the input node. That node
rose to about 0.9 V, the precharged stage discharged, and the bit toggled a
second time within the same clock-high phase. The program counter then skipped
states, and the testbench counted 8 or 9 input cycles at 625 MHz and 16 or 17
at 1.7 GHz where 20 to 30 were set.

The clock pfet is now placed next to the input node, so the stack is cut off
from it whenever the clock is high. The same rule was applied to the rest of
both flop types (prescaler and counter): the reset pfet of the precharged stage
is next to its output, and the clock nfet of the output stage is next to the
flop output. After the change every setting divides exactly at tt, ss and ff.

You should keep the clocked device adjacent to every dynamic node when you edit
these cells, because the fault shows up only as a wrong count and not as a
slow edge.

Prescaler state after standby
-----------------------------

The prescaler has no reset of its own. div_rst loads its flops through their clocked stages, so it takes its reset state only after two ring edges with div_rst high. In standby the ring stops while div_rst is high, and the prescaler keeps whatever state it stopped in. The controller therefore keeps div_rst high for ``WAKE_CYCLES`` reference cycles after stby falls (one, set in ``rtl/controller_pkg.sv``). The relock bench measures the ring's restart 5.7 to 7.2 ns after stby falls at tt, ss and ff and counts 21 or 22 ring cycles before div_rst falls. Band changes never stop the ring, and every other release follows at least two cycles of div_rst with the ring running.

The logic bench checks in every case that at least 4 ring cycles of the model's ring pass with div_rst high after stby falls, counted after a 20 ns allowance for the ring's start. ``standby_exit_restarts_the_divider`` leaves standby twice at N = 20 on the ss table, the slowest ring of the bench (500 MHz), and gives 10.0 ring cycles, with the first divided edge within 10 ns of the reference and lock within 4 us (``nice -n 5 signoff sim signoff/daplaneclock.toml logic --out build/work/logic``, model ring, no transistors).
