* lynpll_div through lynpll_obuf

.param per=769.2p
.param trel1={4.3*per}
.param thold={trel1+40*per}
.param trel2={thold+4*per}
.param tend={trel2+75*per}

* supplies, the divider on its own source for its power
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* differential clock with 60 ps edges through 300 ohm
vclkp sp 0 pulse(0 {vdd} 0 60p 60p {per/2-60p} {per})
vclkn sn 0 pulse({vdd} 0 0 60p 60p {per/2-60p} {per})
rclkp sp inp 300
rclkn sn inn 300
cinp inp 0 3f
cinn inn 0 3f

* reset releases twice, modulus 8 then 15 loaded while held
vrst rsrc 0 pwl(0 0 {trel1} 0 {trel1+100p} {vdd} {thold} {vdd} {thold+100p} 0 {trel2} 0 {trel2+100p} {vdd})
vprog psrc 0 pwl(0 0 {thold+per} 0 {thold+per+100p} {vdd})
rrst rsrc rstb 500
rp0 psrc p0 500
rp1 psrc p1 500
rp2 psrc p2 500

* buffer, its 50 fF, the divider and its loads
xbuf inp inn ph0 vdd vss lynpll_obuf
cph0 ph0 0 50f
xdiv ph0 p0 p1 p2 rstb fb q4 vddd vss lynpll_div
cfb fb 0 5f
cq4 q4 0 5f

.control
set num_threads=1
option method=trap
let failed = 0
let runs = 0

foreach period 769.2e-12 1.3333e-9 2.5e-9 4e-9
  alterparam per=$period
  reset
  let per = $period
  let tstep = per/50
  let trel1 = 4.3*per
  let thold = trel1 + 40*per
  let trel2 = thold + 4*per
  let tend = trel2 + 75*per
  tran $&tstep $&tend
  let vsup = v(vdd)[0]
  let half = vsup/2
  let runs = runs + 1
  echo "clock period: $period s"

  * fix each measure's sentinel first
  let tr1 = -1
  let tr2 = -1
  let f8a = -1
  let f8b = -1
  let f8c = -1
  let f15a = -1
  let f15b = -1
  let f15c = -1
  let q4a = -1
  let q4b = -1
  let c8 = -1
  let c9 = -1
  let c10 = -1
  let c15 = -1
  let c16 = -1
  let c17 = -1
  let ib = 99
  let fbmax = 99
  let fbmin = 99
  let q4max = 99
  let q4min = 99
  let holdfrom = thold + 2*per

  * reset releases and fb edges
  meas tran tr1 when v(rstb)=$&half rise=1 > /dev/null
  meas tran tr2 when v(rstb)=$&half rise=2 > /dev/null
  meas tran f8a when v(fb)=$&half rise=1 td=$&trel1 > /dev/null
  meas tran f8b when v(fb)=$&half rise=2 td=$&trel1 > /dev/null
  meas tran f8c when v(fb)=$&half rise=4 td=$&trel1 > /dev/null
  meas tran f15a when v(fb)=$&half rise=1 td=$&trel2 > /dev/null
  meas tran f15b when v(fb)=$&half rise=2 td=$&trel2 > /dev/null
  meas tran f15c when v(fb)=$&half rise=4 td=$&trel2 > /dev/null
  meas tran q4a when v(q4)=$&half rise=2 td=$&trel1 > /dev/null
  meas tran q4b when v(q4)=$&half rise=6 td=$&trel1 > /dev/null

  * falling clk edges after each release, around the first fb edge
  meas tran c8 when v(ph0)=$&half fall=8 td=$&tr1 > /dev/null
  meas tran c9 when v(ph0)=$&half fall=9 td=$&tr1 > /dev/null
  meas tran c10 when v(ph0)=$&half fall=10 td=$&tr1 > /dev/null
  meas tran c15 when v(ph0)=$&half fall=15 td=$&tr2 > /dev/null
  meas tran c16 when v(ph0)=$&half fall=16 td=$&tr2 > /dev/null
  meas tran c17 when v(ph0)=$&half fall=17 td=$&tr2 > /dev/null

  * outputs held while rstb is low
  meas tran fbmax max v(fb) from=$&holdfrom to=$&trel2 > /dev/null
  meas tran fbmin min v(fb) from=$&holdfrom to=$&trel2 > /dev/null
  meas tran q4max max v(q4) from=$&holdfrom to=$&trel2 > /dev/null
  meas tran q4min min v(q4) from=$&holdfrom to=$&trel2 > /dev/null
  meas tran ib avg i(vddd) from=$&f8a to=$&f8c > /dev/null

  let missing = (tr1 lt 0) + (tr2 lt 0) + (f8a lt 0) + (f8b lt 0) + (f8c lt 0)
  let missing = missing + (f15a lt 0) + (f15b lt 0) + (f15c lt 0) + (q4a lt 0) + (q4b lt 0)
  let missing = missing + (fbmax eq 99) + (fbmin eq 99) + (q4max eq 99) + (q4min eq 99) + (ib eq 99)
  let missing = missing + (c8 lt 0) + (c9 lt 0) + (c10 lt 0) + (c15 lt 0) + (c16 lt 0) + (c17 lt 0)
  if missing gt 0
    echo "error: $&missing measures missing at period $period s"
    let failed = failed + 1
    if per lt 1e-9
      echo "ok_1300 = 0"
    end
    if per gt 3e-9
      echo "ok_250 = 0"
    end
    echo "latency_ok = 0"
  else
    let ndiv8 = (f8c - f8b)/(2*per)
    let ndiv15 = (f15c - f15b)/(2*per)
    let q4ratio = (q4b - q4a)/(4*per)
    let first8 = (f8a - tr1)/per
    let first15 = (f15a - tr2)/per
    let held = (fbmax - fbmin lt 0.1) * (q4max - q4min lt 0.1)
    let exact = (abs(ndiv8 - 8) lt 0.01) * (abs(ndiv15 - 15) lt 0.01) * (abs(q4ratio - 4) lt 0.01) * held
    let pmw = -ib*vsup*1000

    * The first fb edge must follow the Nth falling clk edge after rstb rises, or the
    * (N+1)th when rstb rises while clk is high, N = 8 and 15.
    let falls8 = 8*(c8 lt f8a)*(f8a lt c9) + 9*(c9 lt f8a)*(f8a lt c10)
    let falls15 = 15*(c15 lt f15a)*(f15a lt c16) + 16*(c16 lt f15a)*(f15a lt c17)
    let latency = (falls8 gt 0) * (falls15 gt 0)
    echo "latency_ok = $&latency"
    echo "note: first fb edge on falling clk edge $&falls8 and $&falls15 after rstb"
    if per lt 1e-9
      echo "n_div_8 = $&ndiv8"
      echo "n_div_15 = $&ndiv15"
      echo "q4_ratio = $&q4ratio"
      echo "ok_1300 = $&exact"
    end
    if abs(per - 1.3333e-9) lt 1e-12
      echo "first_edge_cycles_8 = $&first8"
      echo "first_edge_cycles_15 = $&first15"
      echo "power_mw = $&pmw"
      echo "note: at 750 MHz, n_div_8 $&ndiv8, n_div_15 $&ndiv15, held $&held"
    end
    if abs(per - 2.5e-9) lt 1e-12
      echo "n_div_8 = $&ndiv8"
      echo "n_div_15 = $&ndiv15"
      echo "note: at 400 MHz, first edge $&first8 and $&first15 cycles, held $&held"
    end
    if per gt 3e-9
      echo "ok_250 = $&exact"
      echo "note: at 250 MHz, n_div_8 $&ndiv8, n_div_15 $&ndiv15, held $&held"
    end
  end
end

if failed gt 0
  echo "error: $&failed of $&runs runs had missing measures"
  quit 1
end
quit 0
.endc
.end
