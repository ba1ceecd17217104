# Loop-gain test cases

package require Tcl 8.6

# The loop_*.txt files hold no comments, so this script is their record.
# Run it to write them into this folder, or into the folder it is given.
namespace eval ::loop_cases {
    # the sweep of the loop testbench, 50 points a decade
    variable start 1e3
    variable stop 20e9
    variable per_decade 50

    variable header [format " %-14s %-14s %s" frequency t t]
}

# the sweep frequencies, from the start to the last point below the stop
proc ::loop_cases::frequencies {} {
    variable start
    variable stop
    variable per_decade
    set frequencies {}
    for {set index 0} {1} {incr index} {
        set frequency [expr {$start * 10.0 ** (double($index) / $per_decade)}]
        if {$frequency > $stop} {
            return $frequencies
        }
        lappend frequencies $frequency
    }
}

# T = A0 / ((1 + j f/p1)(1 + j f/p2)...) over the sweep
proc ::loop_cases::poles {gain poles} {
    set rows {}
    foreach frequency [frequencies] {
        # multiply the pole factors
        set real 1.0
        set imaginary 0.0
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            lassign [list [expr {$real - $imaginary * $ratio}] [expr {$imaginary + $real * $ratio}]] \
                real imaginary
        }

        # divide the gain by the product
        set square [expr {$real * $real + $imaginary * $imaginary}]
        lappend rows [list $frequency [expr {$gain * $real / $square}] [expr {-$gain * $imaginary / $square}]]
    }
    return $rows
}

# T = A0 (1 + j f/z1)(1 + j f/z2)... / ((1 + j f/p1)(1 + j f/p2)...) over the sweep
proc ::loop_cases::zeros_poles {gain zeros poles} {
    set rows {}
    foreach frequency [frequencies] {
        # multiply the zero factors
        set real $gain
        set imaginary 0.0
        foreach zero $zeros {
            set ratio [expr {$frequency / $zero}]
            lassign [list [expr {$real - $imaginary * $ratio}] [expr {$imaginary + $real * $ratio}]] \
                real imaginary
        }

        # divide by each pole factor
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            set square [expr {1.0 + $ratio * $ratio}]
            lassign [list [expr {($real + $imaginary * $ratio) / $square}] \
                [expr {($imaginary - $real * $ratio) / $square}]] real imaginary
        }
        lappend rows [list $frequency $real $imaginary]
    }
    return $rows
}

# the pole and zero of a lag-lead pair centred on a frequency
#
# The pair's pole sits at centre/ratio and its zero at centre*ratio, so its
# phase dips by 90 - 2 atan(1/ratio) degrees at the centre and returns to 0.
proc ::loop_cases::dip {centre ratio} {
    return [list [expr {$centre / $ratio}] [expr {$centre * $ratio}]]
}

# a one-pole loop with two equal lag-lead pairs at 1 GHz and a set margin there
#
# A0 = 100 and a pole at 10 kHz put the gain crossing near 1 MHz. At 1 GHz,
# a sweep row, the pole falls short of -90 degrees by atan(10 kHz / 1 GHz),
# and the pairs' ratio is solved so that 180 degrees plus the phase there is
# the margin asked for.
proc ::loop_cases::near_reversal {margin} {
    set degrees [expr {180.0 / acos(-1.0)}]
    set centre 1e9
    set shortfall [expr {atan(10e3 / $centre) * $degrees}]
    set ratio [expr {1.0 / tan((90.0 + $margin - $shortfall) / 4.0 / $degrees)}]
    lassign [dip $centre $ratio] pole zero
    return [zeros_poles 100.0 [list $zero $zero] [list 10e3 $pole $pole]]
}

# rows from {frequency dB degrees} points
proc ::loop_cases::polar {points} {
    set radians [expr {acos(-1.0) / 180.0}]
    set rows {}
    foreach point $points {
        lassign $point frequency db phase
        set magnitude [expr {10.0 ** ($db / 20.0)}]
        lappend rows [list $frequency [expr {$magnitude * cos($phase * $radians)}] \
            [expr {$magnitude * sin($phase * $radians)}]]
    }
    return $rows
}

# the text of rows as wrdata writes them
proc ::loop_cases::text {rows} {
    variable header
    set lines [list $header]
    foreach row $rows {
        lappend lines [format " %.12e %19.12e %19.12e" {*}$row]
    }
    return [join $lines \n]\n
}

# the text of each case, by file name
proc ::loop_cases::cases {} {
    variable header
    set cases [dict create]

    # pole loops over the sweep
    dict set cases loop_two_pole.txt [text [poles 1000.0 {10e3 100e6}]]
    dict set cases loop_three_pole.txt [text [poles 1000.0 {10e3 100e6 1e9}]]
    dict set cases loop_below.txt [text [poles 0.5 {10e3 100e6 1e9}]]
    dict set cases loop_above.txt [text [poles 1e7 {100e6 100e6 100e6}]]

    # Three equal poles reach -180 degrees at sqrt(3) p, where |T| is A0/8,
    # so an A0 just above 8 puts both margins just below 0.
    dict set cases loop_past_margin.txt [text [poles 8.02 {100e6 100e6 100e6}]]

    # two gain crossings at 100 kHz and 10 MHz, margins 30 and 50 degrees
    dict set cases loop_gain_worse_first.txt [text [polar {
        {1e4 20 -140} {1e6 -20 -160} {1e8 20 -100}}]]
    dict set cases loop_gain_worse_second.txt [text [polar {
        {1e4 20 -120} {1e6 -20 -140} {1e8 20 -160}}]]

    # -180 crossing at 10^6.5 Hz and -540 crossing at 10^9.5 Hz, margins 3 and 10 dB
    dict set cases loop_phase_worse_first.txt [text [polar {
        {1e6 -3 -170} {1e7 -3 -190} {1e8 -10 -350} {1e9 -10 -520} {1e10 -10 -560}}]]
    dict set cases loop_phase_worse_second.txt [text [polar {
        {1e6 -10 -170} {1e7 -10 -190} {1e8 -3 -350} {1e9 -3 -520} {1e10 -3 -560}}]]

    # 0 dB at 10 kHz and -180 degrees at 1 MHz, each exactly on a row
    dict set cases loop_on_sample.txt [text {
        {1e3 2.0 -2.0} {1e4 0.0 -1.0} {1e5 -0.5 -0.5} {1e6 -0.25 0.0} {1e7 -0.1 0.1}}]

    # the fewest rows, with a crossing of each kind between them
    dict set cases loop_two_rows.txt [text [polar {{1e6 6 -120} {1e7 -6 -200}}]]

    # a phase step just inside and just past 180 degrees
    dict set cases loop_step_inside.txt [text [polar {{1e6 -6 -10} {1e7 -6 -189.9}}]]
    dict set cases loop_step_past.txt [text [polar {{1e6 -6 -10} {1e7 -6 -190.1}}]]

    # a one-pole loop with a deep dip (ratio 8) and a shallow dip (ratio 4)
    # above its 1 MHz gain crossing, at 30 MHz and 3 GHz in both orders
    lassign [dip 30e6 8.0] deep_pole deep_zero
    lassign [dip 3e9 4.0] shallow_pole shallow_zero
    dict set cases loop_dip_deeper_first.txt [text [zeros_poles 100.0 \
        [list $deep_zero $shallow_zero] [list 10e3 $deep_pole $shallow_pole]]]
    lassign [dip 30e6 4.0] shallow_pole shallow_zero
    lassign [dip 3e9 8.0] deep_pole deep_zero
    dict set cases loop_dip_deeper_second.txt [text [zeros_poles 100.0 \
        [list $shallow_zero $deep_zero] [list 10e3 $shallow_pole $deep_pole]]]

    # the phase 0.005 degrees short of -180 at 1 GHz, and 0.005 degrees past it
    dict set cases loop_reversal_inside.txt [text [near_reversal 0.005]]
    dict set cases loop_reversal_past.txt [text [near_reversal -0.005]]

    # The gain crosses at about 31.6 kHz, 316 kHz and 3.16 MHz. The row at
    # 1 MHz, below the highest crossing, comes nearer -180 degrees than the
    # row at 10 MHz, and the row at 1 GHz has a phase of +5 degrees.
    dict set cases loop_nearest_above.txt [text [polar {
        {1e4 10 -170} {1e5 -10 -120} {1e6 10 -160} {1e7 -10 -150} {1e8 -30 -60} {1e9 -40 5}}]]

    # a two-pole loop below 0 dB over the sweep, with no crossing of either kind
    dict set cases loop_below_two_pole.txt [text [poles 0.5 {10e3 100e6}]]

    # a gain crossing exactly on the last row, with no row above it
    dict set cases loop_crossing_last.txt [text [polar {{1e6 6 -60} {1e7 0 -90}}]]

    # garbled files
    set first " 1.000000000000e+03  9.999999500000e+02 -9.999999500000e-02"
    set second " 2.000000000000e+03  9.999998000000e+02 -1.999999600000e-01"
    dict set cases loop_empty.txt ""
    dict set cases loop_header_only.txt $header\n
    dict set cases loop_one_row.txt $header\n$first\n
    dict set cases loop_wrong_header.txt [join [list [format " %-14s %-14s %s" frequency v(a) v(b)] \
        $first $second] \n]\n
    dict set cases loop_non_number.txt [join [list $header $first \
        " 2.000000000000e+03  9.999998000000e+02 nan"] \n]\n
    dict set cases loop_short_row.txt [join [list $header $first \
        " 2.000000000000e+03  9.999998000000e+02"] \n]\n
    dict set cases loop_repeat.txt [join [list $header $first $second \
        " 2.000000000000e+03  9.999997000000e+02 -2.999999100000e-01"] \n]\n
    dict set cases loop_zero.txt [join [list $header $first \
        " 2.000000000000e+03  0.000000000000e+00 -0.000000000000e+00"] \n]\n
    dict set cases loop_infinite.txt [join [list $header $first \
        " 2.000000000000e+03  1e999 -1.999999600000e-01"] \n]\n
    dict set cases loop_zero_frequency.txt [join [list $header \
        " 0.000000000000e+00  1.000000000000e+03  0.000000000000e+00" $first] \n]\n
    return $cases
}

# write every case into a folder
proc ::loop_cases::write {folder} {
    dict for {name text} [cases] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
}

# write the committed cases
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [file dirname [file normalize [info script]]]
    if {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    }
    ::loop_cases::write $folder
}
