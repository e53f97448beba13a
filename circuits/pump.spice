* Source-switched charge pump

.subckt pump vdd vss ibias up upb dn dnb icp0 icp1 stby out

* control inverters
XMSBN stbyb stby vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMSBP stbyb stby vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMI0N icp0b icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMI0P icp0b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMI1N icp1b icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMI1P icp1b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance

* PMOS reference diode
XMPE pre stby vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica of leg select
XMPR prs vss pre vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica of up switch
XMPD vbp vbp prs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source, L 1 for ro
XMPI vbp stbyb ibias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standby isolation, n for low vbp
XMPU vbp stbyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby pull-up
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge
XCBP2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge

* NMOS reference, cascoded
XMFE pfe stby vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica of leg select
XMFR pfs vss pfe vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica of up switch
XMFD vbn vbp pfs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of up unit
XMNK vbn vcn xr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of down cascode
XMND xr vbn nrs vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of down unit
XMNR nrs vdd nre vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of down switch
XMNE nre stbyb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of leg select
XMNP vbn stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standby pull-down
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge
XCBN2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ absorbs hold and Cgs charge

* cascode gate
XMCR cfs stby vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ replica of up switch
XMCF vcn vbp cfs vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of up unit
XMCD vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ narrow diode lifts vcn for cascode headroom

* current legs
Xleg0 vdd vss up upb dn dnb vbp vbn vcn vdd vss out pump_leg
Xleg1 vdd vss up upb dn dnb vbp vbn vcn icp0 icp0b out pump_leg
Xleg2 vdd vss up upb dn dnb vbp vbn vcn icp1 icp1b out pump_leg
Xleg3 vdd vss up upb dn dnb vbp vbn vcn icp1 icp1b out pump_leg
Cwo out vss 10f $ estimated wire load, output spine

.ends pump

.subckt pump_leg vdd vss up upb dn dnb gp gn vcn en enb out

* up half
XMUE uen enb vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ static leg select, rail side
XMUS sup upb uen vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ W 15 balances net charge over range and corners
XMUH sup upb gp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, n side
XMUG sup up gp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, p side
XMUC out gp sup vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit source, L 1 for ro

* down half
XMDE den en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ static leg select, rail side
XMDS sdn dn den vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turn-on tau under 100 ps
XMDH sdn dnb gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, n side
XMDG sdn dn gn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold, p side
XMDC xdn gn sdn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, L 1 for ro
XMDK out vcn xdn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, lvt for headroom


.ends pump_leg
