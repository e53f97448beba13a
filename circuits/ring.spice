* Current-starved five-stage ring with band legs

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

* The base legs have no switch. Standby stops their current because vtoi clamps vbp to VDD and vbn to ground.
* Each band switch sits between its leg and the stage, so an idle leg keeps its drain capacitance off sp and sn.

* build stage 0
XPI0 tap1 tap0 sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps speed at a starved swing
XNI0 tap1 tap0 sn0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
XPT0 sp0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.7 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ base leg 12 units, L 2x min for flicker
XNT0 sn0 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ base leg 12 units, L 2x min for flicker
XPL00 ps00 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.7 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit leg
XPW00 sp0 b0_b ps00 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit switch
XNL00 ns00 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1x unit leg
XNW00 sn0 b0 ns00 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 1x unit switch
XPL01 ps01 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit leg
XPW01 sp0 b1_b ps01 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit switch
XNL01 ns01 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit leg
XNW01 sn0 b1 ns01 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x unit switch
XPL02 ps02 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit leg
XPW02 sp0 b2_b ps02 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit switch
XNL02 ns02 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit leg
XNW02 sn0 b2 ns02 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4x unit switch
XPL03 ps03 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit leg
XPW03 sp0 b3_b ps03 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit switch
XNL03 ns03 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x unit leg
XNW03 sn0 b3 ns03 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8x unit switch
C0 tap1 vss 2f $ estimated wire load

* build stage 1
XPI1 tap2 tap1 sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps speed at a starved swing
XNI1 tap2 tap1 sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
XPT1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.7 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ base leg 12 units, L 2x min for flicker
XNT1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ base leg 12 units, L 2x min for flicker
XPL10 ps10 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.7 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit leg
XPW10 sp1 b0_b ps10 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit switch
XNL10 ns10 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1x unit leg
XNW10 sn1 b0 ns10 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 1x unit switch
XPL11 ps11 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit leg
XPW11 sp1 b1_b ps11 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit switch
XNL11 ns11 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit leg
XNW11 sn1 b1 ns11 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x unit switch
XPL12 ps12 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit leg
XPW12 sp1 b2_b ps12 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit switch
XNL12 ns12 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit leg
XNW12 sn1 b2 ns12 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4x unit switch
XPL13 ps13 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit leg
XPW13 sp1 b3_b ps13 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit switch
XNL13 ns13 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x unit leg
XNW13 sn1 b3 ns13 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8x unit switch
C1 tap2 vss 2f $ estimated wire load

* build stage 2
XPI2 tap3 tap2 sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps speed at a starved swing
XNI2 tap3 tap2 sn2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
XPT2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.7 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ base leg 12 units, L 2x min for flicker
XNT2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ base leg 12 units, L 2x min for flicker
XPL20 ps20 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.7 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit leg
XPW20 sp2 b0_b ps20 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit switch
XNL20 ns20 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1x unit leg
XNW20 sn2 b0 ns20 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 1x unit switch
XPL21 ps21 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit leg
XPW21 sp2 b1_b ps21 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit switch
XNL21 ns21 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit leg
XNW21 sn2 b1 ns21 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x unit switch
XPL22 ps22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit leg
XPW22 sp2 b2_b ps22 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit switch
XNL22 ns22 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit leg
XNW22 sn2 b2 ns22 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4x unit switch
XPL23 ps23 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit leg
XPW23 sp2 b3_b ps23 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit switch
XNL23 ns23 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x unit leg
XNW23 sn2 b3 ns23 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8x unit switch
C2 tap3 vss 2f $ estimated wire load

* build stage 3
XPI3 tap4 tap3 sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps speed at a starved swing
XNI3 tap4 tap3 sn3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
XPT3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.7 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ base leg 12 units, L 2x min for flicker
XNT3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ base leg 12 units, L 2x min for flicker
XPL30 ps30 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.7 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit leg
XPW30 sp3 b0_b ps30 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit switch
XNL30 ns30 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1x unit leg
XNW30 sn3 b0 ns30 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 1x unit switch
XPL31 ps31 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit leg
XPW31 sp3 b1_b ps31 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit switch
XNL31 ns31 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit leg
XNW31 sn3 b1 ns31 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x unit switch
XPL32 ps32 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit leg
XPW32 sp3 b2_b ps32 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit switch
XNL32 ns32 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit leg
XNW32 sn3 b2 ns32 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4x unit switch
XPL33 ps33 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit leg
XPW33 sp3 b3_b ps33 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit switch
XNL33 ns33 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x unit leg
XNW33 sn3 b3 ns33 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8x unit switch
C3 tap4 vss 2f $ estimated wire load

* build stage 4
XPI4 tap0 tap4 sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low Vt keeps speed at a starved swing
XNI4 tap0 tap4 sn4 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ min L for speed
XPT4 sp4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.2 l=0.7 ad=3.828 as=3.828 pd=26.98 ps=26.98 $ base leg 12 units, L 2x min for flicker
XNT4 sn4 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ base leg 12 units, L 2x min for flicker
XPL40 ps40 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.1 l=0.7 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit leg
XPW40 sp4 b0_b ps40 vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1x unit switch
XNL40 ns40 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1x unit leg
XNW40 sn4 b0 ns40 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ 1x unit switch
XPL41 ps41 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit leg
XPW41 sp4 b1_b ps41 vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 2x unit switch
XNL41 ns41 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x unit leg
XNW41 sn4 b1 ns41 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2x unit switch
XPL42 ps42 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit leg
XPW42 sp4 b2_b ps42 vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ 4x unit switch
XNL42 ns42 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x unit leg
XNW42 sn4 b2 ns42 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4x unit switch
XPL43 ps43 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit leg
XPW43 sp4 b3_b ps43 vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 8x unit switch
XNL43 ns43 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8x unit leg
XNW43 sn4 b3 ns43 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 8x unit switch
C4 tap0 vss 2f $ estimated wire load

* park taps in standby
* Alternate levels leave a single conflict at tap4 to tap0, so the ring restarts in its fundamental mode.
XNP0 tap0 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XPP1 tap1 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XNP2 tap2 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XPP3 tap3 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park
XNP4 tap4 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak park

.ends ring
