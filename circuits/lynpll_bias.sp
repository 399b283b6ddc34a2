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
XMc1 nd p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small rising share holds the 0.25 V drop against the resistor's slope
XMc2 nd p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=2 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ falling share
XMnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA diode
XMs vtop nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four times the copy, 20 uA

* window levels
XMr a a vddr vddr sky130_fd_pr__pfet_01v8_lvt w=120 l=0.7 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 $ ring control device type and L, 0.2 uA/um puts VSG near |Vt|
XR2 a vtop vss sky130_fd_pr__res_high_po w=0.35 l=9.9 $ 0.25 V at 23 uA
XRm1 vtop vmid vss sky130_fd_pr__res_high_po w=0.35 l=161.5 $ 2 uA from vtop to vbot
XRm2 vmid vbot vss sky130_fd_pr__res_high_po w=0.35 l=161.5 $ matches XRm1
XRt vdd vbot vss sky130_fd_pr__res_high_po w=0.35 l=33.4 $ divider top, 40 uA, ratio sets vbot
XRb vbot nb vss sky130_fd_pr__res_high_po w=0.35 l=9.9 $ divider bottom
XMsw nb en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 25 ohm, small against XRb

* band gate level, follower of vmid
XMbt cb p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail, three core units, 10 uA
XMba db vmid cb cb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt input keeps the tail in saturation at ss cold
XMbb vband vband cb cb sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMba, unity feedback
XMbc db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load, long L for a small offset
XMbd vband db vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMbc
XCband vband vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF takes the band switch charge, and sets the follower's dominant pole

* disabled, every level rests at vdd and the ring's control legs are off
XMo_p1 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_p2 p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_n1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_d5 d5 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMo_nd nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_top vtop en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_mid vmid en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_bot vbot en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
XMu_band vband en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch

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
Cwnb nb vss 2f
Cwcb cb vss 2f
Cwdb db vss 1f
.ends lynpll_bias
