ring_supply_tb: ring supply with a replica load

.include header.spice
.include circuits/ring_supply.spice
.csparam supply = {vdd}
.option method=trap

* supply, rippled in the ac runs and ramped in the power-up run
VDD vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 1 {vdd})
VSENSE vdd vddreg 0

* settle through 100 ohm, low as in lock except in the power-up run
VSETTLE settle_src 0 dc 0 pwl(0 0 1 0)
RSETTLE settle_src settle 100

* stby through 100 ohm, low except in the standby runs
VSTBY stby_src 0 dc 0 pwl(0 0 1 0)
RSTBY stby_src stby 100

* place the regulator
XREG vddreg 0 settle stby vring ring_supply

* replica load in mA, set by VLOAD
* The sink fades out below 0.5 V so that the power-up run starts from a dead rail.
VLOAD loadset 0 dc 0 pwl(0 0 1 0)
BLOAD vring 0 i = 1e-3 * v(loadset) * min(1, max(v(vring), 0) / 0.5)

.control
set num_threads=1
set noaskquit
let vd = supply
let sentinel = -999
set failed = 0

* name the loads, the bleed alone first and the top band's current last
let loads = vector(5)
let loads[0] = 0
let loads[1] = 0.4
let loads[2] = 0.8
let loads[3] = 1.3
let loads[4] = 2.5
let rails = vector(5)
let k = 0
while k < 5
  let il = loads[k]
  alter vload dc = il
  echo "run: load $&il mA"
  echo "load_ma = $&il"

  * read the operating point
  op
  let rail = v(vring)
  let rails[k] = rail
  let idd = i(vsense) * 1e3
  let iown = idd - il
  let pown = iown * vd
  let ipass = 3 * @m.xreg.xpp1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e3
  let idiode = @m.xreg.xpd.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let ratio = ipass * 1e3 / idiode
  let itail = @m.xreg.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
  echo "rail_v = $&rail"
  echo "pass_ma = $&ipass"
  echo "pass_to_diode_ratio = $&ratio"
  echo "tail_ua = $&itail"
  echo "supply_ma = $&idd"
  echo "own_ma = $&iown"
  echo "own_mw = $&pown"
  if il = 0
    let bleed_supply = idd * 1e3
    echo "bleed_supply_ua = $&bleed_supply"
  end

  * check saturation margins, Vds - Vdsat
  let sat_pass = @m.xreg.xpp1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xreg.xpp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let sat_ref = @m.xreg.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xreg.xm1.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_sense = @m.xreg.xns.msky130_fd_pr__nfet_01v8[vds] - @m.xreg.xns.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_tail = @m.xreg.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xreg.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_copy = @m.xreg.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xreg.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let sat_mirror = @m.xreg.xncm.msky130_fd_pr__nfet_01v8[vds] - @m.xreg.xncm.msky130_fd_pr__nfet_01v8[vdsat]
  echo "sat_pass_v = $&sat_pass"
  echo "sat_pair_ref_v = $&sat_ref"
  echo "sat_pair_sense_v = $&sat_sense"
  echo "sat_tail_v = $&sat_tail"
  echo "sat_servo_copy_v = $&sat_copy"
  echo "sat_servo_mirror_v = $&sat_mirror"
  let margins = vector(5)
  let margins[0] = sat_ref
  let margins[1] = sat_sense
  let margins[2] = sat_tail
  let margins[3] = sat_copy
  let margins[4] = sat_mirror
  if vecmin(margins) < 0.05
    echo "fail: an amplifier device within 50 mV of triode"
    let count = $failed + 1
    set failed = "$&count"
  end
  if (il > 0) & (sat_pass < 0)
    echo "fail: pass device in triode"
    let count = $failed + 1
    set failed = "$&count"
  end
  destroy all

  * reject VDD ripple
  ac dec 20 100k 100meg
  let rejection = -db(v(vring))
  let r5 = sentinel
  let r20 = sentinel
  let r50 = sentinel
  meas ac r5 find rejection at=5e6
  meas ac r20 find rejection at=20e6
  meas ac r50 find rejection at=50e6
  echo "rejection_5mhz_db = $&r5"
  echo "rejection_20mhz_db = $&r20"
  echo "rejection_50mhz_db = $&r50"
  let rejections = vector(3)
  let rejections[0] = r5
  let rejections[1] = r20
  let rejections[2] = r50
  if vecmin(rejections) < 12
    echo "fail: rejection under 12 dB"
    let count = $failed + 1
    set failed = "$&count"
  end
  destroy all

  * split the output noise by device
  noise v(vring) vdd dec 10 10k 10meg 1
  setplot noise1
  let spectrum = onoise_spectrum * 1e9
  let n100k = spectrum[10]
  let n1m = spectrum[20]
  echo "noise_100khz_nv = $&n100k"
  echo "noise_1mhz_nv = $&n1m"
  echo "noise shares at 100 kHz and 1 MHz, nV/sqrt(Hz)"
  let largest = 0
  set largest_device = none
  foreach device xm1 xns xmt xnc xncm
    let share = onoise.m.xreg.{$device}.msky130_fd_pr__nfet_01v8 * 1e9
    let s100k = share[10]
    let s1m = share[20]
    echo "noise_{$device}_nv = $&s100k $&s1m"
    if s1m > largest
      let largest = s1m
      set largest_device = $device
    end
  end
  foreach device xpd xps xpc1 xpc2 xpp1
    let share = onoise.m.xreg.{$device}.msky130_fd_pr__pfet_01v8_lvt * 1e9
    let s100k = share[10]
    let s1m = share[20]
    echo "noise_{$device}_nv = $&s100k $&s1m"
    if s1m > largest
      let largest = s1m
      set largest_device = $device
    end
  end
  foreach device xrf xrof xrd2
    let share = onoise_r.xreg.{$device}.rbody * 1e9
    let s100k = share[10]
    let s1m = share[20]
    echo "noise_{$device}_nv = $&s100k $&s1m"
    if s1m > largest
      let largest = s1m
      set largest_device = $device
    end
  end
  let percent = 100 * (largest / n1m)^2
  echo "noise_largest_1mhz = $largest_device $&largest nV, $&percent % of the power"
  destroy all
  let k = k + 1
end

* band step as a load step
echo "run: band step, 0.6 to 0.7 mA and back"
alter vload dc = 0.6
alter vload pwl = [ 0 0.6 0.5e-6 0.6 0.502e-6 0.7 2.5e-6 0.7 2.502e-6 0.6 ]
tran 0.5n 4.5u 0 0.5n
meas tran before avg v(vring) from=0.4u to=0.5u
meas tran settled avg v(vring) from=2.4u to=2.5u
meas tran after avg v(vring) from=4.4u to=4.5u
meas tran dip min v(vring) from=0.5u to=2.5u
meas tran bump max v(vring) from=2.5u to=4.5u
meas tran early_up find v(vring) at=0.702u
meas tran early_down find v(vring) at=2.702u
meas tran late_up find v(vring) at=0.822u
meas tran late_down find v(vring) at=2.822u
let dip_mv = (dip - before) * 1e3
let bump_mv = (bump - settled) * 1e3
let early_up_mv = (early_up - settled) * 1e3
let early_down_mv = (early_down - after) * 1e3
let error_up_mv = (late_up - settled) * 1e3
let error_down_mv = (late_down - after) * 1e3
let static_mv = (settled - before) * 1e3
echo "step_up_excursion_mv = $&dip_mv"
echo "step_up_error_200ns_mv = $&early_up_mv"
echo "step_up_error_320ns_mv = $&error_up_mv"
echo "step_down_excursion_mv = $&bump_mv"
echo "step_down_error_200ns_mv = $&early_down_mv"
echo "step_down_error_320ns_mv = $&error_down_mv"
echo "step_static_mv = $&static_mv"
if (abs(early_up_mv) > 2) | (abs(early_down_mv) > 2)
  echo "fail: rail not within 2 mV 200 ns after a band step"
  let count = $failed + 1
  set failed = "$&count"
end
destroy all

* band 15 to band 0 and back, as a load step from 1.03 to 0.32 mA
* Each error is taken from the operating point at the new load, so the slow
* return of vref after the tail's swing counts against the rail.
echo "run: load step, 1.03 to 0.32 mA and back"
let levels = vector(2)
alter vload dc = 0.32
op
let levels[0] = v(vring)
destroy all
alter vload dc = 1.03
op
let levels[1] = v(vring)
destroy all
alter vload pwl = [ 0 1.03 0.5e-6 1.03 0.502e-6 0.32 1.5e-6 0.32 1.502e-6 1.03 2.5e-6 1.03 ]
tran 0.5n 2.5u 0 0.5n
meas tran down_peak max v(vring) from=0.5u to=1.5u
meas tran down_200 find v(vring) at=0.702u
meas tran down_low min v(vring) from=0.702u to=1.5u
meas tran down_high max v(vring) from=0.702u to=1.5u
meas tran up_peak min v(vring) from=1.5u to=2.5u
meas tran up_200 find v(vring) at=1.702u
meas tran up_low min v(vring) from=1.702u to=2.5u
meas tran up_high max v(vring) from=1.702u to=2.5u
let low_level = levels[0]
let high_level = levels[1]
let down_peak_mv = (down_peak - low_level) * 1e3
let down_200_mv = (down_200 - low_level) * 1e3
let down_worst_mv = (down_high - low_level) * 1e3
if abs(down_low - low_level) > abs(down_high - low_level)
  let down_worst_mv = (down_low - low_level) * 1e3
end
let up_peak_mv = (up_peak - high_level) * 1e3
let up_200_mv = (up_200 - high_level) * 1e3
let up_worst_mv = (up_high - high_level) * 1e3
if abs(up_low - high_level) > abs(up_high - high_level)
  let up_worst_mv = (up_low - high_level) * 1e3
end
echo "load_step_down_peak_mv = $&down_peak_mv"
echo "load_step_down_error_200ns_mv = $&down_200_mv"
echo "load_step_down_worst_after_200ns_mv = $&down_worst_mv"
echo "load_step_up_peak_mv = $&up_peak_mv"
echo "load_step_up_error_200ns_mv = $&up_200_mv"
echo "load_step_up_worst_after_200ns_mv = $&up_worst_mv"
if (abs(down_worst_mv) > 2) | (abs(up_worst_mv) > 2)
  echo "fail: rail not within 2 mV 200 ns after the 15 to 0 load step"
  let count = $failed + 1
  set failed = "$&count"
end
destroy all

* settle falling 20 ns into the run, from an operating point with settle high
* The error is taken from the operating point with settle low at the same load.
echo "run: settle fall at each load"
alter vsettle pwl = [ 0 $&vd 20e-9 $&vd 20.1e-9 0 ]
let k = 0
while k < 5
  let il = loads[k]
  alter vload dc = il
  alter vload pwl = [ 0 $&il 1 $&il ]
  echo "load_ma = $&il"
  tran 0.5n 0.6u 0 0.5n
  meas tran before_fall find v(vring) at=19n
  meas tran fall_100 find v(vring) at=120n
  meas tran fall_low min v(vring) from=120n to=0.6u
  meas tran fall_high max v(vring) from=120n to=0.6u
  let level = rails[k]
  let fall_op_mv = (before_fall - level) * 1e3
  let fall_100_mv = (fall_100 - level) * 1e3
  let fall_worst_mv = (fall_high - level) * 1e3
  if abs(fall_low - level) > abs(fall_high - level)
    let fall_worst_mv = (fall_low - level) * 1e3
  end
  echo "settle_fall_op_error_mv = $&fall_op_mv"
  echo "settle_fall_error_100ns_mv = $&fall_100_mv"
  echo "settle_fall_worst_after_100ns_mv = $&fall_worst_mv"
  if abs(fall_worst_mv) > 1
    echo "fail: rail not within 1 mV 100 ns after settle falls"
    let count = $failed + 1
    set failed = "$&count"
  end
  destroy all
  let k = k + 1
end
alter vsettle pwl = [ 0 0 1 0 ]

* standby entry and exit at each running load
* stby and the load move together, as when the controller stops and restarts the ring, and
* each error is taken from the rail just before entry. The step is limited to 5 ns only,
* which moves the exit figures by under 0.03 mV against a 0.5 ns limit.
echo "run: standby entry and exit at each running load"
let exit_dips = vector(4)
let k = 1
while k < 5
  let il = loads[k]
  alter vload dc = il
  alter vload pwl = [ 0 $&il 1e-6 $&il 1.0001e-6 0 101e-6 0 101.0001e-6 $&il 102e-6 $&il ]
  alter vstby pwl = [ 0 0 1e-6 0 1.0001e-6 $&vd 101e-6 $&vd 101.0001e-6 0 ]
  echo "load_ma = $&il"
  tran 0.5n 102u 0 5n
  meas tran running avg v(vring) from=0.9u to=1u
  meas tran held avg v(vring) from=100.9u to=101u
  meas tran entry_high max v(vring) from=1u to=101u
  meas tran exit_low min v(vring) from=101u to=102u
  meas tran exit_high max v(vring) from=101u to=102u
  meas tran at50 find v(vring) at=101.05u
  meas tran at100 find v(vring) at=101.1u
  meas tran late_low min v(vring) from=101.05u to=102u
  meas tran late_high max v(vring) from=101.05u to=102u
  meas tran servo_entry find v(xreg.servo) at=1u
  meas tran servo_exit find v(xreg.servo) at=101u
  meas tran supply_running avg i(vsense) from=0.9u to=1u
  meas tran supply_held avg i(vsense) from=100.9u to=101u
  let held_mv = (held - running) * 1e3
  let entry_mv = (entry_high - running) * 1e3
  let dip_mv = (exit_low - running) * 1e3
  if abs(exit_high - running) > abs(exit_low - running)
    let dip_mv = (exit_high - running) * 1e3
  end
  let exit_50_mv = (at50 - running) * 1e3
  let exit_100_mv = (at100 - running) * 1e3
  let late_mv = (late_high - running) * 1e3
  if abs(late_low - running) > abs(late_high - running)
    let late_mv = (late_low - running) * 1e3
  end
  let droop_mv = (servo_exit - servo_entry) * 1e3
  let running_ma = supply_running * 1e3
  let held_ma = supply_held * 1e3
  let exit_dips[k - 1] = abs(dip_mv)
  echo "standby_minus_running_mv = $&held_mv"
  echo "standby_entry_peak_mv = $&entry_mv"
  echo "standby_exit_dip_mv = $&dip_mv"
  echo "standby_exit_error_50ns_mv = $&exit_50_mv"
  echo "standby_exit_error_100ns_mv = $&exit_100_mv"
  echo "standby_exit_worst_after_50ns_mv = $&late_mv"
  echo "standby_servo_droop_mv = $&droop_mv"
  echo "standby_supply_ma = $&held_ma against $&running_ma running"
  if (abs(dip_mv) > 5) | (abs(late_mv) > 2)
    echo "fail: rail moved over 5 mV at standby exit, or over 2 mV from 50 ns after it"
    let count = $failed + 1
    set failed = "$&count"
  end
  destroy all
  let k = k + 1
end
let worst_dip = vecmax(exit_dips)
echo "standby_exit_worst_dip_mv = $&worst_dip"
alter vstby pwl = [ 0 0 1 0 ]
alter vload pwl = [ 0 0 1 0 ]

* capacity, the load at which the rail falls 1 % under its 2.5 mA level
echo "run: capacity"
alter vload pwl = [ 0 0 1 0 ]
dc vload 2.5 20 0.1
let top = v(vring)[0]
let limit = 0.99 * top
let capacity = sentinel
meas dc capacity when v(vring)=limit fall=1
if capacity > 0
  echo "capacity_ma = $&capacity"
else
  echo "capacity_ma = above 20"
end
destroy all

* power-up, settle falling 1.3 us after the supply ramp
echo "run: power-up at 0.8 mA"
alter vload dc = 0.8
alter vload pwl = [ 0 0.8 1 0.8 ]
alter vdd pwl = [ 0 0 1e-6 $&vd ]
alter vsettle pwl = [ 0 0 0.2e-6 0 1e-6 $&vd 2.3e-6 $&vd 2.31e-6 0 ]
tran 1n 7u 0 1n
meas tran rail_final avg v(vring) from=6.5u to=7u
meas tran rail_at_fall find v(vring) at=2.31u
meas tran rail_late_min min v(vring) from=3.31u to=7u
meas tran rail_late_max max v(vring) from=3.31u to=7u
meas tran rail_peak max v(vring) from=0 to=7u
let error_fall_pct = 100 * (rail_at_fall - rail_final) / rail_final
let error_late_pct = 100 * (rail_late_min - rail_final) / rail_final
if abs(100 * (rail_late_max - rail_final) / rail_final) > abs(error_late_pct)
  let error_late_pct = 100 * (rail_late_max - rail_final) / rail_final
end
let overshoot_pct = 100 * (rail_peak - rail_final) / rail_final
echo "powerup_rail_v = $&rail_final"
echo "powerup_error_at_settle_fall_pct = $&error_fall_pct"
echo "powerup_error_after_1us_pct = $&error_late_pct"
echo "powerup_overshoot_pct = $&overshoot_pct"
if abs(error_late_pct) > 1
  echo "fail: rail not within 1 % 1 us after settle falls"
  let count = $failed + 1
  set failed = "$&count"
end
destroy all

* open the loop at the sense gate
* The copy renames the gate net of XNS only, and the bench drives it through a large
* capacitor while a large inductor keeps the closed loop's operating point.
echo "run: loop gain at the sense gate"
shell cp circuits/ring_supply.spice ring_supply_open.spice
shell sed -i -e /^xns[[:space:]]/Is/vring/vring_open/ ring_supply_open.spice
circbyline ring_supply_tb open loop
circbyline .include header.spice
circbyline .include ring_supply_open.spice
circbyline .option method=trap
circbyline VDD vdd 0 {vdd}
circbyline VSETTLE settle 0 0
circbyline VSTBY stby 0 0
circbyline XREG vdd 0 settle stby vring ring_supply
circbyline VLOAD loadset 0 0
circbyline BLOAD vring 0 i = 1e-3 * v(loadset) * min(1, max(v(vring), 0) / 0.5)
circbyline LBREAK vring xreg.vring_open 1g
circbyline CBREAK xreg.vring_open test 1
circbyline VTEST test 0 dc 0 ac 1
circbyline VHOLD hold 0 0
circbyline RHOLD hold xreg.servo 1e12
circbyline .end
let k = 0
while k < 5
  let il = loads[k]
  alter vload dc = il
  echo "load_ma = $&il"
  ac dec 50 10 1g
  let loop = -v(vring) / v(xreg.vring_open)
  let gain_db = db(loop)
  let phase_deg = 180 * cph(loop) / pi
  let t_dc = gain_db[0]
  let fc = sentinel
  let pc = sentinel
  meas ac fc when gain_db=0 fall=last
  meas ac pc find phase_deg at=fc
  echo "loop_gain_dc_db = $&t_dc"
  if fc > 0
    let fc_mhz = fc / 1e6
    let pm = 180 + pc
    echo "crossover_mhz = $&fc_mhz"
    echo "phase_margin_deg = $&pm"
    if pm < 45
      echo "fail: phase margin under 45 degrees"
      let count = $failed + 1
      set failed = "$&count"
    end
  else
    echo "crossover_mhz = none"
    echo "fail: no crossover"
    let count = $failed + 1
    set failed = "$&count"
  end
  destroy all
  let k = k + 1
end

* close the loop again in standby at each running load
* A bench source holds the servo at its running level, as the servo capacitor does, and the
* load falls to the bleed while the shunt takes up the running current.
echo "run: standby loop gain at the sense gate"
let k = 1
while k < 5
  let il = loads[k]
  alter vload dc = il
  alter vstby dc = 0
  alter rhold resistance = 1e12
  op
  let level = v(xreg.servo)
  set servo_level = "$&level"
  destroy all
  alter vhold dc = $servo_level
  alter rhold resistance = 1
  alter vstby dc = vd
  alter vload dc = 0
  echo "load_ma = $&il"
  op
  let gate = v(xreg.shunt)
  echo "standby_shunt_gate_v = $&gate"
  destroy all
  ac dec 50 10 1g
  let loop = -v(vring) / v(xreg.vring_open)
  let gain_db = db(loop)
  let phase_deg = 180 * cph(loop) / pi
  let fc = sentinel
  let pc = sentinel
  meas ac fc when gain_db=0 fall=last
  meas ac pc find phase_deg at=fc
  if fc > 0
    let fc_mhz = fc / 1e6
    let pm = 180 + pc
    echo "standby_crossover_mhz = $&fc_mhz"
    echo "standby_phase_margin_deg = $&pm"
    if pm < 45
      echo "fail: standby phase margin under 45 degrees"
      let count = $failed + 1
      set failed = "$&count"
    end
  else
    echo "standby_crossover_mhz = none"
    echo "fail: no crossover in standby"
    let count = $failed + 1
    set failed = "$&count"
  end
  destroy all
  let k = k + 1
end

* judge the rail at the top load on the low supply
let top = rails[4]
if (vd < 1.75) & (top < 1.45)
  echo "fail: rail under 1.45 V at the top load"
  let count = $failed + 1
  set failed = "$&count"
end
echo "failures = $failed"
.endc
.end
