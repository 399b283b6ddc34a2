* lynpll_bias_beh
.subckt lynpll_bias_beh en ib vband vbot vmid vtop vdd vddr vss
+ dtop=0.735 dmid=0.967 dbot=1.198 dband=0.966 iref=5u

* window levels and band gate level as drops below vddr, every level at vdd while en is low
Bon on vss v = v(en,vss) > v(vdd,vss)/2 ? 1 : 0
Ron on vss 1meg
Bband vbandd vss v = v(on,vss) > 0.5 ? v(vddr,vss) - dband : v(vdd,vss)
Rband vbandd vband 1k
Bbot vbotd vss v = v(on,vss) > 0.5 ? v(vddr,vss) - dbot : v(vdd,vss)
Rbot vbotd vbot 1k
Bmid vmidd vss v = v(on,vss) > 0.5 ? v(vddr,vss) - dmid : v(vdd,vss)
Rmid vmidd vmid 1k
Btop vtopd vss v = v(on,vss) > 0.5 ? v(vddr,vss) - dtop : v(vdd,vss)
Rtop vtopd vtop 1k

* reference current into ib
Bib vdd ib i = v(on,vss)*iref
Cen en vss 2f
.ends lynpll_bias_beh

.subckt lynpll_bias en ib vband vbot vmid vtop vdd vddr vss
xbeh en ib vband vbot vmid vtop vdd vddr vss lynpll_bias_beh
.ends lynpll_bias
