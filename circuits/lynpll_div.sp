* lynpll_div

* clock input stage, the whole load on clk; the chain runs on clk's falling edge
.subckt lynpll_div_clkin in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the first cell's clock net, about 15 fF
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal rise and fall on the clock net
Cwout out vss 2f
.ends lynpll_div_clkin

* TSPC flip-flop, rstb low clears q
.subckt lynpll_div_dff d clk rstb q vdd vss
XM1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, twice the single PMOS
XM2 n1 clk a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM1
XM3 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, n1 drives one gate
XM4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ precharge, 1.5 times the NMOS as in the sizing sweep
XM5 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the single NMOS
XM6 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM5
XM7 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as XM4
XM8 qb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds qb high in reset
XM9 qb clk c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, three times the single NMOS
XM10 c n2 e vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM9
XM11 e rstb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM9, opens the stack in reset
XM12 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next cell's clock and the gate logic
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 1.5 times the NMOS, as the flip-flop's PMOS
Cwn1 n1 vss 0.5f
Cwn2 n2 vss 0.5f
Cwqb qb vss 0.5f
.ends lynpll_div_dff

* TSPC flip-flop, rs high sets q
.subckt lynpll_div_dffs d clk rs q vdd vss
XM1 a d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as in lynpll_div_dff
XM2 n1 clk a vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM1
XM3 n1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, n1 drives one gate
XM4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ precharge, as in lynpll_div_dff
XM5 n2 n1 b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, twice the single NMOS
XM6 b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM5
XM7 qb n2 f vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ two in series, twice the clear-type pull-up
XM8 f rs vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM7, opens the pull-up while setting
XM9 qb clk c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, the same strength as the clear type's three at 1.26
XM10 c n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM9
XM11 qb rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, only holds qb low while setting
XM12 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as in lynpll_div_dff
XM13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as in lynpll_div_dff
Cwn1 n1 vss 0.5f
Cwn2 n2 vss 0.5f
Cwqb qb vss 0.5f
.ends lynpll_div_dffs

* 2/3 cell, d1 = not(q1 or q2 and mc), d2 = q1; mc high in state q2 adds one clock cycle
* Reset holds q1 low and q2 high, the state in which fb has just risen.
.subckt lynpll_div_cell clk mc rstb rs q1 q2 vdd vss
XM1 x q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ AOI21, two PMOS in series at twice the single PMOS
XM2 d1 q2 x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM1
XM3 d1 mc x vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ parallel with XM2
XM4 d1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single NMOS, minimum
XM5 d1 q2 y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two NMOS in series at twice minimum
XM6 y mc vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM5
Cwd1 d1 vss 0.5f
xf1 d1 clk rstb q1 vdd vss lynpll_div_dff
xf2 q1 clk rs q2 vdd vss lynpll_div_dffs
Cwq1 q1 vss 1f
Cwq2 q2 vss 1f
.ends lynpll_div_cell

.subckt lynpll_div clk p0 p1 p2 rstb fb q4 vdd vss

* p0 to p2 are not registered. Each cell reads its bit on the falling clk edge
* that ends its q2 state, once in every division cycle, so change p only while
* rstb is low. A value set in reset holds from the first cycle after release.
* Reset leaves the chain in the state just after an fb rising edge, so fb is
* high while rstb is low and falls with the first falling clk edges after release.
* Note that rstb falling sets fb high at once, which is an fb rising edge.

* rstb asserts at once and is released on a rising clk edge by xsync. A TSPC
* output stage evaluates when its reset opens while its clock is high, so a release
* straight from rstb in the second half of the clk cycle acted as an extra edge and
* cut the first division cycle short by one.
* The first rising edge of fb comes on the Nth falling clk edge (N = 8 + p) after
* the rising clk edge that releases the chain. That is the Nth falling edge after
* rstb rises while clk is low and the (N+1)th when clk is high, one whole division
* cycle, so a release just after a ref edge puts the first fb edge next to the
* following ref edge. rstb rising close after a rising clk edge (up to about 60 ps
* at tt) may be taken on that edge or the next.

* clock buffer
xin clk ck vdd vss lynpll_div_clkin
XM31 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the chain's clock
XM32 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* reset input buffer
XM1 rn rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the reset line
XM2 rn rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XM33 rp rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives the sampler and one NAND input
XM34 rp rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* release sampled on rising clk
xsync rp ckb vdd rsync vdd vss lynpll_div_dff

* rb = not(rp and rsync), high while the chain is held
XM35 rb rp g6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, as a 1 um inverter for XM3, XM4 and the three set flip-flops
XM36 g6 rsync vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series with XM35
XM37 rb rp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the PMOS of a 1 um inverter
XM38 rb rsync vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM37
XM3 rsi rb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the three clear flip-flops' reset gates
XM4 rsi rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS
Cwckb ckb vss 1f
Cwrn rn vss 0.5f
Cwrp rp vss 1f
Cwrsync rsync vss 1f
Cwg6 g6 vss 0.5f
Cwrsi rsi vss 3f
Cwrb rb vss 3f

* modulus chain
xc0 ck mc0 rsi rb o0 s0 vdd vss lynpll_div_cell
xc1 o0 mc1 rsi rb o1 s1 vdd vss lynpll_div_cell
xc2 o1 p2 rsi rb o2 s2 vdd vss lynpll_div_cell

* modulus enables, mc0 = p0 s1 s2 and mc1 = p1 s2
XM5 m0b p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND3 pull-ups, minimum
XM6 m0b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM7 m0b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM8 m0b p0 g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three NMOS in series, twice minimum
XM9 g1 s1 g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM8
XM10 g2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM8
XM11 mc0 m0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one AOI input load
XM12 mc0 m0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XM13 m1b p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND2 pull-ups, minimum
XM14 m1b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM15 m1b p1 g3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two NMOS in series, twice minimum
XM16 g3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with XM15
XM17 mc1 m1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one AOI input load
XM18 mc1 m1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS

* feedback output, fb = s0 s1 s2, rising on the first cell's q2
XM19 fbb s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND3, s0 sets the edge
XM20 fbb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM21 fbb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XM22 fbb s0 g4 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, s0 nearest the output for the fastest fall
XM23 g4 s1 g5 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM22
XM24 g5 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with XM22
XM25 fb fbb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the detector's NAND input and wire
XM26 fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for a fast rising edge

* q4 output buffer
XM27 q4b o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the second cell's output
XM28 q4b o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XM29 q4 q4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the counter's clock pin and wire
XM30 q4 q4b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the NMOS

Cwm0 mc0 vss 1f
Cwm1 mc1 vss 1f
Cwo0 o0 vss 2f
Cwo1 o1 vss 2f
Cwfbb fbb vss 1f
Cwq4b q4b vss 1f
.ends lynpll_div
