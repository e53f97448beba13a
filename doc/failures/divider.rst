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
