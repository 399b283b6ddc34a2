lynpll_ring start from en

* supplies
Vddr vddr 0 {vdd}
Vdd vdd 0 {vdd}

* enable and band bits through driver impedance
Ven en_drive 0 pulse(0 {vdd} 0.5n 80p 80p 1 2)
Ren en_drive en 300
Vb0 b0_drive 0 0
Rb0 b0_drive b0 300
Vb1 b1_drive 0 0
Rb1 b1_drive b1 300
Vb2 b2_drive 0 0
Rb2 b2_drive b2 300

* bias and window levels
Ven_bias en_bias 0 {vdd}
Xbias en_bias ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
XMib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage
Vctrl vctrl 0 0.45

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

* read the window from the bias block
op
let supply = v(vddr)
let bottom = v(vbot)
let top = v(vtop)
set supply_text = "$&supply"
set bottom_text = "$&bottom"
set top_text = "$&top"
destroy $curplot
setplot const
let vsup = $supply_text
let vbot = $bottom_text
let vtop = $top_text
echo "window: vbot $&vbot V, vtop $&vtop V"
let allstarted = 1

* Every case starts from the operating point with en low, so the ring begins in its stopped
* state and the band gates move from vddr to vband as en rises.
save v(r0) v(r4)
foreach band 0 3 7
  let bit0 = $band - 2 * floor($band / 2)
  let bit1 = floor($band / 2) - 2 * floor($band / 4)
  let bit2 = floor($band / 4)
  let level0 = bit0 * vsup
  let level1 = bit1 * vsup
  let level2 = bit2 * vsup
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  foreach end 0 1
    let vnow = vbot + $end * (vtop - vbot)
    alter vctrl dc = $&vnow

    * allow ten cycles at the band's slowest frequency over every corner, with steps for
    * its fastest
    let fslow = 200e6 + 100e6 * $band
    let ffast = 1e9 + 250e6 * $band
    let tmax = 1 / (50 * ffast)
    let tstop = 2e-9 + 10 / fslow
    tran $&tmax $&tstop 0 $&tmax
    let diff = v(r0) - v(r4)
    let tlast = -1
    meas tran tlast when diff=0 rise=8 td=2n > /dev/null
    let tail = 0.8 * tstop
    let vhigh = -1
    let vlow = 2 * vsup
    meas tran vhigh max v(r0) from=$&tail to=$&tstop > /dev/null
    meas tran vlow min v(r0) from=$&tail to=$&tstop > /dev/null
    let started = 0
    if tlast > 0 and vhigh - vlow > 0.8 * vsup
      let started = 1
    end
    if started < 0.5
      let allstarted = 0
    end
    echo "case: band $band vctrl $&vnow V started $&started swing $&vhigh to $&vlow V"
    if $end = 0
      echo "started_b{$band}_vbot = $&started"
    else
      echo "started_b{$band}_vtop = $&started"
    end
    destroy $curplot
  end
end
echo "started = $&allstarted"
quit 0
.endc

.end
