# Driver core resistor tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::card
set netlist [file join $root build netlist driver_core.spice]
set folder [file join $root build test resistors]

# the sizing's values at the typical corner
# Each input device has its own pair of degeneration segments. The sizing
# picked 2.20 ohm of segments a half and a 122 ohm load (doc/sizing.md), so
# each pair is twice the half's.
set targets {
    degeneration_p1_ohm 4.40
    degeneration_p2_ohm 4.40
    degeneration_n1_ohm 4.40
    degeneration_n2_ohm 4.40
    load_p_ohm 122.0
    load_n_ohm 122.0
}
set tolerance 0.02

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "resistors: $message"
    flush stdout
}

# copy the degeneration lines of one input device from the netlist
proc degeneration {netlist device} {
    if {![file isfile $netlist]} {
        error "$netlist not found; run make netlist first"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string match -nocase x* $line] && [lindex $line 1] eq "emitter_$device"
                && [string match -nocase *rppd* $line]} {
            lappend lines $line
        }
    }
    if {$lines eq {}} {
        error "$netlist: no rppd on emitter_$device"
    }
    return $lines
}

# the deck of both halves
proc deck {netlist} {
    set lines {}
    foreach device {p1 p2 n1 n2} {
        lappend lines {*}[degeneration $netlist $device]
    }

    # The load is read through an instance of the cell, which also checks
    # that the netlist loads and that VCC, OUTP and OUTN sit where the port
    # order puts them. The emitter nodes are inside the cell, so the
    # degeneration segments are copied out of the netlist and driven alone.
    # With every npn13G2 at zero bias the log shows a NaN note from the
    # self-heating limiter on the first Newton step, and gmin stepping then
    # converges to the same currents.
    return [join [list \
        "driver_core resistors" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerHBT.lib hbt_typ" \
        ".include $netlist" \
        "" \
        "* loads, with every npn13G2 off" \
        "xcore vcc 0 0 0 0 outp outn driver_core" \
        "vcc vcc 0 10m" \
        "voutp outp 0 0" \
        "voutn outn 0 0" \
        "" \
        "* degeneration segments copied from the netlist" \
        {*}$lines \
        "vemitter_p1 emitter_p1 0 10m" \
        "vemitter_p2 emitter_p2 0 10m" \
        "vemitter_n1 emitter_n1 0 10m" \
        "vemitter_n2 emitter_n2 0 10m" \
        "" \
        ".control" \
        "op" \
        "let load_p = 0.01 / voutp#branch" \
        "let load_n = 0.01 / voutn#branch" \
        "let degeneration_p1 = -0.01 / vemitter_p1#branch" \
        "let degeneration_p2 = -0.01 / vemitter_p2#branch" \
        "let degeneration_n1 = -0.01 / vemitter_n1#branch" \
        "let degeneration_n2 = -0.01 / vemitter_n2#branch" \
        {echo "degeneration_p1_ohm = $&degeneration_p1"} \
        {echo "degeneration_p2_ohm = $&degeneration_p2"} \
        {echo "degeneration_n1_ohm = $&degeneration_n1"} \
        {echo "degeneration_n2_ohm = $&degeneration_n2"} \
        {echo "load_p_ohm = $&load_p"} \
        {echo "load_n_ohm = $&load_n"} \
        ".endc" \
        ".end"] \n]
}

# compare each figure with its target
proc failures {figures targets tolerance} {
    set failures {}
    dict for {name target} $targets {
        if {![dict exists $figures $name]} {
            error "figure $name missing from the run"
        }
        set value [dict get $figures $name]
        set deviation [expr {abs($value - $target) / $target}]
        if {$deviation > $tolerance} {
            lappend failures [list $name $value $target]
        }
    }
    return $failures
}

# kit resistors of a netlist under the PCells' least width or length
proc undersized {netlist} {
    if {![file isfile $netlist]} {
        error "$netlist not found; run make netlist first"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    set found {}
    set count 0
    foreach line [split $text \n] {
        set type [lsearch -inline -regexp $line {^(rppd|rsil|rhigh)$}]
        if {![string match -nocase x* $line] || $type eq ""} {
            continue
        }
        incr count

        # read the drawn size
        set name [lindex $line 0]
        set size {}
        foreach key {w l} {
            if {![regexp -nocase "\\s$key=(\\S+)" $line -> value]} {
                error "$netlist: $name gives no $key"
            }
            dict set size $key [::pointbias::spice::value $value]
        }

        # compare it with the PCell's least
        set minimum [::pointbias::card::resistor_minimum $type]
        foreach key {w l} {
            if {[dict get $size $key] < [dict get $minimum $key] * (1.0 - 1e-9)} {
                lappend found [list $name $key [dict get $size $key]]
            }
        }
    }
    if {$count == 0} {
        error "$netlist: no kit resistor"
    }
    return $found
}

# drawn sizes
test sizes {every kit resistor of the netlist is at least the PCell's least width and length} -body {
    undersized $netlist
} -result {}

test sizes-past-limit {a load 0.49 um long and a segment 0.45 um wide are found, 0.5 um and rhigh at 0.96 um pass} -body {
    undersized [case resistors_undersized.spice]
} -result {{XRload_p l 4.9e-7} {XRdegeneration_p1a w 4.5e-7}}

test sizes-no-length {a resistor that gives no length is an error} -body {
    undersized [case resistors_no_length.spice]
} -returnCodes error -match glob -result {*resistors_no_length.spice: XRload_p gives no l}

test sizes-missing-netlist {a missing netlist is an error} -body {
    undersized [case resistors_absent.spice]
} -returnCodes error -match glob -result {*resistors_absent.spice not found; run make netlist first}

# simulated values
test typical {degeneration and loads are within 2 % of the kit model values} -body {
    progress "netlist $netlist"
    set deck [deck $netlist]
    progress "running ngspice in $folder"
    set figures [::pointbias::spice::run $folder $deck]
    dict for {name target} $targets {
        progress "$name = [dict get $figures $name] (target $target)"
    }
    failures $figures $targets $tolerance
} -result {}

# limits, both sides of each
test limit-high {a value 1.99 % high passes and 2.01 % high fails} -body {
    failures {a 3.0903 b 102.01} {a 3.0300 b 100.0} 0.02
} -result {{b 102.01 100.0}}

test limit-low {a value 1.99 % low passes and 2.01 % low fails} -body {
    failures {a 2.9691 b 98.01} {a 3.0300 b 100.0} 0.02
} -result {{a 2.9691 3.0300}}

test missing-figure {a target with no figure is an error} -body {
    failures {load_p_ohm 100.0} {load_p_ohm 100.0 load_n_ohm 100.0} 0.02
} -returnCodes error -result {figure load_n_ohm missing from the run}

# reading the log
test read-figures {name = value lines are read, other lines skipped} -body {
    ::pointbias::spice::figures [case resistors_figures.log]
} -result {degeneration_p_ohm 3.02887 load_p_ohm 100.294}

test no-value {a log with no value is an error} -body {
    ::pointbias::spice::figures [case resistors_no_value.log]
} -returnCodes error -match glob -result {*resistors_no_value.log: the run printed no 'name = value' line}

test garbled-value {a value that is no number names its line} -body {
    ::pointbias::spice::figures [case resistors_garbled.log]
} -returnCodes error -match glob -result {*resistors_garbled.log line 3: value '3.O3' of degeneration_p_ohm is not a number}

test missing-log {a missing log is an error} -body {
    ::pointbias::spice::figures [case resistors_absent.log]
} -returnCodes error -match glob -result {*resistors_absent.log: log not found}

# missing inputs
test missing-netlist {a missing netlist is an error} -body {
    degeneration [case resistors_absent.spice] p1
} -returnCodes error -match glob -result {*resistors_absent.spice not found; run make netlist first}

test no-degeneration {a netlist with no rppd on the emitter node is an error} -body {
    degeneration [case resistors_no_degeneration.spice] n1
} -returnCodes error -match glob -result {*resistors_no_degeneration.spice: no rppd on emitter_n1}

test missing-ngspice {a PATH without ngspice is an error} -setup {
    set path $env(PATH)
    set env(PATH) [file join $here cases]
} -body {
    ::pointbias::spice::program ngspice
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {ngspice not found on PATH}

cleanupTests
