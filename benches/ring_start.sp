lynpll_ring start from en, band switches and vctrl at the rails

* supplies
Vddr vddr 0 {vdd}
Vdd vdd 0 {vdd}

* enable and band bits through driver impedance
Ven en_drive 0 pulse(0 {vdd} 0.5n 80p 80p 1 2)
Ren en_drive en 300
Vb0 b0_drive 0 dc 0 pwl(0 0 1 0)
Rb0 b0_drive b0 300
Vb1 b1_drive 0 dc 0 pwl(0 0 1 0)
Rb1 b1_drive b1 300
Vb2 b2_drive 0 dc 0 pwl(0 0 1 0)
Rb2 b2_drive b2 300

* bias and window levels
Ven_bias en_bias 0 {vdd}
Xbias en_bias ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
XMib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage through driver impedance
Vctrl vctrl_drive 0 dc 0.45 pwl(0 0.45 1 0.45)
Rctrl vctrl_drive vctrl 300

* oscillator and its buffers, each into 50 fF
Xring en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr 0 lynpll_ring
Cwire0 r0 0 3f
Cwire1 r1 0 3f
Cwire2 r2 0 3f
Cwire3 r3 0 3f
Cwire4 r4 0 3f
Cwire5 r5 0 3f
Cwire6 r6 0 3f
Cwire7 r7 0 3f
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

.control
set num_threads=1
option method=trap
option klu

* read the window from the bias block
op
let supply = v(vddr)
let bottom = v(vbot)
let middle = v(vmid)
let top = v(vtop)
set supply_text = "$&supply"
set bottom_text = "$&bottom"
set middle_text = "$&middle"
set top_text = "$&top"
destroy $curplot
setplot const
let vsup = $supply_text
let vbot = $bottom_text
let vmid = $middle_text
let vtop = $top_text
echo "window: vbot $&vbot V, vmid $&vmid V, vtop $&vtop V"
let allstarted = 1
let errors = 0
* smallest swing of all checks, and the frequency in band 3 at vmid: the analog
* figures beside the flag, which move with mismatch where the flag does not
let swingmin = 2 * vsup
let fband3 = 0

* Every start begins at the operating point with en low, so the ring sits in its stopped
* state and the band gates move from vddr to vband as en rises. Band 0 at vtop is the
* weakest ring and band 7 at vbot the strongest; the disturbances below start in band 3.
let caseband = vector(2)
let casepoint = vector(2)
let caseband[0] = 0
let casepoint[0] = vtop
let caseband[1] = 7
let casepoint[1] = vbot
save v(r0) v(r4)
foreach case 0 1
  let band = caseband[$case]
  let level = vsup * floor(band / 4)
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter @vb0[pwl] = [ 0 $&level 1 $&level ]
  alter @vb1[pwl] = [ 0 $&level 1 $&level ]
  alter @vb2[pwl] = [ 0 $&level 1 $&level ]
  let vnow = casepoint[$case]
  alter vctrl dc = $&vnow
  alter @vctrl[pwl] = [ 0 $&vnow 1 $&vnow ]

  * allow eight cycles of the band's slowest frequency at tt, with steps for its fastest
  let fslow = 200e6 + 60e6 * band
  let ffast = 1e9 + 140e6 * band
  let tmax = 1 / (30 * ffast)
  let tstop = 2e-9 + 8 / fslow
  tran $&tmax $&tstop 0 $&tmax
  let diff = v(r0) - v(r4)
  let tfrom = tstop - 3 / fslow
  let tlast = -1
  meas tran tlast when diff=0 rise=2 td=$&tfrom > /dev/null
  let vhigh = -1
  let vlow = 2 * vsup
  meas tran vhigh max v(r0) from=$&tfrom to=$&tstop > /dev/null
  meas tran vlow min v(r0) from=$&tfrom to=$&tstop > /dev/null
  let started = 0
  if tlast > 0 and vhigh - vlow > 0.8 * vsup
    let started = 1
  end
  if started < 0.5
    let allstarted = 0
  end
  if vhigh - vlow < swingmin
    let swingmin = vhigh - vlow
  end
  echo "case: start in band $&band at vctrl $&vnow V, started $&started, swing $&vlow to $&vhigh V"
  destroy $curplot
end

* disturbances while running
* The ring starts from en in band 3 at vmid and goes to band 4 at 12 ns. vctrl goes to 0 V
* at 24 ns and back at 34 ns, the band to 7 at 44 ns and to 0 at 54 ns, and vctrl to vddr
* at 66 ns and back at 86 ns. Each step is checked over the last 6 ns before the next one,
* or over at least two and a half periods of band 0 at tt.
alter vb0 dc = $&vsup
alter vb1 dc = $&vsup
alter vb2 dc = 0
alter vctrl dc = $&vmid
alter @vb0[pwl] = [ 0 $supply_text 12n $supply_text 12.08n 0 44n 0 44.08n $supply_text 54n $supply_text 54.08n 0 ]
alter @vb1[pwl] = [ 0 $supply_text 12n $supply_text 12.08n 0 44n 0 44.08n $supply_text 54n $supply_text 54.08n 0 ]
alter @vb2[pwl] = [ 0 0 12n 0 12.08n $supply_text 54n $supply_text 54.08n 0 ]
alter @vctrl[pwl] = [ 0 $middle_text 24n $middle_text 24.3n 0 34n 0 34.3n $middle_text 66n $middle_text 66.3n $supply_text 86n $supply_text 86.3n $middle_text ]
let tmax = 1 / (30 * 2e9)
tran $&tmax 98n 0 $&tmax
let diff = v(r0) - v(r4)
let checks = vector(8)
let checks[0] = 12n
let checks[1] = 24n
let checks[2] = 34n
let checks[3] = 44n
let checks[4] = 54n
let checks[5] = 66n
let checks[6] = 86n
let checks[7] = 98n
let spans = vector(8) * 0 + 6n
let spans[5] = 10n
let spans[6] = 14n
let spans[7] = 10n
foreach step 0 1 2 3 4 5 6 7
  let tto = checks[$step]
  let tfrom = tto - spans[$step]
  let tfirst = -1
  let tsecond = -1
  meas tran tfirst when diff=0 rise=1 td=$&tfrom > /dev/null
  meas tran tsecond when diff=0 rise=2 td=$&tfrom > /dev/null
  let vhigh = -1
  let vlow = 2 * vsup
  meas tran vhigh max v(r0) from=$&tfrom to=$&tto > /dev/null
  meas tran vlow min v(r0) from=$&tfrom to=$&tto > /dev/null
  let running = 0
  let fnow = 0
  if tfirst > 0 and tsecond > tfirst and tsecond <= tto and vhigh - vlow > 0.8 * vsup
    let running = 1
    let fnow = 1e-6 / (tsecond - tfirst)
  end
  if running < 0.5
    let allstarted = 0
  end
  if vhigh - vlow < swingmin
    let swingmin = vhigh - vlow
  end
  if $step = 0
    let fband3 = fnow
  end
  let tshow = tto * 1e9
  echo "case: disturbance step $step, checked up to $&tshow ns, running $&running at $&fnow MHz, swing $&vlow to $&vhigh V"
end
destroy $curplot
echo "swing_min_v = $&swingmin"
echo "band3_mid_mhz = $&fband3"
echo "started = $&allstarted"
quit 0
.endc

.end
