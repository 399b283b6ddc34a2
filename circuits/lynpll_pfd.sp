* lynpll_pfd

.subckt lynpll_pfd_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four times the minimum, so that the widths of up and dn match within 4 ps at 1 sigma
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges
.ends lynpll_pfd_inv

.subckt lynpll_pfd_nand2 a b y vdd vss
XMNA y a na vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two at twice the inverter
XMNB na b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stack of two at twice the inverter
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
.ends lynpll_pfd_nand2

.subckt lynpll_pfd_nand3 a b c y vdd vss
XMNA y a na vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of three at three times the inverter
XMNB na b nb vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of three at three times the inverter
XMNC nb c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stack of three at three times the inverter
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
.ends lynpll_pfd_nand3

.subckt lynpll_pfd_nand4 a b c d y vdd vss
XMNA y a na vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of four at four times the inverter
XMNB na b nb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of four at four times the inverter
XMNC nb c nc vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of four at four times the inverter
XMND nc d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of four at four times the inverter
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
XMPD y d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter PMOS
.ends lynpll_pfd_nand4

.subckt lynpll_pfd_nor2 a b y vdd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter NMOS
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter NMOS
XMPA pa a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of two at twice the inverter
XMPB y b pa vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ stack of two at twice the inverter
.ends lynpll_pfd_nor2

* complementary outputs
* The pass gate matches the inverter's delay at a light node, and two equal drivers follow, so
* that both steering gates of a pair get full-swing edges. A pass gate driving the steering gate
* directly left the vctrl-side PMOS switch half off.
.subckt lynpll_pfd_outn a y yb vdd vss
XMNI p a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one output inverter
XMPI p a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS for equal edges
XMTN q vdd a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the inverter, same delay into the same load
XMTP q vss a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter, same delay into the same load
XMNY y q vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NMOS steering gates with full-swing edges
XMPY y q vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for equal edges
XMNB yb p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the y driver
XMPB yb p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the y driver
Cwp p vss 2f
Cwq q vss 2f
.ends lynpll_pfd_outn

.subckt lynpll_pfd_outp a y yb vdd vss
XMNI p a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives one output inverter of the PMOS side
XMPI p a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS for equal edges
XMTN q vdd a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the inverter, same delay into the same load
XMTP q vss a vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the inverter, same delay into the same load
XMNY y q vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives the larger PMOS steering gates with full-swing edges
XMPY y q vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the NMOS for equal edges
XMNB yb p vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the y driver
XMPB yb p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches the y driver
Cwp p vss 2f
Cwq q vss 2f
.ends lynpll_pfd_outp

.subckt lynpll_pfd ref fb rst up upb dn dnb vdd vss

* input inverters
xiref ref refb vdd vss lynpll_pfd_inv
xifb fb fbb vdd vss lynpll_pfd_inv

* reference state
xra1 refb upn g1r vdd vss lynpll_pfd_nand2
xra2 g1r g3r g2r vdd vss lynpll_pfd_nand2
xra3 g2r rstd g3r vdd vss lynpll_pfd_nand2
xra4 g1r g2r rstd upn vdd vss lynpll_pfd_nand3

* feedback state
xfa1 fbb dnn g1f vdd vss lynpll_pfd_nand2
xfa2 g1f g3f g2f vdd vss lynpll_pfd_nand2
xfa3 g2f rstd g3f vdd vss lynpll_pfd_nand2
xfa4 g1f g2f rstd dnn vdd vss lynpll_pfd_nand3

* reset path
* The loop of nand4, inverter, nor2 and nand3 is itself the reset delay. It gives
* 190 to 310 ps of overlap over the corners with the devices at four times their first size,
* above the 150 ps that the dead zone needs, so no extra delay stage is needed.
xclr g1r g2r g1f g2f clr vdd vss lynpll_pfd_nand4
xclrb clr clrb vdd vss lynpll_pfd_inv
xrst clrb rst rstd vdd vss lynpll_pfd_nor2

* outputs
xoup upn up upb vdd vss lynpll_pfd_outn
xodn dnn dn dnb vdd vss lynpll_pfd_outp

* wire loads
Cwrefb refb vss 2f
Cwfbb fbb vss 2f
Cwg1r g1r vss 2f
Cwg2r g2r vss 2f
Cwg3r g3r vss 2f
Cwupn upn vss 2f
Cwg1f g1f vss 2f
Cwg2f g2f vss 2f
Cwg3f g3f vss 2f
Cwdnn dnn vss 2f
Cwclr clr vss 2f
Cwclrb clrb vss 2f
Cwrstd rstd vss 2f
.ends lynpll_pfd
