* ring driving the eight phase buffers, duty cycle of every phase

* feed the ring and the phase buffers from their own supplies
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* bias the ring, with the pump's mirror as the load on ib
ven_bias enbx 0 {vdd}
renb enbx en_bias 300
xbias en_bias ib vband vbot vmid vtop vdd vddr vss lynpll_bias
XMib ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold en high from the start
* Raising en during a run would switch the band gates onto vband and kick it, and vband
* needs far longer to recover than these runs last.
ven_ring enrx 0 {vdd}
renr enrx en_ring 300
vb0 b0x 0 0
vb1 b1x 0 0
vb2 b2x 0 0
rb0 b0x b0 300
rb1 b1x b1 300
rb2 b2x b2 300
vctrl vctrl 0 0.9

* connect the ring and the phase buffers as in lynpll_top
xring en_ring vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss lynpll_ring

* route from the ring to the phase buffers, as in lynpll_top
Cwr0 r0 vss 3f
Cwr1 r1 vss 3f
Cwr2 r2 vss 3f
Cwr3 r3 vss 3f
Cwr4 r4 vss 3f
Cwr5 r5 vss 3f
Cwr6 r6 vss 3f
Cwr7 r7 vss 3f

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

* hold the divider on ph0 in reset
* Its clock stage still loads ph0, and its dynamic nodes stay static, which keeps every
* operating point quick.
vprog progx 0 0
rp0 progx p0 500
rp1 progx p1 500
rp2 progx p2 500
vrstb rstbx 0 0
rrstb rstbx rstb 500
xdiv ph0 p0 p1 p2 rstb fb q4 vdd vss lynpll_div
cfb fb vss 5f
cq4 q4 vss 5f

* load the other phases with divider inputs
xld1 ph1 nc1 vdd vss lynpll_div_clkin
xld2 ph2 nc2 vdd vss lynpll_div_clkin
xld3 ph3 nc3 vdd vss lynpll_div_clkin
xld4 ph4 nc4 vdd vss lynpll_div_clkin
xld5 ph5 nc5 vdd vss lynpll_div_clkin
xld6 ph6 nc6 vdd vss lynpll_div_clkin
xld7 ph7 nc7 vdd vss lynpll_div_clkin

* start every transient from the phases of the stopped ring
* Left free, the operating point can settle where both outputs of each cell are equal,
* low and high in turn around the ring. With mismatch that state can be stable, and a
* 40 fC kick on r0 does not move it.
.ic v(r0)={vdd} v(r1)={vdd} v(r2)={vdd} v(r3)={vdd} v(r4)=0 v(r5)=0 v(r6)=0 v(r7)=0

* set the buffers' latches and outputs to match
* Left free, the latched buffers send the operating point of a sample through true gmin
* stepping, which cost 5 to 15 s a probe at ff.
.ic v(xob0.a1)=0 v(xob0.b1)={vdd} v(xob0.a2)={vdd} v(xob0.b2)=0 v(xob0.c)=0 v(ph0)={vdd}
.ic v(xob1.a1)=0 v(xob1.b1)={vdd} v(xob1.a2)={vdd} v(xob1.b2)=0 v(xob1.c)=0 v(ph1)={vdd}
.ic v(xob2.a1)=0 v(xob2.b1)={vdd} v(xob2.a2)={vdd} v(xob2.b2)=0 v(xob2.c)=0 v(ph2)={vdd}
.ic v(xob3.a1)=0 v(xob3.b1)={vdd} v(xob3.a2)={vdd} v(xob3.b2)=0 v(xob3.c)=0 v(ph3)={vdd}
.ic v(xob4.a1)={vdd} v(xob4.b1)=0 v(xob4.a2)=0 v(xob4.b2)={vdd} v(xob4.c)={vdd} v(ph4)=0
.ic v(xob5.a1)={vdd} v(xob5.b1)=0 v(xob5.a2)=0 v(xob5.b2)={vdd} v(xob5.c)={vdd} v(ph5)=0
.ic v(xob6.a1)={vdd} v(xob6.b1)=0 v(xob6.a2)=0 v(xob6.b2)={vdd} v(xob6.c)={vdd} v(ph6)=0
.ic v(xob7.a1)={vdd} v(xob7.b1)=0 v(xob7.a2)=0 v(xob7.b2)={vdd} v(xob7.c)={vdd} v(ph7)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
option klu

* clear the waveforms of an earlier run in this folder
shell rm -f wave_400.txt wave_750.txt

* read the window from the bias at this corner
* A one-step transient takes the operating point from the states above, which a plain op
* ignores.
tran 1p 1p
let vsup_now = v(vdd)[0]
let vbot_now = v(vbot)[0]
let vmid_now = v(vmid)[0]
let vtop_now = v(vtop)[0]
set vsup_text = "$&vsup_now"
set vbot_text = "$&vbot_now"
set vmid_text = "$&vmid_now"
set vtop_text = "$&vtop_now"
save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(vddb) vddb#branch
destroy $curplot

* keep results in the constant plot, which later plots can see
setplot const
let vsup = $vsup_text
let vbot = $vbot_text
let vmid = $vmid_text
let vtop = $vtop_text
let half = vsup/2
let errors = 0
echo "window: vbot $&vbot V, vmid $&vmid V, vtop $&vtop V"
if vtop le vbot + 0.1
  echo "error: control window from the bias is empty"
  quit 1
end

* start the tuning model
* It keeps band 0 at vmid, the step between bands, and the slope of each pair of band 0
* probes at the pair's mid-point.
let fzero = 0
let fstep = 0
let gain = 0
let pairs = 0
let runs = 0

foreach target 400e6 750e6
  let ftarget = $target
  set wavefile = wave_750.txt
  if ftarget lt 600e6
    set wavefile = wave_400.txt
  end

  * pick the band and vctrl from the tuning seen so far
  if fzero eq 0
    let band = 0
    let vnow = vmid
    let fguess = ftarget
    let fine = 0
  else
    let band = floor((ftarget - fzero)/fstep + 0.5)
    if band lt 0
      let band = 0
    end
    if band gt 7
      let band = 7
    end
    let vq = vmid
    let distance = abs(pairmid - vq)
    let pick = distance le vecmin(distance)
    let gain = mean(pick*pairslope)/mean(pick)
    let vnow = vmid + (ftarget - fzero - band*fstep)/gain
    let vq = (vmid + vnow)/2
    let distance = abs(pairmid - vq)
    let pick = distance le vecmin(distance)
    let gain = mean(pick*pairslope)/mean(pick)
    let vnow = vmid + (ftarget - fzero - band*fstep)/gain
    if vnow lt vbot
      let vnow = vbot
    end
    if vnow gt vtop
      let vnow = vtop
    end
    let fguess = fzero + band*fstep + gain*(vnow - vmid)
    let fine = 1
  end
  let move = 0
  let reached = 1
  let probes = 0
  let lastband = -1
  let vlast = 0
  let flast = 0
  let fnow = 0
  let exact = 0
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

    * size the run
    * A rough probe times one cycle with a fiftieth of the cycle as step. A fine probe times
    * four cycles from the third rise with a hundredth, because a fiftieth moves the duty by up
    * to 0.15%, and the ring's period still moves by about 1% over the first two cycles.
    let needed = 3
    let tmax = 1/(50*1.1*fguess)
    if fine gt 0
      let needed = 7
      let tmax = 1/(100*1.1*fguess)
    end
    let tcheck = 0.6e-9 + (needed + 0.3)/fguess
    let tlimit = 0.6e-9 + 40/fguess
    let runs = runs + 1
    stop when time > $&tcheck
    tran $&tmax $&tlimit 0 $&tmax

    * pause where the guess puts the last rise, and resume until enough rises have come
    * Deleting the pause also drops the save list, so the list is given again.
    let waits = 0
    while waits lt 4
      let above = v(ph0) gt half
      let points = length(above)
      let last = points - 1
      let before = points - 2
      let rises = mean((above[1,$&last] - above[0,$&before]) gt 0.5)*last
      let tnow = time[last]
      if rises ge needed or tnow ge 0.999*tlimit
        break
      end
      let tnext = 2*tnow
      if rises ge 2
        let tnext = tnow*(needed + 0.6)/rises
      end
      delete all
      save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(vddb) vddb#branch
      stop when time > $&tnext
      resume
      let waits = waits + 1
    end
    delete all
    save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(vddb) vddb#branch
    set rises_text = "$&rises"
    set points_text = "$&points"

    * time whole cycles of ph0 after the first rise
    * The names rise2 to rise7 keep clear of the ring's node vectors r0 to r7.
    let rise2 = -1
    let rise3 = -1
    let rise4 = -1
    let rise6 = -1
    let rise7 = -1
    let ib = 99
    let fprobe = 0
    let drift = 1
    let power = 0
    if rises ge needed
      meas tran rise2 when v(ph0)=$&half rise=2 > /dev/null
      meas tran rise3 when v(ph0)=$&half rise=3 > /dev/null
      let missing = (rise2 le 0) + (rise3 le rise2)
      if missing eq 0
        let fprobe = 1/(rise3 - rise2)
      end
    end

    * keep the waveforms of a fine probe for the duty figures
    if rises ge needed and fine gt 0
      meas tran rise4 when v(ph0)=$&half rise=4 > /dev/null
      meas tran rise6 when v(ph0)=$&half rise=6 > /dev/null
      meas tran rise7 when v(ph0)=$&half rise=7 > /dev/null
      meas tran ib avg vddb#branch from=$&rise3 to=$&rise7 > /dev/null
      let missing = missing + (rise4 le rise3) + (rise6 le rise4) + (rise7 le rise6) + (ib eq 99)
      let fprobe = 0
      if missing eq 0
        let fprobe = 4/(rise7 - rise3)
        let drift = abs((rise7 - rise6) - (rise4 - rise3))*fprobe
        let power = -ib*vsup*1000
        wrdata $wavefile v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(vddb)
      end
    end
    set probe_text = "$&fprobe"
    set drift_text = "$&drift"
    set power_text = "$&power"
    destroy $curplot
    setplot const
    let fprobe = $probe_text
    let probes = probes + 1
    let fprobe_mhz = fprobe/1e6
    echo "probe: band $&band, vctrl $&vnow V, fine $&fine, $rises_text rises, $points_text points, $&fprobe_mhz MHz"

    if fprobe eq 0
      echo "error: too few cycles in band $&band at vctrl $&vnow V"
      let errors = errors + 1
      let fnow = 0
      let searching = 0
    else
      let fnow = fprobe
      let vprobe = vnow
      let drift = $drift_text
      let pnow = $power_text
      let exact = fine gt 0 and tmax*fnow*80 le 1.001

      * learn the tuning from this probe
      if fzero eq 0
        let fzero = fnow
        let fstep = 0.34*fzero
        let pairmid = vector(8)*0 + 100
        let pairslope = vector(8)*0 - 1.2*fzero
      end
      let slope = 0
      if lastband eq band and abs(vnow - vlast) gt 1e-3
        let slope = (fnow - flast)/(vnow - vlast)
      end
      if band eq 0 and slope lt 0 and pairs lt 8
        let pairmid[pairs] = (vnow + vlast)/2
        let pairslope[pairs] = slope
        let pairs = pairs + 1
      end
      if band gt 0
        let vq = (vnow + vmid)/2
        let distance = abs(pairmid - vq)
        let pick = distance le vecmin(distance)
        let gain = mean(pick*pairslope)/mean(pick)
        let fstep = (fnow - fzero - gain*(vnow - vmid))/band
      end

      * step vctrl by secant, frequency falls as vctrl rises
      * The slope barely changes with the band. A new band therefore takes the band 0
      * slope nearest the middle of the step.
      let vq = vnow
      let distance = abs(pairmid - vq)
      let pick = distance le vecmin(distance)
      let gain = mean(pick*pairslope)/mean(pick)
      let vq = vnow + (ftarget - fnow)/(2*gain)
      let distance = abs(pairmid - vq)
      let pick = distance le vecmin(distance)
      let gain = mean(pick*pairslope)/mean(pick)
      if slope lt 0
        let gain = slope
      end
      let vnext = vnow + (ftarget - fnow)/gain
      let bandnext = band
      if vnext lt vbot
        if band lt 7 and move ge 0
          let bandnext = band + 1
          let move = 1
          let vnext = vnow + (ftarget - fnow - fstep)/gain
        end
      end
      if vnext gt vtop
        if band gt 0 and move le 0
          let bandnext = band - 1
          let move = -1
          let vnext = vnow + (ftarget - fnow + fstep)/gain
        end
      end
      let edge = vnext lt vbot or vnext gt vtop
      if vnext lt vbot
        let vnext = vbot
      end
      if vnext gt vtop
        let vnext = vtop
      end

      * stop within 2% of the target, at the end of reach, or after six probes
      let close = abs(fnow - ftarget) lt 0.02*ftarget
      let stuck = bandnext eq band and abs(vnext - vnow) lt 1e-6
      if exact gt 0
        if close gt 0
          let searching = 0
        end
        if stuck gt 0
          let searching = 0
          let reached = close
        end
      end
      if probes ge 6
        let searching = 0
      end

      * probe finely once the search is near the target or at the end of the window
      if searching eq 1
        let fguess = fnow + gain*(vnext - vnow) + (bandnext - band)*fstep
        let fine = abs(fnow - ftarget) lt 0.1*ftarget or edge gt 0
        let lastband = band
        let vlast = vnow
        let flast = fnow
        let band = bandnext
        let vnow = vnext
      end
    end
  end

  * report the frequency and power of the last probe, the post script reads its waveforms
  if fnow gt 0
    let fmhz = fnow/1e6
    if exact eq 0
      echo "error: the search at $&fmhz MHz ended without a fine probe"
      let errors = errors + 1
    end
    if drift gt 0.01
      echo "error: ring not settled at $&fmhz MHz, first and last cycles differ by $&drift of a period"
      let errors = errors + 1
    end
    if exact gt 0 and drift le 0.01
      if ftarget lt 600e6
        echo "f_400_mhz = $&fmhz"
      else
        echo "f_750_mhz = $&fmhz"
        echo "power_mw = $&pnow"
      end
    end
    echo "note: band $&band, vctrl $&vprobe V, $&probes probes"
    if reached eq 0
      echo "note: no band reaches the target inside the window, this is the nearest point"
    end
  end
end
echo "note: $&runs transient runs"

if errors gt 0
  echo "error: $&errors failures"
  quit 1
end
quit 0
.endc
.end
