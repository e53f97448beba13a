* V-to-I and starving bias

.subckt vtoi vdd vss vctrl ifloor stby vbp vbn

* invert standby
XPS stby_b stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNS stby_b stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* sum currents in the PMOS diode
XPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.7 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ matches starving L
XNV vbp vctrl sv vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt lowers the knee of the tuning curves
XRV sv rv vss sky130_fd_pr__res_high_po w=0.69 l=12 $ degeneration sets Kvco
XNVS rv stby_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source switch
XNFO vbp fm vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floor x4

* add a supply-tracking share
* The starved ring already pushes close to zero on average, so the share only centres
* bands 0 and 15 and carries about 1 % of the diode current.
XRS vbp rs vss sky130_fd_pr__res_xhigh_po w=0.35 l=117 $ about 0.7 Mohm
XNRS rs stby_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ share switch

* scale the floor current
XNF fd stby_b ifloor vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ floor switch
XPFD fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L against channel-length modulation
XPFM fm fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
XNFD fm fm vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches floor sink
XPFU fd stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-up

* mirror into the NMOS diode
XPM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=1.4 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ long L against channel-length modulation
XND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.3 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ matches starving L

* clamp bias in standby
XPU vbp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up
XNP vbn stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down

.ends vtoi
