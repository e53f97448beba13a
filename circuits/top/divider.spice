* Pulse-swallow divider

.subckt divider vdd vss clk p0 p1 p2 s0 s1 rst fdiv

* dual-modulus prescaler
Xprescaler vdd vss clk mc rst fp prescaler

* program counter, counts p down to 1 and reloads
Xprogram0 vdd vss fp rstb ld ldb p0 qb0 q0 qb0 count_cell
Xprogram1 vdd vss fp rstb ld ldb p1 next1 q1 qb1 count_cell
Xprogram2 vdd vss fp rstb ld ldb p2 next2 q2 qb2 count_cell
Xprogram vdd vss rst q0 qb0 q1 qb1 q2 qb2 next1 next2 ld ldb rstb fdiv program_logic

* swallow counter, counts s down to 0 and holds
Xswallow0 vdd vss fp rstb ld ldb s0 snext0 sq0 sqb0 count_cell
Xswallow1 vdd vss fp rstb ld ldb s1 snext1 sq1 sqb1 count_cell
Xswallow vdd vss sq0 sqb0 sq1 sqb1 snext0 snext1 mc swallow_logic

* estimated wire loads
C1 fp vss 10f $ estimated wire load, counter clock across the block
.ends divider
