* V-to-I and starving bias

.subckt vtoi vdd vss vctrl ifloor stby vbp vbn

* invert standby
XPS stby_b stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  ; logic inverter
XNS stby_b stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; logic inverter

* sum currents in the PMOS diode
XPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34.0 l=0.7 ad=9.86 as=9.86 pd=68.6 ps=68.6  ; matches starving L
XNF vbp stby_b ifloor vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; floor switch
XNV vbp vctrl sv vss sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; long L for matching
XRV sv rv vss sky130_fd_pr__res_high_po w=0.69 l=20.0  ; degeneration sets Kvco
XNVS rv stby_b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; source switch

* add the supply-tracking share
* The resistor current follows vbp and so VDD, which cancels the ring's -f/VDD pushing.
XRP vbp rp vss sky130_fd_pr__res_high_po w=0.69 l=50.0
XNR rp stby_b vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; resistor switch

* mirror into the NMOS diode
XPM vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.0 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; same as diode
XND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches starving L

* clamp bias in standby
XPU vbp stby_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pull-up
XNP vbn stby vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; pull-down

.ends vtoi
