# Stability factor test inputs

package require Tcl 8.6

# Each two-port is {s11 s12 s21 s22}, each s a {real imaginary} pair.
namespace eval ::stability_cases {
    # matched attenuator of 6 dB
    variable attenuator {{0 0} {0.5 0} {0.5 0} {0 0}}

    # lossless thru, and thrus just above and just below mu = 1
    variable thru {{0 0} {1 0} {1 0} {0 0}}
    variable above {{0 0} {1 0} {0.99999 0} {0 0}}
    variable below {{0 0} {1 0} {1.00001 0} {0 0}}

    # an active two-port with 7 dB of gain
    variable active {{0.3 0.4} {0.2 0} {2.0 1.0} {0.5 -0.2}}

    # one side of a symmetric four-port and its coupling to the other side
    variable side {{0.2 -0.1} {0.05 0.02} {1.5 0.8} {0.3 0.1}}
    variable coupling {{0.04 0.03} {0.01 -0.02} {-0.6 0.2} {0.02 -0.05}}

    # a differential pair, whose side gain returns inverted on the other side
    variable pair_side {{0.2 0} {0.075 0} {4.05 0} {0.3 0}}
    variable pair_coupling {{0 0} {-0.025 0} {-3.95 0} {0 0}}
}

# the vectors of a two-port, as name and value
proc ::stability_cases::two_port {parameters} {
    lassign $parameters s11 s12 s21 s22
    return [list S_1_1 $s11 S_1_2 $s12 S_2_1 $s21 S_2_2 $s22]
}

# the vectors of a four-port built from two identical sides
#
# Ports 1 and 3 are the input and output of one side, 2 and 4 of the other.
# Coupling is the two-port from the ports of one side to those of the other.
proc ::stability_cases::halves {side coupling} {
    set vectors {}
    foreach {input output} {1 3 2 4} {other_input other_output} {2 4 1 3} {
        foreach {row column} {0 0 0 1 1 0 1 1} value $side across $coupling {
            set ports [list $input $output]
            set others [list $other_input $other_output]
            lappend vectors S_[lindex $ports $row]_[lindex $ports $column] $value
            lappend vectors S_[lindex $ports $row]_[lindex $others $column] $across
        }
    }
    return $vectors
}

# the vectors of a four-port with no symmetry, each value different
proc ::stability_cases::general {} {
    set vectors {}
    for {set row 1} {$row <= 4} {incr row} {
        for {set column 1} {$column <= 4} {incr column} {
            lappend vectors S_${row}_$column [list [expr {0.1 * $row + 0.03 * $column}] \
                [expr {0.05 * $column - 0.02 * $row * $row}]]
        }
    }
    return $vectors
}

# write rows as wrdata does, the vectors in the order of names
#
# Each row is a frequency and a dict of vectors.
proc ::stability_cases::write {path names rows} {
    set channel [open $path w]
    set header [format "%-20s" frequency]
    foreach name $names {
        append header [format " %-20s %-20s" $name $name]
    }
    puts $channel " [string trimright $header]"
    foreach row $rows {
        lassign $row frequency vectors
        set line [format " %.12e" $frequency]
        foreach name $names {
            append line [format " %.12e %.12e" {*}[dict get $vectors $name]]
        }
        puts $channel $line
    }
    close $channel
}

# write a file of text as it is
proc ::stability_cases::text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write the committed cases
proc ::stability_cases::cases {folder} {
    variable attenuator
    variable thru
    variable above
    variable below
    variable active
    variable side
    variable coupling
    variable pair_side
    variable pair_coupling
    set two {S_1_1 S_1_2 S_2_1 S_2_2}
    set four [dict keys [general]]

    # write the good two-ports
    foreach name {attenuator thru above below active} {
        write [file join $folder stability_$name.txt] $two [list [list 2.4e9 [two_port [set $name]]]]
    }

    # write the least first and last
    set low [list 1e9 [two_port $active]]
    set high [list 2e9 [two_port $attenuator]]
    write [file join $folder stability_order_first.txt] $two [list $low [lreplace $high 0 0 2e9]]
    write [file join $folder stability_order_last.txt] $two \
        [list [lreplace $high 0 0 1e9] [lreplace $low 0 0 2e9]]

    # write a sweep of 41 points whose gain peaks at 2.4 GHz
    set rows {}
    for {set index 0} {$index <= 40} {incr index} {
        set frequency [expr {1e9 + $index * 1e8}]
        set gain [expr {12.0 / (1.0 + (($frequency - 2.4e9) / 1e9) ** 2)}]
        lappend rows [list $frequency [two_port [list {0 0} {0.1 0} [list $gain 0] {0 0}]]]
    }
    write [file join $folder stability_sweep.txt] $two $rows

    # write the four-ports, one in reversed column-major order
    write [file join $folder stability_halves.txt] $four [list [list 2.4e9 [halves $side $coupling]]]
    set shuffled {}
    for {set column 1} {$column <= 4} {incr column} {
        for {set row 1} {$row <= 4} {incr row} {
            set shuffled [linsert $shuffled 0 S_${row}_$column]
        }
    }
    write [file join $folder stability_halves_shuffled.txt] $shuffled [list [list 2.4e9 [halves $side $coupling]]]
    write [file join $folder stability_general.txt] $four [list [list 2.4e9 [general]]]
    write [file join $folder stability_differential_gain.txt] $four \
        [list [list 2.4e9 [halves $pair_side $pair_coupling]]]

    # write the garbled headers
    set row " 2.4e9 0 0 0.5 0 0.5 0 0 0\n"
    text [file join $folder stability_empty.txt] ""
    text [file join $folder stability_blank.txt] "\n   \n\t\n"
    text [file join $folder stability_no_header.txt] $row
    text [file join $folder stability_odd_columns.txt] " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2\n$row"
    text [file join $folder stability_real_vector.txt] " frequency S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2 S_1_1\n$row"
    text [file join $folder stability_other_vector.txt] " frequency S_1_1 S_1_1 S_1_2 S_1_2 V_2_1 V_2_1 S_2_2 S_2_2\n$row"
    text [file join $folder stability_missing_vector.txt] " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_2 S_2_2\n 2.4e9 0 0 0.5 0 0 0\n"
    text [file join $folder stability_repeated_vector.txt] \
        " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2 S_1_2 S_1_2\n 2.4e9 0 0 0.5 0 0.5 0 0 0 0.5 0\n"
    set names {}
    for {set index 1} {$index <= 9} {incr index} {
        set name S_[expr {($index - 1) / 3 + 1}]_[expr {($index - 1) % 3 + 1}]
        append names " $name $name"
    }
    text [file join $folder stability_three_ports.txt] " frequency$names\n 2.4e9[string repeat { 0} 18]\n"
    text [file join $folder stability_no_rows.txt] " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2\n\n"

    # write the garbled rows
    set header " frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2\n"
    text [file join $folder stability_short_row.txt] "$header$row 2.5e9 0 0 0.5 0 0.5 0 0\n"
    text [file join $folder stability_garbled_value.txt] "$header 2.4e9 0 0 0.5 0 O.5 0 0 0\n"
    text [file join $folder stability_nan_value.txt] "$header 2.4e9 0 0 0.5 0 0.5 nan 0 0\n"
    text [file join $folder stability_infinite_value.txt] "$header 2.4e9 0 0 0.5 0 0.5 0 1e999 0\n"
    text [file join $folder stability_huge_value.txt] "$header 2.4e9 1e200 0 0.5 0 0.5 0 0 0\n"
    text [file join $folder stability_equal_frequency.txt] "$header$row$row"
    text [file join $folder stability_falling_frequency.txt] "$header$row 2.3e9 0 0 0.5 0 0.5 0 0 0\n"

    # A matched one-way amplifier leaves mu with a zero denominator.
    text [file join $folder stability_zero_denominator.txt] "$header$row 2.5e9 0 0 0 0 2.0 0 0 0\n"
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::stability_cases::cases [file dirname [file normalize [info script]]]
}
