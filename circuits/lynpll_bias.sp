* lynpll_bias
.subckt lynpll_bias en ib vband vbot vmid vtop vdd vddr vss

* enable
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter, twice the NMOS
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* constant-gm core
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.9 uA/um, moderate inversion
XM2 p1 n1 ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four units, K = 4
XRs ns vss vss sky130_fd_pr__res_high_po w=0.35 l=19 $ sets the core current, 3.5 uA
XM3 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for matching, lvt for headroom at ss cold
XM4 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM3

* start-up
XMsp x enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsd x n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the pull-up once the core runs
XMsi p1 x n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kicks current through XM3 into XM1
XMsx x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off while disabled

* falling leg, a VGS over a resistor
XM5p d5 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the core current
XM5 d5 g5 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low density for a steep VGS temperature slope
XM6 p2 d5 g5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives XR5 to the VGS of XM5
XR5 g5 vss vss sky130_fd_pr__res_high_po w=0.35 l=119 $ VGS over 120k, 5 uA
XM7 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same density as XM3

* output, sum of both legs
XMo1 ib p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ rising share, 2.2 uA
XMo2 ib p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ falling share, 2.6 uA, the ratio flattens ib over temperature

* copy into the level network
XMc1 nd p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small rising share, which with XMc2 holds the 0.25 V drop of XR2 against the resistor's slope
XMc2 nd p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=2 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ falling share
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5 uA diode, large area for low flicker on the levels
XMs vtop nd vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four times the copy, 20 uA

* span current
* It enters at vtop and leaves at vbot, so XR2 carries the sink of vtop alone. It rises with
* temperature as the replica's VSG falls, which holds vbot near 0.46 V at 1.71 V from -40 to
* 105 C, above what the pump's up sink needs at ss.
XMq vtop p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three core units, 7 to 12 uA from -40 to 105 C at tt
XMq2 nq p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches XMq
XMnq nq nq vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode, large area for low flicker on the levels
XMsb vbot nq vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ equal to the diode, 0.2 V of VDSAT leaves room at vbot

* window levels, all hung from vddr
XMr a a vddr vddr sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=64.35 ps=75.6 $ ring control device type and L, 0.28 uA/um (the same W/L density as at 0.7) puts VSG near |Vt|
XR2 a vtop vss sky130_fd_pr__res_high_po w=0.35 l=10.6 $ 0.25 V at about 21 uA, the fixed leg's overdrive at vtop
XRm1 vtop vmid vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ half the span, 0.16 to 0.34 V over the corners
XRm2 vmid vbot vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ matches XRm1

* level filter on vmid, referred to vddr
* A MOS capacitor needs under a third of the MIM area. Its gate sits 0.9 to 1.1 V below vddr,
* so the channel is inverted at every corner.
XCm1 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF
XCm2 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF
XCm3 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF
XCm4 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF
XCm5 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF
XCm6 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF
XCm7 vddr vmid vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, seven give 20 pF

* band gate level, vmid filtered at 4 kHz and referred to vddr
* The corner lies far below the loop bandwidth because the band legs carry about four times
* the fixed leg's gain. The ring's dummy loads cancel the charge of a band switch, so the
* large time constant costs only the settling after en, about 0.2 ms to within 5 mV.
XRf vmid vband vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, its current noise into 41 pF is under 1 nV/rtHz above 1 MHz
XCf1 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf2 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf3 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf4 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf5 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf6 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf7 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf8 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf9 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf10 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf11 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf12 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf13 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf14 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF
XCf15 vddr vband vddr vddr sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ 2.8 pF of gate, fifteen give 41 pF

* disabled, every level rests at vdd and the ring's control legs are off
XMo_p1 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_p2 p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_n1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_d5 d5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_nq nq enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_nd nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_top vtop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_mid vmid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_bot vbot en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_band vband en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so that its leakage through XRf does not offset vband

* wire loads
Cwenb enb vss 2f
Cwn1 n1 vss 2f
Cwp1 p1 vss 3f
Cwns ns vss 1f
Cwx x vss 1f
Cwd5 d5 vss 1f
Cwg5 g5 vss 2f
Cwp2 p2 vss 2f
Cwnd nd vss 2f
Cwa a vss 3f
Cwnq nq vss 2f
.ends lynpll_bias
