lynpll_ring drawn, fastest and slowest corner of its range

* The buffers and the bias block are not drawn, so their schematics come from the project.
.include $ROOT/circuits/lynpll_obuf.sp
.include $ROOT/circuits/lynpll_bias.sp

* supplies
Vddr vddr 0 {vdd}
Vdd vdd 0 {vdd}

* enable and band bits through driver impedance
Ven en_drive 0 pulse(0 {vdd} 0.3n 80p 80p 1 2)
Ren en_drive en 300
Vb0 b0_drive 0 {vdd}
Rb0 b0_drive b0 300
Vb1 b1_drive 0 {vdd}
Rb1 b1_drive b1 300
Vb2 b2_drive 0 {vdd}
Rb2 b2_drive b2 300

* bias and window levels, ib into a diode as in the pump
Ven_bias en_bias 0 {vdd}
Xbias en_bias ib vband vbot vmid vtop vdd vddr 0 lynpll_bias
XMib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* control voltage through driver impedance
Vctrl vctrl_drive 0 0.45
Rctrl vctrl_drive vctrl 300

* oscillator, its wiring to the buffers, and the buffers, each into 50 fF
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

.ic v(r0)={vdd} v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)=0 v(r5)=0 v(r6)=0 v(r7)=0

.control
set num_threads=1
option method=trap
option klu

* take the window from the bias block
op
let bottom = v(vbot)
let top = v(vtop)
set bottom_text = "$&bottom"
set top_text = "$&top"
destroy $curplot
echo "window: vbot $bottom_text V, vtop $top_text V"
let errors = 0
save v(r0) v(r4)

* band 7 at the window's bottom, then band 0 at its top
foreach case 1 0
  if $case = 1
    alter vctrl dc = $bottom_text
    set name = top
  else
    set name = bottom
    alter vctrl dc = $top_text
    alter vb0 dc = 0
    alter vb1 dc = 0
    alter vb2 dc = 0
  end
  tran 20p 120n 0 20p
  let diff = v(r0) - v(r4)
  let ta = -1
  let tb = -1
  meas tran ta when diff=0 rise=4 td=10n > /dev/null
  meas tran tb when diff=0 rise=12 td=10n > /dev/null
  if ta < 0 or tb <= ta
    echo "error: no eight periods in the $name case"
    let errors = errors + 1
  else
    let fnow = 8e-6 / (tb - ta)
    echo "f_{$name}_mhz = $&fnow"
  end
  destroy $curplot
end

if errors > 0
  quit 1
end
quit 0
.endc

.end
