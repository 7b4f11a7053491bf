namespace eval inlaycell {}

proc inlaycell::no_buffer {} {
  if {[llength [get_lib_cells -quiet -filter "is_buffer == 1" */*]] == 0} {
    return "the library has no buffer"
  }
  return ""
}

proc inlaycell::no_tree {} {
  foreach clock [all_clocks] {
    if {![get_property $clock is_virtual]} {
      return [inlaycell::no_buffer]
    }
  }
  return "the SDC has no clock with a source"
}

# Runs the command only when its check returns no reason to skip it.
proc inlaycell::guard {command check} {
  if {[info procs ::inlaycell::$command] ne ""} {
    return
  }
  rename ::$command ::inlaycell::$command
  proc ::$command {args} [string map [list @command $command @check $check] {
    set reason [@check]
    if {$reason eq ""} {
      return [uplevel 1 [list inlaycell::@command {*}$args]]
    }
    puts "\[WARNING\] @command skipped: $reason"
  }]
}

# RESIZER AND CTS WITHOUT A BUFFER
# repair_design and repair_timing stop on RSZ-0022 and clock_tree_synthesis on RSZ-0110 while the Liberty
# holds no buffer, in floorplan, resize, CTS and global route alike. They are skipped until the library
# has one, and CTS is also skipped while the SDC has only virtual clocks.
inlaycell::guard repair_design inlaycell::no_buffer
inlaycell::guard repair_timing inlaycell::no_buffer
inlaycell::guard clock_tree_synthesis inlaycell::no_tree
