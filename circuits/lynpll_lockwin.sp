* lynpll_lockwin

* TSPC sampler, rising clk samples d, clrb low clears q
.subckt lynpll_lockwin_dff d clk clrb q vdd vss
XM1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series at three times the inverter PMOS, wide for matching
XM2 n1 clk a vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series with XM1
XM3 n1 d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times minimum for matching
XM4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ precharge, three times minimum for matching
XM5 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ two in series, wide for matching
XM6 b clk vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series with XM5
XM7 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as XM4
XM8 qb clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears qb high
XM9 qb clk c vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, as XM5
XM10 c n2 e vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series with XM9
XM11 e clrb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ opens the stack while clearing
XM12 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one NAND input
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
Cwn1 n1 vss 0.5f
Cwn2 n2 vss 0.5f
Cwqb qb vss 0.5f
.ends lynpll_lockwin_dff

* minimum inverter
.subckt lynpll_lockwin_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on its input
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS for equal edges
Cwy y vss 0.5f
.ends lynpll_lockwin_inv

* timing inverter, three times minimum so that the ref and fb paths match
.subckt lynpll_lockwin_tinv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times minimum for matching
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ twice the NMOS
Cwy y vss 0.5f
.ends lynpll_lockwin_tinv

* sampler clock driver
.subckt lynpll_lockwin_ck a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=0.15 nf=1 ad=0.3306 as=0.3306 pd=2.86 ps=2.86 $ sets the window, 88.5 ps at tt; 1.26 gave 86.5 and 0.84 gave 97.5
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.28 l=0.15 nf=1 ad=0.6612 as=0.6612 pd=5.14 ps=5.14 $ twice the NMOS
Cwy y vss 0.5f
.ends lynpll_lockwin_ck

.subckt lynpll_lockwin ref fb inwin vdd vss

* The window is taken on the detector's own inputs, ref and fb, not on up xor dn.
* The detector's dn rises 18 to 43 ps after up at zero phase error, more when hot,
* and no copy of that skew here tracked it, so the two sides of a window on up xor
* dn differed by up to 20 ps at the corners.

* Each ref cycle lateok samples fb at ref plus the window and earlyok samples ref
* at fb plus the window. The register takes both on falling ref, so inwin changes
* about 0.3 to 0.5 ns after falling ref and holds until the next falling ref, and
* the samplers are then cleared. A cycle without an fb edge reads 0.

* matched input buffers, one timing inverter on each input
xrb ref rb vdd vss lynpll_lockwin_tinv
xfb fb fbb vdd vss lynpll_lockwin_tinv
xr2 rb r2 vdd vss lynpll_lockwin_tinv
xf2 fbb f2 vdd vss lynpll_lockwin_tinv

* register clock taps, with dummies on fb so that rb and fbb carry equal loads
xrk rb rk vdd vss lynpll_lockwin_inv
xrl rk rkb vdd vss lynpll_lockwin_inv
xfk fbb fk vdd vss lynpll_lockwin_inv
xfl fk fkb vdd vss lynpll_lockwin_inv

* window delays
xra r2 ra vdd vss lynpll_lockwin_tinv
xfa f2 fa vdd vss lynpll_lockwin_tinv
xrc ra cka vdd vss lynpll_lockwin_ck
xfc fa ckb vdd vss lynpll_lockwin_ck

* samplers, lateok low when ref led by more than the window, earlyok low when fb did
xsa f2 cka clrb lateok vdd vss lynpll_lockwin_dff
xsb r2 ckb clrb earlyok vdd vss lynpll_lockwin_dff

* both samples high
XMA1 x lateok na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND2 stack at twice minimum
XMA2 na earlyok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XMA1
XMA3 x lateok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter PMOS
XMA4 x earlyok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an inverter PMOS

* register clock, ref again
xkf rkb rfk vdd vss lynpll_lockwin_inv

* clear pulse for five gate delays, starting just after the register closes on falling ref
xc3 rfk c3 vdd vss lynpll_lockwin_inv
xc4 c3 c4 vdd vss lynpll_lockwin_inv
xc5 c4 c5 vdd vss lynpll_lockwin_inv
xc6 c5 c6 vdd vss lynpll_lockwin_inv
xc7 c6 c7 vdd vss lynpll_lockwin_inv
XMC1 clr rfk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR2, minimum
XMC2 clr c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMC3 nc rfk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series at four times the NMOS
XMC4 clr c7 nc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series with XMC3
XMC5 clrb clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both samplers' clear gates
XMC6 clrb clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS

* register master, open while ref is high
XMM1 x rfk m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, minimum
XMM2 x rkb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, minimum
XMM3 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMM4 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMM5 m rkb mn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
XMM6 mn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMM7 m rfk mp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMM8 mp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* register slave, open while ref is low
XMS1 mb rkb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, minimum
XMS2 mb rfk s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pass gate, minimum
XMS3 sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS4 sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XMS5 s rfk sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocked feedback, minimum
XMS6 sn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS7 s rkb sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMS8 sp sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output to the logic
XMO1 inwin sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a standard-cell input and its route
XMO2 inwin sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS

* wire loads
Cwref ref vss 1f
Cwfb fb vss 1f
Cwr2 r2 vss 0.5f
Cwf2 f2 vss 0.5f
Cwlateok lateok vss 0.5f
Cwearlyok earlyok vss 0.5f
Cwx x vss 0.5f
Cwrfk rfk vss 1f
Cwclrb clrb vss 1f
Cwm m vss 0.5f
Cwmb mb vss 0.5f
Cws s vss 0.5f
Cwinwin inwin vss 2f
.ends lynpll_lockwin
