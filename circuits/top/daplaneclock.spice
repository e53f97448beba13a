* daplaneclock top level
.subckt daplaneclock vdd vss ref ph0 ph1 ph2 ph3 ph4 band0 band1 band2 band3
+ p0 p1 p2 s0 s1 icp0 icp1 stby settle preset div_rst fdiv pflag
Xbias vdd vss ipump ivco bias
Xpfd vdd vss ref fdiv div_rst up upb dn dnb pflag pfd
Xpump vdd vss ipump up upb dn dnb icp0 icp1 stby pump_out pump
Xfilter vdd vss pump_out vctrl stby preset filter
Xoscillator vdd vss vctrl ivco settle stby band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 dclk oscillator
Xdivider vdd vss dclk p0 p1 p2 s0 s1 div_rst fdiv divider
.ends daplaneclock
