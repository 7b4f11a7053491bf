read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design trit_reg4
read_sdc $::env(SDC)
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} {
    read_spef $::env(SPEF)
}

# The data inputs are held at 1, the value whose release keeps the middle state, so that every path to
# R and S starts at we. A latch's skew is the window less the worst slack of its two data checks.
set_case_analysis 1 [get_ports {t0[*] t1[*]}]

set latches {}
foreach cell [get_cells -hierarchical *latch*] {
    lappend latches [get_full_name $cell]
}

set worst ""
foreach latch [lsort $latches] {
    set skew ""
    foreach pin {R S} {
        foreach path [find_timing_paths -to [get_pins $latch/$pin] -fall_to [get_pins $latch/$pin] -path_delay max] {
            set late [expr {$release_window - [get_property $path slack]}]
            if {$skew eq "" || $late > $skew} { set skew $late }
        }
    }
    if {$skew eq ""} {
        puts stderr "release_skew: no release path reaches $latch"
        exit 1
    }
    puts [format "release_skew %s %.1f ps (window %.0f ps)" $latch [expr {$skew * 1e3}] [expr {$release_window * 1e3}]]
    if {$worst eq "" || $skew > $worst} { set worst $skew }
}
puts [format "release_skew worst %.1f ps (window %.0f ps)" [expr {$worst * 1e3}] [expr {$release_window * 1e3}]]
exit [expr {$worst > $release_window}]
