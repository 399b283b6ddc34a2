* lynpll_cp_beh
.subckt lynpll_cp_beh up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd vss
+ rpreset=500

* code and switch states
Bcode code vss v = (v(i0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(i1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(i2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(i3,vss) > v(vdd,vss)/2 ? 8 : 0)
Rcode code vss 1meg
Bsink sink vss v = 0.5*(1 + tanh(20*(v(up,vss) - v(upb,vss))/v(vdd,vss)))
Bsource source vss v = 0.5*(1 + tanh(20*(v(dn,vss) - v(dnb,vss))/v(vdd,vss)))
Bhold hold vss v = v(preset,vss) > v(vdd,vss)/2 ? 1 : 0
Rsink sink vss 1meg
Rsource source vss 1meg
Rhold hold vss 1meg

* up sinks and dn sources Icp = 10 uA + 5 uA x code, each fading over its last 0.2 V
Bpump vctrl vss i = (1 - v(hold,vss))*(10u + 5u*v(code,vss))*(
+ v(sink,vss)*min(1, max(v(vctrl,vss), 0)/0.2)
+ - v(source,vss)*min(1, max(v(vdd,vss) - v(vctrl,vss), 0)/0.2))

* preset drives vctrl and vc1 to vbot, vmid or vtop
Bselect select vss v = v(psel1,vss) > v(vdd,vss)/2 ? v(vtop,vss) : (v(psel0,vss) > v(vdd,vss)/2 ? v(vmid,vss) : v(vbot,vss))
Rselect select vss 1meg
Bpreset vctrl vss i = v(hold,vss)*(v(vctrl,vss) - v(select,vss))/rpreset
Bpreset1 vc1 vss i = v(hold,vss)*(v(vc1,vss) - v(select,vss))/rpreset

* inputs
Cup up vss 3f
Cupb upb vss 3f
Cdn dn vss 3f
Cdnb dnb vss 3f
Rib ib vss 50k
.ends lynpll_cp_beh

.subckt lynpll_cp up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd vss
xbeh up upb dn dnb i0 i1 i2 i3 preset psel0 psel1 vbot vmid vtop ib vctrl vc1 vdd vss lynpll_cp_beh
.ends lynpll_cp
