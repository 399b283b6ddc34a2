* lynpll_lf

.subckt lynpll_lf vctrl vc1 vddr vss

* zero resistor
XR1 vctrl vc1 vss sky130_fd_pr__res_high_po w=1.41 l=68.3 $ 16.0 kOhm at tt, at a drawn width of the kit (18.9 kOhm at ss 105 C, 13.4 kOhm at ff -40 C)

* integrating capacitor, sixteen units of 1.562 pF
XC1a vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1b vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1c vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1d vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1e vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1f vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1g vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1h vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1i vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1j vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1k vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1l vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1m vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1n vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1o vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF
XC1p vc1 vddr sky130_fd_pr__cap_mim_m3_1 w=27.8 l=27.8 $ 2 fF/um2 over 27.95 um squared, 16 give 25.0 pF

* ripple capacitor
XC2 vctrl vddr sky130_fd_pr__cap_mim_m3_1 w=28.13 l=28.13 $ 2 fF/um2 over 28.28 um squared gives 1.60 pF

.ends lynpll_lf
