* lynpll_ring

.subckt lynpll_ring_cell inp inn skewp skewn outp outn vctrl g1 g2 g4 run stop vddr vss

* input pair and footer
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.18 holds the fall until the skewed PMOS input is off at 105 C, and with the latch sets band 0 at the window top
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1
XMT tail run vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice one input device, little speed lost

* cross-coupled latch
XM3 outn outp vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, keeps the floor low and still starts with the legs off
XM4 outp outn vddr vddr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, keeps the floor low and still starts with the legs off

* Each leg is a control device over its input device in one diffusion strip. Their shared
* node carries half the strip's junction on each device and no wire, because its recharge
* after the input device turns off is what the falling edge sees of the control current.

* fixed legs on vctrl
XMCFP legfp vctrl vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ span near two band steps for overlap in the narrow ss cold window; l = 0.5 lifts the drawn ring, at 0.7 of its bare speed, back over 750 MHz at ss cold
XMIFP outp skewn legfp vddr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ as wide as its control device
XMCFN legfn vctrl vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.2175 as=0.435 pd=1.79 ps=3.58 $ span near two band steps for overlap in the narrow ss cold window; l = 0.5 lifts the drawn ring, at 0.7 of its bare speed, back over 750 MHz at ss cold
XMIFN outn skewp legfn vddr sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.2175 pd=3.58 ps=1.79 $ as wide as its control device

* switched legs 1x
XMC1P leg1p g1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.2102 as=0.4205 pd=1.74 ps=3.48 $ band step at the same length as the fixed leg
XMI1P outp skewn leg1p vddr sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 nf=1 ad=0.4205 as=0.2102 pd=3.48 ps=1.74 $ as wide as its control device
XMC1N leg1n g1 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=1.45 l=0.5 nf=1 ad=0.2102 as=0.4205 pd=1.74 ps=3.48 $ band step at the same length as the fixed leg
XMI1N outn skewp leg1n vddr sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 nf=1 ad=0.4205 as=0.2102 pd=3.48 ps=1.74 $ as wide as its control device

* switched legs 2x
* Multiples are single wide devices: with nf above 1 the lvt model takes its bin from the
* total width and its equations from the finger width, which breaks at some sizes.
XMC2P leg2p g2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 nf=1 ad=0.4205 as=0.841 pd=3.19 ps=6.38 $ two units
XMI2P outp skewn leg2p vddr sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 nf=1 ad=0.841 as=0.4205 pd=6.38 ps=3.19 $ two units
XMC2N leg2n g2 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=2.9 l=0.5 nf=1 ad=0.4205 as=0.841 pd=3.19 ps=6.38 $ two units
XMI2N outn skewp leg2n vddr sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 nf=1 ad=0.841 as=0.4205 pd=6.38 ps=3.19 $ two units

* switched legs 4x
XMC4P leg4p g4 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=5.8 l=0.5 nf=1 ad=0.841 as=1.682 pd=6.09 ps=12.18 $ four units
XMI4P outp skewn leg4p vddr sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=1 ad=1.682 as=0.841 pd=12.18 ps=6.09 $ four units
XMC4N leg4n g4 vddr vddr sky130_fd_pr__pfet_01v8_lvt w=5.8 l=0.5 nf=1 ad=0.841 as=1.682 pd=6.09 ps=12.18 $ four units
XMI4N outn skewp leg4n vddr sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 nf=1 ad=1.682 as=0.841 pd=12.18 ps=6.09 $ four units

* stop device and its load twin
XMSN outn stop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds outn low against the fixed leg while en is low
XMSP outp vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the load of the stop device
.ends lynpll_ring_cell

.subckt lynpll_ring en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss

* enable
XENN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XENP enb en vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* band switches
* A line that turns on brings the charge of its gates from vddr down to vband. Its dummy, held
* at vss while the band is off, joins vband on the same edge and takes that charge back, so a
* band switch does not kick vband, which is filtered far below the loop bandwidth.

* band bit 0
XN0A nb0 b0 nd0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the gate with en
XN0B nd0 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the gate with en
XP0A nb0 b0 vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XP0B nb0 en vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XN0I on0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XP0I on0 nb0 vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XT0N g1 on0 vband vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS alone, whose gate sits at least 0.6 V below vband when off, so an idle line leaks almost nothing into vband
XU0 g1 on0 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the legs off hard, long so that it leaks little into vband while the band is on
XD0N d0 on0 vband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches with the line's pass gate
XD0R d0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the dummy while the band is off
XCD0 d0 vddr sky130_fd_pr__cap_mim_m3_1 w=4.64 l=4.64 $ 46 fF takes the charge that the drawn 1x line brings at tt (sizing/band_charge.py)

* band bit 1
XN1A nb1 b1 nd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the gate with en
XN1B nd1 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the gate with en
XP1A nb1 b1 vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XP1B nb1 en vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XN1I on1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XP1I on1 nb1 vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XT1N g2 on1 vband vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS alone, whose gate sits at least 0.6 V below vband when off, so an idle line leaks almost nothing into vband
XU1 g2 on1 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the legs off hard, long so that it leaks little into vband while the band is on
XD1N d1 on1 vband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches with the line's pass gate
XD1R d1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the dummy while the band is off
XCD1 d1 vddr sky130_fd_pr__cap_mim_m3_1 w=5.73 l=5.73 $ 69 fF for the drawn 2x line

* band bit 2
XN2A nb2 b2 nd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the gate with en
XN2B nd2 en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair of the gate with en
XP2A nb2 b2 vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XP2B nb2 en vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static
XN2I on2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XP2I on2 nb2 vddr vddr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XT2N g4 on2 vband vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS alone, whose gate sits at least 0.6 V below vband when off, so an idle line leaks almost nothing into vband
XU2 g4 on2 vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the legs off hard, long so that it leaks little into vband while the band is on
XD2N d2 on2 vband vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switches with the line's pass gate
XD2R d2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the dummy while the band is off
XCD2 d2 vddr sky130_fd_pr__cap_mim_m3_1 w=7.46 l=7.46 $ 115 fF for the drawn 4x line

* four cells, crossed from X4 back to X1
* Only X1 has a live footer and stop device. With en low they hold r0 high and r4 low, and
* the other cells settle from them, so the ring rests with r0 to r3 high and r4 to r7 low.
X1 r7 r3 r6 r2 r0 r4 vctrl g1 g2 g4 en enb vddr vss lynpll_ring_cell
X2 r0 r4 r7 r3 r1 r5 vctrl g1 g2 g4 vddr vss vddr vss lynpll_ring_cell
X3 r1 r5 r0 r4 r2 r6 vctrl g1 g2 g4 vddr vss vddr vss lynpll_ring_cell
X4 r2 r6 r1 r5 r3 r7 vctrl g1 g2 g4 vddr vss vddr vss lynpll_ring_cell

.ends lynpll_ring
