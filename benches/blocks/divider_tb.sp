Divider block testbench
.include header.spice
.include circuits/feed_inverter.spice
.include circuits/feed_dummy.spice
.include circuits/prescaler.spice
.include circuits/count_cell.spice
.include circuits/program_logic.spice
.include circuits/swallow_logic.spice
.include circuits/top/divider.spice

.param fin=625e6 tper={1/fin} trel={12.3/fin}
.param p0v=0 p1v=0 p2v=0 s0v=0 s1v=0

* supplies
* The PFD buffer has its own supply so that the divider power excludes it.
Vdd vdd 0 {vdd}
Vpfd vpfd 0 {vdd}

* ring taps in ring order, each 0.6 of a period after the one before
Vtap0 src0 0 pulse(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
Vtap1 src1 0 pulse(0 {vdd} {0.6*tper} 60p 60p {tper/2-60p} {tper})
Vtap2 src2 0 pulse(0 {vdd} {0.2*tper} 60p 60p {tper/2-60p} {tper})
Vtap3 src3 0 pulse(0 {vdd} {0.8*tper} 60p 60p {tper/2-60p} {tper})
Vtap4 src4 0 pulse(0 {vdd} {0.4*tper} 60p 60p {tper/2-60p} {tper})
Rtap0 src0 tap0 100
Rtap1 src1 tap1 100
Rtap2 src2 tap2 100
Rtap3 src3 tap3 100
Rtap4 src4 tap4 100

* feed inverters, tap0 into the divider and the rest into dummies
Xfeed0 vdd 0 tap0 clk feed_inverter
Xfeed1 vdd 0 tap1 feed1 feed_inverter
Xfeed2 vdd 0 tap2 feed2 feed_inverter
Xfeed3 vdd 0 tap3 feed3 feed_inverter
Xfeed4 vdd 0 tap4 feed4 feed_inverter
Xdummy1 vdd 0 feed1 feed_dummy
Xdummy2 vdd 0 feed2 feed_dummy
Xdummy3 vdd 0 feed3 feed_dummy
Xdummy4 vdd 0 feed4 feed_dummy

* divider setting and reset
Vp0 p0src 0 {p0v*vdd}
Vp1 p1src 0 {p1v*vdd}
Vp2 p2src 0 {p2v*vdd}
Vs0 s0src 0 {s0v*vdd}
Vs1 s1src 0 {s1v*vdd}
Vrst rstsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+60p} 0)
Rp0 p0src p0 100
Rp1 p1src p1 100
Rp2 p2src p2 100
Rs0 s0src s0 100
Rs1 s1src s1 100
Rrst rstsrc rst 100

Xdivider vdd 0 clk p0 p1 p2 s0 s1 rst fdiv divider

* PFD fdiv input buffer and wire
XMP fdivb fdiv vpfd vpfd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PFD fdiv buffer pfet
XMN fdivb fdiv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PFD fdiv buffer nfet
Cwire fdiv 0 5f $ wire to the PFD
Cbuffer fdivb 0 2f $ load on the buffer output

.option method=trap
.control
set num_threads=1
save v(fdiv) i(vdd)

* read the supply level of this corner
let vsup = @vdd[dc]
let vhalf = vsup/2
let errors = 0

foreach fmhz 625 1700
  let fhz = $fmhz*1e6
  let tper = 1/fhz
  let trel = 12.3/fhz
  let tmax = tper/50
  let settingerrors = 0
  let latmin = 1
  let latmax = -1
  let highmin = 1
  let lowmin = 1
  echo "running at $fmhz MHz"

  let n = 20
  while n <= 30
    * set p and s for n = 4p + s
    let p = floor(n/4)
    let s = n - 4*p
    let p2 = floor(p/4)
    let p1 = floor(p/2) - 2*p2
    let p0 = p - 2*floor(p/2)
    let s1 = floor(s/2)
    let s0 = s - 2*s1
    alterparam fin = $&fhz
    alterparam p0v = $&p0
    alterparam p1v = $&p1
    alterparam p2v = $&p2
    alterparam s0v = $&s0
    alterparam s1v = $&s1
    reset

    let tstop = trel + (4*n + 6)*tper
    tran $&tmax $&tstop 0 $&tmax

    * clear every measure first, because a failed one keeps its old value
    let rise1 = -1
    let rise2 = -1
    let rise3 = -1
    let rise4 = -1
    let fall1 = -1
    let iavg = 0
    meas tran rise1 when v(fdiv)=$&vhalf rise=1 td=$&trel
    meas tran rise2 when v(fdiv)=$&vhalf rise=2 td=$&trel
    meas tran rise3 when v(fdiv)=$&vhalf rise=3 td=$&trel
    meas tran rise4 when v(fdiv)=$&vhalf rise=4 td=$&trel
    if rise1 > 0
      meas tran fall1 when v(fdiv)=$&vhalf fall=1 td=$&rise1
    end

    * count input cycles between fdiv edges
    let count1 = -1
    let count2 = -1
    let count3 = -1
    let latency = 0
    if rise4 > 0
      let count1 = floor((rise2 - rise1)/tper + 0.5)
      let count2 = floor((rise3 - rise2)/tper + 0.5)
      let count3 = floor((rise4 - rise3)/tper + 0.5)
      let latency = rise1 - trel - n*tper
    end
    echo "n{$&n}_f{$fmhz}_count1 = $&count1"
    echo "n{$&n}_f{$fmhz}_count2 = $&count2"
    echo "n{$&n}_f{$fmhz}_count3 = $&count3"
    let latency_ns = latency*1e9
    echo "n{$&n}_f{$fmhz}_latency_ns = $&latency_ns"

    * score the setting
    let bad = 0
    if count1 <> n
      let bad = 1
    end
    if count2 <> n
      let bad = 1
    end
    if count3 <> n
      let bad = 1
    end
    let settingerrors = settingerrors + bad

    * track latency spread and fdiv pulse widths
    if rise4 > 0
      if latency < latmin
        let latmin = latency
      end
      if latency > latmax
        let latmax = latency
      end
    end
    if fall1 > rise1
      if fall1 - rise1 < highmin
        let highmin = fall1 - rise1
      end
      if rise2 - fall1 < lowmin
        let lowmin = rise2 - fall1
      end
    end

    * measure power once, at 625 MHz and n = 25
    if fhz = 625e6
      if n = 25
        if rise4 > 0
          meas tran iavg avg i(vdd) from=$&rise2 to=$&rise4
        end
        let power_mw = -iavg*vsup*1e3
        echo "power_f625_mw = $&power_mw"
      end
    end

    destroy all
    let n = n + 1
  end

  echo "divider_errors_f{$fmhz} = $&settingerrors"
  let spread_ps = (latmax - latmin)*1e12
  echo "latency_spread_f{$fmhz}_ps = $&spread_ps"
  let highmin_ns = highmin*1e9
  let lowmin_ns = lowmin*1e9
  echo "fdiv_high_min_f{$fmhz}_ns = $&highmin_ns"
  echo "fdiv_low_min_f{$fmhz}_ns = $&lowmin_ns"
  let errors = errors + settingerrors
end

echo "divider_errors = $&errors"
.endc
.end
