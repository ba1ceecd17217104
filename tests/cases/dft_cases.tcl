# Two-tone DFT test signals

package require Tcl 8.6

namespace eval ::dft_cases {
    variable f1 2.40e9
    variable f2 2.44e9
    variable period 25e-9
    variable start 5e-9
    variable offset 0.7
    variable tone1 0.3
    variable tone2 0.2
    variable harmonic 0.01
}

# amplitude, frequency and phase in degrees of each sine
proc ::dft_cases::components {lower_dbc upper_dbc} {
    variable f1
    variable f2
    variable tone1
    variable tone2
    variable harmonic
    return [list \
        $tone1 $f1 10.0 \
        $tone2 $f2 70.0 \
        [expr {$tone1 * 10.0 ** ($lower_dbc / 20.0)}] [expr {2.0 * $f1 - $f2}] 130.0 \
        [expr {$tone2 * 10.0 ** ($upper_dbc / 20.0)}] [expr {2.0 * $f2 - $f1}] 200.0 \
        $harmonic [expr {3.0 * $f1}] 45.0]
}

# sample from 0 to the end of one period after the start, both ends included
proc ::dft_cases::samples {lower_dbc upper_dbc points} {
    variable period
    variable start
    variable offset

    set pi [expr {acos(-1.0)}]
    set step [expr {$period / $points}]
    set last [expr {int(round(($start + $period) / $step))}]
    set parts [components $lower_dbc $upper_dbc]
    set samples {}
    for {set index 0} {$index <= $last} {incr index} {
        set time [expr {$index * $step}]
        set value $offset
        foreach {amplitude frequency phase} $parts {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $time + $phase * $pi / 180.0)}]
        }
        lappend samples [list $time $value]
    }
    return $samples
}

# write samples as ngspice's wrdata does
proc ::dft_cases::write {path samples} {
    set channel [open $path w]
    foreach sample $samples {
        puts $channel [format " %.12e  %.12e " {*}$sample]
    }
    close $channel
}

# write the committed cases
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    ::dft_cases::write [file join $here dft_twotone.txt] [::dft_cases::samples -40.0 -46.0 500]
}
