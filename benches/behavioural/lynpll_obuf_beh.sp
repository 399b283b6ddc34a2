* lynpll_obuf_beh
.subckt lynpll_obuf_beh inp inn out vdd vss
Bout outd vss v = v(vdd,vss)*0.5*(1 + tanh(8*(v(inp,vss) - v(inn,vss))/v(vdd,vss)))
Rout outd out 200
Cinp inp vss 3f
Cinn inn vss 3f
.ends lynpll_obuf_beh

.subckt lynpll_obuf inp inn out vdd vss
xbeh inp inn out vdd vss lynpll_obuf_beh
.ends lynpll_obuf
