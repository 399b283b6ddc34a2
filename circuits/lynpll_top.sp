* lynpll_top
.subckt lynpll_top ref en_bias en_ring b0 b1 b2 p0 p1 p2 rstb rst i0 i1 i2 i3 preset psel0 psel1
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb q4 up dn inwin vctrl vdd vddr vss

* bias and window levels
xbias en_bias ib vband vbot vmid vtop vdd vddr vss lynpll_bias

* detector, pump and filter
xpfd ref fb rst up upb dn dnb vdd vss lynpll_pfd
xcp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd vss lynpll_cp
xlf vctrl vc1 vddr vss lynpll_lf

* lock window, sampled by the logic on rising ref
xlw ref fb inwin vdd vss lynpll_lockwin

* oscillator
xring en_ring vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss lynpll_ring

* route from the ring to the phase buffers
Cwr0 r0 vss 3f
Cwr1 r1 vss 3f
Cwr2 r2 vss 3f
Cwr3 r3 vss 3f
Cwr4 r4 vss 3f
Cwr5 r5 vss 3f
Cwr6 r6 vss 3f
Cwr7 r7 vss 3f

* phase outputs
xob0 r0 r4 ph0 vdd vss lynpll_obuf
xob1 r1 r5 ph1 vdd vss lynpll_obuf
xob2 r2 r6 ph2 vdd vss lynpll_obuf
xob3 r3 r7 ph3 vdd vss lynpll_obuf
xob4 r4 r0 ph4 vdd vss lynpll_obuf
xob5 r5 r1 ph5 vdd vss lynpll_obuf
xob6 r6 r2 ph6 vdd vss lynpll_obuf
xob7 r7 r3 ph7 vdd vss lynpll_obuf

* feedback divider on ph0
xdiv ph0 p0 p1 p2 rstb fb q4 vdd vss lynpll_div

* dummy divider inputs keep the eight phases equally loaded
xld1 ph1 nc1 vdd vss lynpll_div_clkin
xld2 ph2 nc2 vdd vss lynpll_div_clkin
xld3 ph3 nc3 vdd vss lynpll_div_clkin
xld4 ph4 nc4 vdd vss lynpll_div_clkin
xld5 ph5 nc5 vdd vss lynpll_div_clkin
xld6 ph6 nc6 vdd vss lynpll_div_clkin
xld7 ph7 nc7 vdd vss lynpll_div_clkin
.ends lynpll_top
