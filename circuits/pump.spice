* Source-switched charge pump

.subckt pump vdd vss ibias up upb dn dnb icp0 icp1 stby out

* control inverters
XMI0N icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMI0P icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMI1N icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMI1P icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance

* PMOS reference diode
* The reference branches stay on in standby, where the detector's reset holds
* every switch open, because the bias lines carry 19 pF and 11 pF and would
* take most of a microsecond to return from the rails after standby.
XMPE pre vss vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of leg select
XMPR prs vss pre vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of up switch
XMPD vbp vbp prs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source, L 1 for ro
XMPI vbp vdd ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, keeps the bias output off vbp
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge
XCBP2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge
XMBP1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XMBP2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XMBP3 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XMBP4 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF

* NMOS reference, cascoded
XMFE pfe vss vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of leg select
XMFR pfs vss pfe vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of up switch
XMFD vbn vbp pfs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of up unit
XMNK vbn vcn xr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of down cascode
XMND xr vbn nrs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of down unit
XMNR nrs vdd nre vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of down switch
XMNE nre vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of leg select
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge
XCBN2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge
XMBN1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XMBN2 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF

* cascode gate
XMCR cfs vss vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of up switch
XMCF vcn vbp cfs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of up unit
XMCD vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow diode lifts vcn for cascode headroom
XCCN vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ holds vcn through the cascodes' turn-on

* hold levels for the source nodes
* The switched source nodes are parked on lines of their own, because the
* charge that they carry off each pulse moved vbp and vbn and with them the
* current of every later pulse. Each line sits about 40 mV past its gate line
* on the off side, so the dip that a pulse's hold charge leaves on it does not
* turn a parked source on.
XRHP vdd hpr vss sky130_fd_pr__res_high_po w=1 l=4 $ about 1.7 kohm, 40 mV at 25 uA
XMHPD hp hp hpr vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of XMPD
XMHPS hp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of down unit
XCHP hp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs the hold charge
XMCP1 vdd hp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XMCP2 vdd hp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XRHN hnr vss vss sky130_fd_pr__res_high_po w=1 l=4 $ about 1.7 kohm, 40 mV at 25 uA
XMHND hn hn hnr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMND
XMHNS hn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of up unit
XCHN hn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs the hold charge
XMCN1 vss hn vss vss sky130_fd_pr__nfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF
XMCN2 vss hn vss vss sky130_fd_pr__nfet_01v8 w=30 l=15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ gate capacitor, about 3.8 pF

* current legs
Xleg0 vdd vss up upb dn dnb vbp vbn vcn hp hn vdd vss out pump_leg
Xleg1 vdd vss up upb dn dnb vbp vbn vcn hp hn icp0 icp0b out pump_leg
Xleg2 vdd vss up upb dn dnb vbp vbn vcn hp hn icp1 icp1b out pump_leg
Xleg3 vdd vss up upb dn dnb vbp vbn vcn hp hn icp1 icp1b out pump_leg
Cwo out vss 10f $ estimated wire load, output spine

.ends pump

.subckt pump_leg vdd vss up upb dn dnb gp gn vcn hp hn en enb out

* up half
XMUE uen enb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ static leg select, rail side
XMUS sup upb uen vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ W 20 balances net charge with the held lines
XMUH sup upb hp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, n side
XMUG sup up hp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, p side
XMUC out gp sup vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source, L 1 for ro

* down half
XMDE den en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static leg select, rail side
XMDS sdn dn den vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-on tau under 100 ps
XMDH sdn dnb hn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, n side
XMDG sdn dn hn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, p side
XMDC xdn gn sdn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, L 1 for ro
XMDK out vcn xdn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, lvt for headroom


.ends pump_leg
