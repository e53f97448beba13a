* Behavioural loop filter for loop bring-up
.param filter_r=12k filter_c1=40p filter_c2=2p
.subckt filter_behavioural vdd vss in vctrl stby preset
Rhold in vctrl 1
R1 vctrl zero {filter_r}
C1 zero vss {filter_c1}
C2 vctrl vss {filter_c2}

* preset to mid-supply
Bmid vmid vss V=v(vdd)/2
Spreset vctrl vmid preset vss filter_behavioural_switch
Spresetzero zero vmid preset vss filter_behavioural_switch
.model filter_behavioural_switch sw(vt=0.9 vh=0.1 ron=100 roff=1e12)
.ends filter_behavioural
