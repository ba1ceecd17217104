# Device stress at the operating point

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::stress 0.1

namespace eval ::pointbias::stress {
    namespace export read_point pick main

    # terminals of each kind and their labels, in the order of their line
    variable terminals {npn {c VC b VB e VE} lv {d VD g VG s VS b VBULK}}

    # the six terminal pairs of an lv device, in the order ties are settled
    variable pairs {d-g d-s d-b g-s g-b s-b}
}

# raise one line of error
proc ::pointbias::stress::Fail {message} {
    error $message {} {POINTBIAS STRESS}
}

# read the operating point file of the dc testbench
#
# Returns a dict with the keys npn and lv. Each holds a dict from instance
# name to its terminal voltages (c b e, or d g s b) and its line number, in
# the order of the file.
proc ::pointbias::stress::read_point {path} {
    variable terminals

    # read the file and its header
    set code {POINTBIAS STRESS}
    set lines [::pointbias::spice::lines $path "operating point" $code]
    lassign [::pointbias::spice::header $path $lines $code] number header
    set format "devices NPN_COUNT LV_COUNT"
    if {[lindex $header 0] ne "devices"} {
        Fail "$path line $number: expected the header '$format', got '[join $header]'"
    }
    if {[llength $header] != 3 || ![regexp {^[0-9]+$} [lindex $header 1]]
            || ![regexp {^[0-9]+$} [lindex $header 2]]} {
        Fail "$path line $number: expected the header '$format' with two counts, got '[join $header]'"
    }

    # Scanning with %d reads a count such as 010 as ten, not as octal.
    set counts [dict create npn [scan [lindex $header 1] %d] lv [scan [lindex $header 2] %d]]
    dict for {kind count} $counts {
        if {$count == 0} {
            Fail "$path line $number: the header counts no $kind devices; the testbench must report at least one"
        }
    }

    # read the device lines
    set devices [dict create npn [dict create] lv [dict create]]
    set seen [dict create]
    foreach line [lrange $lines $number end] {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set kind [lindex $fields 0]
        if {![dict exists $terminals $kind]} {
            Fail "$where: expected an npn or lv line, got '[join $fields]'"
        }

        # check the field count
        set labels [dict get $terminals $kind]
        if {[llength $fields] != [dict size $labels] + 2} {
            Fail "$where: expected '$kind NAME [join [dict values $labels]]', got '[join $fields]'"
        }
        set name [lindex $fields 1]

        # check the name
        ::pointbias::spice::instance $where $name seen $number {POINTBIAS STRESS}

        # read the voltages
        set device [dict create line $number]
        foreach {terminal label} $labels text [lrange $fields 2 end] {
            dict set device $terminal [::pointbias::spice::finite $where "$label of $name" $text $code]
        }
        dict set devices $kind $name $device
    }

    # check the counts
    dict for {kind count} $counts {
        set found [dict size [dict get $devices $kind]]
        if {$found != $count} {
            set noun [expr {$count == 1 ? "line" : "lines"}]
            Fail "$path: the header counts $count $kind $noun, the file has $found"
        }
    }
    return $devices
}

# pick the largest VCE and the largest lv terminal pair
#
# Devices is a dict as read_point returns it. The result holds vce_max_v
# with vce_instance, lv_vmax_v with lv_instance and lv_pair, and the rows
# npn (instance to VCE) and lv (instance to its largest pair and volts).
# VCE keeps its sign, so a reversed device is never the largest. On a tie
# the device earlier in the file wins, and within a device the pair earlier
# in d-g, d-s, d-b, g-s, g-b, s-b.
proc ::pointbias::stress::pick {devices} {
    variable pairs
    foreach kind {npn lv} {
        if {![dict exists $devices $kind] || [dict size [dict get $devices $kind]] == 0} {
            Fail "no $kind devices to pick from"
        }
    }

    # find the largest VCE
    set result [dict create npn [dict create] lv [dict create]]
    set largest {}
    dict for {name device} [dict get $devices npn] {
        set vce [expr {[dict get $device c] - [dict get $device e]}]
        dict set result npn $name $vce
        if {$largest eq {} || $vce > [lindex $largest 1]} {
            set largest [list $name $vce]
        }
    }
    lassign $largest name vce
    dict set result vce_max_v $vce
    dict set result vce_instance $name

    # find the largest pair of each lv device
    set largest {}
    dict for {name device} [dict get $devices lv] {
        set worst {}
        foreach pair $pairs {
            lassign [split $pair -] first second
            set volts [expr {abs([dict get $device $first] - [dict get $device $second])}]
            if {$worst eq {} || $volts > [lindex $worst 1]} {
                set worst [list $pair $volts]
            }
        }
        lassign $worst pair volts
        dict set result lv $name [dict create pair $pair volts $volts]
        if {$largest eq {} || $volts > [lindex $largest 2]} {
            set largest [list $name $pair $volts]
        }
    }
    lassign $largest name pair volts
    dict set result lv_vmax_v $volts
    dict set result lv_instance $name
    dict set result lv_pair $pair
    return $result
}

# print the table and the two figures
#
# The sign-off tool judges every 'name = number' line of the log, so only
# the two figure lines take that form. Five decimals keep 1.65001 apart from
# the 1.65 V limit.
proc ::pointbias::stress::report {result} {
    # print one row an npn
    puts "npn13G2 at the operating point"
    puts [format "%-36s %8s" instance vce_v]
    dict for {name vce} [dict get $result npn] {
        puts [format "%-36s %8.5f" $name $vce]
    }

    # print one row an lv device
    puts "sg13_lv at the operating point"
    puts [format "%-36s %4s %8s" instance pair volts]
    dict for {name row} [dict get $result lv] {
        puts [format "%-36s %4s %8.5f" $name [dict get $row pair] [dict get $row volts]]
    }

    # print the figures
    dict with result {}
    puts [format "largest vce %s %.5f V" $vce_instance $vce_max_v]
    puts [format "largest lv pair %s %s %.5f V" $lv_instance $lv_pair $lv_vmax_v]
    puts [format "vce_max_v = %.5f" $vce_max_v]
    puts [format "lv_vmax_v = %.5f" $lv_vmax_v]
}

proc ::pointbias::stress::main {arguments} {
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh stress.tcl OPERATING_POINT_FILE"
        return 1
    }

    # read and pick
    set path [lindex $arguments 0]
    if {[catch {pick [read_point $path]} result]} {
        puts stderr "error: [string map {\n { }} $result]"
        return 1
    }
    report $result
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::stress::main $::argv]
}
