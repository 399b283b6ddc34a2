* lynpll loop on behavioural blocks
* A block that is listed among the configuration's cells replaces its stand-in below.
.include behavioural/lynpll_ring_beh.sp
.include behavioural/lynpll_obuf_beh.sp
.include behavioural/lynpll_div_beh.sp
.include behavioural/lynpll_pfd_beh.sp
.include behavioural/lynpll_cp_beh.sp
.include behavioural/lynpll_lf_beh.sp
.include behavioural/lynpll_bias_beh.sp
.include behavioural/lynpll_lockwin_beh.sp
.include ../circuits/lynpll_top.sp

* band 3, N = 15, pump code 6, released 2.5 ns after a ref edge
.param band0=1 band1=1 band2=0 div0=1 div1=1 div2=1 pump0=0 pump1=1 pump2=1 pump3=0
.param vlock=0.75 tref=7.42n trelease=10n

* default supply for a run by hand; the corner's own value follows it
.param vdd=1.8

xdut ref en_bias en_ring b0 b1 b2 p0 p1 p2 rstb rst i0 i1 i2 i3 preset psel0 psel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb q4 up dn inwin vctrl vdd vddr 0 lynpll_top

* supplies
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}

* reference
Vref refsrc 0 pulse(0 {vdd} {tref} 100p 100p 9.9n 20n)
Rref refsrc ref 300

* detector reset and divider release together
Vrst rstsrc 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 50p} 0)
Rrst rstsrc rst 300
Vrstb rstbsrc 0 pwl(0 0 {trelease} 0 {trelease + 50p} {vdd})
Rrstb rstbsrc rstb 300

* static controls
Ven_bias en_bias 0 {vdd}
Ven_ring en_ring 0 {vdd}
Vb0 b0 0 {vdd*band0}
Vb1 b1 0 {vdd*band1}
Vb2 b2 0 {vdd*band2}
Vp0 p0 0 {vdd*div0}
Vp1 p1 0 {vdd*div1}
Vp2 p2 0 {vdd*div2}
Vi0 i0 0 {vdd*pump0}
Vi1 i1 0 {vdd*pump1}
Vi2 i2 0 {vdd*pump2}
Vi3 i3 0 {vdd*pump3}
Vpreset preset 0 0
Vpsel0 psel0 0 0
Vpsel1 psel1 0 0

* phase loads
Cph0 ph0 0 50f
Cph1 ph1 0 50f
Cph2 ph2 0 50f
Cph3 ph3 0 50f
Cph4 ph4 0 50f
Cph5 ph5 0 50f
Cph6 ph6 0 50f
Cph7 ph7 0 50f

.ic v(vctrl)={vlock} v(xdut.vc1)={vlock}

* Start a transistor ring from its resting state, since en is high from the operating point on
.ic v(xdut.r0)={vdd} v(xdut.r1)={vdd} v(xdut.r2)={vdd} v(xdut.r3)={vdd}
+ v(xdut.r4)=0 v(xdut.r5)=0 v(xdut.r6)=0 v(xdut.r7)=0

.control
set num_threads=1
option method=trap
* XSPICE gates drop trtol to 1 for the whole circuit; restore the default to keep the run short
set xtrtol=7
save ref fb up dn vctrl ph0 rstb vdd i(vdd) i(vddr)
tran 10p 3.5u 0 10p

* release, and the window of the last 20 reference cycles
let half = 0.5*mean(v(vdd))
let tend = 3.5u
let window = tend - 20*20n - 10n
let trel = -1
meas tran trel when v(rstb)=$&half rise=1 > /dev/null
if trel < 0
  echo "error: rstb never rises"
  quit 1
end

* output frequency over the window
let t0 = -1
let t1 = -1
meas tran t0 when v(ph0)=$&half rise=1 td=$&window > /dev/null
meas tran t1 when v(ph0)=$&half rise=300 td=$&window > /dev/null
if t0 < 0 or t1 < 0
  echo "error: ph0 does not run through the window"
  quit 1
end
let fout = 299/(t1 - t0)
let freqerror = 1e6*abs(fout/750e6 - 1)

* phase error at every ref edge after release
let tr = -1
meas tran tr when v(ref)=$&half rise=1 td=$&trel > /dev/null
if tr < 0
  echo "error: no ref edge after release"
  quit 1
end
let tfirst = tr
let count = floor((tend - 10n - tr)/20n) + 1
let k = 1
let worst = 0
let tbad = trel
let edges = 0
while k <= count
  let tr = -1
  let tf = -1
  meas tran tr when v(ref)=$&half rise=$&k td=$&trel > /dev/null
  let from = tr - 10n
  meas tran tf when v(fb)=$&half rise=1 td=$&from > /dev/null
  if tr < 0 or tf < 0
    echo "error: ref edge $&k has no fb edge near it"
    quit 1
  end
  let error = abs(tr - tf)*fout
  if error >= 0.1
    let tbad = tr
  end
  if tr > window
    let edges = edges + 1
    if error > worst
      let worst = error
    end
  end
  let k = k + 1
end
if edges < 20
  echo "error: only $&edges ref edges in the window"
  quit 1
end

* first up pulse, and the vctrl excursion up to the end of the first full ref cycle
let tu0 = -1
let tu1 = -1
meas tran tu0 when v(up)=$&half rise=1 td=$&trel > /dev/null
meas tran tu1 when v(up)=$&half fall=1 td=$&tu0 > /dev/null
let cycle = tfirst + 20n
let v0 = -1
let vmax = -1
let vmin = -1
meas tran v0 find v(vctrl) at=$&trel > /dev/null
meas tran vmax max v(vctrl) from=$&trel to=$&cycle > /dev/null
meas tran vmin min v(vctrl) from=$&trel to=$&cycle > /dev/null
if tu0 < 0 or tu1 < 0 or v0 < 0 or vmax < 0 or vmin < 0
  echo "error: first up pulse or vctrl excursion not found"
  quit 1
end

* power from both supplies over the window
let idd = 1
let iddr = 1
meas tran idd avg i(vdd) from=$&window to=$&tend > /dev/null
meas tran iddr avg i(vddr) from=$&window to=$&tend > /dev/null
if idd > 0.5 or iddr > 0.5
  echo "error: supply current not measured"
  quit 1
end

* figures
let phase = worst
let power = -1e3*mean(v(vdd))*(idd + iddr)
let firstup = 1e9*(tu1 - tu0)
let excursion = 1e3*max(vmax - v0, v0 - vmin)
let settle = 1e6*(tbad + 20n - trel)
let fmhz = fout/1e6
echo "phase_error_ui = $&phase"
echo "freq_error_ppm = $&freqerror"
echo "power_mw = $&power"
echo "f_out_mhz = $&fmhz"
echo "first_up_ns = $&firstup"
echo "vctrl_excursion_mv = $&excursion"
echo "settle_us = $&settle"
.endc
.end
