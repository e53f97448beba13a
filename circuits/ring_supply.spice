* Ring supply regulator

.subckt ring_supply vdd vss settle stby vring

* invert settle
XPI settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNI settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* invert stby
XPIS stby_b stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ logic inverter
XNIS stby_b stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ logic inverter

* reference, a filtered fraction of VDD
XRD1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=12.7 $ upper arm, about 14 kohm
XRD2 tap vss vss sky130_fd_pr__res_high_po w=0.35 l=84.85 $ lower arm, about 85 kohm, tap at 0.863 of VDD
XRF tap vref vss sky130_fd_pr__res_high_po w=0.35 l=301 $ about 300 kohm, so its noise stays under 3 nV at 1 MHz
XCF vss vref vss vss sky130_fd_pr__nfet_01v8 w=200 l=9 ad=58 as=58 pd=400.58 ps=400.58 $ gate capacitor, about 15 pF, 0.18 us with the divider
XSB tap settle_b vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settle bypass, about 1 kohm

* offset the servo
* A resistor sources the offset rather than a copy of a bias current, because the bias
* block's flicker noise reached the rail through such a copy (about 11 nV at 1 MHz).
XROF vdd copy vss sky130_fd_pr__res_high_po w=0.35 l=28 $ about 28 kohm, 15 uA across 0.4 V, keeps about 55 uA of tail at the bleed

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
XPC1 copy gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=0.5 ad=36.25 as=36.25 pd=250.58 ps=250.58 $ 0.69 copy of XPD, large for a quiet servo
XPC2 compare sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ sixth copy of XPS
XNC compare compare vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ long for flicker
XNCM error compare vss vss sky130_fd_pr__nfet_01v8 w=96 l=6 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ matches XNC
* The cascode holds XPC1 and XROF at the same voltage whichever node the error current
* feeds, because XPC1 at L 0.5 moves by about 0.5 % for each 10 mV on its drain.
XRC error tail copy copy sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ cascode, gate on the tail, L 2 for low DIBL
* Keep XST small, because at 6 um the whole PLL's transient operating point failed to converge.
XST error vring copy vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ start-up, charges the servo while the rail is down, off above about 1 V
XHN error stby_b servo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold switch, opens in standby
XHP error stby servo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold switch
XCA vss servo vss vss sky130_fd_pr__nfet_01v8_lvt w=360 l=10 ad=104.4 as=104.4 pd=720.58 ps=720.58 $ gate capacitor, about 30 pF, so the servo settles within about 200 ns
XMT tail servo vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58 $ servo tail, W/L 50 keeps the servo gate under 1 V at the top current

* hold the running load in standby
* In standby the error current leaves the servo, whose capacitor holds the tail, and sets a
* shunt on the rail instead. The shunt settles where it sinks the current the ring drew before
* standby, so the pass, the pair and the tail keep their running point and the rail stays at
* its running level. The ring takes that current back at exit as the shunt switch opens.
XDN error stby shunt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standby switch
XDP error stby_b shunt vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standby switch
XDU shunt stby vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks the shunt gate at VDD while running
XCD vdd shunt vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=8.5 ad=81.2 as=81.2 pd=560.58 ps=560.58 $ gate capacitor, about 20 pF, at least 65 degrees of standby margin
XSH shunt_drain shunt vring vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 ad=87 as=87 pd=600.58 ps=600.58 $ shunt, 0.4 to 2.5 mA with its gate 0.3 to 1.1 V
XSS shunt_drain stby vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shunt switch, under 0.1 V at 2.5 mA, opens within the stby edge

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
CW7 error vss 10f
CW8 copy vss 10f
CW9 shunt vss 20f
CW10 shunt_drain vss 20f

.ends ring_supply
