* V-to-I and starving bias

.subckt vtoi vdd vss vctrl ifloor settle stby vbp vbn

* invert standby and settle
XPS stby_b stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNS stby_b stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter
XPSB settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNSB settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* sum currents in the PMOS diode
XPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matches starving L
XNV vbp vctrl sv vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt lowers the knee of the tuning curves
XRV sv rv vss sky130_fd_pr__res_high_po w=0.69 l=12 $ degeneration sets Kvco
XNVS rv stby_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source switch

* add a supply-tracking share
* The starved ring already pushes close to zero on average, so the share only centres
* bands 0 and 15 and carries about 1 % of the diode current.
XRS vbp rs vss sky130_fd_pr__res_xhigh_po w=0.35 l=117 $ about 0.7 Mohm
XNRS rs stby_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share switch

* copy the floor current
XPFD ifloor ifloor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L against channel-length modulation
XPFM fm ifloor vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
XNFD fm fm vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches floor sink

* filter the floor sink's gate
* The bias block's noise reaches every stage through the floor, so its gate sits
* behind a low-pass near 50 kHz. The bypass closes while settle is high, so the
* filtered gate starts at its level after reset and in a simulator's operating point.
XRF fm fmf vss sky130_fd_pr__res_xhigh_po w=0.35 l=110 $ about 0.6 Mohm
XCF fmf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF
XNFB fm settle fmf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bypass
XPFB fm settle_b fmf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass, conducts at the gate's level

* steer the floor current
* The sink runs in standby too, into vdd, so the filter holds its level.
XNFO fo fmf vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ floor x4, 64 um2 against flicker
XNFS vbp stby_b fo vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, so the sink keeps its drop at ss and -40 C
XPFP fo stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby path

* mirror into the NMOS diode
XPM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=1.4 ad=32.48 as=32.48 pd=224.58 ps=224.58 $ four times the legs' share, so the chain's noise reaches them at a quarter of its power
XND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=1.2 ad=4.524 as=4.524 pd=32.38 ps=32.38 $ four times the band legs' unit ratio, L as the legs

* clamp bias in standby
XPU vbp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up
XNP vbn stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down

.ends vtoi
