* detector and pump in lock

* kit inverter pair for every digital input
.subckt bench_drv in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_drv

* fb leads ref by lead_ps, and the filter starts at vstart
.param lead_ps = 0
.param vstart = 0.9

Vdd vdd 0 {vdd}
Vd vd 0 {vdd}

* hold preset and the level selects low, set the code in the control block
Vi0 i0s 0 0
Vi1 i1s 0 0
Vi2 i2s 0 0
Vi3 i3s 0 0
Vlow lows 0 0
xdi0 i0s i0 vd 0 bench_drv
xdi1 i1s i1 vd 0 bench_drv
xdi2 i2s i2 vd 0 bench_drv
xdi3 i3s i3 vd 0 bench_drv
xdpre lows preset vd 0 bench_drv
xdps0 lows psel0 vd 0 bench_drv
xdps1 lows psel1 vd 0 bench_drv

* Hold the detector in reset for the first nanosecond. Its operating point can come out with up
* and dn both high, and the first reset then kicks vctrl by several mV that take cycles to leave.
Vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
xdrst rsts rst vd 0 bench_drv

* drive ref and fb at 50 MHz through matched paths
Vref refs 0 pulse(0 {vdd} 2n 80p 80p 9.92n 20n)
Vfb fbs 0 pulse(0 {vdd} {2n - lead_ps*1p} 80p 80p 9.92n 20n)
Rref refs refr 200
Rfb fbs fbr 200
xdref refr ref vd 0 bench_drv
xdfb fbr fb vd 0 bench_drv

* connect bias, detector, pump and filter as in lynpll_top
xbias vd ib vband vbot vmid vtop vdd vdd 0 lynpll_bias
xpfd ref fb rst up upb dn dnb vdd 0 lynpll_pfd
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd 0 lynpll_cp
xlf vctrl vc1 vdd 0 lynpll_lf

* calibrate the filter's capacitance at this corner on a known current
Ical 0 vcal 1u
xlfcal vcal vcal1 vdd 0 lynpll_lf

.ic v(vctrl)={vstart} v(vc1)={vstart} v(vcal)={vstart} v(vcal1)={vstart}

.control
set num_threads=1
option method=trap
let fails = 0
let levels = vector(3)
let high = 0
let vb = 0
let vm = 0
let vt = 0

* read the window levels
op
let vb = v(vbot)
let vm = v(vmid)
let vt = v(vtop)
let levels[0] = vb
let levels[1] = vm
let levels[2] = vt
let high = v(vd)
echo "levels: vbot $&vb V, vmid $&vm V, vtop $&vt V"
setplot const

* run every code of the default pump table at each level
compose codes values 0 1 2 3
let m = 0
while m < length(codes)
  let code = codes[m]
  let b0 = high*(code % 2)
  let b1 = high*(floor(code/2) % 2)
  let b2 = high*(floor(code/4) % 2)
  let b3 = high*(floor(code/8) % 2)
  let icp = 1e-6*(10 + 5*code)
  let k = 0
  while k < 3
    let vs = levels[k]
    alterparam vstart = $&vs
    reset
    * Set reltol ten times tighter after every reset, which drops it. The net charge is a small
    * difference of two pulses and comes out several times too large at the default.
    option method=trap reltol=1e-4
    alter vi0 dc=$&b0
    alter vi1 dc=$&b1
    alter vi2 dc=$&b2
    alter vi3 dc=$&b3
    tran 10p 167n 0 400p

    * sample vc1 six cycles apart after two cycles of settling, where nothing switches
    let c1a = -1
    let c1b = -1
    let ka = -1
    let kb = -1
    meas tran c1a find v(vc1) at=47n > /dev/null
    meas tran c1b find v(vc1) at=167n > /dev/null
    meas tran ka find v(vcal1) at=47n > /dev/null
    meas tran kb find v(vcal1) at=167n > /dev/null
    if c1a < 0 or c1b < 0 or ka < 0 or kb < 0
      echo "ERROR: filter drift missing at code $&code"
      let fails = fails + 1
    end

    * convert the drift to charge a cycle, positive when it raises vctrl
    let ctotal = 1e-6*120e-9/(kb - ka)
    let charge = ctotal*(c1b - c1a)/6
    let net_charge_fc = 1e15*charge
    let static_offset_ps = -1e12*charge/icp
    let offset_ps = abs(static_offset_ps)
    let drift_uv = 1e6*(c1b - c1a)
    let ctotal_pf = 1e12*ctotal
    echo "code: $&code, start $&vs V, vc1 drift $&drift_uv uV over six cycles, filter $&ctotal_pf pF"
    print net_charge_fc
    print static_offset_ps
    print offset_ps
    let k = k + 1
  end
  let m = m + 1
end

if fails > 0
  quit 1
end
quit 0
.endc
.end
