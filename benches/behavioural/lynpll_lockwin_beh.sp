* lynpll_lockwin_beh
.subckt lynpll_lockwin_beh ref fb inwin vdd vss

* The bring-up loop has no logic that reads inwin, so the stand-in only loads ref and fb
* and holds inwin low.
Cref ref vss 2f
Cfb fb vss 2f
Rinwin inwin vss 10k
.ends lynpll_lockwin_beh

.subckt lynpll_lockwin ref fb inwin vdd vss
xbeh ref fb inwin vdd vss lynpll_lockwin_beh
.ends lynpll_lockwin
