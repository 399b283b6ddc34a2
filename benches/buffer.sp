* ring driving the eight phase buffers, duty cycle of ph0

* supplies, ring and phase buffers on their own
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* bias with its pump-side mirror load
ven_bias enbx 0 {vdd}
renb enbx en_bias 300
xbias en_bias ib vband vbot vmid vtop vdd vss lynpll_bias
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring enabled from the start, with a short kick to leave the balanced point.
* Raising en during the run would switch the band gates onto vband and kick it,
* and vband needs far longer to recover than these runs last.
ven_ring enrx 0 {vdd}
renr enrx en_ring 300
ikick 0 r0 pulse(0 20u 0.1n 50p 50p 200p 1)
vb0 b0x 0 0
vb1 b1x 0 0
vb2 b2x 0 0
rb0 b0x b0 300
rb1 b1x b1 300
rb2 b2x b2 300
vctrl vctrl 0 0.9

* oscillator and phase outputs as in lynpll_top
xring en_ring vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss lynpll_ring
xob0 r0 r4 ph0 vddb vss lynpll_obuf
xob1 r1 r5 ph1 vddb vss lynpll_obuf
xob2 r2 r6 ph2 vddb vss lynpll_obuf
xob3 r3 r7 ph3 vddb vss lynpll_obuf
xob4 r4 r0 ph4 vddb vss lynpll_obuf
xob5 r5 r1 ph5 vddb vss lynpll_obuf
xob6 r6 r2 ph6 vddb vss lynpll_obuf
xob7 r7 r3 ph7 vddb vss lynpll_obuf
cph0 ph0 vss 50f
cph1 ph1 vss 50f
cph2 ph2 vss 50f
cph3 ph3 vss 50f
cph4 ph4 vss 50f
cph5 ph5 vss 50f
cph6 ph6 vss 50f
cph7 ph7 vss 50f

* divider on ph0 held in reset, so its clock stage loads ph0 while its
* dynamic nodes stay static and every operating point converges quickly
vprog progx 0 0
rp0 progx p0 500
rp1 progx p1 500
rp2 progx p2 500
vrstb rstbx 0 0
rrstb rstbx rstb 500
xdiv ph0 p0 p1 p2 rstb fb q4 vdd vss lynpll_div
cfb fb vss 5f
cq4 q4 vss 5f

* dummy divider inputs on the other phases
xld1 ph1 nc1 vdd vss lynpll_div_clkin
xld2 ph2 nc2 vdd vss lynpll_div_clkin
xld3 ph3 nc3 vdd vss lynpll_div_clkin
xld4 ph4 nc4 vdd vss lynpll_div_clkin
xld5 ph5 nc5 vdd vss lynpll_div_clkin
xld6 ph6 nc6 vdd vss lynpll_div_clkin
xld7 ph7 nc7 vdd vss lynpll_div_clkin

.control
set num_threads=1
option method=trap

* read the window from the bias at this corner
op
let vsup_now = v(vdd)
let vbot_now = v(vbot)
let vtop_now = v(vtop)
set vsup_text = "$&vsup_now"
set vbot_text = "$&vbot_now"
set vtop_text = "$&vtop_now"
save v(ph0) vddb#branch
destroy $curplot

* keep results in the constant plot, which later plots can see
setplot const
let vsup = $vsup_text
let vbot = $vbot_text
let vtop = $vtop_text
let half = vsup/2
let errors = 0
echo "window: vbot $&vbot V, vtop $&vtop V"
if vtop le vbot + 0.1
  echo "error: control window from the bias is empty"
  quit 1
end

foreach target 400e6 750e6
  let ftarget = $target
  * start from the ring's band table at tt
  let band = 1
  if ftarget gt 600e6
    let band = 5
  end
  let move = 0
  let reached = 1
  let probes = 0
  let points = 0
  let vnow = (vbot + vtop)/2
  let vlast = 0
  let flast = 0
  let fnow = 0
  let searching = 1

  while searching eq 1
    * set the band bits and the control voltage
    let bit0 = band - 2*floor(band/2)
    let bit1 = floor(band/2) - 2*floor(band/4)
    let bit2 = floor(band/4)
    let level0 = bit0*vsup
    let level1 = bit1*vsup
    let level2 = bit2*vsup
    alter vb0 dc = $&level0
    alter vb1 dc = $&level1
    alter vb2 dc = $&level2
    alter vctrl dc = $&vnow

    * short run for the frequency
    let tmax = 1/(60*ftarget)
    let tstop = 2e-9 + 4/ftarget
    tran $&tmax $&tstop 0 $&tmax
    let t1 = -1
    let t4 = -1
    meas tran t1 when v(ph0)=$&half rise=1 td=1.5n > /dev/null
    meas tran t4 when v(ph0)=$&half rise=3 td=1.5n > /dev/null
    let fprobe = 0
    if t1 gt 0 and t4 gt t1
      let fprobe = 2/(t4 - t1)
    end
    set probe_text = "$&fprobe"
    destroy $curplot
    setplot const
    let fprobe = $probe_text
    let probes = probes + 1
    let points = points + 1

    * secant on vctrl, frequency falls as vctrl rises
    if fprobe eq 0
      echo "error: no oscillation in band $&band at vctrl $&vnow V"
      let errors = errors + 1
      let searching = 0
    else
      let fnow = fprobe
      let vprobe = vnow
      if abs(fnow - ftarget) lt 0.01*ftarget or probes ge 10 or reached eq 0
        let searching = 0
      else
        if points eq 1
          let vnext = vnow - 0.15
          if fnow gt ftarget
            let vnext = vnow + 0.15
          end
        else
          let vnext = vnow + (ftarget - fnow)*(vnow - vlast)/(fnow - flast)
        end
        let vlast = vnow
        let flast = fnow
        let vnow = vnext
        * step the band when the point leaves the window, one way only
        if vnow lt vbot
          if band lt 7 and move ge 0
            let band = band + 1
            let move = 1
            let points = 0
            let vnow = (vbot + vtop)/2
          else
            let vnow = vbot
            let reached = 0
          end
        end
        if vnow gt vtop
          if band gt 0 and move le 0
            let band = band - 1
            let move = -1
            let points = 0
            let vnow = (vbot + vtop)/2
          else
            let vnow = vtop
            let reached = 0
          end
        end
      end
    end
  end

  * longer run at the found point for the duty cycle
  if fnow gt 0
    alter vctrl dc = $&vprobe
    let tmax = 1/(120*fnow)
    let tstop = 2e-9 + 6/fnow
    tran $&tmax $&tstop 0 $&tmax
    let r2 = -1
    let r6 = -1
    let f2 = -1
    let f3 = -1
    let f4 = -1
    let f5 = -1
    let ib = 99
    meas tran r2 when v(ph0)=$&half rise=1 td=1.5n > /dev/null
    meas tran r6 when v(ph0)=$&half rise=5 td=1.5n > /dev/null
    meas tran f2 when v(ph0)=$&half fall=1 td=$&r2 > /dev/null
    meas tran f3 when v(ph0)=$&half fall=2 td=$&r2 > /dev/null
    meas tran f4 when v(ph0)=$&half fall=3 td=$&r2 > /dev/null
    meas tran f5 when v(ph0)=$&half fall=4 td=$&r2 > /dev/null
    meas tran ib avg i(vddb) from=$&r2 to=$&r6 > /dev/null
    let missing = (r2 lt 0) + (r6 le r2) + (f2 lt 0) + (f3 lt 0) + (f4 lt 0) + (f5 lt 0) + (ib eq 99)
    let period = (r6 - r2)/4
    let high = f2 + f3 + f4 + f5 - 4*r2 - 6*period
    let duty = 100*high/(r6 - r2)
    let fmhz = 1e-6/period
    let power = -ib*vsup*1000
    set missing_text = "$&missing"
    set duty_text = "$&duty"
    set fmhz_text = "$&fmhz"
    set power_text = "$&power"
    destroy $curplot
    setplot const
    if $missing_text gt 0
      echo "error: duty measures missing at $&ftarget Hz"
      let errors = errors + 1
    else
      echo "duty_pct = $duty_text"
      if ftarget lt 600e6
        echo "f_400_mhz = $fmhz_text"
      else
        echo "f_750_mhz = $fmhz_text"
        echo "power_mw = $power_text"
      end
      echo "note: band $&band, vctrl $&vprobe V, reached $&reached, $&probes probes"
    end
  end
end

if errors gt 0
  echo "error: $&errors failures"
  quit 1
end
quit 0
.endc
.end
