* Behavioural ring for loop bring-up
* A quadrature oscillator keeps both states near one volt, so the solver's
* relative tolerance does not erode the phase as a phase integrator would.
.param ring_base=6 ring_unit=56.8e6 ring_slope=0.3 ring_vmid=0.9
.subckt ring_behavioural vdd vring vss vbp vbn b0 b1 b2 b3 stby tap0 tap1 tap2 tap3 tap4
Bomega omega vss V=6.2832*(ring_base + u(v(b0)-0.9) + 2*u(v(b1)-0.9) + 4*u(v(b2)-0.9)
+ + 8*u(v(b3)-0.9))*ring_unit*(1 + ring_slope*(v(vbn)-ring_vmid))*1e-9
Bx vss x I=1e-9*(v(omega)*v(y) + 1.0*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
By vss y I=1e-9*(-v(omega)*v(x) + 1.0*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
Cx x vss 1e-18
Cy y vss 1e-18
Rx x vss 1e12
Ry y vss 1e12

* taps lag by 0.6 of a cycle each, as in a five-stage single-ended ring
Btap0 drive0 vss V=v(vring)*0.5*(1 + tanh(8*v(y)))
Btap1 drive1 vss V=v(vring)*0.5*(1 + tanh(8*(v(y)*cos(3.7699) - v(x)*sin(3.7699))))
Btap2 drive2 vss V=v(vring)*0.5*(1 + tanh(8*(v(y)*cos(7.5398) - v(x)*sin(7.5398))))
Btap3 drive3 vss V=v(vring)*0.5*(1 + tanh(8*(v(y)*cos(11.3097) - v(x)*sin(11.3097))))
Btap4 drive4 vss V=v(vring)*0.5*(1 + tanh(8*(v(y)*cos(15.0796) - v(x)*sin(15.0796))))
Rtap0 drive0 tap0 300
Rtap1 drive1 tap1 300
Rtap2 drive2 tap2 300
Rtap3 drive3 tap3 300
Rtap4 drive4 tap4 300
* kick the oscillator off its rest point
Ikick vss x PULSE(0 10f 0 10p 10p 100p 1)
.ends ring_behavioural
