* Behavioural dummy load for loop bring-up
.subckt feed_dummy_behavioural vdd vss in
Cload in vss 5f
.ends feed_dummy_behavioural
