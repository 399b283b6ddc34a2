* charge pump testbench

* kit inverter pair for every digital input
.subckt bench_drv in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_drv

* supplies: va feeds detector and pump A alone, so that its mean current is their power
Va va 0 {vdd}
Vb vb 0 {vdd}
Vd vd 0 {vdd}
Ven en 0 {vdd}

* code 6 here, code 15 by alter in the control block
Vi0 i0s 0 0
Vi1 i1s 0 {vdd}
Vi2 i2s 0 {vdd}
Vi3 i3s 0 0
xdi0 i0s i0 vd 0 bench_drv
xdi1 i1s i1 vd 0 bench_drv
xdi2 i2s i2 vd 0 bench_drv
xdi3 i3s i3 vd 0 bench_drv

* pump A: detector, pump and filter
* preset vbot, vtop at 400 ns, vbot at 700 ns, vmid at 1000 ns, released with the detector at 1300 ns
Vpre pres 0 pwl(0 {vdd} 1300n {vdd} 1300.08n 0)
Vps0 ps0s 0 pwl(0 0 1000n 0 1000.08n {vdd})
Vps1 ps1s 0 pwl(0 0 400n 0 400.08n {vdd} 700n {vdd} 700.08n 0)
xdpre pres preset vd 0 bench_drv
xdps0 ps0s psel0 vd 0 bench_drv
xdps1 ps1s psel1 vd 0 bench_drv
Vclk clks 0 pulse(0 {vdd} 1320n 80p 80p 9.92n 20n)
Rclk clks clkr 200
xdref clkr ref vd 0 bench_drv
xdfb clkr fb vd 0 bench_drv
xbiasa en iba vbanda vbota vmida vtopa vd vd 0 lynpll_bias
xpfd ref fb preset up upb dn dnb va 0 lynpll_pfd
xcpa up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbota vmida vtopa iba vctrl vc1 va 0 lynpll_cp
xlfa vctrl vc1 va 0 lynpll_lf

* pump B: output held by a slow ramp, up from 420 to 980 ns, dn from 1020 to 1580 ns
Vup ups 0 pwl(0 0 400n 0 400.08n {vdd} 1000n {vdd} 1000.08n 0)
Vupb upbs 0 pwl(0 {vdd} 400n {vdd} 400.08n 0 1000n 0 1000.08n {vdd})
Vdn dns 0 pwl(0 0 1000n 0 1000.08n {vdd})
Vdnb dnbs 0 pwl(0 {vdd} 1000n {vdd} 1000.08n 0)
xdup ups upr vd 0 bench_drv
xdupb upbs upbr vd 0 bench_drv
xddn dns dnr vd 0 bench_drv
xddnb dnbs dnbr vd 0 bench_drv
Vforce vforce 0 pwl(0 0.4 420n 0.4 980n 1.2 1020n 1.2 1580n 0.4)
xbiasb en ibb vbandb vbotb vmidb vtopb vd vd 0 lynpll_bias
xcpb upr upbr dnr dnbr i0 i1 i2 i3 0 0 0 vbotb vmidb vtopb ibb vforce vc1b vb 0 lynpll_cp
* filter capacitor on vc1 only, since the ramp source would carry the filter's current
XCb vc1b 0 sky130_fd_pr__cap_mim_m3_1 w=111.65 l=111.65

* pump C: the same preset steps onto levels at the ends of the range, 0.4, 0.8 and 1.2 V
Vc vc 0 {vdd}
Vlow lows 0 0
Vhigh highs 0 {vdd}
xdprec pres presetc vd 0 bench_drv
xdps0c ps0s psel0c vd 0 bench_drv
xdps1c ps1s psel1c vd 0 bench_drv
xdupc lows upc vd 0 bench_drv
xdupbc highs upbc vd 0 bench_drv
xddnc lows dnc vd 0 bench_drv
xddnbc highs dnbc vd 0 bench_drv
Vlevb levbs 0 0.4
Vlevm levms 0 0.8
Vlevt levts 0 1.2
Rlevb levbs vbotc 10k
Rlevm levms vmidc 10k
Rlevt levts vtopc 10k
xbiasc en ibc vbandc vbotx vmidx vtopx vd vd 0 lynpll_bias
xcpc upc upbc dnc dnbc i0 i1 i2 i3 presetc psel0c psel1c vbotc vmidc vtopc ibc vctrlc vc1c vc 0 lynpll_cp
xlfc vctrlc vc1c vc 0 lynpll_lf

.control
set num_threads=1
option method=trap
let fails = 0
let code = 6

while code < 16
  if code = 15
    let high = v(vd)[0]
    alter vi0 dc=$&high
    alter vi3 dc=$&high
  end
  tran 10p 1600n 0 0.4n
  echo "code: $&code"
  let low = 0.45
  meas tran vb find v(vbota) at=1290n > /dev/null
  meas tran vm find v(vmida) at=1290n > /dev/null
  meas tran vt find v(vtopa) at=1290n > /dev/null
  meas tran vmb find v(vmidb) at=1290n > /dev/null
  meas tran vtb find v(vtopb) at=1290n > /dev/null

  * preset steps: vtop from vbot, vbot from vtop, vmid from vbot; both filter nodes within 10 mV
  * Pump A takes the bias's levels and pump C the ends of the range.
  meas tran vbc find v(vbotc) at=1290n > /dev/null
  meas tran vmc find v(vmidc) at=1290n > /dev/null
  meas tran vtc find v(vtopc) at=1290n > /dev/null
  let settle = vector(6)
  let targets = vector(6)
  let targets[0] = vt
  let targets[1] = vb
  let targets[2] = vm
  let targets[3] = vtc
  let targets[4] = vbc
  let targets[5] = vmc
  let starts = vector(3)
  let starts[0] = 400n
  let starts[1] = 700n
  let starts[2] = 1000n
  let k = 0
  while k < 6
    let target = targets[k]
    let t0 = starts[k % 3]
    let t1 = t0 + 299n
    if k < 3
      let errv = abs(v(vctrl) - target)
      let errc = abs(v(vc1) - target)
    else
      let errv = abs(v(vctrlc) - target)
      let errc = abs(v(vc1c) - target)
    end
    let endv = 1
    let endc = 1
    meas tran endv find errv at=$&t1 > /dev/null
    meas tran endc find errc at=$&t1 > /dev/null
    if endv > 0.01 or endc > 0.01
      echo "ERROR: preset to $&target V is not within 10 mV after 300 ns"
      let fails = fails + 1
    end
    let tv = -1
    let tc = -1
    meas tran tv when errv=0.01 cross=last from=$&t0 to=$&t1 > /dev/null
    meas tran tc when errc=0.01 cross=last from=$&t0 to=$&t1 > /dev/null
    if tv < 0 or tc < 0
      echo "ERROR: preset crossing missing"
      let fails = fails + 1
    end
    let settle[k] = tv - t0
    if tc > tv
      let settle[k] = tc - t0
    end
    let k = k + 1
  end
  let preset_settle_ns = 1e9*vecmax(settle)

  * currents at the window centre, positive when the pump sinks
  let isink = -i(vforce)
  let iupm = -1
  let idnm = 1
  meas tran iupm find isink when v(vforce)=$&vmb rise=1 td=400n > /dev/null
  meas tran idnm find isink when v(vforce)=$&vmb fall=1 td=1000n > /dev/null
  if iupm < 0 or idnm > 0
    echo "ERROR: centre current missing or of the wrong sign"
    let fails = fails + 1
  end
  let icp_up_ua = 1e6*iupm
  let icp_dn_ua = -1e6*idnm

  * spread across the window and up against dn at ten points
  let worst = 0
  let spread = 0
  let j = 0
  while j < 10
    let vx = low + (vtb - low)*j/9
    let iu = -1
    let id = 1
    meas tran iu find isink when v(vforce)=$&vx rise=1 td=400n > /dev/null
    meas tran id find isink when v(vforce)=$&vx fall=1 td=1000n > /dev/null
    if iu < 0 or id > 0
      echo "ERROR: current at $&vx V missing"
      let fails = fails + 1
    end
    let mis = 2*abs(iu + id)/(iu - id)
    if mis > worst
      let worst = mis
    end
    let varu = abs(iu/iupm - 1)
    let vard = abs(id/idnm - 1)
    if varu > spread
      let spread = varu
    end
    if vard > spread
      let spread = vard
    end
    let j = j + 1
  end
  let window_var_pct = 100*spread
  let mismatch_pct = 100*worst

  * power of detector and pump A over nine aligned cycles at vmid
  meas tran iavg avg i(va) from=1340n to=1520n > /dev/null
  let power_mw = -1e3*iavg*v(va)[0]

  if fails > 0
    quit 1
  end
  echo "levels: vbot $&vb V, vmid $&vm V, vtop $&vt V"
  let s0 = 1e9*settle[0]
  let s1 = 1e9*settle[1]
  let s2 = 1e9*settle[2]
  let s3 = 1e9*settle[3]
  let s4 = 1e9*settle[4]
  let s5 = 1e9*settle[5]
  echo "settling to vtop, vbot, vmid: bias levels $&s0 $&s1 $&s2 ns, range ends $&s3 $&s4 $&s5 ns"
  print icp_up_ua
  print icp_dn_ua
  print window_var_pct
  print mismatch_pct
  print preset_settle_ns
  if code = 6
    print power_mw
    let code = 15
  else
    let code = 16
  end
end
quit 0
.endc
.end
