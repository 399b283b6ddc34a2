* lynpll_div_beh
.subckt lynpll_div_beh clk p0 p1 p2 rstb fb q4 vdd vss

* inputs as fractions of the supply
Bclk clkn 0 v = v(clk,vss)/v(vdd,vss)
Bp0 p0n 0 v = v(p0,vss)/v(vdd,vss)
Bp1 p1n 0 v = v(p1,vss)/v(vdd,vss)
Bp2 p2n 0 v = v(p2,vss)/v(vdd,vss)
Brstb rstbn 0 v = v(rstb,vss)/v(vdd,vss)
Cclk clk vss 4f
Arx [clkn p0n p1n p2n rstbn] [dclk dp0 dp1 dp2 drstb] rx
.model rx adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p

* Count 0 to 7 + p and wrap. Reset sets the count to 15, which lies outside the cycle and steps
* to 1, so the first fb rising edge comes on the Nth clock edge after release, as in a divider
* that passes one whole count first.
Ahold drstb dhold hold
.model hold d_inverter rise_delay=1p fall_delay=1p
Azero dzero zero
.model zero d_pulldown load=0
An0 [dq0 dq1 dq2 dq3 dp0 dp1 dp2] dn0 lut0
An1 [dq0 dq1 dq2 dq3 dp0 dp1 dp2] dn1 lut1
An2 [dq0 dq1 dq2 dq3 dp0 dp1 dp2] dn2 lut2
An3 [dq0 dq1 dq2 dq3 dp0 dp1 dp2] dn3 lut3
.model lut0 d_lut rise_delay=1p fall_delay=1p input_load=0
+ table_values="10101010000000011010101000000001101010101000000110101010100000011010101010100001101010101010000110101010101010011010101010101001"
.model lut1 d_lut rise_delay=1p fall_delay=1p input_load=0
+ table_values="01100110000000000110011000000000011001100000000001100110010000000110011001100000011001100110000001100110011000000110011001100100"
.model lut2 d_lut rise_delay=1p fall_delay=1p input_load=0
+ table_values="00011110000000000001111000000000000111100000000000011110000000000001111000000000000111100001000000011110000110000001111000011100"
.model lut3 d_lut rise_delay=1p fall_delay=1p input_load=0
+ table_values="00000000000000000000000100000000000000011000000000000001110000000000000111100000000000011111000000000001111110000000000111111100"
Aq0 dn0 dclk dhold dzero dq0 nq0 count
Aq1 dn1 dclk dhold dzero dq1 nq1 count
Aq2 dn2 dclk dhold dzero dq2 nq2 count
Aq3 dn3 dclk dhold dzero dq3 nq3 count
.model count d_dff clk_delay=100p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p

* fb high for count 0, q4 the count's second bit
Afb [dq0 dq1 dq2 dq3] dfb lutfb
.model lutfb d_lut rise_delay=1p fall_delay=1p input_load=0 table_values="1000000000000000"

* outputs with 50 ps edges
Atx [dfb dq1] [fbn q4n] tx
.model tx dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
Bfb fbd vss v = v(fbn)*v(vdd,vss)
Rfb fbd fb 100
Bq4 q4d vss v = v(q4n)*v(vdd,vss)
Rq4 q4d q4 100
.ends lynpll_div_beh

.subckt lynpll_div_clkin_beh in out vdd vss
Cin in vss 4f
Rout out vss 1meg
.ends lynpll_div_clkin_beh

.subckt lynpll_div clk p0 p1 p2 rstb fb q4 vdd vss
xbeh clk p0 p1 p2 rstb fb q4 vdd vss lynpll_div_beh
.ends lynpll_div

.subckt lynpll_div_clkin in out vdd vss
xbeh in out vdd vss lynpll_div_clkin_beh
.ends lynpll_div_clkin
