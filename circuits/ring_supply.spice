* Ring supply regulator

.subckt ring_supply vdd vss settle vring

* invert settle
XPI settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNI settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* reference, a filtered fraction of VDD
XRD1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=12.7 $ upper arm, about 14 kohm
XRD2 tap vss vss sky130_fd_pr__res_high_po w=0.35 l=84.85 $ lower arm, about 85 kohm, tap at 0.863 of VDD
XRF tap vref vss sky130_fd_pr__res_high_po w=0.35 l=301 $ about 300 kohm, so its noise stays under 3 nV at 1 MHz
XCF vss vref vss vss sky130_fd_pr__nfet_01v8 w=200 l=9 ad=58 as=58 pd=400.58 ps=400.58 $ gate capacitor, about 15 pF, 0.18 us with the divider
XSB tap settle_b vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settle bypass, about 1 kohm

* offset the servo
* A resistor sources the offset rather than a copy of a bias current, because the bias
* block's flicker noise reached the rail through such a copy (about 11 nV at 1 MHz).
XROF vdd servo vss sky130_fd_pr__res_high_po w=0.35 l=70 $ about 70 kohm, 16 uA, keeps about 75 uA of tail at the bleed

* bleed
XRB vring vss vss sky130_fd_pr__res_high_po w=0.35 l=24.2 $ about 25 kohm, 60 uA, twice the pass leakage at ff and 110 C

* error pair
* Short and wide, because XM1's gate capacitance carries the tail's swing onto vref, which
* then takes the filter's 4.5 us to recover.
XM1 gate vref tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ W/L 200, weak inversion for transconductance, 50 um2 of gate
XNS sense vring tail vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ three times XM1, so a quarter of the tail reaches XPD at balance

* diodes and pass
XPD gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=0.5 ad=52.2 as=52.2 pd=360.58 ps=360.58 $ pass reference, ratio 16.7, for a fast pass gate
XPS sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=540 l=0.5 ad=156.6 as=156.6 pd=1080.58 ps=1080.58 $ three times XPD
XPP1 vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2000.58 ps=2000.58 $ third of the pass, L 0.5 for leakage, saturated at 2.5 mA at ss
XPP2 vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2000.58 ps=2000.58 $ third of the pass
XPP3 vring gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 ad=290 as=290 pd=2000.58 ps=2000.58 $ third of the pass

* servo the tail until a quarter of it reaches XPD
XPC1 servo gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ half copy of XPD, large for a quiet servo
XPC2 compare sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ sixth copy of XPS
XNC compare compare vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ long for flicker
XNCM servo compare vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ matches XNC
XCA vss servo vss vss sky130_fd_pr__nfet_01v8_lvt w=360 l=10 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ gate capacitor, about 30 pF, so the servo settles within about 200 ns
XMT tail servo vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ servo tail, W/L 50 keeps the servo gate under 1 V at the top current

* decouple the rail
XCR1 vss vring vss vss sky130_fd_pr__nfet_01v8 w=800 l=8.5 ad=232 as=232 pd=1600.58 ps=1600.58 $ gate capacitor, 57 pF at 8.4 fF/um2
XCR2 vss vring vss vss sky130_fd_pr__nfet_01v8 w=800 l=8.5 ad=232 as=232 pd=1600.58 ps=1600.58 $ gate capacitor, 57 pF at 8.4 fF/um2
XCR3 vss vring vss vss sky130_fd_pr__nfet_01v8 w=800 l=8.5 ad=232 as=232 pd=1600.58 ps=1600.58 $ gate capacitor, 57 pF at 8.4 fF/um2
XCR4 vss vring vss vss sky130_fd_pr__nfet_01v8 w=800 l=8.5 ad=232 as=232 pd=1600.58 ps=1600.58 $ gate capacitor, 57 pF at 8.4 fF/um2

* estimated wire loads
CW1 gate vss 50f
CW2 vring vss 100f
CW3 servo vss 10f
CW4 tail vss 20f
CW5 vref vss 10f
CW6 sense vss 20f

.ends ring_supply
