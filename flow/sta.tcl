# Timing (STA_MODE timing) and power (STA_MODE power) of the routed lynpll_ctrl, run by
# flow/run_flow.py, which reads the `figure NAME = VALUE` lines. Environment: ODB, SDC, RCX_RULES,
# SLOW_LIB, FAST_LIB, TT_LIB, REPORT_DIR; for power also FB_LOCK_PERIOD, Q4_LOCK_PERIOD (ns) and
# DATA_ACTIVITY.
set mode $::env(STA_MODE)
set out $::env(REPORT_DIR)

read_db $::env(ODB)
if { $mode == "timing" } {
  define_corners slow fast
  read_liberty -corner slow $::env(SLOW_LIB)
  read_liberty -corner fast $::env(FAST_LIB)
} else {
  read_liberty $::env(TT_LIB)
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed wires (one extraction corner, the platform's rules)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $out/lynpll_ctrl_$mode.spef
write_spef $spef
read_spef $spef

if { $mode == "timing" } {
  foreach corner {slow fast} {
    puts "figure setup_slack_${corner}_ns = [sta::worst_slack -max -scene $corner]"
    puts "figure hold_slack_${corner}_ns = [sta::worst_slack -min -scene $corner]"
    report_checks -scenes $corner -path_delay max -group_path_count 3 -sort_by_slack -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $out/setup_$corner.rpt
    report_checks -scenes $corner -path_delay min -group_path_count 3 -sort_by_slack -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $out/hold_$corner.rpt
  }
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
  check_setup -verbose > $out/check_setup.rpt

  # Cells without the physical-only ones (fill, tap, decap), and the areas
  set block [ord::get_db_block]
  set cells 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master isFiller] || [$master isEndCap] } { continue }
    set name [$master getName]
    if { [string match *tapvpwrvgnd* $name] || [string match *decap* $name] || [string match *fill* $name] } {
      continue
    }
    incr cells
  }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  set core [$block getCoreArea]
  set die [$block getDieArea]
  puts "figure std_cells = $cells"
  puts "figure core_area_um2 = [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
  puts "figure die_area_um2 = [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
} else {
  # The clocks as they run in lock at 750 MHz: ref at 50 MHz as constrained, fb = fvco/15 and
  # q4 = fvco/4 in place of the band search's fastest that the SDC times.
  create_clock -name fb -period $::env(FB_LOCK_PERIOD) [get_ports fb]
  create_clock -name q4 -period $::env(Q4_LOCK_PERIOD) [get_ports q4]
  set_propagated_clock [all_clocks]
  # Data: every net that is not a clock (inputs, register outputs and the logic between) toggles
  # on DATA_ACTIVITY of the reference cycles. In lock most registers hold, so this is an upper
  # reckoning; the floor with no data switching at all is printed too.
  set_power_activity -global -activity $::env(DATA_ACTIVITY) -clock [get_clocks ref_clk]
  set_power_activity -input -activity $::env(DATA_ACTIVITY) -clock [get_clocks ref_clk]
  report_power -digits 6 > $out/power_tt.rpt
  puts "figure power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
  set_power_activity -global -activity 0 -clock [get_clocks ref_clk]
  set_power_activity -input -activity 0 -clock [get_clocks ref_clk]
  report_power -digits 6 > $out/power_tt_clocks_only.rpt
  puts "figure power_clocks_only_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
}
