* Loadable TSPC counter flop

.subckt count_cell vdd vss clk rstb ld ldb load next q qb

* input mux, x = not(ld load + ldb next) while clk is low
* The clock pfet sits next to x, so that with clk high a falling input can't
* share the stack's charge onto x. The rstb pfet bypasses it, so with rst high
* and clk high (the prescaler holds its output high in reset) the flop is
* transparent and the output follows the load value statically.
XMP1 n1 ld vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up stack
XMP2 n1 load vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up stack
XMP3 n2 ldb n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up stack
XMP4 n2 next n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up stack
XMP5 x clk n2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three-high pull-up stack
XMP6 x rstb n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only
XMN1 x ld n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter clock under 450 MHz
XMN2 n3 load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter clock under 450 MHz
XMN3 x ldb n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter clock under 450 MHz
XMN4 n4 next vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, counter clock under 450 MHz

* precharged stage
* In reset the x and rstb pfets make this stage a static inverter. The rstb
* pfet is next to y, so that the stack node never shares charge onto y.
XMP7 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge has half a cycle
XMP8 n5 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only
XMP9 y rstb n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static hold only
XMN5 y x n6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high evaluate stack
XMN6 n6 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high evaluate stack

* output stage, clock nfet next to qb to keep qb isolated while clk is low
XMP10 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the decode gates
XMN7 qb clk n7 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack
XMN8 n7 y vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-high stack

* true output
XMP11 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the decode gates
XMN9 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the decode gates

* estimated wire loads
C1 x vss 1f $ estimated wire load
C2 y vss 1f $ estimated wire load
C3 qb vss 2f $ estimated wire load
C4 q vss 2f $ estimated wire load
.ends count_cell
