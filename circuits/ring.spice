* current-starved five-stage ring with band legs

.subckt ring vdd vss vbp vbn b0 b1 b2 b3 stby tap0 tap1 tap2 tap3 tap4

* invert band bits and standby
XPB0 b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; logic inverter
XNB0 b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic inverter
XPB1 b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; logic inverter
XNB1 b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic inverter
XPB2 b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; logic inverter
XNB2 b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic inverter
XPB3 b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; logic inverter
XNB3 b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic inverter
XPS stby_b stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; logic inverter
XNS stby_b stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic inverter

* build stage 0
XPI0 tap1 tap0 sp0 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x nfet for equal edges
XNI0 tap1 tap0 sn0 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; min L for speed
XPT0 sp0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.7 l=0.7 ad=6.0 as=6.0 pd=42.0 ps=42.0  ; base leg 9.4 units, L 2x min for flicker
XNT0 sn0 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.26 l=0.3 ad=1.53 as=1.53 pd=11.1 ps=11.1  ; base leg 9.4 units, L 2x min for flicker
XPL00 sp0 vbp ps00 vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit leg
XPW00 ps00 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit switch
XNL00 sn0 vbn ns00 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.3 ad=0.162 as=0.162 pd=1.7 ps=1.7  ; 1x unit leg
XNW00 ns00 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 1x unit switch
XPL01 sp0 vbp ps01 vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit leg
XPW01 ps01 b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit switch
XNL01 sn0 vbn ns01 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.3 ad=0.325 as=0.325 pd=2.82 ps=2.82  ; 2x unit leg
XNW01 ns01 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x unit switch
XPL02 sp0 vbp ps02 vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit leg
XPW02 ps02 b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit switch
XNL02 sn0 vbn ns02 vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.3 ad=0.65 as=0.65 pd=5.06 ps=5.06  ; 4x unit leg
XNW02 ns02 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  ; 4x unit switch
XPL03 sp0 vbp ps03 vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=0.7 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit leg
XPW03 ps03 b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit switch
XNL03 sn0 vbn ns03 vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.3 ad=1.3 as=1.3 pd=9.54 ps=9.54  ; 8x unit leg
XNW03 ns03 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0  ; 8x unit switch
C0 tap1 vss 2f  ; estimated wire load

* build stage 1
XPI1 tap2 tap1 sp1 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x nfet for equal edges
XNI1 tap2 tap1 sn1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; min L for speed
XPT1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.7 l=0.7 ad=6.0 as=6.0 pd=42.0 ps=42.0  ; base leg 9.4 units, L 2x min for flicker
XNT1 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.26 l=0.3 ad=1.53 as=1.53 pd=11.1 ps=11.1  ; base leg 9.4 units, L 2x min for flicker
XPL10 sp1 vbp ps10 vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit leg
XPW10 ps10 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit switch
XNL10 sn1 vbn ns10 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.3 ad=0.162 as=0.162 pd=1.7 ps=1.7  ; 1x unit leg
XNW10 ns10 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 1x unit switch
XPL11 sp1 vbp ps11 vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit leg
XPW11 ps11 b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit switch
XNL11 sn1 vbn ns11 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.3 ad=0.325 as=0.325 pd=2.82 ps=2.82  ; 2x unit leg
XNW11 ns11 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x unit switch
XPL12 sp1 vbp ps12 vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit leg
XPW12 ps12 b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit switch
XNL12 sn1 vbn ns12 vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.3 ad=0.65 as=0.65 pd=5.06 ps=5.06  ; 4x unit leg
XNW12 ns12 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  ; 4x unit switch
XPL13 sp1 vbp ps13 vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=0.7 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit leg
XPW13 ps13 b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit switch
XNL13 sn1 vbn ns13 vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.3 ad=1.3 as=1.3 pd=9.54 ps=9.54  ; 8x unit leg
XNW13 ns13 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0  ; 8x unit switch
C1 tap2 vss 2f  ; estimated wire load

* build stage 2
XPI2 tap3 tap2 sp2 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x nfet for equal edges
XNI2 tap3 tap2 sn2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; min L for speed
XPT2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.7 l=0.7 ad=6.0 as=6.0 pd=42.0 ps=42.0  ; base leg 9.4 units, L 2x min for flicker
XNT2 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.26 l=0.3 ad=1.53 as=1.53 pd=11.1 ps=11.1  ; base leg 9.4 units, L 2x min for flicker
XPL20 sp2 vbp ps20 vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit leg
XPW20 ps20 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit switch
XNL20 sn2 vbn ns20 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.3 ad=0.162 as=0.162 pd=1.7 ps=1.7  ; 1x unit leg
XNW20 ns20 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 1x unit switch
XPL21 sp2 vbp ps21 vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit leg
XPW21 ps21 b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit switch
XNL21 sn2 vbn ns21 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.3 ad=0.325 as=0.325 pd=2.82 ps=2.82  ; 2x unit leg
XNW21 ns21 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x unit switch
XPL22 sp2 vbp ps22 vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit leg
XPW22 ps22 b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit switch
XNL22 sn2 vbn ns22 vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.3 ad=0.65 as=0.65 pd=5.06 ps=5.06  ; 4x unit leg
XNW22 ns22 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  ; 4x unit switch
XPL23 sp2 vbp ps23 vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=0.7 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit leg
XPW23 ps23 b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit switch
XNL23 sn2 vbn ns23 vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.3 ad=1.3 as=1.3 pd=9.54 ps=9.54  ; 8x unit leg
XNW23 ns23 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0  ; 8x unit switch
C2 tap3 vss 2f  ; estimated wire load

* build stage 3
XPI3 tap4 tap3 sp3 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x nfet for equal edges
XNI3 tap4 tap3 sn3 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; min L for speed
XPT3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.7 l=0.7 ad=6.0 as=6.0 pd=42.0 ps=42.0  ; base leg 9.4 units, L 2x min for flicker
XNT3 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.26 l=0.3 ad=1.53 as=1.53 pd=11.1 ps=11.1  ; base leg 9.4 units, L 2x min for flicker
XPL30 sp3 vbp ps30 vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit leg
XPW30 ps30 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit switch
XNL30 sn3 vbn ns30 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.3 ad=0.162 as=0.162 pd=1.7 ps=1.7  ; 1x unit leg
XNW30 ns30 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 1x unit switch
XPL31 sp3 vbp ps31 vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit leg
XPW31 ps31 b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit switch
XNL31 sn3 vbn ns31 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.3 ad=0.325 as=0.325 pd=2.82 ps=2.82  ; 2x unit leg
XNW31 ns31 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x unit switch
XPL32 sp3 vbp ps32 vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit leg
XPW32 ps32 b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit switch
XNL32 sn3 vbn ns32 vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.3 ad=0.65 as=0.65 pd=5.06 ps=5.06  ; 4x unit leg
XNW32 ns32 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  ; 4x unit switch
XPL33 sp3 vbp ps33 vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=0.7 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit leg
XPW33 ps33 b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit switch
XNL33 sn3 vbn ns33 vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.3 ad=1.3 as=1.3 pd=9.54 ps=9.54  ; 8x unit leg
XNW33 ns33 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0  ; 8x unit switch
C3 tap4 vss 2f  ; estimated wire load

* build stage 4
XPI4 tap0 tap4 sp4 vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2x nfet for equal edges
XNI4 tap0 tap4 sn4 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; min L for speed
XPT4 sp4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20.7 l=0.7 ad=6.0 as=6.0 pd=42.0 ps=42.0  ; base leg 9.4 units, L 2x min for flicker
XNT4 sn4 vbn vss vss sky130_fd_pr__nfet_01v8 w=5.26 l=0.3 ad=1.53 as=1.53 pd=11.1 ps=11.1  ; base leg 9.4 units, L 2x min for flicker
XPL40 sp4 vbp ps40 vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.7 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit leg
XPW40 ps40 b0_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; 1x unit switch
XNL40 sn4 vbn ns40 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.3 ad=0.162 as=0.162 pd=1.7 ps=1.7  ; 1x unit leg
XNW40 ns40 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; 1x unit switch
XPL41 sp4 vbp ps41 vdd sky130_fd_pr__pfet_01v8_lvt w=4.4 l=0.7 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit leg
XPW41 ps41 b1_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.28 as=1.28 pd=9.38 ps=9.38  ; 2x unit switch
XNL41 sn4 vbn ns41 vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.3 ad=0.325 as=0.325 pd=2.82 ps=2.82  ; 2x unit leg
XNW41 ns41 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  ; 2x unit switch
XPL42 sp4 vbp ps42 vdd sky130_fd_pr__pfet_01v8_lvt w=8.8 l=0.7 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit leg
XPW42 ps42 b2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.2 ps=18.2  ; 4x unit switch
XNL42 sn4 vbn ns42 vss sky130_fd_pr__nfet_01v8 w=2.24 l=0.3 ad=0.65 as=0.65 pd=5.06 ps=5.06  ; 4x unit leg
XNW42 ns42 b2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  ; 4x unit switch
XPL43 sp4 vbp ps43 vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=0.7 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit leg
XPW43 ps43 b3_b vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 ad=5.1 as=5.1 pd=35.8 ps=35.8  ; 8x unit switch
XNL43 sn4 vbn ns43 vss sky130_fd_pr__nfet_01v8 w=4.48 l=0.3 ad=1.3 as=1.3 pd=9.54 ps=9.54  ; 8x unit leg
XNW43 ns43 b3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.0 ps=14.0  ; 8x unit switch
C4 tap0 vss 2f  ; estimated wire load

* park taps in standby
* Alternate levels leave a single conflict at tap4 to tap0, so the ring restarts in its fundamental mode.
XNP0 tap0 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak park
XPP1 tap1 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak park
XNP2 tap2 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak park
XPP3 tap3 stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak park
XNP4 tap4 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak park

.ends ring
