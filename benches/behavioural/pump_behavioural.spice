* Behavioural charge pump for loop bring-up
.subckt pump_behavioural vdd vss ibias up upb dn dnb icp0 icp1 stby out
Rbias vdd ibias 10k
Bup vss out I=25u*(1 + u(v(icp0)-0.9) + 2*u(v(icp1)-0.9))*u(v(up)-0.9)
Bdn out vss I=25u*(1 + u(v(icp0)-0.9) + 2*u(v(icp1)-0.9))*u(v(dn)-0.9)
.ends pump_behavioural
