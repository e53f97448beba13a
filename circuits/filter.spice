* Loop filter with hold and preset

* Loop filter sizing. Remeasure the ring gain (kvco) and recompute:
*   omega = 2*pi*fcross
*   ctotal = icp_nom*kvco*sqrt(ratio)/(ndiv*omega^2)
*   c1 = ctotal*(ratio-1)/ratio, c2 = ctotal/ratio, rzero = sqrt(ratio)/(omega*c1)
* ratio = 1 + c1/c2 = 21 puts the phase margin peak (65 degrees) at fcross.
* The MIM sides assume 2 fF/um2 and a 0.15 um edge bias, and the resistor length
* assumes 325 ohm/sq plus one contact head, all at the typical corner.
.param kvco = 200e6
.param icp_nom = 50e-6
.param ndiv = 25
.param fcross = 1.0e6
.param ratio = 21
.param omega = {6.283185307*fcross}
.param ctotal = {icp_nom*kvco*sqrt(ratio)/(ndiv*omega*omega)}
.param c1 = {ctotal*(ratio-1)/ratio}
.param c2 = {ctotal/ratio}
.param rzero = {sqrt(ratio)/(omega*c1)}
.param c1_side = {sqrt(c1/25/2e-15*1e-12)*1e6-0.15}
.param c2_side = {sqrt(c2/2/2e-15*1e-12)*1e6-0.15}
.param rzero_width = 1.41
.param rzero_length = {(rzero-345.83/(rzero_width+0.1548))*(rzero_width-0.001)/325-0.247}

.subckt filter vdd vss in vctrl stby preset

* control inverters
XMSN stbyb stby vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMSP stbyb stby vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance
XMPN presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min logic
XMPP presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n for balance

* hold switch
XMHN in stbyb vctrl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ under 20 mV drop at 100 uA
XMHP in stby vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt conducts at mid rail

* zero resistor and capacitors
XRZ vctrl zero vss sky130_fd_pr__res_high_po w={rzero_width} l={rzero_length}
XC1A zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1B zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1C zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1D zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1E zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1F zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1G zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1H zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1I zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1J zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1K zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1L zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1M zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1N zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1O zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1P zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1Q zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1R zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1S zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1T zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1U zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1V zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1W zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1X zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1Y zero vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC2A vctrl vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
XC2B vctrl vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}
Cwv vctrl vss 10f $ estimated wire load, vctrl to the ring
Cwz zero vss 10f $ estimated wire load, across the capacitor array

* preset divider, powered only during preset
* vmid sits near 0.59 VDD, in the middle of the tuning curves' linear span rather than
* at half supply, so a band picked cold still holds its target hot and the reverse.
XMDP dtop presetb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drop matched to the n switch
XRDT dtop vmid vss sky130_fd_pr__res_high_po w=5.73 l=4.2 $ upper arm, with XRDB sets vmid
XRDB vmid dbot vss sky130_fd_pr__res_high_po w=5.73 l=9.8 $ lower arm, about 0.6 kohm
XMDN dbot preset vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drop next to the divider

* vctrl follower
* The follower keeps vmid at the vctrl level whenever preset is low, and the
* pump side of the open hold switch in standby, so no switch that touches
* vctrl sees a voltage across it. The unpowered divider alone let vmid float
* near VDD and leak through the preset switches.
XMFS fbias vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel sets about 2 uA
XMFD fbias fbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail mirror diode
XMFT ftail fbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, twice the diode
XMFP fmir vctrl ftail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt reaches low vctrl
XMFN fout fout ftail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt reaches low vctrl
XMFL fmir fmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the top of the range
XMFM fout fmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the top of the range
XMFVN fout presetb vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min switch, static load
XMFVP fout preset vmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min switch, static load
XMFIN fout stby in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min switch, static load
XMFIP fout stbyb in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min switch, static load

* preset switches
XMVN vmid preset vctrl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ settles c2 and the ring load
XMVP vmid presetb vctrl vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ settles c2 and the ring load
XMZN vmid preset zero vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ settles c1 in 8 cycles
XMZP vmid presetb zero vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ settles c1 in 8 cycles

.ends filter

