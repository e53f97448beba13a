* Behavioural bias for loop bring-up
.subckt bias_behavioural vdd vss ipump ivco
Ipump ipump vss 25u
Ivco ivco vss 25u
.ends bias_behavioural
