* lynpll_bias_beh
.subckt lynpll_bias_beh en ib vband vbot vmid vtop vdd vss
+ vlow=0.45 vhigh=1.05 vgate=0.6 iref=5u

* window levels and band gate bias, off while en is low
Bon on vss v = v(en,vss) > v(vdd,vss)/2 ? 1 : 0
Ron on vss 1meg
Bband vbandd vss v = v(on,vss)*vgate + (1 - v(on,vss))*v(vdd,vss)
Rband vbandd vband 1k
Bbot vbotd vss v = v(on,vss)*vlow
Rbot vbotd vbot 1k
Bmid vmidd vss v = v(on,vss)*(vlow + vhigh)/2
Rmid vmidd vmid 1k
Btop vtopd vss v = v(on,vss)*vhigh
Rtop vtopd vtop 1k

* reference current into ib
Bib vdd ib i = v(on,vss)*iref
Cen en vss 2f
.ends lynpll_bias_beh

.subckt lynpll_bias en ib vband vbot vmid vtop vdd vddr vss
xbeh en ib vband vbot vmid vtop vdd vss lynpll_bias_beh
.ends lynpll_bias
