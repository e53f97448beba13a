* bias testbench
.include header.spice
.include circuits/bias.spice

* supply ramp from zero
Vdd vdd 0 pwl(0 0 10u {vdd})

* device under test
Xbias vdd 0 ipump ivco bias

* hold outputs at 0.9 V, then sweep them from 0.4 V to vdd - 0.3 V
Vpump ipump 0 pwl(0 0.9 30u 0.9 32u 0.4 34u 0.4 44u {vdd-0.3} 46u {vdd-0.3})
Vvco ivco 0 pwl(0 0.9 30u 0.9 32u 0.4 34u 0.4 44u {vdd-0.3} 46u {vdd-0.3})

.option method=trap
.save v(vdd) v(ipump) v(ivco) i(vdd) i(vpump) i(vvco) v(xbias.start)
.save @m.xbias.xm18.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
echo bias_tb: supply ramp, settle, output sweep
tran 10n 46u 0 20n

* name the sink currents
let pump = -i(vpump)
let vco = -i(vvco)
let supply = -i(vdd)
let inject = @m.xbias.xm18.msky130_fd_pr__nfet_01v8[id]

* preset raw measures so that a failed one shows
let sentinel = -999
let ipump_a = sentinel
let ivco_a = sentinel
let supply_a = sentinel
let inject_a = sentinel
let start_v = sentinel
let pump_start_s = sentinel
let vco_start_s = sentinel
let pump_low_a = sentinel
let pump_high_a = sentinel
let pump_max_a = sentinel
let pump_min_a = sentinel
let vco_low_a = sentinel
let vco_high_a = sentinel
let vco_max_a = sentinel
let vco_min_a = sentinel

* measure settled values at 0.9 V
meas tran ipump_a find pump at=29u
meas tran ivco_a find vco at=29u
meas tran supply_a find supply at=29u
meas tran inject_a find inject at=29u
meas tran start_v find v(xbias.start) at=29u

* measure time to 90 percent from the start of the ramp
let pump90 = 0.9*ipump_a
let vco90 = 0.9*ivco_a
meas tran pump_start_s when pump=pump90 rise=1
meas tran vco_start_s when vco=vco90 rise=1

* measure the output sweep
meas tran pump_low_a find pump at=33.9u
meas tran pump_high_a find pump at=45.9u
meas tran pump_max_a max pump from=34u to=44u
meas tran pump_min_a min pump from=34u to=44u
meas tran vco_low_a find vco at=33.9u
meas tran vco_high_a find vco at=45.9u
meas tran vco_max_a max vco from=34u to=44u
meas tran vco_min_a min vco from=34u to=44u

* count failed measures
let failed_measures = (ipump_a eq sentinel) + (ivco_a eq sentinel) + (supply_a eq sentinel)
let failed_measures = failed_measures + (inject_a eq sentinel) + (start_v eq sentinel)
let failed_measures = failed_measures + (pump_start_s eq sentinel) + (vco_start_s eq sentinel)
let failed_measures = failed_measures + (pump_low_a eq sentinel) + (pump_high_a eq sentinel)
let failed_measures = failed_measures + (pump_max_a eq sentinel) + (pump_min_a eq sentinel)
let failed_measures = failed_measures + (vco_low_a eq sentinel) + (vco_high_a eq sentinel)
let failed_measures = failed_measures + (vco_max_a eq sentinel) + (vco_min_a eq sentinel)

* scale figures
let ipump_ua = ipump_a*1e6
let ivco_ua = ivco_a*1e6
let supply_ua = supply_a*1e6
let inject_na = inject_a*1e9
let pump_start_us = pump_start_s*1e6
let vco_start_us = vco_start_s*1e6
let pump_low_ua = pump_low_a*1e6
let pump_high_ua = pump_high_a*1e6
let pump_spread_pct = 100*(pump_max_a - pump_min_a)/ipump_a
let vco_low_ua = vco_low_a*1e6
let vco_high_ua = vco_high_a*1e6
let vco_spread_pct = 100*(vco_max_a - vco_min_a)/ivco_a

* judge start-up: both outputs at 90 percent before the sweep and the injector idle
let started = (pump_start_us lt 30)*(vco_start_us lt 30)*(abs(inject_na) lt 1)*(start_v lt 0.1)
let started = started*(failed_measures eq 0)

echo bias_tb: results
print ipump_ua ivco_ua supply_ua
print pump_start_us vco_start_us inject_na start_v started
print pump_low_ua pump_high_ua pump_spread_pct
print vco_low_ua vco_high_ua vco_spread_pct
print failed_measures
.endc
.end
