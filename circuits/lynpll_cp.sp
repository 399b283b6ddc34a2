* lynpll_cp

.subckt lynpll_cp_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
.ends lynpll_cp_inv

.subckt lynpll_cp_nand2 a b y vdd vss
XMNA y a na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two at twice the inverter
XMNB na b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of two at twice the inverter
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
.ends lynpll_cp_nand2

.subckt lynpll_cp_nand3 a b c y vdd vss
XMNA y a na vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three at three times the inverter
XMNB na b nb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three at three times the inverter
XMNC nb c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of three at three times the inverter
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
.ends lynpll_cp_nand3

* gate switch of a current leg, for bias levels below 1 V
.subckt lynpll_cp_tgbias a y en enb vdd vss
XMN y en a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the bias, static
XMP y enb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes the bias, static
.ends lynpll_cp_tgbias

* low-threshold preset switch onto the filter
.subckt lynpll_cp_tgout a y en enb vdd vss
XMN y en a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 300 Ohm with the PMOS, small against the filter
XMP y enb a vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 300 Ohm with the NMOS, small against the filter
.ends lynpll_cp_tgout

* preset switch onto the integrating capacitor
.subckt lynpll_cp_tgc1 a y en enb vdd vss
XMN y en a vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ three fingers of the vctrl switch, about 100 Ohm with the PMOS, so vc1 trails idle by 2.5 ns
XMP y enb a vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ three fingers of the vctrl switch, carries the upper levels at 1.71 V
.ends lynpll_cp_tgc1

.subckt lynpll_cp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd vss

* unit current references
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of 5 uA, long for output resistance across the window
XMRP vbp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units feed the PMOS reference
XMDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two PMOS units, puts the NMOS copy near the window centre
XMRL vbl ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit biases the buffer
XMDL vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the tail's saturation voltage low

* code decode
xic0 i0 i0b vdd vss lynpll_cp_inv
xic1 i1 i1b vdd vss lynpll_cp_inv
xic2 i2 i2b vdd vss lynpll_cp_inv
xic3 i3 i3b vdd vss lynpll_cp_inv

* sink legs, 2 + code units of 5 uA
XMNB nsum ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units give the 10 uA floor
xgn0 ib gn0 i0 i0b vdd vss lynpll_cp_tgbias
XMGN0 gn0 i0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMN0 nsum gn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit for bit 0
xgn1 ib gn1 i1 i1b vdd vss lynpll_cp_tgbias
XMGN1 gn1 i1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMN1 nsum gn1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units for bit 1
xgn2 ib gn2 i2 i2b vdd vss lynpll_cp_tgbias
XMGN2 gn2 i2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMN2 nsum gn2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units for bit 2
xgn3 ib gn3 i3 i3b vdd vss lynpll_cp_tgbias
XMGN3 gn3 i3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMN3 nsum gn3 vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units for bit 3

* source legs, 2 + code units of 5 uA
XMPB psum vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units give the 10 uA floor
xgp0 vbp gp0 i0 i0b vdd vss lynpll_cp_tgbias
XMGP0 gp0 i0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMP0 psum gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit for bit 0
xgp1 vbp gp1 i1 i1b vdd vss lynpll_cp_tgbias
XMGP1 gp1 i1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMP1 psum gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units for bit 1
xgp2 vbp gp2 i2 i2b vdd vss lynpll_cp_tgbias
XMGP2 gp2 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMP2 psum gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units for bit 2
xgp3 vbp gp3 i3 i3b vdd vss lynpll_cp_tgbias
XMGP3 gp3 i3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the idle leg off
XMP3 psum gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units for bit 3

* steering, up sinks from vctrl and dn sources into it
* The PMOS pair sits in its own n-well tied to psum. Without body effect it keeps its overdrive
* at vbot, and its pulse width no longer grows with vctrl.
XMSU vctrl up nsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small channel charge into vctrl, low threshold still conducts at vtop
XMSUB idle upb nsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the vctrl side
XMSD vctrl dnb psum psum sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ low threshold and no body effect still conduct at vbot, 3 um balances the NMOS pair's switching charge at code 0 (4 um left 67 ps of offset)
XMSDB idle dn psum psum sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the vctrl side, since any difference moves psum between the two states

* replica buffer input select
xipre preset presetb vdd vss lynpll_cp_inv
xis0 psel0 psel0b vdd vss lynpll_cp_inv
xis1 psel1 psel1b vdd vss lynpll_cp_inv
xdbot preset psel1b psel0b selbotb vdd vss lynpll_cp_nand3
xdtop preset psel1 psel0b seltopb vdd vss lynpll_cp_nand3
xdmid preset psel0 selmidb vdd vss lynpll_cp_nand2

* replica buffer, two-stage follower onto idle
XMT cs vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 6 units, 30 uA, sets the slew into the Miller capacitor
XMTB cs vbl boost vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 12 more units in preset, 90 uA, the output stage's ratio of normal operation

* input pairs, one for each source, so that the window levels see gates only
XMSWctrl csctrl preset cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMActrl o1 vctrl csctrl csctrl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, little gate charge onto the high-impedance levels
XMBctrl db idle csctrl csctrl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the input device
XMSWbot csbot selbotb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMAbot o1 vbot csbot csbot sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, little gate charge onto the high-impedance levels
XMBbot db idle csbot csbot sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the input device
XMSWmid csmid selmidb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMAmid o1 vmid csmid csmid sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, little gate charge onto the high-impedance levels
XMBmid db idle csmid csmid sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the input device
XMSWtop cstop seltopb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMAtop o1 sftop cstop cstop sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small, little gate charge onto the high-impedance levels
XMBtop db sfidle cstop cstop sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the input device

* vtop and idle shifted down by equal followers, so the vtop pair keeps its tail in saturation
XMFT vdd vtop sftop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, about 0.6 V of shift at one unit
XMFTS sftop ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMFI vdd idle sfidle vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMFT
XMFIS sfidle ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit

* first-stage load
XMC db db vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ mirror load at the output stage's current density, low threshold leaves the pairs headroom at vbot
XMD o1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ matches the diode side

* class-AB output stage
XMO idle o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 12 replicas, 60 uA at the mirror load's density, 180 uA in preset
XMPO idle gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.5 nf=12 ad=5.22 as=6.09 pd=39.48 ps=46.06 $ 12 replicas, 60 uA, short so that gp stays light

* quiescent current, translinear replicas of the output pair and the floating control
XMQB1 qn vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMQB2 qn vbl boost vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two more units in preset, the tail's ratio
XMQN1 qn1 qn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica finger of XMO
XMQN2 qn qn qn1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ twice XMFN at twice its current, wide to keep qn low for XMQB1
XMQS qp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMQSB qp ib boostn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two more units in preset
XMQP1 qp1 qp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ replica finger of XMPO
XMQP2 qp qp qp1 vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ twice XMFP at twice its current, wide to keep qp high for XMQS

* floating control between the output gates
XMFN gp qn o1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of Ip at XMQN2's density
XMFP o1 qp gp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ half of Ip at XMQP2's density

* Ip into gp and In out of o1, one unit each and three in preset
* Both come from ib through equal long devices, because any difference flows through the first
* stage and appears as offset.
XMQT qr ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, matches XMIN
XMQTB qr ib boostn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XMINB
XMQR qr qr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long for matching and output resistance
XMIP gp qr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMQR
XMIN o1 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMINB o1 ib boostn vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two more units in preset

* preset boost of the PMOS and NMOS units
XMSB boost presetb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ a few mV at the boosted current
XMSBN boostn preset vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1 mV at 30 uA

* compensation
XRZ idle oz vss sky130_fd_pr__res_high_po w=1.41 l=17 $ about 4.2 kOhm, the Miller zero lifts the preset phase margin by about 14 degrees
XCC oz o1 sky130_fd_pr__cap_mim_m3_1 w=22.0 l=22.0 $ 0.98 pF Miller capacitor
XCO idle vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.50 pF holds idle through steering

* preset switches onto both filter nodes
xpv idle vctrl preset presetb vdd vss lynpll_cp_tgout
xpc idle vc1 preset presetb vdd vss lynpll_cp_tgc1

* wire loads
Cwnsum nsum vss 2f
Cwpsum psum vss 5f
Cwcs cs vss 2f
Cwcsctrl csctrl vss 2f
Cwcsbot csbot vss 2f
Cwcsmid csmid vss 2f
Cwcstop cstop vss 2f
Cwsftop sftop vss 2f
Cwsfidle sfidle vss 2f
Cwdb db vss 2f
Cwo1 o1 vss 2f
Cwvbp vbp vss 2f
Cwvbl vbl vss 2f
Cwidle idle vss 5f
Cwoz oz vss 1f
Cwgp gp vss 3f
Cwqn qn vss 1f
Cwqn1 qn1 vss 1f
Cwqp qp vss 2f
Cwqp1 qp1 vss 1f
Cwqr qr vss 1f
Cwpresetb presetb vss 1f
Cwpsel0b psel0b vss 1f
Cwpsel1b psel1b vss 1f
Cwselbotb selbotb vss 1f
Cwseltopb seltopb vss 1f
Cwselmidb selmidb vss 1f
Cwboost boost vss 1f
Cwboostn boostn vss 1f
Cwi0b i0b vss 1f
Cwi1b i1b vss 1f
Cwi2b i2b vss 1f
Cwi3b i3b vss 1f
Cwgn0 gn0 vss 1f
Cwgn1 gn1 vss 1f
Cwgn2 gn2 vss 1f
Cwgn3 gn3 vss 1f
Cwgp0 gp0 vss 1f
Cwgp1 gp1 vss 1f
Cwgp2 gp2 vss 1f
Cwgp3 gp3 vss 1f
.ends lynpll_cp
