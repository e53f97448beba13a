* Prescaler clock load replica

.subckt feed_dummy vdd vss in

* clocked gates of the three prescaler flops
* Source and drain sit on the rails so that each gate sees the channel charge
* of a switching clock device. Widths are the sums over the flops.
XMP vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 3x (1.26 + 0.84) clocked pfets
XMN vss in vss vss sky130_fd_pr__nfet_01v8 w=6.78 l=0.15 ad=1.9662 as=1.9662 pd=14.14 ps=14.14 $ 3x (1.26 + 1.0) clocked nfets

* clock spine
C1 in vss 5f $ estimated wire load, same as the prescaler clock spine
.ends feed_dummy
