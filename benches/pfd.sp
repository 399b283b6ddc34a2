* pfd testbench

* clock driver of kit inverters
.subckt bench_drv in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_drv

* steering gates of the pump as load
.subckt bench_load up upb dn dnb vdd vss
XMU1 vn up vm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2 vn upb vm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 vp dnb vm vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMD2 vp dn vm vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
XMD3 vn dn vn vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
Vm vm vss 0.78
Vn vn vss 0.7
Vp vp vss 1.2
Cwup up vss 3f
Cwupb upb vss 3f
Cwdn dn vss 3f
Cwdnb dnb vss 3f
.ends bench_load

Vdd vdd 0 {vdd}

* stimulus: 50 MHz reference, feedback edges placed by hand
Vref refs 0 pulse(0 {vdd} 10n 80p 80p 9.92n 20n)
Vfb fbs 0 pwl(0 0
+ 15n 0 15.08n {vdd} 25n {vdd} 25.08n 0
+ 35n 0 35.08n {vdd} 45n {vdd} 45.08n 0
+ 50n 0 50.08n {vdd} 60n {vdd} 60.08n 0
+ 70n 0 70.08n {vdd} 80n {vdd} 80.08n 0
+ 91n 0 91.08n {vdd} 101n {vdd} 101.08n 0
+ 110n 0 110.08n {vdd} 120n {vdd} 120.08n 0
+ 129n 0 129.08n {vdd} 139n {vdd} 139.08n 0
+ 150n 0 150.08n {vdd} 160n {vdd} 160.08n 0)
Vrst rsts 0 pwl(0 {vdd} 47n {vdd} 47.08n 0)
Rref refs refr 200
Rfb fbs fbr 200
Rrst rsts rst 200
xdref refr ref vdd 0 bench_drv
xdfb fbr fb vdd 0 bench_drv

* device under test
xdut ref fb rst up upb dn dnb vdd 0 lynpll_pfd
xload up upb dn dnb vdd 0 bench_load

.control
set num_threads=1
option method=trap
tran 1p 170n 0 10p

let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
let fails = 0

* hold in reset across edges of both inputs
meas tran up_rst max v(up) from=2n to=46n > /dev/null
meas tran dn_rst max v(dn) from=2n to=46n > /dev/null
meas tran upb_rst min v(upb) from=2n to=46n > /dev/null
meas tran dnb_rst min v(dnb) from=2n to=46n > /dev/null
let rst_ok = 1
if up_rst > low
  let rst_ok = 0
end
if dn_rst > low
  let rst_ok = 0
end
if upb_rst < high
  let rst_ok = 0
end
if dnb_rst < high
  let rst_ok = 0
end

* overlap at zero phase error, cycle at 70 ns
let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(up)=$&half rise=1 td=69n > /dev/null
meas tran uf when v(up)=$&half fall=1 td=69n > /dev/null
meas tran dr when v(dn)=$&half rise=1 td=69n > /dev/null
meas tran df when v(dn)=$&half fall=1 td=69n > /dev/null
if ur < 0 or uf < 0 or dr < 0 or df < 0
  echo "ERROR: overlap edges missing"
  let fails = fails + 1
end
let first_fall = uf
if df < uf
  let first_fall = df
end
let last_rise = ur
if dr > ur
  let last_rise = dr
end
let overlap_ps = 1e12*(first_fall - last_rise)

* complementary crossings, same cycle
let ubf = -1
let ubr = -1
let dbf = -1
let dbr = -1
meas tran ubf when v(upb)=$&half fall=1 td=69n > /dev/null
meas tran ubr when v(upb)=$&half rise=1 td=69n > /dev/null
meas tran dbf when v(dnb)=$&half fall=1 td=69n > /dev/null
meas tran dbr when v(dnb)=$&half rise=1 td=69n > /dev/null
if ubf < 0 or ubr < 0 or dbf < 0 or dbr < 0
  echo "ERROR: complement edges missing"
  let fails = fails + 1
end
let skew = vector(4)
let skew[0] = abs(ubf - ur)
let skew[1] = abs(ubr - uf)
let skew[2] = abs(dbf - dr)
let skew[3] = abs(dbr - df)
let skew_ps = 1e12*vecmax(skew)

* reference leads by 1 ns, cycle at 90 ns
let ur1 = -1
let uf1 = -1
meas tran ur1 when v(up)=$&half rise=1 td=89n > /dev/null
meas tran uf1 when v(up)=$&half fall=1 td=89n > /dev/null
if ur1 < 0 or uf1 < 0
  echo "ERROR: up pulse missing"
  let fails = fails + 1
end
let up_ns = 1e9*(uf1 - ur1)

* feedback leads by 1 ns, cycle at 129 ns
let dr1 = -1
let df1 = -1
meas tran dr1 when v(dn)=$&half rise=1 td=128n > /dev/null
meas tran df1 when v(dn)=$&half fall=1 td=128n > /dev/null
if dr1 < 0 or df1 < 0
  echo "ERROR: dn pulse missing"
  let fails = fails + 1
end
let dn_ns = 1e9*(df1 - dr1)

if fails > 0
  quit 1
end
print overlap_ps
print up_ns
print dn_ns
print rst_ok
print skew_ps
quit 0
.endc
.end
