* Behavioural V-to-I for loop bring-up
* The control voltage passes to vbn unchanged so that ring_behavioural can read it.
.subckt vtoi_behavioural vdd vss vctrl ifloor settle stby vbp vbn
Rfloor vdd ifloor 10k
Rvbp vdd vbp 1k
Bcopy vbn vss V=v(vctrl)
.ends vtoi_behavioural
