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

* cascode gate levels, one unit each
XMCBP vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit into the NMOS level
XMCBN vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow and long, 0.96 to 1.03 V over the corners, which holds the floor's drain near 0.29 V
XMCBM vcasp ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit into the PMOS level
XMCBQ vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.14 to 1.32 V below vdd over the corners, which holds the floor's drain 0.38 to 0.51 V below vdd

* sink, a cascoded floor of two units and code legs of 1, 2, 4 and 8 units
* Each code leg keeps its gate on ib and reaches nsum through a static drain switch, so an idle
* leg's drain leaves the switched node. Any capacitance on nsum times its step between idle and
* vctrl is charge a cycle.
XMNB nfl ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units give the 10 uA floor
XMCN nsum vcasn nfl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floor cascode, a small drain on nsum in place of the floor's
XMN0 nd0 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit for bit 0
XMSN0 nsum i0 nd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, under 50 mV at its leg's current
XMN1 nd1 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units for bit 1
XMSN1 nsum i1 nd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, under 50 mV at its leg's current
XMN2 nd2 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units for bit 2
XMSN2 nsum i2 nd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drain switch, under 50 mV at its leg's current
XMN3 nd3 ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units for bit 3
XMSN3 nsum i3 nd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drain switch, under 50 mV at its leg's current

* source, the same arrangement
XMPB pfl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units give the 10 uA floor
XMCP psum vcasp pfl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floor cascode, a small drain on psum in place of the floor's
XMP0 pd0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit for bit 0
XMSP0 psum i0b pd0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drain switch, under 50 mV at its leg's current near vtop
XMP1 pd1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 2 units for bit 1
XMSP1 psum i1b pd1 vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ drain switch, under 50 mV at its leg's current near vtop
XMP2 pd2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 4 units for bit 2
XMSP2 psum i2b pd2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drain switch, under 50 mV at its leg's current near vtop
XMP3 pd3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 8 units for bit 3
XMSP3 psum i3b pd3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain switch, under 50 mV at its leg's current near vtop

* steering, up sinks from vctrl and dn sources into it
* The PMOS pair sits in its own n-well tied to psum. Without body effect it keeps its overdrive
* at vbot, and its pulse width no longer grows with vctrl.
XMSU vctrl up nsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small channel charge into vctrl, low threshold still conducts at vtop
XMSUB idle upb nsum vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the vctrl side
XMSD vctrl dnb psum psum sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ low threshold and no body effect still conduct at vbot, 2.2 um with the dummy below holds the charge a cycle near zero at vbot and vtop together
XMSDB idle dn psum psum sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ matches the vctrl side, since any difference moves psum between the two states

* Put a shorted PMOS on vctrl, driven by dn against XMSD's dnb, so that its gate charge cancels
* the part of XMSD's that a faster detector edge no longer balances with the NMOS pair's.
XMSDD vctrl dn vctrl psum sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ dummy, +0.5 fC a cycle at vbot and +0.3 fC at vtop for each 0.5 um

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
XMActrl o1 vctrl csctrl csctrl sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ the pump's offset in lock, 64 um2 for 1.9 mV at 1 sigma across the pair
XMBctrl db idle csctrl csctrl sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matches the input device
XMSWbot csbot selbotb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMAbot o1 vbot csbot csbot sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 48 um2 for the preset's accuracy (8 by 0.5 um left each level 5 to 8 mV sigma), short and wide so that its channel charge, which each selection draws from the level, stays small (32 by 2 um kicked vbot by 0.34 V)
XMBbot db idle csbot csbot sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ matches the input device
XMSWmid csmid selmidb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMAmid o1 vmid csmid csmid sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 48 um2 for the preset's accuracy (8 by 0.5 um left each level 5 to 8 mV sigma), short and wide so that its channel charge, which each selection draws from the level, stays small (32 by 2 um kicked vbot by 0.34 V)
XMBmid db idle csmid csmid sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ matches the input device
XMSWtop cstop seltopb cs vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ selects this pair, a few mV at the boosted tail
XMAtop o1 sftop cstop cstop sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ 48 um2 for the preset's accuracy (8 by 0.5 um left each level 5 to 8 mV sigma), short and wide so that its channel charge, which each selection draws from the level, stays small (32 by 2 um kicked vbot by 0.34 V)
XMBtop db sfidle cstop cstop sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06 $ matches the input device

* vtop and idle shifted down by equal followers, so the vtop pair keeps its tail in saturation
XMFT vdd vtop sftop vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low threshold, about 0.6 V of shift at one unit; 32 um2, since its VGS mismatch adds to the vtop preset's
XMFTS sftop ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMFI vdd idle sfidle vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ matches XMFT
XMFIS sfidle ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit

* first-stage load
XMC db db vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ mirror load, 48 um2 at the former W/L, so its mismatch adds about 1 mV at the inputs and its gate voltage leaves the pairs headroom at vbot
XMD o1 db vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches the diode side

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
Cwvcasn vcasn vss 2f
Cwvcasp vcasp vss 2f
Cwnfl nfl vss 1f
Cwpfl pfl vss 1f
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
.ends lynpll_cp
