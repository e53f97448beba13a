* Tapered phase buffer

.subckt phase_buffer vdd vss in out

* first stage, fixed tap load
XN1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tap load the ring assumes
XP1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tap load the ring assumes

* second stage
* A low P/N ratio here starts the falling edge early, which offsets the weak XP1 pull-up
* and keeps the rising and falling delays within a few ps.
XN2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x taper
XP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P/N 2 for delay balance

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
