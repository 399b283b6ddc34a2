* lynpll_pfd_beh
.subckt lynpll_pfd_beh ref fb rst up upb dn dnb vdd vss

* inputs as fractions of the supply
Bref refn 0 v = v(ref,vss)/v(vdd,vss)
Bfb fbn 0 v = v(fb,vss)/v(vdd,vss)
Brst rstn 0 v = v(rst,vss)/v(vdd,vss)
Cref ref vss 3f
Cfb fb vss 3f
Arx [refn fbn rstn] [dref dfb drst] rx
.model rx adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* tri-state detector with a 200 ps reset path
Aone done one
.model one d_pullup load=0
Azero dzero zero
.model zero d_pulldown load=0
Aup done dref dzero dclear dup dupb flop
Adn done dfb dzero dclear ddn ddnb flop
.model flop d_dff clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p
Aboth [dup ddn] dboth both
.model both d_and rise_delay=170p fall_delay=20p input_load=0
Aclear [dboth drst] dclear clear
.model clear d_or rise_delay=1p fall_delay=1p input_load=0

* outputs with 50 ps edges
Atx [dup dupb ddn ddnb] [upn upbn dnn dnbn] tx
.model tx dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
Bup up vss v = v(upn)*v(vdd,vss)
Bupb upb vss v = v(upbn)*v(vdd,vss)
Bdn dn vss v = v(dnn)*v(vdd,vss)
Bdnb dnb vss v = v(dnbn)*v(vdd,vss)
.ends lynpll_pfd_beh

.subckt lynpll_pfd ref fb rst up upb dn dnb vdd vss
xbeh ref fb rst up upb dn dnb vdd vss lynpll_pfd_beh
.ends lynpll_pfd
