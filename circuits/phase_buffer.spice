* Tapered phase buffer

.subckt phase_buffer vdd vss in out

* first stage, ratioed, fixed tap load
* The slow tap edge turns threshold mismatch here into delay, and each edge is timed by the
* device that turns on. All of the 0.45 um2 of gate on the tap therefore goes to one NMOS,
* which times both edges, while a long PMOS with its gate on vss pulls up. The stage draws
* about 130 uA while the tap is high and switches near 0.89 V at tt.
XN1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ whole input gate area
XP1 stage1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-up, 6 um2 for matching, because it times the falling outputs

* second stage
* A strong NMOS catches the slow rise of stage1 early, which brings the outputs back to
* about 51 % high at tt.
XN2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ L 0.2 for matching
XP2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* third stage
XN3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* output stage
XN4a out stage3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one of four legs
XN4b out stage3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one of four legs
XN4c out stage3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one of four legs
XN4d out stage3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one of four legs
XP4a out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P/N 2 into 200 fF
XP4b out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P/N 2 into 200 fF
XP4c out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P/N 2 into 200 fF
XP4d out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P/N 2 into 200 fF

* estimated wire load
CW1 stage1 vss 2f
CW2 stage2 vss 2f
CW3 stage3 vss 2f
CW4 out vss 2f

.ends phase_buffer
