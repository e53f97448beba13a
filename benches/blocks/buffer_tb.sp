* phase buffer testbench
.include header.spice
.include circuits/phase_buffer.spice

.param vsup={vdd}

* supply
Vdd vdd 0 {vsup}

* ring-like tap edge, 200 ps ramps through 1 kohm at 625 MHz
Vtap tap 0 pulse(0 {vsup} 0.2n 200p 200p 0.6n 1.6n)
Rtap tap in 1k

* device under test, non-inverting
Xbuffer vdd 0 in out phase_buffer

* lane spine
Cspine out 0 200f

.option method=trap

.control
set num_threads=1
let failed_measures = 0

* measure edges and power at the corner supply
echo buffer_tb: edges and power at the corner supply
tran 2p 16n 0 2p
let vs = v(vdd)[length(v(vdd))-1]
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
let sentinel = -999
let rise_s = sentinel
let fall_s = sentinel
let input_rise_s = sentinel
let input_fall_s = sentinel
let delay_rise_s = sentinel
let delay_fall_s = sentinel
let supply_a = sentinel
meas tran rise_s trig v(out) val=$&lo rise=5 targ v(out) val=$&hi rise=5
meas tran fall_s trig v(out) val=$&hi fall=5 targ v(out) val=$&lo fall=5
meas tran input_rise_s trig v(in) val=$&lo rise=5 targ v(in) val=$&hi rise=5
meas tran input_fall_s trig v(in) val=$&hi fall=5 targ v(in) val=$&lo fall=5
meas tran delay_rise_s trig v(in) val=$&mid rise=5 targ v(out) val=$&mid rise=5
meas tran delay_fall_s trig v(in) val=$&mid fall=5 targ v(out) val=$&mid fall=5
meas tran supply_a avg i(vdd) from=8.0n to=14.4n
let failed_measures = (rise_s eq sentinel) + (fall_s eq sentinel) + (input_rise_s eq sentinel)
let failed_measures = failed_measures + (input_fall_s eq sentinel) + (delay_rise_s eq sentinel)
let failed_measures = failed_measures + (delay_fall_s eq sentinel) + (supply_a eq sentinel)
let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let input_rise_ps = input_rise_s*1e12
let input_fall_ps = input_fall_s*1e12
let delay_rise_ps = delay_rise_s*1e12
let delay_fall_ps = delay_fall_s*1e12
let delay_ps = (delay_rise_ps + delay_fall_ps)/2
let power_mw = -supply_a*vs*1e3
set failed = "$&failed_measures"
print rise_ps fall_ps delay_ps power_mw

* measure delay at three supplies
foreach supply 1.71 1.80 1.89
  echo buffer_tb: delay at $supply V
  alterparam vsup=$supply
  reset
  tran 2p 12n 0 2p
  let mid = 0.5*$supply
  let sentinel = -999
  let delay_rise_s = sentinel
  let delay_fall_s = sentinel
  meas tran delay_rise_s trig v(in) val=$&mid rise=5 targ v(out) val=$&mid rise=5
  meas tran delay_fall_s trig v(in) val=$&mid fall=5 targ v(out) val=$&mid fall=5
  let failed_measures = $failed + (delay_rise_s eq sentinel) + (delay_fall_s eq sentinel)
  set failed = "$&failed_measures"
  let delay_at_supply = (delay_rise_s + delay_fall_s)/2*1e12
  set delay_$supply = "$&delay_at_supply"
end

* report in the first plot
setplot tran1
let delay_171_ps = $delay_1.71
let delay_180_ps = $delay_1.80
let delay_189_ps = $delay_1.89
let pushing_ps_per_mv = (delay_171_ps - delay_189_ps)/180
let failed_measures = $failed
echo buffer_tb: results
print rise_ps fall_ps input_rise_ps input_fall_ps
print delay_rise_ps delay_fall_ps delay_ps power_mw
print delay_171_ps delay_180_ps delay_189_ps pushing_ps_per_mv
print failed_measures
.endc
.end
