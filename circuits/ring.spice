* Current-starved five-stage ring with band-switched bias

.subckt ring vdd vss vbp vbn b0 b1 b2 b3 stby tap0 tap1 tap2 tap3 tap4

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
XPLB vbn_ring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.04 l=0.7 ad=7.262 as=7.262 pd=50.66 ps=50.66 $ base leg 8 units, L 2x min for flicker
XPL0 pleg0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.13 l=0.7 ad=0.908 as=0.908 pd=6.84 ps=6.84 $ 1x unit leg, unit sized for the top band at ss after extraction
XPW0 vbn_ring b0_b pleg0 vdd sky130_fd_pr__pfet_01v8 w=3.13 l=0.15 ad=0.908 as=0.908 pd=6.84 ps=6.84 $ 1x unit switch
XPL1 pleg1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.26 l=0.7 ad=1.815 as=1.815 pd=13.1 ps=13.1 $ 2x unit leg
XPW1 vbn_ring b1_b pleg1 vdd sky130_fd_pr__pfet_01v8 w=6.26 l=0.15 ad=1.815 as=1.815 pd=13.1 ps=13.1 $ 2x unit switch
XPL2 pleg2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.52 l=0.7 ad=3.631 as=3.631 pd=25.62 ps=25.62 $ 4x unit leg
XPW2 vbn_ring b2_b pleg2 vdd sky130_fd_pr__pfet_01v8 w=12.52 l=0.15 ad=3.631 as=3.631 pd=25.62 ps=25.62 $ 4x unit switch
XPL3 pleg3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25.04 l=0.7 ad=7.262 as=7.262 pd=50.66 ps=50.66 $ 8x unit leg
XPW3 vbn_ring b3_b pleg3 vdd sky130_fd_pr__pfet_01v8 w=25.04 l=0.15 ad=7.262 as=7.262 pd=50.66 ps=50.66 $ 8x unit switch
XND vbn_ring vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ matches stage NMOS leg

* switch band current into the PMOS bias diode
XNLB vbp_ring vbn vss vss sky130_fd_pr__nfet_01v8 w=11.28 l=0.3 ad=3.271 as=3.271 pd=23.14 ps=23.14 $ base leg 8 units, L 2x min for flicker
XNL0 nleg0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.41 l=0.3 ad=0.409 as=0.409 pd=3.4 ps=3.4 $ 1x unit leg, unit sized for the top band at ss after extraction
XNW0 vbp_ring b0 nleg0 vss sky130_fd_pr__nfet_01v8 w=2.115 l=0.15 ad=0.613 as=0.613 pd=4.81 ps=4.81 $ 1x unit switch
XNL1 nleg1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.82 l=0.3 ad=0.818 as=0.818 pd=6.22 ps=6.22 $ 2x unit leg
XNW1 vbp_ring b1 nleg1 vss sky130_fd_pr__nfet_01v8 w=4.23 l=0.15 ad=1.227 as=1.227 pd=9.04 ps=9.04 $ 2x unit switch
XNL2 nleg2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.64 l=0.3 ad=1.636 as=1.636 pd=11.86 ps=11.86 $ 4x unit leg
XNW2 vbp_ring b2 nleg2 vss sky130_fd_pr__nfet_01v8 w=8.46 l=0.15 ad=2.453 as=2.453 pd=17.5 ps=17.5 $ 4x unit switch
XNL3 nleg3 vbn vss vss sky130_fd_pr__nfet_01v8 w=11.28 l=0.3 ad=3.271 as=3.271 pd=23.14 ps=23.14 $ 8x unit leg
XNW3 vbp_ring b3 nleg3 vss sky130_fd_pr__nfet_01v8 w=16.92 l=0.15 ad=4.907 as=4.907 pd=34.42 ps=34.42 $ 8x unit switch
XPD vbp_ring vbp_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.7 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ matches stage PMOS leg

* build stage 0
XPI0 tap1 tap0 sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI0 tap1 tap0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the leg sets the current
XPT0 sp0 vbp_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.7 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ copy of the PMOS bias diode, wide for headroom at ss
XNT0 sn0 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ copy of the NMOS bias diode, L 2x min for flicker

* build stage 1
XPI1 tap2 tap1 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI1 tap2 tap1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the leg sets the current
XPT1 sp1 vbp_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.7 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ copy of the PMOS bias diode, wide for headroom at ss
XNT1 sn1 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ copy of the NMOS bias diode, L 2x min for flicker

* build stage 2
XPI2 tap3 tap2 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI2 tap3 tap2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the leg sets the current
XPT2 sp2 vbp_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.7 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ copy of the PMOS bias diode, wide for headroom at ss
XNT2 sn2 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ copy of the NMOS bias diode, L 2x min for flicker

* build stage 3
XPI3 tap4 tap3 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI3 tap4 tap3 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the leg sets the current
XPT3 sp3 vbp_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.7 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ copy of the PMOS bias diode, wide for headroom at ss
XNT3 sn3 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ copy of the NMOS bias diode, L 2x min for flicker

* build stage 4
XPI4 tap0 tap4 sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ strong, so the leg sets the current
XNI4 tap0 tap4 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong, so the leg sets the current
XPT4 sp4 vbp_ring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=81 l=0.7 ad=23.49 as=23.49 pd=162.58 ps=162.58 $ copy of the PMOS bias diode, wide for headroom at ss
XNT4 sn4 vbn_ring vss vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.3 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ copy of the NMOS bias diode, L 2x min for flicker

* park taps in standby
* Alternate levels leave a single conflict at tap4 to tap0, so the ring restarts in its fundamental mode.
XNP0 tap0 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XPP1 tap1 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XNP2 tap2 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XPP3 tap3 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XNP4 tap4 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park

.ends ring
