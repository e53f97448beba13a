* Detector, pump and filter testbench
.include header.spice
.include circuits/pfd.spice
.include circuits/pump.spice
.include circuits/filter.spice

.param offset = 0
.param vhold = 0.9
.param rwidth = 19.9n
.param rperiod = 40n
.param fdelay = {5n+offset}
.param fwidth = 19.9n
.param fperiod = 40n
.param divreset = 0
.param icpcode = 1
.csparam supply = {vdd}
.option method=trap

* supplies, one per block for power
Vpfd vddpfd 0 {vdd}
Vpump vddpump 0 {vdd}
Vfilt vddfilt 0 {vdd}
Vbench vddbench 0 {vdd}
Vss vss 0 0

* bias sink, kit NMOS mirror
Iref vddbench nbias 25u
XMB1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ibias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference and divider through 100 ohm
Vref refsrc 0 PULSE(0 {vdd} 5n 100p 100p {rwidth} {rperiod})
Rref refsrc ref 100
Vdiv divsrc 0 PULSE(0 {vdd} {fdelay} 100p 100p {fwidth} {fperiod})
Rdiv divsrc fdiv 100
Vrst rst 0 PWL(0 {vdd} 3n {vdd} 3.1n {divreset*vdd})

* static controls
Vicp0 icp0 0 {vdd*(icpcode-2*floor(icpcode/2))}
Vicp1 icp1 0 {vdd*floor(icpcode/2)}
Vstby stby 0 0
Vpre preset 0 0

* detector, pump and filter, vctrl held
Xpfd vddpfd vss ref fdiv rst up upb dn dnb pflag pfd
Xpump vddpump vss ibias up upb dn dnb icp0 icp1 stby pout pump
Xfilt vddfilt vss pout vctrl stby preset filter
Vhold vctrl 0 {vhold}
Cflag pflag 0 5f

* free filter for the preset test
Vpre2 preset2 0 PULSE(0 {vdd} 5n 100p 100p 320n 1u)
Xfilt2 vddbench vss free vctrl2 vss preset2 filter
Cfree free 0 10f
.ic v(vctrl2)=0 v(xfilt2.zero)={vdd}

.control
set num_threads=1
option noinit
* sweep the corner's own compliance range, 0.45 V to VDD - 0.45 V
let vlist = vector(3)
let vlist[0] = 0.45
let vlist[1] = 0.9
let vlist[2] = supply - 0.45
let n = 0

* static up and down currents
echo "run: static currents"
let k = 0
while k < 3
  let vh = vlist[k]
  alterparam vhold = $&vh
  alterparam rwidth = 250n
  alterparam rperiod = 300n
  alterparam fwidth = 20n
  alterparam fperiod = 40n
  alterparam offset = 40n
  reset
  tran 10p 125n
  meas tran iup avg i(vhold) from=30n to=40n
  meas tran idn avg i(vhold) from=110n to=120n
  let iupua = iup*1e6
  let idnua = -idn*1e6
  let mis = 200*(iupua-idnua)/(iupua+idnua)
  echo "i_up_ua_at_$&vh = $&iupua"
  echo "i_dn_ua_at_$&vh = $&idnua"
  echo "mismatch_pct_at_$&vh = $&mis"
  if k = 1
    meas tran tgu when v(upb)=0.9 fall=1
    meas tran tiu when i(vhold)=0.632*iup rise=1
    meas tran tgd when v(dn)=0.9 rise=1 from=80n
    meas tran tid when i(vhold)=0.632*idn fall=1 from=80n
    meas tran su0 find v(xpump.xleg0.sup) at=4n
    meas tran su1 find v(xpump.xleg0.sup) at=30n
    meas tran sd0 find v(xpump.xleg0.sdn) at=80n
    meas tran sd1 find v(xpump.xleg0.sdn) at=110n
    let su63 = su0+0.632*(su1-su0)
    let sd63 = sd0+0.632*(sd1-sd0)
    meas tran tsu when v(xpump.xleg0.sup)=su63 rise=1
    meas tran tsd when v(xpump.xleg0.sdn)=sd63 fall=1 from=80n
    let swup = (tsu-tgu)*1e12
    let swdn = (tsd-tgd)*1e12
    let tonup = (tiu-tgu)*1e12
    let tondn = (tid-tgd)*1e12
    echo "switch_tau_up_ps = $&swup"
    echo "switch_tau_dn_ps = $&swdn"
    echo "current_63pct_up_ps = $&tonup"
    echo "current_63pct_dn_ps = $&tondn"
  end
  let k = k + 1
end

* net charge and static phase error
echo "run: net charge per cycle"
let k = 0
while k < 3
  let vh = vlist[k]
  alterparam vhold = $&vh
  alterparam rwidth = 19.9n
  alterparam rperiod = 40n
  alterparam fwidth = 19.9n
  alterparam fperiod = 40n
  alterparam offset = 0
  reset
  tran 10p 246n
  meas tran q0 integ i(vhold) from=204n to=244n
  set q0text = "$&q0"
  if k = 1
    meas tran wup trig v(up) val=0.9 rise=6 targ v(up) val=0.9 fall=6
    meas tran wdn trig v(dn) val=0.9 rise=6 targ v(dn) val=0.9 fall=6
    meas tran wupb trig v(upb) val=0.9 fall=6 targ v(upb) val=0.9 rise=6
    meas tran ipfd avg i(vpfd) from=204n to=244n
    meas tran ipump avg i(vpump) from=204n to=244n
    meas tran ifilt avg i(vfilt) from=204n to=244n
    meas tran flag0 avg v(pflag) from=234n to=244n
    meas tran twin trig v(xpfd.rclk) val=0.9 rise=6 targ v(xpfd.rwin) val=0.9 rise=6
    let twinps = twin*1e12
    echo "window_delay_ps = $&twinps"
    let wupps = wup*1e12
    let wdnps = wdn*1e12
    let ppfd = -ipfd*v(vddpfd)[0]*1e6
    let ppump = -ipump*v(vddpump)[0]*1e6
    let pfilt = -ifilt*v(vddfilt)[0]*1e6
    echo "reset_width_up_ps = $&wupps"
    echo "reset_width_dn_ps = $&wdnps"
    let wupbps = wupb*1e12
    echo "switch_pulse_upb_ps = $&wupbps"
    echo "power_pfd_uw = $&ppfd"
    echo "power_pump_uw = $&ppump"
    echo "power_filter_uw = $&pfilt"
    echo "pflag_in_phase = $&flag0"
  end
  alterparam offset = 100p
  reset
  tran 10p 246n
  meas tran q1 integ i(vhold) from=204n to=244n
  let qzero = $q0text
  let q0fc = qzero*1e15
  let slope = (q1-qzero)/100e-12
  let spe = -qzero/slope*1e12
  echo "net_charge_fc_at_$&vh = $&q0fc"
  echo "static_phase_error_ps_at_$&vh = $&spe"
  let k = k + 1
end

* current and net charge per icp code at 0.9 V
echo "run: icp codes"
alterparam vhold = 0.9
let n = 0
while n < 4
  alterparam icpcode = $&n
  alterparam rwidth = 250n
  alterparam rperiod = 300n
  alterparam fwidth = 20n
  alterparam fperiod = 40n
  alterparam offset = 40n
  reset
  tran 10p 125n
  meas tran iup avg i(vhold) from=30n to=40n
  meas tran idn avg i(vhold) from=110n to=120n
  let iupua = iup*1e6
  let idnua = -idn*1e6
  echo "i_up_ua_icp$&n = $&iupua"
  echo "i_dn_ua_icp$&n = $&idnua"
  alterparam rwidth = 19.9n
  alterparam rperiod = 40n
  alterparam fwidth = 19.9n
  alterparam offset = 0
  reset
  tran 10p 246n
  meas tran q0 integ i(vhold) from=204n to=244n
  let q0fc = q0*1e15
  echo "net_charge_fc_icp$&n = $&q0fc"
  let n = n + 1
end
alterparam icpcode = 1

* phase flag
echo "run: phase flag"
alterparam vhold = 0.9
alterparam offset = 2n
reset
tran 10p 166n
meas tran flaglate avg v(pflag) from=155n to=165n
echo "pflag_fdiv_late_2ns = $&flaglate"
alterparam offset = -2n
reset
tran 10p 166n
meas tran flagearly avg v(pflag) from=155n to=165n
echo "pflag_fdiv_early_2ns = $&flagearly"

* preset settling on the free filter
echo "run: preset"
alterparam offset = 0
alterparam divreset = 1
reset
tran 100p 326n
meas tran vmid find v(xfilt2.vmid) at=324n
meas tran vc find v(vctrl2) at=324n
meas tran vz find v(xfilt2.zero) at=324n
let errc = abs(vc-vmid)*1e3
let errz = abs(vz-vmid)*1e3
echo "preset_vmid_v = $&vmid"
echo "preset_error_vctrl_mv = $&errc"
echo "preset_error_zero_mv = $&errz"
.endc
.end
