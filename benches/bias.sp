* bias: start-up, levels, band switching, power-down, temperature spread and noise

* core and replica supplies on a fast ramp, en with them, then low from 340 to 350 us
vsup vdd 0 pwl(0 0 100n {vdd})
vsupr vddr 0 pwl(0 0 100n {vdd}) ac 1
ven enx 0 pwl(0 0 100n {vdd} 340u {vdd} 340.05u 0 350u 0 350.05u {vdd})
Ren enx en 300
xdut en ibx vband vbot vmid vtop vdd vddr 0 lynpll_bias

* pump's unit current mirror input
vib ibx ib 0
XMload ib ib 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preset buffer inputs on the window levels
XMgtop 0 vtop 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgmid 0 vmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgbot 0 vbot 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the ring on vband, held in its stopped state on a supply of its own
* Its band switches and gate lines load vband as in operation, and the held phases keep it
* from oscillating through a run of 0.36 ms.
vsupring vddring 0 pwl(0 0 100n {vdd})
venr enrx 0 pwl(0 0 100n {vdd})
Renr enrx enr 300
vctrl vctrl 0 0.8
vhold hold 0 pwl(0 0 100n {vdd})
Rh0 hold r0 100
Rh1 hold r1 100
Rh2 hold r2 100
Rh3 hold r3 100
Rh4 r4 0 100
Rh5 r5 0 100
Rh6 r6 0 100
Rh7 r7 0 100
xring enr vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddring 0 lynpll_ring

* band 3, then 4 at 300 us, 3 at 310 us, 0 at 320 us, 7 at 325 us and 0 at 330 us
vb0 b0x 0 pwl(0 0 100n {vdd} 300u {vdd} 300.0001u 0 310u 0 310.0001u {vdd} 320u {vdd} 320.0001u 0
+ 325u 0 325.0001u {vdd} 330u {vdd} 330.0001u 0)
vb1 b1x 0 pwl(0 0 100n {vdd} 300u {vdd} 300.0001u 0 310u 0 310.0001u {vdd} 320u {vdd} 320.0001u 0
+ 325u 0 325.0001u {vdd} 330u {vdd} 330.0001u 0)
vb2 b2x 0 pwl(0 0 300u 0 300.0001u {vdd} 310u {vdd} 310.0001u 0 325u 0 325.0001u {vdd} 330u {vdd}
+ 330.0001u 0)
Rb0 b0x b0 300
Rb1 b1x b1 300
Rb2 b2x b2 300

* second copy on a slow 20 us ramp, for start-up only
vslow vdds 0 pwl(0 0 20u {vdd})
xslow vdds ibs vbands vbots vmids vtops vdds vdds 0 lynpll_bias
vibs ibs ibl 0
XMloads ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold replica for the check, at the density of the window replica
vchk vchk 0 pwl(0 0 100n {vdd})
ichk ar 0 2u
XMchk ar ar vchk vchk sky130_fd_pr__pfet_01v8_lvt w=7.14 l=0.5 nf=1 ad=2.07 as=2.07 pd=14.86 ps=14.86

.control
set num_threads=1
option method=trap
save v(vdd) v(vddr) v(vtop) v(vmid) v(vbot) v(vband) v(ar) v(xring.g4) v(xring.g1) i(vib) i(vibs) i(vsup) i(vsupr)

* keep results in the constant plot, which every later plot can see
setplot const
let errors = 0
let times = vector(5)
let times[0] = 300u
let times[1] = 310u
let times[2] = 320u
let times[3] = 325u
let times[4] = 330u
let kick = 0
let kick_late = 0
let recover = 0
tran 5n 360u 0 5n

* band switches on the simulator's own time points
foreach case 0 1 2 3 4
  let tsw = times[$case]
  let tpre = tsw - 0.5u
  let tlate = tsw + 150n
  let tend = tsw + 2u
  let before = -1
  let peak = -1
  let low = -1
  let late = -1
  meas tran before avg v(vband) from=$&tpre to=$&tsw > /dev/null
  meas tran peak max v(vband) from=$&tsw to=$&tend > /dev/null
  meas tran low min v(vband) from=$&tsw to=$&tend > /dev/null
  meas tran late find v(vband) at=$&tlate > /dev/null
  if before < 0 or peak < 0 or low < 0 or late < 0
    echo "error: band switch $case not measured"
    let errors = errors + 1
  else
    let swing = max(peak - before, before - low) * 1000
    let left = abs(late - before) * 1000
    echo "band switch $case: largest step $&swing mV, $&left mV left after 150 ns"
    let kick = max(kick, swing)
    let kick_late = max(kick_late, left)

    * last time outside 1 mV
    if swing > 1
      let deviation = abs(v(vband) - before)
      let tout = -1
      meas tran tout when deviation=1m cross=last from=$&tsw to=$&tend > /dev/null
      if tout < 0
        echo "error: no recovery time for band switch $case"
        let errors = errors + 1
      else
        let recover = max(recover, (tout - tsw) * 1e9)
      end
    end
  end
end

* every switch must have moved the 4x line between vddr and vband
let gate_on = -1
let gate_off = -1
let gate_band = -1
meas tran gate_on find v(xring.g4) at=305u > /dev/null
meas tran gate_off find v(xring.g4) at=315u > /dev/null
meas tran gate_band find v(vband) at=305u > /dev/null
let supply_now = v(vddr)[length(time) - 1]
if abs(gate_on - gate_band) > 0.02 or gate_off < supply_now - 0.02
  echo "error: the band switch did not move the 4x line"
  let errors = errors + 1
end

* put the run on a uniform 5 ns grid
linearize
let dt = time[1] - time[0]
let last = length(time) - 1
let supply = v(vdd)[last]
let on_window = (time ge 295u) * (time le 300u)
let off_window = (time ge 349u) * (time le 350u)
let restart_window = (time ge 352u) * (time le 354u)

* settled values before the first band switch
let ib_final = mean(i(vib) * on_window) / mean(on_window)
let vtop_v = mean(v(vtop) * on_window) / mean(on_window)
let vmid_v = mean(v(vmid) * on_window) / mean(on_window)
let vbot_v = mean(v(vbot) * on_window) / mean(on_window)
let vband_v = mean(v(vband) * on_window) / mean(on_window)
let vtop_check_v = mean(v(ar) * on_window) / mean(on_window) - 0.25
let power_mw = -mean((i(vsup) + i(vsupr)) * on_window) / mean(on_window) * supply * 1e3
if ib_final < 1u
  echo "error: ib did not start on the fast ramp"
  quit 1
end

* last exit from 5% of the final ib and from 5 mV of every level, before the band switches
let first_start = time lt 300u
let ib_out = (abs(i(vib) / ib_final - 1) gt 0.05) * first_start
let level_out = (abs(v(vtop) - vtop_v) gt 5m) + (abs(v(vmid) - vmid_v) gt 5m)
let level_out = level_out + (abs(v(vbot) - vbot_v) gt 5m) + (abs(v(vband) - vband_v) gt 5m)
let level_out = (level_out gt 0) * first_start
if vecmax(ib_out) = 0 | vecmax(level_out) = 0
  echo "error: the start is not seen in the run"
  quit 1
end
let startup_ns = (vecmax(ib_out * time) + dt) * 1e9
let level_settle_us = (vecmax(level_out * time) + dt) * 1e6
if level_settle_us > 290
  echo "error: the levels have not settled before the band switches"
  let errors = errors + 1
end

* power-down state
let ib_off_na = abs(mean(i(vib) * off_window) / mean(off_window)) * 1e9
let power_off_uw = abs(mean((i(vsup) + i(vsupr)) * off_window) / mean(off_window)) * supply * 1e6
let lowest_off = vecmin(v(vtop) * off_window + 10 * (1 - off_window))
let lowest_off = min(lowest_off, vecmin(v(vmid) * off_window + 10 * (1 - off_window)))
let lowest_off = min(lowest_off, vecmin(v(vbot) * off_window + 10 * (1 - off_window)))
let lowest_off = min(lowest_off, vecmin(v(vband) * off_window + 10 * (1 - off_window)))
let level_off_drop_v = supply - lowest_off

* restart from en with the supply up
let ib_again = mean(i(vib) * restart_window) / mean(restart_window)
let restart_out = (abs(i(vib) / ib_final - 1) gt 0.05) * (time ge 350u) * (time le 354u)
if vecmax(restart_out) = 0
  echo "error: the restart is not seen in the run"
  quit 1
end
let restart_ns = (vecmax(restart_out * time) + dt) * 1e9 - 350000
let restart_error_pct = abs(ib_again / ib_final - 1) * 100

* slow ramp ends at 20 us
let slow_window = (time ge 40u) * (time le 300u)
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
echo "level_settle_us = $&level_settle_us"
echo "band_kick_mv = $&kick"
echo "band_kick_150ns_mv = $&kick_late"
echo "band_recover_ns = $&recover"
echo "power_mw = $&power_mw"
echo "ib_off_na = $&ib_off_na"
echo "power_off_uw = $&power_off_uw"
echo "level_off_drop_v = $&level_off_drop_v"
echo "restart_ns = $&restart_ns"
echo "restart_error_pct = $&restart_error_pct"
echo "slow_ramp_error_pct = $&slow_ramp_error_pct"

* hold every source at its settled value for the sweeps
alter vsup dc = $&supply
alter vsupr dc = $&supply
alter vsupring dc = $&supply
alter ven dc = $&supply
alter venr dc = $&supply
alter vhold dc = $&supply
alter vchk dc = $&supply
alter vslow dc = $&supply
alter vb0 dc = $&supply
alter vb1 dc = $&supply
alter vb2 dc = 0

* noise of vband, band 3, integrated from 10 kHz to 100 MHz
* Drop the transient's save list first, since the noise analysis saves nothing through it.
delete all
noise v(vband) vsupr dec 20 10k 100meg
let vband_noise_uv = onoise_total * 1e6
echo "vband_noise_uv = $&vband_noise_uv"

* densities from the spectrum, whose grid holds both frequencies
setplot previous
let f100k = frequency[20]
let f1m = frequency[40]
if abs(f100k / 100k - 1) > 1m or abs(f1m / 1meg - 1) > 1m
  echo "error: the noise grid does not hold 100 kHz and 1 MHz"
  quit 1
end
let vband_nsd_100k_nv = onoise_spectrum[20] * 1e9
let vband_nsd_1m_nv = onoise_spectrum[40] * 1e9
echo "vband_nsd_100k_nv = $&vband_nsd_100k_nv"
echo "vband_nsd_1m_nv = $&vband_nsd_1m_nv"

* temperature sweep at the settled supply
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
let vbot_min_v = vecmin(v(vbot))
let vtop_error_mv = vecmax(abs(v(vtop) - v(ar) + 0.25)) * 1000
echo "ib_spread_pct = $&ib_spread_pct"
echo "ib range: $&ib_min_ua to $&ib_max_ua uA over -40 to 105 C"
echo "vbot_min_v = $&vbot_min_v"
echo "vtop_error_mv = $&vtop_error_mv"
if errors > 0
  echo "error: $&errors measurements missing"
  quit 1
end
quit 0
.endc
.end
