* lynpll_lf_beh
.subckt lynpll_lf_beh vctrl vc1 vddr
R1 vctrl vc1 16k
C1 vc1 vddr 25p
C2 vctrl vddr 1.6p
.ends lynpll_lf_beh

.subckt lynpll_lf vctrl vc1 vddr vss
xbeh vctrl vc1 vddr lynpll_lf_beh
.ends lynpll_lf
