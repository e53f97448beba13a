* Constant-gm bias with start-up

.subckt bias vdd vss ipump ivco

* beta multiplier core
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit device; 16 um2 at W/L 4 halves its flicker, the ring's largest jitter source at 4 um2
XM2a pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x unit
XM2b pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x unit
XM2c pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x unit
XM2d pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4x unit
XM3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for headroom at 1.71 V
XM4 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM3
XR1 degen vss vss sky130_fd_pr__res_high_po w=1.41 l=15.45 $ sets 25 uA at tt

* hold pbias to vdd
XC1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF; holds pbias to vdd so the mirrors ride out supply ripple against the core's 16 um2 NMOS gates (2.6 to 4.1 nA of ivco a mV at 5 to 20 MHz)

* cascode gate
XM5 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half copy
XM6a ncas ncas casfoot vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half cascode at half current
XM6b casfoot ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode foot, about 0.2 V

* mirror reference
XM7 nmir pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ full copy
XM8 nmir ncas refmid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for low overdrive
XM9 refmid nmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ long L for matching
XC2 nmir vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ about 450 fF

* pump output
XM10 pumpmid nmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM9
XM11 ipump ncas pumpmid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM8

* oscillator output
XM12 vcomid nmir vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM9
XM13 ivco ncas vcomid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XM8

* start-up latch
* The caps preset start high and startb low at power-up. Once nbias rises, XM14 flips
* the latch and XM15 turns off, so the start-up path carries no static current.
XM14 start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense, overpowers XM15
XM15 start startb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper; at l=2 it held a half start against XM14 at ff, -40 C
XM16 startb start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter
XM17 startb start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter
XC3 vdd start sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF
XC4 startb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF

* injector
XM18 pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pbias low until started

* estimated wire load
CW1 pbias vss 5f
CW2 nbias vss 5f
CW3 ncas vss 5f
CW4 nmir vss 5f
CW5 start vss 2f

.ends bias
