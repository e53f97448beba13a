* Behavioural phase buffer for loop bring-up
.subckt phase_buffer_behavioural vdd vss in out
Bdrive drive vss V=v(vdd)*0.5*(1 + tanh(20*(v(in) - 0.5*v(vdd))))
Rout drive out 100
.ends phase_buffer_behavioural
