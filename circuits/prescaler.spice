* TSPC divide-by-4/5 prescaler

* TSPC flop with NAND input, q = nand(a, b) at the rising clock edge
.subckt prescaler_flop vdd vss clk a b q
* input stage, clocked pull-up
* The clock pfet sits next to x, so that with clk high a falling input can't
* share the stack's charge onto x.
XMP1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high pull-up stack
XMP2 n1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high pull-up stack
XMP3 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two-high pull-up stack
XMN1 x a n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down stack
XMN2 n2 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high pull-down stack

* precharged stage
XMP4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a cycle
XMN3 y x n3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast evaluate
XMN4 n3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast evaluate

* output stage, clock nfet next to q to keep q isolated while clk is low
XMP5 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the next flop and an inverter
XMN5 q clk n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack
XMN6 n4 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high stack

* estimated wire loads
C1 x vss 1f $ estimated wire load
C2 y vss 1f $ estimated wire load
C3 q vss 2f $ estimated wire load
.ends prescaler_flop

.subckt prescaler_inv vdd vss in out
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2x the nfet for balanced edges
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the flop output
.ends prescaler_inv

.subckt prescaler_buf vdd vss in out
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives five counter clocks and the wire
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives five counter clocks and the wire
.ends prescaler_buf

.subckt prescaler vdd vss clk mc rst q

* reset inverter
Xrst vdd vss rst rstb prescaler_inv

* divide-by-4 loop through flops 1 and 2
* Flop 2 carries the reset, so rst holds the state q1 q2 q3 = 100, from which
* only flop 2 changes at the first edge after release.
Xflop1 vdd vss clk q2b q3b q1b prescaler_flop
Xq1 vdd vss q1b q1 prescaler_inv
Xflop2 vdd vss clk q1 rstb q2b prescaler_flop
Xq2 vdd vss q2b q2 prescaler_inv

* swallow flop, mc sampled on the edge where q2 falls
Xflop3 vdd vss clk q2 mc q3b prescaler_flop

* output buffer, q rises with q1
Xout1 vdd vss q1 qdrive prescaler_inv
Xout2 vdd vss qdrive q prescaler_buf

* estimated wire loads
C1 clk vss 5f $ estimated wire load, clock spine across three flops
C2 q1 vss 1f $ estimated wire load
C3 q2 vss 1f $ estimated wire load
.ends prescaler
