vco_tb: V-to-I and band-switched ring with tap loads

.include header.spice
.include circuits/bias.spice
.include circuits/vtoi.spice
.include circuits/ring.spice
.include circuits/phase_buffer.spice
.include circuits/feed_inverter.spice
.include circuits/feed_dummy.spice
.csparam supply = {vdd}
.csparam rail = {vdd-0.26}
.option method=trap noinit

* load a tap with its phase buffer and divider-feed inverter
* The real cells are used because a lumped stand-in for their later stages ran the ring
* about 20 % slow.
.subckt vco_tb_load vdd vss tap
XBUF vdd vss tap phase phase_buffer
CSPINE phase vss 200f
XFEED vdd vss tap feed feed_inverter
XDUMMY vdd vss feed feed_dummy
.ends vco_tb_load

* feed the core, the ring's rail and the tap loads
* The rail stands where the ring supply will put it, 0.26 V below VDD.
VCORE vdd 0 {vdd}
VRING vring 0 {vdd-0.26}
VLOAD vddl 0 {vdd}

* sink the floor from the constant-gm bias on its own supply
* The bias follows the core supply in the pushing runs, as it does in the chip.
VBIAS vddb 0 {vdd}
XBIAS vddb 0 ipump ifloor bias
XPUMP ipump ipump vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive vctrl through the filter's output impedance
VCTL vctl_src 0 0.9
RCTL vctl_src vctrl 100
CCTL vctrl 0 30p

* drive band bits, standby and the ring park through 100 ohm
* Only the ring is parked at start-up. The V-to-I runs from the operating point, because its bias
* nodes need more than 10 ns to settle after standby.
VB0 b0_src 0 0
VB1 b1_src 0 0
VB2 b2_src 0 0
VB3 b3_src 0 0
RB0 b0_src b0 100
RB1 b1_src b1 100
RB2 b2_src b2 100
RB3 b3_src b3 100
VSTBY stby_src 0 0
RSTBY stby_src stby 100
* hold the floor filter's bypass for the operating point
VSETTLE settle_src 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
RSETTLE settle_src settle 100
VPARK park_src 0 pulse(1.8 0 0.3n 80p 80p 1 2)
RPARK park_src park 100

* place the blocks under test
XVTOI vdd 0 vctrl ifloor settle stby vbp vbn vtoi
XRING vdd vring 0 vbp vbn b0 b1 b2 b3 park tap0 tap1 tap2 tap3 tap4 ring
XL0 vddl 0 tap0 vco_tb_load
XL1 vddl 0 tap1 vco_tb_load
XL2 vddl 0 tap2 vco_tb_load
XL3 vddl 0 tap3 vco_tb_load
XL4 vddl 0 tap4 vco_tb_load

* derive a half-supply threshold for the period measure
RH1 vddl half 100k
RH2 half 0 100k

.control
set num_threads=1
set noaskquit

let vhigh = supply - 0.45
let vmid = supply / 2
let vlist = vector(5)
let vlist[0] = 0.45
let vlist[1] = vmid - 0.1
let vlist[2] = vmid
let vlist[3] = vmid + 0.1
let vlist[4] = vhigh
let freq = unitvec(80) * 0
let power = unitvec(80) * 0
let ringcur = unitvec(80) * 0

* step bands and control voltage
let band = 0
while band < 16
  let bits = band
  let b3v = floor(bits / 8)
  let bits = bits - 8 * b3v
  let b2v = floor(bits / 4)
  let bits = bits - 4 * b2v
  let b1v = floor(bits / 2)
  let b0v = bits - 2 * b1v
  alter vb0 dc = b0v * supply
  alter vb1 dc = b1v * supply
  alter vb2 dc = b2v * supply
  alter vb3 dc = b3v * supply
  let point = 0
  while point < 5
    let vc = vlist[point]
    alter vctl dc = vc
    tran 10p 24n 0 10p
    let t1 = -1
    let t2 = -1
    meas tran t1 when v(tap0)=v(half) rise=1 from=7n
    meas tran t2 when v(tap0)=v(half) rise=5 from=7n
    meas tran icore avg i(vcore) from=t1 to=t2
    meas tran iring avg i(vring) from=t1 to=t2
    let index = 5 * band + point
    if (t1 > 0) & (t2 > t1)
      let freq[index] = 4 / (t2 - t1) / 1e6
      let power[index] = -(icore * supply + iring * rail) * 1e3
      let ringcur[index] = -iring * 1e6
    else
      let freq[index] = 0
    end
    destroy tran1
    let point = point + 1
  end
  let flo = freq[5 * band]
  let fmid = freq[5 * band + 2]
  let fhi = freq[5 * band + 4]
  let kv = (freq[5 * band + 3] - freq[5 * band + 1]) / 0.2
  let pmid = power[5 * band + 2]
  echo f_b{$&band}_lo_mhz = $&flo
  echo f_b{$&band}_mid_mhz = $&fmid
  echo f_b{$&band}_hi_mhz = $&fhi
  echo kvco_b{$&band}_mhz_per_v = $&kv
  echo power_b{$&band}_mid_mw = $&pmid
  let band = band + 1
end

* summarize range and overlap
let fmin = freq[0]
let fmax = freq[79]
echo f_min_mhz = $&fmin
echo f_max_mhz = $&fmax
let overlap_min = 1000
let band = 0
while band < 15
  let lo0 = freq[5 * band]
  let hi0 = freq[5 * band + 4]
  let lo1 = freq[5 * band + 5]
  let hi1 = freq[5 * band + 9]
  let span = hi0 - lo0
  if (hi1 - lo1) < span
    let span = hi1 - lo1
  end
  let overlap = 100 * (hi0 - lo1) / span
  if overlap < overlap_min
    let overlap_min = overlap
  end
  let band = band + 1
end
echo overlap_min_pct = $&overlap_min

* report the rail current (stages and local PMOS diode) at the top of the compliance range
foreach railband 0 8 15
  let irail = ringcur[5 * $railband + 4]
  echo rail_b{$railband}_ua = $&irail
end

* find the band that holds 625 MHz nearest mid-range
let best = 0
let band = 0
while band < 16
  if abs(freq[5 * band + 2] - 625) < abs(freq[5 * best + 2] - 625)
    let best = band
  end
  let band = band + 1
end
let k1 = (freq[5 * best + 1] - freq[5 * best]) / (vlist[1] - vlist[0])
let k2 = (freq[5 * best + 3] - freq[5 * best + 1]) / (vlist[3] - vlist[1])
let k3 = (freq[5 * best + 4] - freq[5 * best + 3]) / (vlist[4] - vlist[3])
let rising = (k2 gt k1) & (k3 gt k2)
let p625 = power[5 * best + 2]
echo band_625 = $&best
echo kvco_625_mhz_per_v = $&k2
echo kvco_625_low_mhz_per_v = $&k1
echo kvco_625_high_mhz_per_v = $&k3
echo kvco_rising = $&rising
echo power_625_mw = $&p625

* push the rail, then VDD with the rail held, in bands 0, 8 and 15 at mid-range control
* The band legs and the logic stay on VDD, so the rail and VDD each move the ring.
alter vctl dc = vmid
let supplies = vector(3)
let supplies[0] = supply - 0.09
let supplies[1] = supply
let supplies[2] = supply + 0.09
let rails = vector(3)
let rails[0] = rail - 0.09
let rails[1] = rail
let rails[2] = rail + 0.09
let fpush = vector(3)
foreach pushband 0 8 15
  let bits = $pushband
  let b3v = floor(bits / 8)
  let bits = bits - 8 * b3v
  let b2v = floor(bits / 4)
  let bits = bits - 4 * b2v
  let b1v = floor(bits / 2)
  let b0v = bits - 2 * b1v
  foreach pushed 0 1
    if $pushed = 0
      set pname = rail
    else
      set pname = vdd
    end
    let point = 0
    while point < 3
      if $pushed = 0
        let vs = supply
        alter vring dc = rails[point]
      else
        let vs = supplies[point]
        alter vring dc = rail
      end
      alter vcore dc = vs
      alter vload dc = vs
      alter vbias dc = vs
      alter vb0 dc = b0v * vs
      alter vb1 dc = b1v * vs
      alter vb2 dc = b2v * vs
      alter vb3 dc = b3v * vs
      tran 10p 24n 0 10p
      let t1 = -1
      let t2 = -1
      meas tran t1 when v(tap0)=v(half) rise=1 from=7n
      meas tran t2 when v(tap0)=v(half) rise=5 from=7n
      if (t1 > 0) & (t2 > t1)
        let fpush[point] = 4 / (t2 - t1) / 1e6
      else
        let fpush[point] = 0
      end
      destroy tran1
      let point = point + 1
    end
    let push = (fpush[2] - fpush[0]) / 0.18
    let push_low = (fpush[1] - fpush[0]) / 0.09
    let push_high = (fpush[2] - fpush[1]) / 0.09
    let push_rel = push / fpush[1]
    let fp = fpush[1]
    echo push_{$pname}_b{$pushband}_f_mhz = $&fp
    echo push_{$pname}_b{$pushband}_mhz_per_v = $&push
    echo push_{$pname}_b{$pushband}_low_mhz_per_v = $&push_low
    echo push_{$pname}_b{$pushband}_high_mhz_per_v = $&push_high
    echo push_{$pname}_b{$pushband}_per_v = $&push_rel
  end
end
alter vcore dc = supply
alter vring dc = rail
alter vload dc = supply
alter vbias dc = supply

* report the rail current in band 15 with vctrl at VDD
alter vctl dc = supply
alter vb0 dc = supply
alter vb1 dc = supply
alter vb2 dc = supply
alter vb3 dc = supply
tran 10p 24n 0 10p
let t1 = -1
let t2 = -1
meas tran t1 when v(tap0)=v(half) rise=1 from=7n
meas tran t2 when v(tap0)=v(half) rise=5 from=7n
meas tran iring avg i(vring) from=t1 to=t2
let ftop = 4 / (t2 - t1) / 1e6
let irail = -iring * 1e6
echo f_b15_top_mhz = $&ftop
echo rail_b15_top_ua = $&irail
destroy tran1

* check saturation at the top of the compliance range in band 15
alter vctl dc = vhigh
alter vb0 dc = supply
alter vb1 dc = supply
alter vb2 dc = supply
alter vb3 dc = supply
op
let sat_vtoi = @m.xvtoi.xnv.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xvtoi.xnv.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_mirror = abs(@m.xvtoi.xpm.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xvtoi.xpm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_floor = @m.xvtoi.xnfo.msky130_fd_pr__nfet_01v8[vds] - @m.xvtoi.xnfo.msky130_fd_pr__nfet_01v8[vdsat]
let sat_band_p = abs(@m.xring.xplb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xring.xplb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_band_n = @m.xring.xnlb.msky130_fd_pr__nfet_01v8[vds] - @m.xring.xnlb.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_stage_p = abs(@m.xring.xpd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_stage_n = @m.xring.xnd.msky130_fd_pr__nfet_01v8[vdsat]
let idiode_p = abs(@m.xring.xpd.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
let idiode_n = @m.xring.xnd.msky130_fd_pr__nfet_01v8[id] * 1e6
let vbp_top = v(vbp)
echo sat_margin_vtoi_v = $&sat_vtoi
echo sat_margin_mirror_v = $&sat_mirror
echo sat_margin_floor_v = $&sat_floor
echo sat_margin_band_p_v = $&sat_band_p
echo sat_margin_band_n_v = $&sat_band_n
echo vdsat_stage_p_v = $&vdsat_stage_p
echo vdsat_stage_n_v = $&vdsat_stage_n
echo ring_diode_p_ua = $&idiode_p
echo ring_diode_n_ua = $&idiode_n
echo vbp_top_v = $&vbp_top
destroy op1

* hold both blocks in standby
alter vstby dc = supply
alter vpark pulse = [ 1.8 1.8 0 80p 80p 1 2 ]
op
let istby = -i(vcore) * 1e6
let istby_rail = -i(vring) * 1e6
echo standby_ua = $&istby
echo standby_rail_ua = $&istby_rail
.endc
.end
