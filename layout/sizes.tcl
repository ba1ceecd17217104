# Device sizes for the layout

# Print a cell's device sizes from the sizing file as KLayout's -rd options,
# in um, for layout/devices.py. The checks are those of the Magic assembly,
# in layout/common.tcl.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# check the arguments
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh layout/sizes.tcl SIZING ?CELL?"
    exit 1
}
lassign $argv sizing cell
if {$cell eq ""} {
    set cell driver_core
}

# read the sizes
if {$cell eq "driver_core"} {
    set names {degeneration_w degeneration_l load_w load_l}
    set reader sizes_read
} elseif {$cell eq "driver_bias"} {
    set names {nmos_w nmos_l pmos_w pmos_l mirror_resistor_w nmos_resistor_l pmos_resistor_l
        replica_w replica_l vcas_w vcas_l vcas_pull_w vcas_pull_l cap_w cap_l}
    set reader bias_sizes_read
} else {
    puts stderr "error: cell must be driver_core or driver_bias, got '$cell'"
    exit 1
}
if {[catch {$reader $sizing} sizes]} {
    puts stderr "error: $sizes"
    exit 1
}

# print them
puts [join [lmap name $names {
    format "-rd %s=%s" $name [dict get $sizes $name]
}]]
