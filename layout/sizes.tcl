# Core resistor sizes

# Print the core's resistor sizes from the sizing file as KLayout's -rd
# options, in um, for layout/devices.py. The checks are those of the
# Magic assembly, in layout/common.tcl.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# check the arguments
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/sizes.tcl SIZING"
    exit 1
}

# read the sizes and print them
if {[catch {sizes_read [lindex $argv 0]} sizes]} {
    puts stderr "error: $sizes"
    exit 1
}
puts [join [lmap name {degeneration_w degeneration_l load_w load_l} {
    format "-rd %s=%s" $name [dict get $sizes $name]
}]]
