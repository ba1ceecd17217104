# Two-tone DFT

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::dft 0.1

namespace eval ::pointbias::dft {
    namespace export read_wrdata amplitudes worse imd3 main

    # A sample may sit this far from its grid time, as a fraction of the
    # step. Raw transient points move by far more than this.
    variable grid_tolerance 0.01

    # A frequency must hold a whole number of cycles in the period to this
    # many cycles. A miss of d cycles puts about d of a tone's amplitude into
    # the next bin, so 1e-4 would already read -80 dB there.
    variable cycle_tolerance 1e-6

}

proc ::pointbias::dft::read_wrdata {path} {
    return [::pointbias::spice::wrdata $path "a time and a value"]
}

proc ::pointbias::dft::window {samples start period} {
    variable grid_tolerance

    # find the sample nearest to the start
    set count [llength $samples]
    if {$count < 2} {
        error "need at least two samples, got $count" {} {POINTBIAS DFT}
    }
    set first -1
    set distance Inf
    for {set index 0} {$index < $count - 1} {incr index} {
        set gap [expr {abs([lindex $samples $index 0] - $start)}]
        if {$gap < $distance} {
            set first $index
            set distance $gap
        }
    }
    set step [expr {[lindex $samples $first+1 0] - [lindex $samples $first 0]}]
    if {$step <= 0} {
        error [format "times do not rise at %.10g s" [lindex $samples $first 0]] {} {POINTBIAS DFT}
    }
    if {$distance > $grid_tolerance * $step} {
        error [format "no sample at the start time %.10g s" $start] {} {POINTBIAS DFT}
    }

    # The last grid point lies one period after the start and belongs to
    # the next period, so the window stops half a step short of it.
    set stop [expr {$start + $period - 0.5 * $step}]
    set last [lindex $samples end 0]
    if {$last < $stop - $step} {
        error [format "the samples end at %.10g s, before the end of the period at %.10g s" \
            $last [expr {$start + $period}]] \
            {} {POINTBIAS DFT}
    }
    set values {}
    for {set index $first} {$index < $count} {incr index} {
        lassign [lindex $samples $index] time sample
        if {$time >= $stop} {
            break
        }
        lappend values $time $sample
    }

    # check every time against the uniform grid
    set points [expr {[llength $values] / 2}]
    set step [expr {double($period) / $points}]
    set index 0
    set result {}
    foreach {time sample} $values {
        set expected [expr {$start + $index * $step}]
        if {abs($time - $expected) > $grid_tolerance * $step} {
            error [format "not a uniform grid: sample %d is at %.10g s, the grid puts it at %.10g s" \
                $index $time $expected] \
                {} {POINTBIAS DFT}
        }
        lappend result $sample
        incr index
    }
    return $result
}

proc ::pointbias::dft::amplitudes {samples start period frequencies} {
    variable cycle_tolerance

    # check the arguments
    foreach {name number} [list start $start period $period] {
        if {![string is double -strict $number]} {
            error "$name '$number' is not a number" {} {POINTBIAS DFT}
        }
    }
    if {$period <= 0} {
        error "period must be positive, got $period" {} {POINTBIAS DFT}
    }
    set values [window $samples $start $period]
    set points [llength $values]

    # count whole cycles of each frequency
    set cycles {}
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency < 0} {
            error "frequency '$frequency' is not a number of zero or more" {} {POINTBIAS DFT}
        }
        set count [expr {$frequency * $period}]
        set whole [expr {round($count)}]
        if {abs($count - $whole) > $cycle_tolerance} {
            error [format "the period of %.10g s holds %.10g cycles of %.10g Hz, not a whole number" \
                $period $count $frequency] \
                {} {POINTBIAS DFT}
        }
        if {2 * $whole >= $points} {
            error [format "%.10g Hz is not below half the sample rate of %d samples in %.10g s" \
                $frequency $points $period] \
                {} {POINTBIAS DFT}
        }
        lappend cycles $whole
    }

    # tabulate one turn of the unit circle
    set cosines {}
    set sines {}
    set turn [expr {2.0 * acos(-1.0) / $points}]
    for {set index 0} {$index < $points} {incr index} {
        lappend cosines [expr {cos($turn * $index)}]
        lappend sines [expr {sin($turn * $index)}]
    }

    # correlate with each frequency
    set result [dict create]
    foreach frequency $frequencies whole $cycles {
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $values {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary - $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $whole) % $points}]
        }
        set magnitude [expr {hypot($real, $imaginary) / $points}]

        # double every bin but DC for the peak amplitude
        if {$whole > 0} {
            set magnitude [expr {2.0 * $magnitude}]
        }
        dict set result $frequency $magnitude
    }
    return $result
}

# the worse of two sidebands, the greater in dBc
proc ::pointbias::dft::worse {lower upper} {
    foreach value [list $lower $upper] {
        if {![string is double -strict $value] || $value != $value} {
            error "sideband '$value' is not a number" {} {POINTBIAS DFT}
        }
    }
    return [expr {$lower > $upper ? $lower : $upper}]
}

proc ::pointbias::dft::lookup {amplitudes frequency} {
    # match a frequency by value, not by spelling
    dict for {key amplitude} $amplitudes {
        if {abs($key - $frequency) <= 1e-9 * abs($frequency)} {
            return $amplitude
        }
    }
    error [format "no amplitude at %.10g Hz" $frequency] {} {POINTBIAS DFT}
}

proc ::pointbias::dft::imd3 {amplitudes f1 f2} {
    # check the tone order
    if {![string is double -strict $f1] || ![string is double -strict $f2]} {
        error "tone frequencies '$f1' and '$f2' must be numbers" {} {POINTBIAS DFT}
    }
    if {$f1 <= 0 || $f2 <= $f1 || 2 * $f1 - $f2 <= 0} {
        error "need 0 < f2 - f1 < f1, got f1 $f1 Hz and f2 $f2 Hz" {} {POINTBIAS DFT}
    }

    # read the tones and products
    set tone1 [lookup $amplitudes $f1]
    set tone2 [lookup $amplitudes $f2]
    set lower [lookup $amplitudes [expr {2.0 * $f1 - $f2}]]
    set upper [lookup $amplitudes [expr {2.0 * $f2 - $f1}]]
    foreach {name amplitude} [list "tone at $f1 Hz" $tone1 "tone at $f2 Hz" $tone2 \
            "lower product" $lower "upper product" $upper] {
        if {$amplitude <= 0} {
            error "$name has no amplitude, so no ratio in dB exists" {} {POINTBIAS DFT}
        }
    }

    # each product against its own tone
    set lower_dbc [expr {20.0 * log10($lower / $tone1)}]
    set upper_dbc [expr {20.0 * log10($upper / $tone2)}]
    return [dict create imd3_dbc [worse $lower_dbc $upper_dbc] lower_dbc $lower_dbc upper_dbc $upper_dbc \
        tone_v [expr {($tone1 + $tone2) / 2.0}]]
}

proc ::pointbias::dft::main {arguments} {
    set usage "usage: tclsh dft.tcl --f1 F1 --f2 F2 --start T0 --period T FILE"

    # read the options
    set options [dict create]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments flag text]
        if {$flag ni {--f1 --f2 --start --period}} {
            puts stderr "error: unknown option '$flag'"
            puts stderr $usage
            return 1
        }
        if {[catch {::pointbias::spice::value $text} number]} {
            puts stderr "error: $flag: $number"
            return 1
        }
        dict set options [string range $flag 2 end] $number
    }
    if {[llength $arguments] != 1 || [dict size $options] != 4} {
        puts stderr $usage
        return 1
    }

    # measure and print
    set status [catch {
        dict with options {}
        set samples [read_wrdata [lindex $arguments 0]]
        set frequencies [list $f1 $f2 [expr {2.0 * $f1 - $f2}] [expr {2.0 * $f2 - $f1}]]
        set figures [imd3 [amplitudes $samples $start $period $frequencies] $f1 $f2]
    } message]
    if {$status} {
        puts stderr "error: $message"
        return 1
    }
    foreach name {imd3_dbc lower_dbc upper_dbc} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
    puts [format "tone_v = %.6g" [dict get $figures tone_v]]
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::dft::main $::argv]
}
