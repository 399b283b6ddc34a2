# Timing constraints of lynpll_ctrl (doc/flow.md). Times in ns, loads in pF.
current_design lynpll_ctrl

# ---- Clocks ----
# ref_clk: the 50 MHz reference, the logic's own clock.
set ref_period 20.0
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# q4 = fvco/4 while a count runs (rstb released with p = 0). The fastest that a count sees is band 7
# preset to vbot at the fast corner: model/fits/ff_n40C_1v89.json gives 1268.8 MHz there
# (Params.freq(7, vbot)), so q4 = 317.2 MHz (3.15 ns). Timed at 2.8 ns (357 MHz, 12% above);
# flow/run_flow.py checks this period against the fit on every run.
set q4_period 2.8
create_clock -name q4 -period $q4_period [get_ports q4]

# fb = fvco/N; the band search runs at N = 8, so its fastest is 158.6 MHz (6.31 ns) on the same
# fit (in lock it is 50 MHz). Timed at 5.6 ns (179 MHz, 12% above).
set fb_period 5.6
create_clock -name fb -period $fb_period [get_ports fb]

set_clock_uncertainty 0.1 [all_clocks]

# ---- Crossings ----
# fb and q4 come from the ring and have no phase relation to ref_clk or, as far as the logic is
# concerned, to each other: no path exists between fb and q4, and the only paths from either to
# ref_clk are the Gray buses of lynpll_edgecount (gray -> meta). A Gray count stays coherent in the
# destination as long as its bits' delays differ by less than one period of the counted clock,
# so each bus is bounded by one source period, clock latency excluded (the skew between bits then
# stays under that period), and its hold check is cut (the two flip-flops take any arrival).
# These bounds take the place of set_clock_groups -asynchronous between ref_clk and fb/q4, which
# would cut the buses altogether and leave them unbounded; fb and q4 are grouped apart below.
set_max_delay $q4_period -ignore_clock_latency \
    -from [get_clocks q4] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks q4] -to [get_clocks ref_clk]
set_max_delay $fb_period -ignore_clock_latency \
    -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
# Nothing runs from ref_clk into the fb or q4 domains but count_open (clock gates, below) and the
# asynchronous reset, whose release lands on any fb or q4 edge: each counter counts on from
# wherever it starts, and ref_clk only takes differences of its counts, so that release needs no
# timing.
set_false_path -from [get_ports rst_n] -to [get_clocks {fb q4}]
# fb and q4 share no path; they are grouped apart so that none is ever timed between them.
set_clock_groups -asynchronous -group [get_clocks fb] -group [get_clocks q4]

# ---- Clock gates ----
# Each gate is the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1), whose Liberty setup
# and hold arcs on GATE against CLK are the clock-gating checks. u_q4_gate takes count_open from
# a register on ref_clk, which bears no phase relation to q4, but count_open moves only while
# rstb holds the divider and q4 low: it rises a reference cycle or more before rstb rises and
# falls a cycle or more after rstb falls. That path is bounded by one reference period, clock
# latency excluded, and held from its own launching edge, in place of a check between unrelated
# edges of ref_clk and q4. The exceptions name that register (the driver of count_open) and that
# GATE pin alone.
set count_open_reg [get_cells -of_objects [get_pins -of_objects [get_nets count_open] -filter "direction == output"]]
set q4_gate_enable [get_pins {u_q4_gate.u_cell/GATE}]
if { [llength $count_open_reg] != 1 || [llength $q4_gate_enable] != 1 } {
  error "lynpll_ctrl.sdc: no count_open register or no GATE pin of u_q4_gate's cell in the netlist"
}
set_max_delay $ref_period -ignore_clock_latency -from $count_open_reg -to $q4_gate_enable
set_min_delay 0.0 -ignore_clock_latency -from $count_open_reg -to $q4_gate_enable

# ---- Ports ----
# The register bus (addr, wdata, we) comes from a host on ref_clk: launched at least 0.5 ns
# and at most 4 ns (a fifth of the period) after the edge. rdata is read combinationally from
# addr and must be there 4 ns before the host's next edge.
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref_clk -max 4.0 $bus_inputs
set_input_delay -clock ref_clk -min 0.5 $bus_inputs
# rst_n: asynchronous assertion, release aligned to ref_clk by the host like the bus.
set_input_delay -clock ref_clk -max 4.0 [get_ports rst_n]
set_input_delay -clock ref_clk -min 0.5 [get_ports rst_n]
# inwin: the lock window's flag, settled by half a reference period after the edge that made
# it; lynpll_lockdet takes it through two flip-flops on ref_clk.
set_input_delay -clock ref_clk -max 10.0 [get_ports inwin]
set_input_delay -clock ref_clk -min 0.5 [get_ports inwin]

# Outputs: every one is registered on ref_clk apart from rdata. The analog controls (enables,
# band, psel, p, icp, preset, pfd_rst, rstb) and the status flags must settle within a fifth
# of the period, so that the releases stay next to the ref edge; no hold at the receivers.
set all_outs [all_outputs]
set_output_delay -clock ref_clk -max 4.0 $all_outs
set_output_delay -clock ref_clk -min 0.0 $all_outs
# Inputs driven like a small buffer, outputs into 10 fF of wire and gates.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $all_outs

# ---- Derate ----
# 5% on cell and wire delays, early and late, at every corner.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
