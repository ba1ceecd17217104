# Loop-gain crossings

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::loop 0.1

# The loop testbench writes T = -v_return / v_injected, so a stable loop
# starts near 0 degrees and its phase falls with frequency. The phase margin
# is taken at each 0 dB crossing of |T| and the gain margin at each crossing
# of an odd multiple of 180 degrees. Both are interpolated linearly in
# log10(frequency) between adjacent points.
namespace eval ::pointbias::loop {
    namespace export read_gain measure report main

    variable format "frequency NAME NAME"
}

# raise one line of error
proc ::pointbias::loop::Fail {message} {
    error $message {} {POINTBIAS LOOP}
}

# reduce an angle into (-180, 180] degrees
proc ::pointbias::loop::Reduce {degrees} {
    return [expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}]
}

# read the loop gain that wrdata wrote
#
# Returns a list of {frequency real imaginary}, one a row, in the order of
# the file.
proc ::pointbias::loop::read_gain {path} {
    variable format

    # read the file and its header
    set code {POINTBIAS LOOP}
    set lines [::pointbias::spice::lines $path "loop gain" $code]
    lassign [::pointbias::spice::header $path $lines $code] number header
    lassign $header first real imaginary
    if {[llength $header] != 3 || $first ne "frequency" || $real ne $imaginary
            || [::pointbias::spice::decimal $real]} {
        Fail "$path line $number: expected the header '$format' of one complex vector, got '[join $header]'"
    }
    set header_line $number

    # read one row a frequency
    set points {}
    set previous {}
    foreach row [::pointbias::spice::rows $path $lines $number 3 $code {FREQUENCY REAL IMAGINARY}] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields frequency_text real_text imaginary_text
        set frequency [::pointbias::spice::finite $where frequency $frequency_text $code]
        set real [::pointbias::spice::finite $where "real part" $real_text $code]
        set imaginary [::pointbias::spice::finite $where "imaginary part" $imaginary_text $code]

        # check the frequency
        if {$frequency <= 0.0} {
            Fail "$where: frequency $frequency_text Hz is not positive"
        }
        if {$previous ne {} && $frequency <= [lindex $previous 0]} {
            Fail "$where: frequency $frequency_text Hz does not rise from [lindex $previous 1] Hz on line [lindex $previous 2]"
        }
        set previous [list $frequency $frequency_text $number]

        # A zero point has no phase, so no crossing can be placed around it.
        if {$real == 0.0 && $imaginary == 0.0} {
            Fail "$where: the loop gain is zero at $frequency_text Hz, so it has no phase"
        }
        lappend points [list $frequency $real $imaginary]
    }
    if {[llength $points] < 2} {
        Fail "$path: expected at least 2 rows after the header on line $header_line, got [llength $points]"
    }
    return $points
}

# magnitude in dB and unwrapped phase in degrees of each point
proc ::pointbias::loop::Polar {points} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set polar {}
    set previous {}
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 3} {
            Fail "point $index is '$point', not {frequency real imaginary}"
        }
        foreach value $point {
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                Fail "point $index is '$point', which holds '$value', not a finite number"
            }
        }
        lassign $point frequency real imaginary
        if {$frequency <= 0.0} {
            Fail "point $index at $frequency Hz is not at a positive frequency"
        }
        if {$previous ne {} && $frequency <= [lindex $previous 0]} {
            Fail "point $index at $frequency Hz does not rise from the point before it"
        }
        if {$real == 0.0 && $imaginary == 0.0} {
            Fail "point $index at $frequency Hz is zero, so it has no phase"
        }
        set db [expr {20.0 * log10(hypot($real, $imaginary))}]

        # Take the first point in (-180, 180], since atan2 gives -180 for a
        # negative zero imaginary part.
        set phase [Reduce [expr {atan2($imaginary, $real) * $degrees}]]

        # move each later point within 180 degrees of the one before it
        if {$previous ne {}} {
            set turns [expr {ceil(($phase - [lindex $previous 2] - 180.0) / 360.0)}]
            set phase [expr {$phase - 360.0 * $turns}]
        }
        set previous [list $frequency $db $phase]
        lappend polar [list [expr {log10($frequency)}] $db $phase]
    }
    return $polar
}

# the places where a value of the polar points passes through its targets
#
# Column is 1 for the dB magnitude and 2 for the phase. Target is a command
# that returns the level crossed between two values, or {} for none. A point
# exactly on a level is one crossing by itself, and the two spans around it
# add none. Each crossing is {log10(frequency) dB phase}.
proc ::pointbias::loop::Crossings {polar column target} {
    set crossings {}
    set count [llength $polar]
    for {set k 0} {$k < $count} {incr k} {
        set here [lindex $polar $k]
        set value [lindex $here $column]

        # take a point on a level as it is
        if {[{*}$target $value $value] ne {}} {
            lappend crossings $here
            continue
        }
        if {$k + 1 >= $count} {
            break
        }

        # interpolate across a level between two points off it
        set next [lindex $polar [expr {$k + 1}]]
        set next_value [lindex $next $column]
        if {[{*}$target $next_value $next_value] ne {}} {
            continue
        }
        set level [{*}$target $value $next_value]
        if {$level ne {}} {
            set fraction [expr {($level - $value) / ($next_value - $value)}]
            set crossing {}
            foreach start $here end $next {
                lappend crossing [expr {$start + $fraction * ($end - $start)}]
            }
            lset crossing $column $level
            lappend crossings $crossing
        }
    }
    return $crossings
}

# 0 dB when it lies between two magnitudes, both ends included
proc ::pointbias::loop::Unity {first second} {
    if {min($first, $second) <= 0.0 && max($first, $second) >= 0.0} {
        return 0.0
    }
    return {}
}

# the odd multiple of 180 degrees between two phases, both ends included
#
# Two adjacent unwrapped phases lie within 180 degrees, so at most one odd
# multiple lies between them.
proc ::pointbias::loop::Reversal {first second} {
    set level [expr {360.0 * ceil((min($first, $second) - 180.0) / 360.0) + 180.0}]
    if {$level <= max($first, $second)} {
        return $level
    }
    return {}
}

# measure the crossings and margins of a loop gain
#
# Points is a list of {frequency real imaginary} as read_gain returns it.
# The result holds start_hz and stop_hz, the lists gain_crossings (each
# frequency_hz, phase_deg, margin_deg) and phase_crossings (each
# frequency_hz, phase_deg, magnitude_db, margin_db) in frequency order, and
# problems, a list of lines. It holds pm_deg and ugf_mhz only when the gain
# crosses 0 dB. When the phase crosses an odd multiple of 180 degrees, gm_db
# is the least margin of those crossings. When the gain crosses 0 dB and the
# phase never does, gm_db is -20 log10 |T| at the row, of those above the
# highest gain crossing, whose phase comes nearest -180 degrees. Then nearest
# holds that row's frequency_hz, phase_deg (reduced into (-180, 180]),
# magnitude_db and margin_deg (180 plus that phase). Without either crossing
# there is no gm_db.
proc ::pointbias::loop::measure {points} {
    if {[llength $points] < 2} {
        Fail "expected at least 2 points of the loop gain, got [llength $points]"
    }
    set polar [Polar $points]
    set start [lindex $points 0 0]
    set stop [lindex $points end 0]
    set range [format "from %.6g to %.6g Hz" $start $stop]
    set result [dict create start_hz $start stop_hz $stop \
        gain_crossings {} phase_crossings {} problems {}]

    # find the gain crossings
    set least {}
    set top {}
    foreach crossing [Crossings $polar 1 ::pointbias::loop::Unity] {
        lassign $crossing logarithm db phase
        set top $logarithm
        set margin [Reduce [expr {180.0 + $phase}]]
        dict lappend result gain_crossings [dict create \
            frequency_hz [expr {10.0 ** $logarithm}] phase_deg $phase margin_deg $margin]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }

    # take the highest gain crossing as the unity-gain frequency
    if {$least ne {}} {
        dict set result pm_deg $least
        set highest [lindex [dict get $result gain_crossings] end]
        dict set result ugf_mhz [expr {[dict get $highest frequency_hz] / 1e6}]
    } else {
        dict lappend result problems "the loop gain never crosses 0 dB $range"
    }

    # find the phase crossings
    set least {}
    foreach crossing [Crossings $polar 2 ::pointbias::loop::Reversal] {
        lassign $crossing logarithm db phase
        set margin [expr {-$db}]
        dict lappend result phase_crossings [dict create \
            frequency_hz [expr {10.0 ** $logarithm}] phase_deg $phase \
            magnitude_db $db margin_db $margin]
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    if {$least ne {}} {
        dict set result gm_db $least
        return $result
    }
    if {$top eq {}} {
        dict lappend result problems "the phase never crosses -180 degrees $range"
        return $result
    }

    # find the nearest approach above the highest gain crossing
    set nearest {}
    foreach point $polar {
        lassign $point logarithm db phase
        if {$logarithm <= $top} {
            continue
        }

        # Add 180 to the reduced phase and do not reduce again, so that a
        # phase just above 0 degrees reads as far from -180, not as a margin
        # near -180 degrees.
        set reduced [Reduce $phase]
        set margin [expr {180.0 + $reduced}]
        if {$nearest eq {} || $margin < [dict get $nearest margin_deg]} {
            set nearest [dict create frequency_hz [expr {10.0 ** $logarithm}] \
                phase_deg $reduced magnitude_db $db margin_deg $margin]
        }
    }
    if {$nearest eq {}} {
        dict lappend result problems [format \
            "the phase never crosses -180 degrees %s, and no row lies above the highest gain crossing at %.6g Hz" \
            $range [expr {10.0 ** $top}]]
        return $result
    }

    # The true gain margin of a loop that never reaches -180 degrees is
    # unbounded, so this finite attenuation, the gain margin left if added
    # lag closed the gap at this frequency alone, is the conservative figure.
    dict set result nearest $nearest
    dict set result gm_db [expr {-[dict get $nearest magnitude_db]}]
    return $result
}

# print the crossings, the figures and the problems
#
# The sign-off tool judges every 'name = number' line of the log, so only
# the figure lines take that form. A gm_db taken without a phase crossing is
# followed by one line on stdout that names its frequency and phase. The
# problems go to stderr after the figures, one line each.
proc ::pointbias::loop::report {result} {
    # print one row a gain crossing
    puts "gain crossings of the loop gain"
    puts [format "%16s %12s %12s" frequency_hz phase_deg margin_deg]
    foreach crossing [dict get $result gain_crossings] {
        dict with crossing {}
        puts [format "%16.6e %12.3f %12.3f" $frequency_hz $phase_deg $margin_deg]
    }
    if {[dict get $result gain_crossings] eq {}} {
        puts "none"
    }

    # print one row a phase crossing
    puts "phase crossings of the loop gain"
    puts [format "%16s %12s %12s %12s" frequency_hz phase_deg magnitude_db margin_db]
    foreach crossing [dict get $result phase_crossings] {
        dict with crossing {}
        puts [format "%16.6e %12.3f %12.3f %12.3f" $frequency_hz $phase_deg $magnitude_db $margin_db]
    }
    if {[dict get $result phase_crossings] eq {}} {
        puts "none"
    }

    # print the figures that were measured
    foreach {name form} {pm_deg %.3f gm_db %.3f ugf_mhz %.4f} {
        if {[dict exists $result $name]} {
            puts [format "$name = $form" [dict get $result $name]]
        }
    }

    # name the row that gm_db was taken at without a phase crossing
    if {[dict exists $result nearest]} {
        set nearest [dict get $result nearest]
        puts [format "no phase crossing: gm_db is the attenuation where the phase comes nearest -180 degrees, %.3f degrees at %.6e Hz" \
            [dict get $nearest phase_deg] [dict get $nearest frequency_hz]]
    }
    flush stdout

    # print the problems
    foreach problem [dict get $result problems] {
        puts stderr "error: $problem"
    }
}

proc ::pointbias::loop::main {arguments} {
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh loop.tcl LOOP_GAIN_FILE"
        return 1
    }

    # read and measure
    set path [lindex $arguments 0]
    if {[catch {measure [read_gain $path]} result]} {
        puts stderr "error: [string map {\n { }} $result]"
        return 1
    }

    # name the file in each problem
    dict set result problems [lmap problem [dict get $result problems] {
        string cat "$path: " $problem
    }]
    report $result
    return [expr {[llength [dict get $result problems]] > 0}]
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::loop::main $::argv]
}
