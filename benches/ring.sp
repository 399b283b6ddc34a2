lynpll_ring tuning bands

* supplies, the ring on its own
Vddr vddr 0 {vdd}
Vdd vdd 0 {vdd}

* enable and band bits through driver impedance
Ven en_drive 0 pulse(0 {vdd} 0.3n 80p 80p 1 2)
Ren en_drive en 300
Vb0 b0_drive 0 0
Rb0 b0_drive b0 300
Vb1 b1_drive 0 0
Rb1 b1_drive b1 300
Vb2 b2_drive 0 0
Rb2 b2_drive b2 300

* bias and window levels, ib into a diode as in the pump
Ven_bias en_bias 0 {vdd}
Xbias en_bias ib vband_bias vbot vmid vtop vdd vddr 0 lynpll_bias
XMib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a zero step on the band gate, moved only to measure the band legs' gain
Vgate vband vband_bias 0

* control voltage
Vctrl vctrl 0 0.45

* oscillator
Xring en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr 0 lynpll_ring

* wiring to the buffers
Cwire0 r0 0 3f
Cwire1 r1 0 3f
Cwire2 r2 0 3f
Cwire3 r3 0 3f
Cwire4 r4 0 3f
Cwire5 r5 0 3f
Cwire6 r6 0 3f
Cwire7 r7 0 3f

* phase buffers, each into 50 fF
Xob0 r0 r4 ph0 vdd 0 lynpll_obuf
Xob1 r1 r5 ph1 vdd 0 lynpll_obuf
Xob2 r2 r6 ph2 vdd 0 lynpll_obuf
Xob3 r3 r7 ph3 vdd 0 lynpll_obuf
Xob4 r4 r0 ph4 vdd 0 lynpll_obuf
Xob5 r5 r1 ph5 vdd 0 lynpll_obuf
Xob6 r6 r2 ph6 vdd 0 lynpll_obuf
Xob7 r7 r3 ph7 vdd 0 lynpll_obuf
Cph0 ph0 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cph3 ph3 0 50f
Cph4 ph4 0 50f
Cph5 ph5 0 50f
Cph6 ph6 0 50f
Cph7 ph7 0 50f

* stopped-state phases for the start of every transient
.ic v(r0)={vdd} v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)=0 v(r5)=0 v(r6)=0 v(r7)=0

* Save every device's current: the control devices have other names in an extraction than in
* the schematic, so the post script finds them in the netlist and reads them from the leg runs.
.options savecurrents

.control
set num_threads=1
option method=trap
option klu

* take the window from the bias block
save v(vddr) v(vbot) v(vmid) v(vtop) v(r0) v(r4)
op
let supply = v(vddr)
let bottom = v(vbot)
let middle = v(vmid)
let top = v(vtop)
let stopped = v(r0) - v(r4)
set supply_text = "$&supply"
set bottom_text = "$&bottom"
set middle_text = "$&middle"
set top_text = "$&top"
set stopped_text = "$&stopped"
destroy $curplot

* keep results in the constant plot, which every later plot can see
setplot const
let vsup = $supply_text
let vbot = $bottom_text
let vmid = $middle_text
let vtop = $top_text
echo "window: vbot $&vbot V, vmid $&vmid V, vtop $&vtop V"
echo "stopped: r0 above r4 by $stopped_text V with en low"
let errors = 0
if $stopped_text < 0.8 * vsup
  echo "error: en low does not hold r0 high and r4 low"
  let errors = errors + 1
end
let vpoint = vector(8)
let vpoint[0] = 0
let vpoint[7] = vsup
foreach point 1 2 3 4 5 6
  let vpoint[$point] = vbot + ($point - 1) * (vtop - vbot) / 5
end
let fcurve = vector(64)
let fband0 = 300e6
let fstart = 2e9

* Sweep with en held high, starting each run from the stopped state's phases set by .ic,
* which saves the start from en that the cases further down check.
alter @ven[pulse] = [ $supply_text $supply_text 0.3n 80p 80p 1 2 ]

* sweep every band over the control points
save v(r0) v(r4)
foreach band 0 1 2 3 4 5 6 7
  let bit0 = $band - 2 * floor($band / 2)
  let bit1 = floor($band / 2) - 2 * floor($band / 4)
  let bit2 = floor($band / 4)
  let level0 = bit0 * vsup
  let level1 = bit1 * vsup
  let level2 = bit2 * vsup
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  let fhigh = fstart
  let flow = fband0
  foreach point 0 1 2 3 4 5 6 7
    let vnow = vpoint[$point]
    alter vctrl dc = $&vnow
    let tmax = 1 / (50 * fhigh)
    let tstop = 1e-9 + 6.6 / flow
    let ta = -1
    let tb = -1
    let attempt = 0
    while attempt < 2 and tb <= ta
      if attempt > 0
        destroy $curplot
        let tstop = 2 * tstop
      end
      tran $&tmax $&tstop 0 $&tmax
      let diff = v(r0) - v(r4)
      let ta = -1
      let tb = -1
      meas tran ta when diff=0 rise=2 td=1n > /dev/null
      meas tran tb when diff=0 rise=6 td=1n > /dev/null
      let attempt = attempt + 1
    end
    if ta < 0 or tb <= ta
      echo "error: band $band at vctrl $&vnow V gave no four periods"
      let errors = errors + 1
      let fnow = 0
    else
      let fnow = 4 / (tb - ta)
    end
    let index = $band * 8 + $point
    let fcurve[index] = fnow / 1e6
    if fnow > 0
      let fhigh = fnow
      let flow = 0.9 * fnow
    end
    if $point = 0
      let fband0 = 0.9 * fnow
      let fstart = 2 * fnow
    end
    destroy $curplot
  end
end

* lock band and voltage of 750 MHz for the leg check
* The figures of range, overlap, counts and gain come from the post script, which reads the
* curve lines below.
let lockband = vector(8)
let lockv = vector(8)
foreach level 400 450 500 550 600 650 700 750
  let best = -1
  let margin = -1
  foreach band 0 1 2 3 4 5 6 7
    let ftop = fcurve[$band * 8 + 6]
    let fbot = fcurve[$band * 8 + 1]
    let room = $level - ftop
    if fbot - $level < room
      let room = fbot - $level
    end
    if room > margin
      let margin = room
      let best = $band
    end
  end
  if margin < 0
    echo "error: no band reaches $level MHz inside the window"
    let errors = errors + 1
  else
    let vlock = -1
    let kvco = 0
    foreach segment 1 2 3 4 5
      let fa = fcurve[best * 8 + $segment]
      let fb = fcurve[best * 8 + $segment + 1]
      if fa >= $level and fb <= $level
        let va = vpoint[$segment]
        let vb = vpoint[$segment + 1]
        let kvco = (fb - fa) / (vb - va)
        let vlock = va + ($level - fa) / kvco
      end
    end
    let slot = ($level - 400) / 50
    let lockband[slot] = best
    let lockv[slot] = vlock
    echo "lock: level $level MHz band $&best vctrl $&vlock V gain $&kvco MHz/V"
  end
end

* tuning curves for the model fit
foreach band 0 1 2 3 4 5 6 7
  foreach point 0 1 2 3 4 5 6 7
    let vnow = vpoint[$point]
    let fnow = fcurve[$band * 8 + $point]
    echo "curve: band $band vctrl $&vnow V f $&fnow MHz"
  end
end

* start from en low in bands 0 and 7 at both ends of vctrl
* The ring comes up to speed over several cycles (about 10 ns in band 7 at vctrl = vdd at ff
* 105 C 1.71 V), so each run allows 2 ns and 12 cycles, judges the last five, and prints the
* first differential crossing after en rises.
alter @ven[pulse] = [ 0 $supply_text 0.3n 80p 80p 1 2 ]
let startworst = 0
foreach band 0 7
  let level = vsup * floor($band / 4)
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  foreach point 0 7
    let vnow = vpoint[$point]
    alter vctrl dc = $&vnow
    let fnow = fcurve[$band * 8 + $point] * 1e6
    let tmax = 1 / (50 * fnow)
    let tstop = 2e-9 + 12 / fnow
    let tlate = tstop - 5 / fnow
    tran $&tmax $&tstop 0 $&tmax
    let diff = v(r0) - v(r4)
    let tfirst = -1
    let ta = -1
    let tb = -1
    meas tran tfirst when diff=0 rise=1 td=0.3n > /dev/null
    meas tran ta when diff=0 rise=1 td=$&tlate > /dev/null
    meas tran tb when diff=0 rise=3 td=$&tlate > /dev/null
    if tfirst < 0 or ta < 0 or tb <= ta
      echo "error: no start from en in band $band at vctrl $&vnow V"
      let errors = errors + 1
    else
      let fstartup = 2e-6 / (tb - ta)
      let tshow = (tfirst - 0.3e-9) * 1e9
      if tshow > startworst
        let startworst = tshow
      end
      echo "start: band $band vctrl $&vnow V, first crossing $&tshow ns after en, runs at $&fstartup MHz"
    end
    destroy $curplot
  end
end
alter @ven[pulse] = [ $supply_text $supply_text 0.3n 80p 80p 1 2 ]
echo "start_ns = $&startworst"

* control-leg current through falling edges
* Case 0 is the 750 MHz lock point. Cases 1 and 2 are bands 0 and 7 at the window end
* nearest 750 MHz. Each case writes its run, and the post script prints the leg figures.
let caseband = vector(3)
let casev = vector(3)
let caseband[0] = lockband[7]
let casev[0] = lockv[7]
let caseband[1] = 0
let casev[1] = vbot
let caseband[2] = 7
let casev[2] = vtop
let power = -1
save v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) i(vddr)
set filetype=binary
foreach case 0 1 2
  let band = caseband[$case]
  let bit = vector(3)
  let bit[0] = band - 2 * floor(band / 2)
  let bit[1] = floor(band / 2) - 2 * floor(band / 4)
  let bit[2] = floor(band / 4)
  let level0 = bit[0] * vsup
  let level1 = bit[1] * vsup
  let level2 = bit[2] * vsup
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  let vnow = casev[$case]
  alter vctrl dc = $&vnow
  let ffast = fcurve[band * 8 + 1] * 1e6
  let fslow = fcurve[band * 8 + 6] * 1e6
  let tmax = 1 / (200 * ffast)
  let tstop = 0.6e-9 + 7 / fslow
  tran $&tmax $&tstop 0 $&tmax
  let diff = v(r0) - v(r4)
  let ta = -1
  let tb = -1
  meas tran ta when diff=0 rise=2 td=0.6n > /dev/null
  meas tran tb when diff=0 rise=4 td=0.6n > /dev/null
  if ta < 0 or tb <= ta
    echo "error: leg check case $case gave no two periods"
    let errors = errors + 1
  else
    let fnow = 2e-6 / (tb - ta)
    echo "leg check: case $case band $&band vctrl $&vnow V f $&fnow MHz from $&ta s supply $&vsup V"
    if $case = 0
      let isupply = 0
      meas tran isupply avg i(vddr) from=$&ta to=$&tb > /dev/null
      let power = -1000 * isupply * vsup
    end
    remzerovec
    write leg_case{$case}.raw
  end
  destroy $curplot
end
if power > 0
  echo "power_mw = $&power"
end

* supply pushing at the 750 MHz lock point
* Each run takes its operating point at its own vddr, so the bias block's levels and vband
* follow vddr as in the loop. Referred to vddr, vctrl keeps its distance below vddr, as the
* filter's charge does. Referred to vss, it keeps its value.
let band = lockband[7]
let bit = vector(3)
let bit[0] = band - 2 * floor(band / 2)
let bit[1] = floor(band / 2) - 2 * floor(band / 4)
let bit[2] = floor(band / 4)
let level0 = bit[0] * vsup
let level1 = bit[1] * vsup
let level2 = bit[2] * vsup
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
let vlock = lockv[7]
let tmax = 1 / (100 * 750e6)
let tstop = 1e-9 + 12 / 700e6
save v(r0) v(r4)
foreach referred 1 0
  foreach side -1 1
    let supply_now = vsup + $side * 0.02
    let vnow = vlock + $referred * $side * 0.02
    alter vddr dc = $&supply_now
    alter vctrl dc = $&vnow
    tran $&tmax $&tstop 0 $&tmax
    let diff = v(r0) - v(r4)
    let ta = -1
    let tb = -1
    meas tran ta when diff=0 rise=3 td=1n > /dev/null
    meas tran tb when diff=0 rise=11 td=1n > /dev/null
    if ta < 0 or tb <= ta
      echo "error: no eight periods in the pushing run at vddr $&supply_now V"
      let errors = errors + 1
    else
      let fnow = 8e-6 / (tb - ta)
      if $referred = 1
        echo "push: vctrl from vddr, vddr $&supply_now V, f $&fnow MHz"
      else
        echo "push: vctrl from vss, vddr $&supply_now V, f $&fnow MHz"
      end
    end
    destroy $curplot
  end
end
alter vddr dc = $&vsup
alter vctrl dc = $&vlock

* band legs' gain at the same point, from a step of vband alone
foreach side -1 1
  let step = $side * 0.01
  alter vgate dc = $&step
  tran $&tmax $&tstop 0 $&tmax
  let diff = v(r0) - v(r4)
  let ta = -1
  let tb = -1
  meas tran ta when diff=0 rise=3 td=1n > /dev/null
  meas tran tb when diff=0 rise=11 td=1n > /dev/null
  if ta < 0 or tb <= ta
    echo "error: no eight periods with vband stepped by $&step V"
    let errors = errors + 1
  else
    let fnow = 8e-6 / (tb - ta)
    echo "band gate: vband step $&step V, f $&fnow MHz"
  end
  destroy $curplot
end
alter vgate dc = 0

* window levels
echo "vbot_v = $&vbot"
echo "vtop_v = $&vtop"

if errors > 0
  echo "error: $&errors measurements missing"
  quit 1
end
quit 0
.endc

.end
