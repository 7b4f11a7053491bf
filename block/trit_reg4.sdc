# INPUTS
# trit_reg4 has no clock. A virtual clock times the inputs so that OpenSTA propagates arrivals to each
# latch's R and S, where set_data_check bounds their release skew. The outputs hold a stored value and
# have no required time.
create_clock -name write -period 20
set_input_delay 0 -clock write [all_inputs]
set_input_transition 0.3294 [all_inputs]

# RELEASE SKEW
# R and S of a latch released from 11 must fall within the window that char measures (the least over tt
# and ss, the state written before R=S=1 and either input last), or the latch leaves the middle state.
# Each is checked as the later of the two against the other's earliest fall. A setup check is taken at
# the same edge, where OpenSTA takes a hold check a period apart, so the negative setup values bound both
# orders.
set release_window 0.680
foreach latch [get_cells -hierarchical *latch*] {
    set r [get_pins -of_objects $latch -filter "lib_pin_name == R"]
    set s [get_pins -of_objects $latch -filter "lib_pin_name == S"]
    set_data_check -fall_from $r -fall_to $s -setup [expr {-$release_window}]
    set_data_check -fall_from $s -fall_to $r -setup [expr {-$release_window}]
}
