crashbackups stop
drc off
if {[catch {
    # FLAT, WITH WIRING CAPACITANCE
    gds read 6_final.gds
    load trit_reg4
    select top cell
    flatten trit_reg4_flat
    load trit_reg4_flat
    cellname delete trit_reg4
    cellname rename trit_reg4_flat trit_reg4
    select top cell
    extract no resistance
    extract do local
    extract all
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o trit_reg4.spice
} problem]} {
    puts "extract: $problem"
    quit -noprompt
}
puts "extract: trit_reg4.spice"
quit -noprompt
