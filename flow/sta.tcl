# Timing, netlist and power of the routed lynpll_ctrl
set mode $::env(STA_MODE)
set out $::env(REPORT_DIR)

read_db $::env(ODB)

# Write the netlist for the activity simulation. Fill and tap cells have no Liberty model and
# are written as empty instances, which the kit's Verilog models define.
if { $mode == "netlist" } {
  write_verilog $::env(NETLIST)
  set block [ord::get_db_block]
  puts "figure netlist_cells = [llength [$block getInsts]]"
  exit
}

if { $mode == "timing" } {
  define_corners slow fast
  read_liberty -corner slow $::env(SLOW_LIB)
  read_liberty -corner fast $::env(FAST_LIB)
} else {
  read_liberty $::env(TT_LIB)
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires (one extraction corner, the platform's rules)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set session $mode
if { $mode == "power" } {
  set session power_$::env(POWER_WINDOW)
}
set spef $out/lynpll_ctrl_$session.spef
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

  # Find the setup and hold checks of each clock gate's GATE pin against its own CLK pin
  set block [ord::get_db_block]
  set gates {}
  foreach inst [$block getInsts] {
    if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
      lappend gates [$inst getName]
    }
  }
  puts "figure clock_gates = [llength $gates]"
  set enables {}
  foreach gate $gates {
    lappend enables [get_pins $gate/GATE]
  }
  foreach corner {slow fast} {
    foreach {kind delay} {setup max hold min} {
      set found 0
      set worst ""
      foreach gate $gates {
        set ends [find_timing_paths -scenes $corner -path_delay $delay -to [get_pins $gate/GATE] \
                    -group_path_count 1 -endpoint_path_count 1]
        set checked 0
        foreach end $ends {
          set clock_pin [get_property $end endpoint_clock_pin]
          if { [get_full_name [get_property $end endpoint]] != "$gate/GATE" || $clock_pin == ""
               || [get_full_name $clock_pin] != "$gate/CLK" } {
            continue
          }
          set slack [get_property $end slack]
          if { $worst == "" || $slack < $worst } { set worst $slack }
          set checked 1
        }
        if { $checked } {
          incr found
        } else {
          puts "no gating check: $gate $kind $corner"
        }
      }
      puts "figure gating_checks_${kind}_${corner} = $found"
      if { $worst != "" } {
        puts "figure gating_${kind}_${corner}_ns = $worst"
      }
      if { [llength $enables] > 0 } {
        report_checks -scenes $corner -path_delay $delay -to $enables -group_path_count 100 -endpoint_path_count 1 \
          -sort_by_slack -format full_clock_expanded -digits 3 > $out/gating_${kind}_$corner.rpt
      }
    }
  }
  report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
  check_setup -verbose > $out/check_setup.rpt

  # Count the cells without the physical-only ones (fill, tap, decap), and the areas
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
  exit
}

# Redefine each clock at the mean period that the simulation gave it over the window. OpenSTA
# prices the pins of a clock's ungated tree (port to buffers, gates and sinks) from the clock's
# definition and ignores the VCD there, and q4 barely runs in lock.
create_clock -name ref_clk -period $::env(REF_SIM_PERIOD) [get_ports ref_clk]
create_clock -name fb -period $::env(FB_SIM_PERIOD) [get_ports fb]
create_clock -name q4 -period $::env(Q4_SIM_PERIOD) [get_ports q4]
set_propagated_clock [all_clocks]
read_vcd -scope $::env(VCD_SCOPE) $::env(VCD)

report_power -digits 6 > $out/power_$::env(POWER_WINDOW)_tt.rpt
puts "figure power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"

# Count the pins whose activity came from the simulation
proc origin { object } {
  return [lindex [get_property $object activity] 2]
}
proc simulated { origin } {
  return [expr { $origin == "vcd" || $origin == "clock" }]
}

set pins 0
set pins_vcd 0
set pins_clock 0
set others {}
foreach pin [get_pins -hierarchical *] {
  if { [lsearch -exact {input output} [get_property $pin direction]] < 0 } { continue }
  incr pins
  set from [origin $pin]
  if { $from == "vcd" } {
    incr pins_vcd
  } elseif { $from == "clock" } {
    incr pins_clock
  } else {
    lappend others "[get_full_name $pin] $from"
  }
}
puts "figure pins = $pins"
puts "figure pins_simulated = [expr {$pins_vcd + $pins_clock}]"
puts "figure pins_clock = $pins_clock"
foreach line [lrange $others 0 19] {
  puts "not from the simulation: $line"
}

# Judge a net by its driver, or by its first load where a port drives it, and a register by
# every pin
set nets 0
set nets_simulated 0
foreach net [get_nets *] {
  set pins_on [get_pins -quiet -of_objects $net -filter "direction == output"]
  if { [llength $pins_on] == 0 } {
    set pins_on [get_pins -quiet -of_objects $net -filter "direction == input"]
  }
  if { [llength $pins_on] == 0 } { continue }
  incr nets
  if { [simulated [origin [lindex $pins_on 0]]] } { incr nets_simulated }
}
puts "figure nets = $nets"
puts "figure nets_simulated = $nets_simulated"

set registers 0
set registers_simulated 0
foreach register [all_registers -cells] {
  incr registers
  set all 1
  foreach pin [get_pins -of_objects $register] {
    if { [lsearch -exact {input output} [get_property $pin direction]] < 0 } { continue }
    if { ![simulated [origin $pin]] } { set all 0 }
  }
  incr registers_simulated $all
}
puts "figure registers = $registers"
puts "figure registers_simulated = $registers_simulated"
