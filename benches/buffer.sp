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

* load every phase with a divider input
* ph0 drives the divider's clock input alone, as the other phases do. With the whole divider
* held in reset behind it, ph0 read within 0.002% of this and every run took 1.7 times as long.
* No divider is instantiated, so its file is included for the input stage.
.include $ROOT/circuits/lynpll_div.sp
xld0 ph0 nc0 vdd vss lynpll_div_clkin
xld1 ph1 nc1 vdd vss lynpll_div_clkin
xld2 ph2 nc2 vdd vss lynpll_div_clkin
xld3 ph3 nc3 vdd vss lynpll_div_clkin
xld4 ph4 nc4 vdd vss lynpll_div_clkin
xld5 ph5 nc5 vdd vss lynpll_div_clkin
xld6 ph6 nc6 vdd vss lynpll_div_clkin
xld7 ph7 nc7 vdd vss lynpll_div_clkin

* hold the band lines that are on at vband while the ring starts
* The ring's start from its stopped state draws about 11 mV from an enabled band line (ff 1.71 V
* 105 C), which then recovers through the line's pass gate over some ten cycles. The hold is
* released at the first rise of ph0, before any cycle that is measured. At 2 mS it leaves a step
* of 0.07% in the period when it lets go, where 10 mS left 0.25%.
vhold hold 0 0.9
ghold1 xring.g1 hold xring.g1 hold 0
ghold2 xring.g2 hold xring.g2 hold 0
ghold4 xring.g4 hold xring.g4 hold 0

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
set keep = ( v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(vddb) vddb#branch )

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
let vlines_now = v(vband)[0]
set vsup_text = "$&vsup_now"
set vbot_text = "$&vbot_now"
set vmid_text = "$&vmid_now"
set vtop_text = "$&vtop_now"
set vlines_text = "$&vlines_now"
save $keep
destroy $curplot

* keep results in the constant plot, which later plots can see
setplot const
let vsup = $vsup_text
let vbot = $vbot_text
let vmid = $vmid_text
let vtop = $vtop_text
let vlines = $vlines_text
let half = vsup/2
let errors = 0
echo "window: vbot $&vbot V, vmid $&vmid V, vtop $&vtop V"
if vtop le vbot + 0.1
  echo "error: control window from the bias is empty"
  quit 1
end
alter vhold dc = $&vlines

* settle rule of the measured runs
* The last two cycles of ph0 must agree within a thousandth of a period, and the ring gets
* at most 24 cycles from its start to reach that.
let window = 2
let spread = 1e-3
let cyclelimit = 24

* start the tuning model
* It keeps band 0 at vmid, the step between bands, and the slope of each pair of band 0
* probes at the pair's mid-point.
let fzero = 0
let fstep = 0
let gain = 0
let pairs = 0
let runs = 0
let runband = -1
let rises = 0
let rlast = 0
let tnow = 0
let tstop = 0
let failed = 0

foreach target 400e6 750e6
  let ftarget = $target
  set wavefile = wave_750.txt
  if ftarget lt 600e6
    set wavefile = wave_400.txt
  end

  * pick the band and vctrl from the tuning seen so far
  if fzero eq 0
    let band = 1
    let vnow = vmid
    let fguess = ftarget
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
  end
  let move = 0
  let reached = 1
  let probes = 0
  let lastband = -1
  let vlast = 0
  let flast = 0
  let fnow = 0
  let vfinal = vnow
  let ffinal = fguess
  let searching = 1

  * search on a coarse time step, one run a band
  * A band switch inside a run moves its band line for tens of nanoseconds, so every band
  * starts its own run. Inside a run only vctrl moves, and the ring follows it within a cycle.
  while searching eq 1
    if band ne runband
      if runband ge 0
        destroy $runplot
      end
      let bit0 = band - 2*floor(band/2)
      let bit1 = floor(band/2) - 2*floor(band/4)
      let bit2 = floor(band/4)
      let level0 = bit0*vsup
      let level1 = bit1*vsup
      let level2 = bit2*vsup
      let hold1 = bit0*0.002
      let hold2 = bit1*0.002
      let hold4 = bit2*0.002
      alter vb0 dc = $&level0
      alter vb1 dc = $&level1
      alter vb2 dc = $&level2
      alter @ghold1[gain] = $&hold1
      alter @ghold2[gain] = $&hold2
      alter @ghold4[gain] = $&hold4
      alter vctrl dc = $&vnow
      let tmax = 1/(50*1.1*fguess)
      let tstop = 200/fguess
      let needed = 2
      let tnext = 0.6e-9 + 2.3/fguess
      let runs = runs + 1
      let runband = band
      delete all
      save $keep
      stop when time > $&tnext
      tran $&tmax $&tstop 0 $&tmax
      set runplot = $curplot
      setplot const
    else
      alter vctrl dc = $&vnow
      let needed = rises + 2
      if (tnow - rlast)*fnow gt 0.5
        let needed = rises + 3
      end
      let tnext = rlast + (needed - rises + 0.15)/fguess
      setplot $runplot
      delete all
      save $keep
      stop when time > $&tnext
      resume
      setplot const
    end

    * wait for the rises of ph0 that the probe needs
    * Deleting the pause also drops the save list, so the list is given again.
    let waits = 0
    let waiting = 1
    while waiting eq 1
      setplot $runplot
      let above = v(ph0) gt half
      let points = length(above)
      let last = points - 1
      let before = points - 2
      let count = mean((above[1,$&last] - above[0,$&before]) gt 0.5)*last
      let tend = time[last]
      set count_text = "$&count"
      set tend_text = "$&tend"
      setplot const
      let rises = $count_text
      let tnow = $tend_text
      let waits = waits + 1
      if rises ge needed or tnow ge 0.999*tstop or waits gt 6
        let waiting = 0
      else
        let tnext = tnow + (needed - rises + 0.3)/fguess
        setplot $runplot
        delete all
        save $keep
        stop when time > $&tnext
        resume
        setplot const
      end
    end

    * time the last whole cycle of ph0
    let fprobe = 0
    if rises ge needed
      let early = needed - 1
      setplot $runplot
      let edgea = -1
      let edgeb = -1
      meas tran edgea when v(ph0)=$&half rise=$&early > /dev/null
      meas tran edgeb when v(ph0)=$&half rise=$&needed > /dev/null
      set edgea_text = "$&edgea"
      set edgeb_text = "$&edgeb"
      setplot const
      let edgea = $edgea_text
      let edgeb = $edgeb_text
      if edgea gt 0 and edgeb gt edgea
        let fprobe = 1/(edgeb - edgea)
        let rlast = edgeb
      end
    end
    let probes = probes + 1
    let fprobe_mhz = fprobe/1e6
    echo "probe: band $&band, vctrl $&vnow V, $&rises rises, $&fprobe_mhz MHz"

    if fprobe eq 0
      echo "error: too few cycles in band $&band at vctrl $&vnow V"
      let errors = errors + 1
      let failed = 1
      let fnow = 0
      let searching = 0
    else
      let fnow = fprobe

      * learn the tuning from this probe
      * The first probe takes band 1 at vmid, near 400 MHz at tt and ss, and the band step
      * starts at a third of band 0.
      if fzero eq 0
        let fzero = fnow/(1 + 0.34*band)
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
      if band eq 0
        let vq = (vnow + vmid)/2
        let distance = abs(pairmid - vq)
        let pick = distance le vecmin(distance)
        let gain = mean(pick*pairslope)/mean(pick)
        let fzero = fnow - gain*(vnow - vmid)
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
      let vfinal = vnext
      if vfinal lt vbot
        let vfinal = vbot
      end
      if vfinal gt vtop
        let vfinal = vtop
      end
      let ffinal = fnow + gain*(vfinal - vnow)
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
      if vnext lt vbot
        let vnext = vbot
      end
      if vnext gt vtop
        let vnext = vtop
      end

      * stop near the target, at the end of reach, or after eight probes
      * Near is 5% once two probes in the band give its own slope, and 2% before. The
      * measured run then takes one more secant step, which lands it within about 1%.
      let close = abs(fnow - ftarget) lt 0.02*ftarget
      if slope lt 0
        let close = abs(fnow - ftarget) lt 0.05*ftarget
      end
      let stuck = bandnext eq band and abs(vnext - vnow) lt 1e-6
      if close gt 0
        let searching = 0
      end
      if stuck gt 0
        let searching = 0
        let reached = close
        let vfinal = vnow
        let ffinal = fnow
      end
      if probes ge 8 and searching eq 1
        let searching = 0
        let vfinal = vnow
        let ffinal = fnow
      end
      if searching eq 1
        let fguess = fnow + gain*(vnext - vnow) + (bandnext - band)*fstep
        let lastband = band
        let vlast = vnow
        let flast = fnow
        let band = bandnext
        let vnow = vnext
      end
    end
  end

  * measure on a fine time step from a held start
  * The step is a hundredth of the cycle and at most 18 ps, because the buffer's edges set the
  * error. At 25 ps a 400 MHz phase read up to 0.04% off and drifted from cycle to cycle. The
  * band lines are released at the first rise, and the run goes on until its last two cycles
  * agree.
  let settled = 0
  if fnow gt 0
    destroy $runplot
    let runband = -1
    let fguess = ffinal
    alter vctrl dc = $&vfinal
    let tmax = 1/(100*fguess)
    if tmax gt 18e-12
      let tmax = 18e-12
    end
    let tstop = 1.5*(cyclelimit + 2)/fguess
    let needed = 1
    let tnext = 1.05/fguess
    let runs = runs + 1
    delete all
    save $keep
    stop when time > $&tnext
    tran $&tmax $&tstop 0 $&tmax
    set runplot = $curplot
    setplot const
    let released = 0
    let fprobe = 0
    let drift = 1
    let power = 0
    let checking = 1
    while checking eq 1
      let waits = 0
      let waiting = 1
      while waiting eq 1
        setplot $runplot
        let above = v(ph0) gt half
        let points = length(above)
        let last = points - 1
        let before = points - 2
        let count = mean((above[1,$&last] - above[0,$&before]) gt 0.5)*last
        let tend = time[last]
        set count_text = "$&count"
        set tend_text = "$&tend"
        setplot const
        let rises = $count_text
        let tnow = $tend_text
        let waits = waits + 1
        if rises ge needed or tnow ge 0.999*tstop or waits gt 6
          let waiting = 0
        else
          let tnext = tnow + (needed - rises + 0.3)/fguess
          setplot $runplot
          delete all
          save $keep
          stop when time > $&tnext
          resume
          setplot const
        end
      end

      if rises lt needed
        let checking = 0
      else
        if released eq 0
          * release the band lines after the first rise
          alter @ghold1[gain] = 0
          alter @ghold2[gain] = 0
          alter @ghold4[gain] = 0
          let released = 1
          let needed = rises + window + 1
        else
          * compare the last two cycles
          let first = needed - 2
          let second = needed - 1
          setplot $runplot
          let edgea = -1
          let edgeb = -1
          let edgec = -1
          meas tran edgea when v(ph0)=$&half rise=$&first > /dev/null
          meas tran edgeb when v(ph0)=$&half rise=$&second > /dev/null
          meas tran edgec when v(ph0)=$&half rise=$&needed > /dev/null
          let missing = (edgea le 0) + (edgeb le edgea) + (edgec le edgeb)
          let supply = 99
          let change = 1
          if missing eq 0
            meas tran supply avg vddb#branch from=$&edgea to=$&edgec > /dev/null
            let change = abs((edgec - edgeb) - (edgeb - edgea))*2/(edgec - edgea)
          end
          set edgea_text = "$&edgea"
          set edgec_text = "$&edgec"
          set missing_text = "$&missing"
          set supply_text = "$&supply"
          set change_text = "$&change"
          setplot const
          let missing = $missing_text
          let supply = $supply_text
          if missing gt 0 or supply eq 99
            let checking = 0
          else
            let drift = $change_text
            let fprobe = window/($edgec_text - $edgea_text)
            let power = -supply*vsup*1000
            if drift le spread
              let settled = 1
              let checking = 0
            else
              if needed ge cyclelimit
                let checking = 0
              else
                let needed = needed + 1
              end
            end
          end
        end
      end
      if checking eq 1
        let tnext = tnow + (needed - rises + 0.15)/fguess
        setplot $runplot
        delete all
        save $keep
        stop when time > $&tnext
        resume
        setplot const
      end
    end

    * keep the waveforms of the settled run for the duty figures
    if settled gt 0
      setplot $runplot
      wrdata $wavefile v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(vddb)
    end
    destroy $runplot
    setplot const
    let fnow = fprobe
  end

  * report the frequency and power of the measured run, the post script reads its waveforms
  let fmhz = fnow/1e6
  if fnow eq 0
    if failed eq 0
      echo "error: no whole cycles in the measured run for $target Hz"
      let errors = errors + 1
    end
  else
    if settled eq 0
      echo "error: ring not settled at $&fmhz MHz after $&needed cycles, its last two differ by $&drift of a period"
      let errors = errors + 1
    else
      if ftarget lt 600e6
        echo "f_400_mhz = $&fmhz"
      else
        echo "f_750_mhz = $&fmhz"
        echo "power_mw = $&power"
      end
    end
    echo "note: band $&band, vctrl $&vfinal V, $&probes probes, settled by rise $&needed, last cycles within $&drift of a period"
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
