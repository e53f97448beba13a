* Current-starved five-stage ring with band-switched bias

.subckt ring vdd vring vss vbp vbn b0 b1 b2 b3 stby tap0 tap1 tap2 tap3 tap4

* The stages, their local PMOS diode and the park devices run from the ring's rail vring.
* The band legs and their switches stay on vdd, where the V-to-I references their gates,
* and so does the logic that drives the switch gates.

* invert band bits and standby
XPB0 b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNB0 b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XPB1 b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNB1 b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XPB2 b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNB2 b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XPB3 b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNB3 b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XPS stby_b stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNS stby_b stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* switch band current into the NMOS bias diode
* The band legs feed two local diodes, so each stage keeps one starving device a side and
* its virtual rails carry no switch or idle-leg capacitance. Standby stops every leg,
* because vtoi clamps vbp to VDD and vbn to ground.
XPLB vbn_ring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.6 l=0.7 ad=10.904 as=10.904 pd=75.78 ps=75.78 $ base leg 4 units, L 2x min for flicker
XPL0 pleg0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.4 l=0.7 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ 1x unit leg, unit sized for the top band at ss on the rail
XPW0 vbn_ring b0_b pleg0 vdd sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.726 as=2.726 pd=19.38 ps=19.38 $ 1x unit switch
XPL1 pleg1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.8 l=0.7 ad=5.452 as=5.452 pd=38.18 ps=38.18 $ 2x unit leg
XPW1 vbn_ring b1_b pleg1 vdd sky130_fd_pr__pfet_01v8 w=18.8 l=0.15 ad=5.452 as=5.452 pd=38.18 ps=38.18 $ 2x unit switch
XPL2 pleg2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=37.6 l=0.7 ad=10.904 as=10.904 pd=75.78 ps=75.78 $ 4x unit leg
XPW2 vbn_ring b2_b pleg2 vdd sky130_fd_pr__pfet_01v8 w=37.6 l=0.15 ad=10.904 as=10.904 pd=75.78 ps=75.78 $ 4x unit switch
XPL3 pleg3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75.2 l=0.7 ad=21.808 as=21.808 pd=150.98 ps=150.98 $ 8x unit leg
XPW3 vbn_ring b3_b pleg3 vdd sky130_fd_pr__pfet_01v8 w=75.2 l=0.15 ad=21.808 as=21.808 pd=150.98 ps=150.98 $ 8x unit switch
XND vbn_ring vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=67.68 l=0.7 ad=19.6272 as=19.6272 pd=135.94 ps=135.94 $ two stage legs, so its noise reaches each stage at half the power

* switch band current into the PMOS bias diode
XNLB vbp_ring vbn vss vss sky130_fd_pr__nfet_01v8 w=8.48 l=1.2 ad=2.4592 as=2.4592 pd=17.54 ps=17.54 $ base leg 4 units, long L lowers gm/I and flicker
XNL0 nleg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=1.2 ad=0.6148 as=0.6148 pd=4.82 ps=4.82 $ 1x unit leg, unit sized for the top band at ss on the rail
XNW0 vbp_ring b0 nleg0 vss sky130_fd_pr__nfet_01v8 w=3.18 l=0.15 ad=0.9222 as=0.9222 pd=6.94 ps=6.94 $ 1x unit switch
XNL1 nleg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4.24 l=1.2 ad=1.2296 as=1.2296 pd=9.06 ps=9.06 $ 2x unit leg
XNW1 vbp_ring b1 nleg1 vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.15 ad=1.8444 as=1.8444 pd=13.3 ps=13.3 $ 2x unit switch
XNL2 nleg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8.48 l=1.2 ad=2.4592 as=2.4592 pd=17.54 ps=17.54 $ 4x unit leg
XNW2 vbp_ring b2 nleg2 vss sky130_fd_pr__nfet_01v8 w=12.72 l=0.15 ad=3.6888 as=3.6888 pd=26.02 ps=26.02 $ 4x unit switch
XNL3 nleg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=16.96 l=1.2 ad=4.9184 as=4.9184 pd=34.5 ps=34.5 $ 8x unit leg
XNW3 vbp_ring b3 nleg3 vss sky130_fd_pr__nfet_01v8 w=25.44 l=0.15 ad=7.3776 as=7.3776 pd=51.46 ps=51.46 $ 8x unit switch
XPD vbp_ring vbp_ring vring vring sky130_fd_pr__pfet_01v8_lvt w=135 l=0.7 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ matches stage PMOS leg, one leg wide to spare the rail a stage's current

* build stage 0
XPI0 tap1 tap0 sp0 vring sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI0 tap1 tap0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so the leg sets the current
XPT0 sp0 vbp_ring vring vring sky130_fd_pr__pfet_01v8_lvt w=135 l=0.7 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ copy of the PMOS bias diode, wide for headroom on the rail at ss
XNT0 sn0 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=33.84 l=0.7 ad=9.814 as=9.814 pd=68.26 ps=68.26 $ copy of the NMOS bias diode, L 0.7 against flicker

* build stage 1
XPI1 tap2 tap1 sp1 vring sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI1 tap2 tap1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so the leg sets the current
XPT1 sp1 vbp_ring vring vring sky130_fd_pr__pfet_01v8_lvt w=135 l=0.7 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ copy of the PMOS bias diode, wide for headroom on the rail at ss
XNT1 sn1 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=33.84 l=0.7 ad=9.814 as=9.814 pd=68.26 ps=68.26 $ copy of the NMOS bias diode, L 0.7 against flicker

* build stage 2
XPI2 tap3 tap2 sp2 vring sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI2 tap3 tap2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so the leg sets the current
XPT2 sp2 vbp_ring vring vring sky130_fd_pr__pfet_01v8_lvt w=135 l=0.7 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ copy of the PMOS bias diode, wide for headroom on the rail at ss
XNT2 sn2 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=33.84 l=0.7 ad=9.814 as=9.814 pd=68.26 ps=68.26 $ copy of the NMOS bias diode, L 0.7 against flicker

* build stage 3
XPI3 tap4 tap3 sp3 vring sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI3 tap4 tap3 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so the leg sets the current
XPT3 sp3 vbp_ring vring vring sky130_fd_pr__pfet_01v8_lvt w=135 l=0.7 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ copy of the PMOS bias diode, wide for headroom on the rail at ss
XNT3 sn3 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=33.84 l=0.7 ad=9.814 as=9.814 pd=68.26 ps=68.26 $ copy of the NMOS bias diode, L 0.7 against flicker

* build stage 4
XPI4 tap0 tap4 sp4 vring sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI4 tap0 tap4 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong, so the leg sets the current
XPT4 sp4 vbp_ring vring vring sky130_fd_pr__pfet_01v8_lvt w=135 l=0.7 ad=39.15 as=39.15 pd=270.58 ps=270.58 $ copy of the PMOS bias diode, wide for headroom on the rail at ss
XNT4 sn4 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=33.84 l=0.7 ad=9.814 as=9.814 pd=68.26 ps=68.26 $ copy of the NMOS bias diode, L 0.7 against flicker

* park taps in standby
* Alternate levels leave a single conflict at tap4 to tap0, so the ring restarts in its fundamental mode.
XNP0 tap0 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XPP1 tap1 stby_b vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XNP2 tap2 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XPP3 tap3 stby_b vring vring sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XNP4 tap4 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park

.ends ring
