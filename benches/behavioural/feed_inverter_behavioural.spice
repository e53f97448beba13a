* Behavioural feed inverter for loop bring-up
.subckt feed_inverter_behavioural vdd vss in out
Bdrive drive vss V=v(vdd)*0.5*(1 - tanh(20*(v(in) - 0.5*v(vdd))))
Rout drive out 200
.ends feed_inverter_behavioural
