* lynpll_obuf
.subckt lynpll_obuf inp inn out vdd vss

* input pair with resistor loads
* The pair compares r(k) with r(k+4), so each edge is timed by their crossing and not by a
* single-ended threshold on the ring's slow rise. Resistor loads keep current mirrors, whose
* mismatch the slow mirror edge turned into duty error, out of the signal path.
XT t vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate on vss, 32 uA at tt (26 to 40 uA over the corners) with no bias line
XPA oa inn t vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 11.4 mV sigma, and the ring runs within 0.4% of its speed with the inverter buffer
XPB ob inp t vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 nf=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ same as XPA
XRA oa vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ 46 kOhm, oa rises to 1.48 V at tt and 1.39 V at ss, which turns XM2 off
XRB ob vss vss sky130_fd_pr__res_high_po w=0.35 l=45 $ same as XRA

* restoring inverters
XM1 a1 oa vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, 15 mV sigma where nfet_01v8 of this size gives 24 mV
XM2 a1 oa vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ threshold inside the swing of oa
XM3 b1 ob vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XM1
XM4 b1 ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as XM2

* first latch
XM5 a1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of XM1, pulls the slow side along without holding the fast one
XM6 a1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ about half of XM2
XM7 b1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XM5
XM8 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as XM6

* second stage and its latch
* Each edge of a1 is made by one fast and one slow side, through a PMOS one way and an NMOS the
* other, so its duty moves with the PMOS to NMOS ratio over the corners. A second latched pair
* driven by a1 and b1 takes that out.
XN1 a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, its inputs are full swing
XP1 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS
XN2 b2 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XN1
XP2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XP1
XN3 a2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as strong as XN1
XP3 a2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as strong as XP1
XN4 b2 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XN3
XP4 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XP3

* output from a2, equal gate load on b2
XM9 c a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ fan-out of about three into the output stage
XM10 c a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal rise and fall at c
XM11 vss b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ copies the gate of XM9 onto b2, with no current of its own
XM12 vdd b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copies the gate of XM10 onto b2
XM13 out c vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ 50 fF and a divider input, 135 ps fall (10 to 90%) at tt
XM14 out c vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 165 ps rise at tt

* wire loads
Cwt t vss 1f
Cwoa oa vss 1f
Cwob ob vss 1f
Cwa1 a1 vss 1f
Cwb1 b1 vss 1f
Cwa2 a2 vss 1f
Cwb2 b2 vss 1f
Cwc c vss 1f
.ends lynpll_obuf
