* lynpll_ring_beh
.subckt lynpll_ring_beh en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss
+ fnom=750e6 fcentre=450e6 fstep=100e6 kvco=-200e6 vcentre=0.75 sharp=4

* band and frequency
Bband band vss v = (v(b0,vss) > v(vddr,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vddr,vss)/2 ? 2 : 0)
+ + (v(b2,vss) > v(vddr,vss)/2 ? 4 : 0)
Rband band vss 1meg
Bfreq freq vss v = v(en,vss) > v(vddr,vss)/2 ?
+ max(fcentre + fstep*v(band,vss) + kvco*(v(vctrl,vss) - vcentre), 50e6) : 0
Rfreq freq vss 1meg

* Integrate only the departure from fnom, in cycles, so that phi stays small and the solver's
* relative tolerance does not blur the phase. The current is held off in the operating point.
Bphase vss phi i = time > 0 ? 1e-9*(v(freq,vss) - fnom) : 0
Cphase phi vss 1n
Rphase phi vss 1e12

* eight phases, r(k+4) the complement of r(k)
Br0 r0 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 0/8))))
Br1 r1 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 1/8))))
Br2 r2 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 2/8))))
Br3 r3 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 3/8))))
Br4 r4 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 4/8))))
Br5 r5 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 5/8))))
Br6 r6 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 6/8))))
Br7 r7 vss v = v(vddr,vss)*0.5*(1 + tanh(sharp*sin(2*pi*(fnom*time + v(phi,vss) - 7/8))))

* input loads
Cen en vss 2f
Cvctrl vctrl vss 20f
Cvband vband vss 20f
.ends lynpll_ring_beh

.subckt lynpll_ring en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss
xbeh en vctrl vband b0 b1 b2 r0 r1 r2 r3 r4 r5 r6 r7 vddr vss lynpll_ring_beh
.ends lynpll_ring
