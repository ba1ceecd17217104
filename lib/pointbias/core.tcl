# Driver core gain bench

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::core 0.1

namespace eval ::pointbias::core {
    namespace export gain check_netlist target check_current result main

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable deck [file join $root bench core_gain.cir]

    # port order of the cell
    variable ports {VCC GND INP INN VCAS OUTP OUTN}

    # options of gain
    variable defaults {-ic 22m}

    # a VCC current within 0.1 % of the target
    variable tolerance 1e-3

    # figures the deck prints
    variable names {gain_db phase_deg input_phase_deg idd_ma vb_v op_runs}
}

proc ::pointbias::core::progress {message} {
    puts stderr "core: $message"
    flush stderr
}

# read the target current in SPICE notation
proc ::pointbias::core::target {text} {
    set limit "target current must be a positive number in SPICE notation, such as 22m, got '$text'"
    if {[catch {::pointbias::spice::value $text} current]} {
        error $limit {} {POINTBIAS CORE}
    }
    if {$current <= 0 || $current == Inf} {
        error $limit {} {POINTBIAS CORE}
    }
    return $current
}

# check that a netlist defines driver_core with its seven ports
#
# Returns the netlist's absolute path, which the deck's .include takes.
proc ::pointbias::core::check_netlist {path} {
    variable ports

    # open the netlist
    set path [file normalize $path]
    if {![file isfile $path]} {
        error "$path: netlist not found" {} {POINTBIAS CORE}
    }
    if {[regexp {[\s'"]} $path]} {
        error "$path: the deck's .include takes no path with spaces or quotes" {} {POINTBIAS CORE}
    }

    # read the ports in order
    set names [::pointbias::spice::subckt_ports $path driver_core {POINTBIAS CORE}]
    if {[string tolower $names] ne [string tolower $ports]} {
        error "$path: .subckt driver_core has ports '[join $names]', expected '$ports' in that order" \
            {} {POINTBIAS CORE}
    }
    return $path
}

# compare the settled VCC current with the target
proc ::pointbias::core::check_current {idd_ma current} {
    variable tolerance
    if {![::pointbias::spice::decimal $idd_ma]
            || abs($idd_ma * 1e-3 / $current - 1.0) > $tolerance} {
        error "core gain: VCC current $idd_ma mA is not within 0.1 % of [format %g [expr {$current * 1e3}]] mA" \
            {} {POINTBIAS CORE}
    }
    return $idd_ma
}

# the figures of a run, each present and a number
proc ::pointbias::core::result {folder figures current} {
    variable names
    set result [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "core gain: the run in $folder printed no $name" {} {POINTBIAS CORE}
        }
        set value [dict get $figures $name]
        if {![::pointbias::spice::decimal $value]} {
            error "core gain: $name '$value' of the run in $folder is not a number" {} {POINTBIAS CORE}
        }
        dict set result $name $value
    }
    check_current [dict get $result idd_ma] $current
    return $result
}

# gain of driver_core from a 100 ohm source into a 100 ohm load
#
# Options: -ic, the VCC current of both halves (default 22m). Returns a
# dict of gain_db, phase_deg, input_phase_deg, idd_ma, vb_v and op_runs.
proc ::pointbias::core::gain {netlist folder args} {
    variable defaults
    variable deck

    # check the options
    if {[llength $args] % 2} {
        error "option [lindex $args end] needs a value" {} {POINTBIAS CORE}
    }
    dict for {name value} $args {
        if {![dict exists $defaults $name]} {
            error "unknown option '$name', expected one of: [dict keys $defaults]" {} {POINTBIAS CORE}
        }
    }
    set options [dict merge $defaults $args]

    # check the inputs
    set current [target [dict get $options -ic]]
    set netlist [check_netlist $netlist]
    if {![file isfile $deck]} {
        error "$deck: deck not found" {} {POINTBIAS CORE}
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    # write the params file
    set params [join [list \
        [format ".param idd = %.12g" $current] \
        ".include $netlist"] \n]

    # run the deck
    progress "netlist $netlist, VCC current [format %g [expr {$current * 1e3}]] mA, in $folder"
    if {[catch {::pointbias::spice::run $folder $text [dict create params.spice $params]} figures]} {
        set errors [::pointbias::spice::log_errors $folder]
        if {[llength $errors] > 0} {
            append figures "; the log says: [join $errors {; }]"
        }
        error "core gain of $netlist: $figures" {} {POINTBIAS CORE}
    }

    # read the figures
    set result [result $folder $figures $current]
    dict with result {}
    progress "gain_db = $gain_db, phase_deg = $phase_deg, idd_ma = $idd_ma, vb_v = $vb_v after $op_runs op runs"
    return $result
}

proc ::pointbias::core::usage {} {
    return "usage: tclsh core.tcl ?--ic CURRENT? ?--folder DIR? NETLIST ..."
}

proc ::pointbias::core::main {arguments} {
    variable root

    # read the options
    set current 22m
    set folder [file join $root build core]
    while {[llength $arguments] > 0 && [string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments name]
        if {$name ni {--ic --folder}} {
            puts stderr "error: unknown option '$name'"
            puts stderr [usage]
            return 1
        }
        if {[llength $arguments] == 0} {
            puts stderr "error: option $name needs a value"
            puts stderr [usage]
            return 1
        }
        set arguments [lassign $arguments value]
        switch -- $name {
            --ic {set current $value}
            --folder {set folder $value}
        }
    }
    if {[llength $arguments] == 0} {
        puts stderr [usage]
        return 1
    }

    # refuse a bad current before any run
    if {[catch {target $current} message]} {
        puts stderr "error: $message"
        return 1
    }

    # run each netlist in a folder of its own
    set status 0
    set index 0
    puts [format "# %-8s %-10s %-8s %-9s %-8s %s" gain_db phase_deg idd_ma vb_v op_runs netlist]
    foreach netlist $arguments {
        incr index
        set run [file join $folder run_$index]
        if {[catch {gain $netlist $run -ic $current} result]} {
            puts stderr "error: $result"
            set status 1
            continue
        }
        dict with result {}
        puts [format "%-10.4f %-10.3f %-8.4f %-9.6f %-8s %s" \
            $gain_db $phase_deg $idd_ma $vb_v $op_runs $netlist]
        flush stdout
    }
    return $status
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::core::main $::argv]
}
