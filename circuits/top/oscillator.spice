* Oscillator with phase buffers and divider feed
.subckt oscillator vdd vss vctrl ivco settle stby band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 dclk
Xvtoi vdd vss vctrl ivco settle stby vbp vbn vtoi

* ring on its own regulated rail
Xsupply vdd vss settle stby vring ring_supply
Xring vdd vring vss vbp vbn band0 band1 band2 band3 stby tap0 tap1 tap2 tap3 tap4 ring

* phase buffers in time order
Xbuffer0 vdd vss tap0 ph0 phase_buffer
Xbuffer1 vdd vss tap2 ph1 phase_buffer
Xbuffer2 vdd vss tap4 ph2 phase_buffer
Xbuffer3 vdd vss tap1 ph3 phase_buffer
Xbuffer4 vdd vss tap3 ph4 phase_buffer

* divider feed, one a tap so every tap sees the same load
Xfeed0 vdd vss tap0 dclk feed_inverter
Xfeed1 vdd vss tap1 feed1 feed_inverter
Xfeed2 vdd vss tap2 feed2 feed_inverter
Xfeed3 vdd vss tap3 feed3 feed_inverter
Xfeed4 vdd vss tap4 feed4 feed_inverter
Xdummy1 vdd vss feed1 feed_dummy
Xdummy2 vdd vss feed2 feed_dummy
Xdummy3 vdd vss feed3 feed_dummy
Xdummy4 vdd vss feed4 feed_dummy
.ends oscillator
