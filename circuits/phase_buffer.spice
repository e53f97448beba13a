* Tapered phase buffer

.subckt phase_buffer vdd vss in out

* first stage, fixed tap load
* The slow tap edge turns threshold mismatch here into delay. Most of the
* 0.45 um2 of gate goes to the NMOS, which sets the falling outputs, so that
* rising and falling outputs spread about equally.
XN1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ L 0.2 and two thirds of the gate area for matching
XP1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rest of the gate area the ring assumes

* second stage
* A P/N ratio of 0.5 here offsets the weak XP1 pull-up, which alone left the
* outputs high for 43 % of the period. With it they are high for 48 %.
XN2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5x taper
XP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P/N 0.5 for duty cycle

* output stage
XN3a out stage2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four legs
XN3b out stage2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four legs
XN3c out stage2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four legs
XN3d out stage2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one of four legs
XP3a out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ P/N 2.75 into 200 fF
XP3b out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ P/N 2.75 into 200 fF
XP3c out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ P/N 2.75 into 200 fF
XP3d out stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58 $ P/N 2.75 into 200 fF

* estimated wire load
CW1 stage1 vss 2f
CW2 stage2 vss 2f
CW3 out vss 2f

.ends phase_buffer
