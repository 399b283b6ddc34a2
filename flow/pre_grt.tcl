# Before global routing: pad the tie cells as before each legalisation, and derate met1 and met2
# further than the platform does, so that global routing spreads onto met3 and met4 rather than
# crowding the cells' pin layers
source [file join [file dirname [info script]] pad_conb.tcl]
set_global_routing_layer_adjustment met1 0.5
set_global_routing_layer_adjustment met2 0.4
