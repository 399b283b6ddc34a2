* bias: start-up, levels, power-down and temperature spread

* fast supply ramp, en follows it, then low from 3 to 4 us
vsup vdd 0 pwl(0 0 100n {vdd})
ven enx 0 pwl(0 0 100n {vdd} 3u {vdd} 3.05u 0 4u 0 4.05u {vdd})
Ren enx en 300
xdut en ibx vband vbot vmid vtop vdd vdd 0 lynpll_bias

* pump's unit current mirror input
vib ibx ib 0
XMload ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset buffer inputs on the window levels
XMgtop 0 vtop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgmid 0 vmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgbot 0 vbot 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* band legs 1x and 2x on, their control gates of 4 cells x 2 halves
XMg1 vdd vband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.7 nf=8 ad=1.74 as=2.175 pd=14.32 ps=17.9
XMg2 vdd vband vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 nf=16 ad=3.48 as=3.915 pd=28.64 ps=32.22

* band leg 4x switched onto vband at 2 us, as the ring's gate switch does
vsw swx 0 pwl(0 0 2u 0 2.0001u {vdd})
vswb swbx 0 pwl(0 0 100n {vdd} 2u {vdd} 2.0001u 0)
Rsw swx sw 300
Rswb swbx swb 300
XTn g4 sw vband 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp g4 swb vband vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTu g4 sw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4 vdd g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.7 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* second copy on a slow 20 us ramp, for start-up only
vslow vdds 0 pwl(0 0 20u {vdd})
xslow vdds ibs vbands vbots vmids vtops vdds vdds 0 lynpll_bias
vibs ibs ibl 0
XMloads ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold replica for the check, at 0.2 uA/um
vchk vchk 0 pwl(0 0 100n {vdd})
ichk ar 0 2u
XMchk ar ar vchk vchk sky130_fd_pr__pfet_01v8_lvt w=10 l=0.7 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
option method=trap
tran 5n 22u 0 5n

* put the run on a uniform 5 ns grid
linearize
let dt = time[1] - time[0]
let last = length(time) - 1
let supply = v(vdd)[last]
let on_window = (time ge 2.5u) * (time le 3u)
let off_window = (time ge 3.8u) * (time le 4u)
let restart_window = (time ge 5.5u) * (time le 6u)

* settled values before en falls
let ib_final = mean(i(vib) * on_window) / mean(on_window)
let vtop_v = mean(v(vtop) * on_window) / mean(on_window)
let vmid_v = mean(v(vmid) * on_window) / mean(on_window)
let vbot_v = mean(v(vbot) * on_window) / mean(on_window)
let vband_v = mean(v(vband) * on_window) / mean(on_window)
let vtop_check_v = mean(v(ar) * on_window) / mean(on_window) - 0.25
let power_mw = -mean(i(vsup) * on_window) / mean(on_window) * supply * 1e3
if ib_final < 1u
  echo "error: ib did not start on the fast ramp"
  quit 1
end

* last exit from 5% of the final ib, and from 5 mV of every level, before the band switch
let first_start = time lt 2u
let ib_out = (abs(i(vib) / ib_final - 1) gt 0.05) * first_start
let level_out = (abs(v(vtop) - vtop_v) gt 5m) + (abs(v(vmid) - vmid_v) gt 5m)
let level_out = level_out + (abs(v(vbot) - vbot_v) gt 5m) + (abs(v(vband) - vband_v) gt 5m)
let level_out = (level_out gt 0) * first_start
if vecmax(ib_out) = 0 | vecmax(level_out) = 0
  echo "error: the start is not seen in the run"
  quit 1
end
let startup_ns = (vecmax(ib_out * time) + dt) * 1e9
let level_settle_ns = (vecmax(level_out * time) + dt) * 1e9

* band switch kick on vband
let kick_window = (time ge 2u) * (time lt 2.5u)
let band_kick_mv = vecmax(abs(v(vband) - vband_v) * kick_window) * 1e3
let kick_out = (abs(v(vband) - vband_v) gt 5m) * kick_window
if vecmax(kick_out) = 0
  echo "error: the band switch kick is not seen in the run"
  quit 1
end
let band_recover_ns = (vecmax(kick_out * time) + dt) * 1e9 - 2000

* power-down state
let ib_off_na = abs(mean(i(vib) * off_window) / mean(off_window)) * 1e9
let power_off_uw = abs(mean(i(vsup) * off_window) / mean(off_window)) * supply * 1e6
let lowest_off = vecmin(v(vtop) * off_window + 10 * (1 - off_window))
let lowest_off = min(lowest_off, vecmin(v(vmid) * off_window + 10 * (1 - off_window)))
let lowest_off = min(lowest_off, vecmin(v(vbot) * off_window + 10 * (1 - off_window)))
let lowest_off = min(lowest_off, vecmin(v(vband) * off_window + 10 * (1 - off_window)))
let level_off_drop_v = supply - lowest_off

* restart from en with the supply up
let ib_again = mean(i(vib) * restart_window) / mean(restart_window)
let restart_out = (abs(i(vib) / ib_final - 1) gt 0.05) * (time ge 4u) * (time le 6u)
if vecmax(restart_out) = 0
  echo "error: the restart is not seen in the run"
  quit 1
end
let restart_ns = (vecmax(restart_out * time) + dt) * 1e9 - 4000
let restart_error_pct = abs(ib_again / ib_final - 1) * 100

* slow ramp ends at 20 us
let slow_window = time ge 21.5u
let ib_slow = mean(i(vibs) * slow_window) / mean(slow_window)
let slow_ramp_error_pct = abs(ib_slow / ib_final - 1) * 100

let ib_ua = ib_final * 1e6
echo "ramps: 0 to vdd in 100 ns, timed from its start, and in 20 us, en high with the supply"
echo "ib_ua = $&ib_ua"
echo "vtop_v = $&vtop_v"
echo "vtop_check_v = $&vtop_check_v"
echo "vmid_v = $&vmid_v"
echo "vbot_v = $&vbot_v"
echo "vband_v = $&vband_v"
echo "startup_ns = $&startup_ns"
echo "level_settle_ns = $&level_settle_ns"
echo "band_kick_mv = $&band_kick_mv"
echo "band_recover_ns = $&band_recover_ns"
echo "power_mw = $&power_mw"
echo "ib_off_na = $&ib_off_na"
echo "power_off_uw = $&power_off_uw"
echo "level_off_drop_v = $&level_off_drop_v"
echo "restart_ns = $&restart_ns"
echo "restart_error_pct = $&restart_error_pct"
echo "slow_ramp_error_pct = $&slow_ramp_error_pct"

* temperature sweep at the settled supply
alter vsup dc = $&supply
alter ven dc = $&supply
alter vchk dc = $&supply
alter vslow dc = $&supply
alter vswb dc = $&supply
dc temp -40 105 5
let ib_dc = i(vib)
let ib_max = vecmax(ib_dc)
let ib_min = vecmin(ib_dc)
if ib_min < 1u
  echo "error: ib collapsed in the temperature sweep"
  quit 1
end
let ib_spread_pct = (ib_max - ib_min) / mean(ib_dc) * 100
let ib_min_ua = ib_min * 1e6
let ib_max_ua = ib_max * 1e6
echo "ib_spread_pct = $&ib_spread_pct"
echo "ib range: $&ib_min_ua to $&ib_max_ua uA over -40 to 105 C"
quit 0
.endc
.end
