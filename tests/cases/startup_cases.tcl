# Start-up measurement test cases

package require Tcl 8.6

# Run this file as a command to write the startup_* folders beside it, or
# give it another folder. tests/startup.test holds the hand values.
namespace eval ::startup_cases {
    variable ramp_end 1e-6
    variable supply 2.5
    variable end 3e-6
    variable vb_op 0.94843
    variable core_op 0.0219284
    variable devices {1 xcore.XQ2_p 2 xcore.XQ2_n}

    # VCE of each npn, a fraction of VCC
    variable fractions {1 0.5 2 0.48}

    # supply current at the full supply, in A
    variable static 0.025

    # the signals of the base case, on a 100 ns grid
    variable base {
        spacing 100e-9
        vb {exponential 500e-9 200e-9 1.0}
        core {exponential 400e-9 100e-9 1.0}
        inrush {900e-9 0.010}
        spikes {}
    }
}

# fraction of the operating point that a signal reaches at a time
#
# An exponential is {exponential DELAY TAU FINAL}. A second-order step is
# {second_order DELAY PERIOD OVERSHOOT}, whose n-th peak after the delay is
# OVERSHOOT^n of the step at DELAY + n PERIOD / 2. A constant is
# {constant LEVEL}.
proc ::startup_cases::response {shape time} {
    set kind [lindex $shape 0]
    if {$kind eq "constant"} {
        return [lindex $shape 1]
    }
    lassign $shape kind delay
    if {$time < $delay} {
        return 0.0
    }
    set since [expr {$time - $delay}]

    # rise to a final value
    if {$kind eq "exponential"} {
        lassign $shape -> -> tau final
        return [expr {$final * (1.0 - exp(-$since / $tau))}]
    }

    # ring with a known overshoot
    lassign $shape -> -> period overshoot
    set pi [expr {acos(-1.0)}]
    set zeta [expr {-log($overshoot) / sqrt($pi ** 2 + log($overshoot) ** 2)}]
    set damped [expr {2.0 * $pi / $period}]
    set decay [expr {$zeta * $damped / sqrt(1.0 - $zeta ** 2)}]
    return [expr {1.0 - exp(-$decay * $since) / sqrt(1.0 - $zeta ** 2)
        * sin($damped * $since + acos($zeta))}]
}

# header and rows of a case
#
# Signals is a dict with spacing (s), vb and core (shapes for response),
# inrush (the time and height in A of a 200 ns wide triangle on the
# supply current) and spikes (index, time and VCE of single samples). The
# supply current is the static current scaled by VCC plus the triangle.
proc ::startup_cases::table {signals} {
    variable ramp_end
    variable supply
    variable end
    variable vb_op
    variable core_op
    variable fractions
    variable static
    dict with signals {}

    # place the spikes on samples
    set spiked [dict create]
    foreach spike $spikes {
        lassign $spike index time volts
        dict set spiked [expr {round($time / $spacing)}] $index $volts
    }

    # write one row a sample
    set header [list time vcc vb core idd vce_1 vce_2]
    set rows {}
    set last [expr {round($end / $spacing)}]
    for {set sample 0} {$sample <= $last} {incr sample} {
        set time [expr {$sample * $spacing}]
        set vcc [expr {$time < $ramp_end ? $supply * $time / $ramp_end : $supply}]
        lassign $inrush peak height
        set triangle [expr {max(0.0, $height * (1.0 - abs($time - $peak) / 100e-9))}]
        set row [list $time $vcc [expr {$vb_op * [response $vb $time]}] \
            [expr {$core_op * [response $core $time]}] \
            [expr {$static * $vcc / $supply + $triangle}]]
        dict for {index fraction} $fractions {
            if {[dict exists $spiked $sample $index]} {
                lappend row [dict get $spiked $sample $index]
            } else {
                lappend row [expr {$fraction * $vcc}]
            }
        }
        lappend rows [lmap value $row {format "% .9e" $value}]
    }
    return [list $header $rows]
}

# the lines of a point file
proc ::startup_cases::point {{changes {}}} {
    variable ramp_end
    variable vb_op
    variable core_op
    variable devices
    set lines [list [format "ramp_end %g" $ramp_end] [format "vb %g" $vb_op] [format "core %g" $core_op]]
    dict for {index name} $devices {
        lappend lines "npn $index $name"
    }
    return [string map $changes "[join $lines \n]\n"]
}

# the text of a wave file, as wrdata writes it
proc ::startup_cases::wave {header rows} {
    set lines {}
    if {$header ne {}} {
        lappend lines " [join [lmap name $header {format %-16s $name}] { }]"
    }
    foreach row $rows {
        lappend lines [join $row " "]
    }
    return [join $lines \n]\n
}

# drop a column
proc ::startup_cases::drop {table name} {
    lassign $table header rows
    set column [lsearch -exact $header $name]
    return [list [lreplace $header $column $column] [lmap row $rows {lreplace $row $column $column}]]
}

# add a column after another, a copy of it
proc ::startup_cases::add {table name after} {
    lassign $table header rows
    set column [expr {[lsearch -exact $header $after] + 1}]
    return [list [linsert $header $column $name] \
        [lmap row $rows {linsert $row $column [lindex $row $column-1]}]]
}

# write a case folder, leaving out a file given as absent
proc ::startup_cases::write {folder name point wave} {
    set path [file join $folder startup_$name]
    file delete -force $path
    file mkdir $path
    foreach file {startup_point.txt startup_wave.txt} text [list $point $wave] {
        if {$text ne "absent"} {
            set channel [open [file join $path $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
}

# write a case of the base point file and a table
proc ::startup_cases::measured {folder name signals} {
    variable base
    write $folder $name [point] [wave {*}[table [dict merge $base $signals]]]
}

# write every case
proc ::startup_cases::write_all {folder} {
    variable base
    set fine {spacing 20e-9}

    # hand values
    measured $folder clean $fine
    measured $folder core_later [dict merge $fine {
        vb {exponential 400e-9 100e-9 1.0} core {exponential 500e-9 200e-9 1.0}}]
    measured $folder ring [dict merge $fine {core {exponential 300e-9 50e-9 1.0} inrush {700e-9 0.012}} \
        [list vb [list second_order 720e-9 200e-9 [expr {0.0102 ** 0.25}]]]]
    measured $folder base {}

    # just past the limits
    foreach {name final} {vb_past 1.011 vb_inside 1.009} {
        measured $folder $name [dict merge $fine [list \
            vb [list exponential 500e-9 100e-9 $final] core {exponential 300e-9 50e-9 1.0}]]
    }
    measured $folder core_past [dict merge $fine {core {exponential 300e-9 50e-9 1.011}}]
    foreach {name ring} {ring_past 0.011 ring_inside 0.009} {
        measured $folder $name [dict merge $fine [list \
            vb [list second_order 920e-9 200e-9 [expr {$ring ** (1.0 / 3.0)}]] \
            core {exponential 300e-9 50e-9 1.0}]]
    }
    measured $folder vce_before [dict merge $fine {spikes {{2 980e-9 1.6}}}]
    measured $folder vce_after [dict merge $fine {spikes {{2 1020e-9 1.6}}}]

    # unequal values in both orders
    measured $folder vce_first [dict merge $fine {spikes {{1 1.5e-6 1.45} {2 2e-6 1.40}}}]
    measured $folder vce_second [dict merge $fine {spikes {{1 1.5e-6 1.40} {2 2e-6 1.45}}}]

    # the columns in another order
    lassign [table $base] header rows
    set order [lreverse [lrange $header 1 end]]
    set columns [lmap name $order {lsearch -exact $header $name}]
    write $folder reordered [point] [wave [list time {*}$order] \
        [lmap row $rows {list [lindex $row 0] {*}[lmap column $columns {lindex $row $column}]}]]

    # missing and empty files
    set table [table $base]
    set good [wave {*}$table]
    write $folder no_point absent $good
    write $folder no_wave [point] absent
    write $folder empty_point {} $good
    write $folder empty_wave [point] {}
    write $folder header_only [point] [wave [lindex $table 0] {}]

    # garbled point files
    set npn2 "npn 2 xcore.XQ2_n"
    write $folder unknown_line [point {"core " "icore "}] $good
    write $folder no_vb [point {"vb 0.94843\n" ""}] $good
    write $folder twice_vb [point [list $npn2 "$npn2\nvb 0.95"]] $good
    write $folder garbled_point [point {0.0219284 21.9m}] $good
    write $folder duplicate_index [point [list $npn2 "$npn2\nnpn 2 xcore.XQ1_n1"]] $good
    write $folder duplicate_name [point [list $npn2 "$npn2\nnpn 3 XCORE.xq2_p"]] \
        [wave {*}[add $table vce_3 vce_2]]
    write $folder index_gap [point [list $npn2 "npn 3 xcore.XQ2_n"]] \
        [wave {*}[add [drop $table vce_2] vce_3 vce_1]]
    write $folder zero_index [point [list "npn 1 " "npn 0 "]] $good
    write $folder equals_name [point [list $npn2 "npn 2 vce_max_v="]] $good
    write $folder short_npn [point [list $npn2 "npn 2"]] $good
    write $folder no_npn [point [list "npn 1 xcore.XQ2_p\n" "" "$npn2\n" ""]] $good
    write $folder zero_op [point {0.94843 0}] $good

    # garbled wave files
    lassign $table header rows
    write $folder no_header [point] [wave {} $rows]
    write $folder wrong_name [point] [wave [lreplace $header 2 2 vbb] $rows]
    write $folder missing_name [point] [wave {*}[drop $table idd]]
    write $folder extra_vce [point] [wave {*}[add $table vce_3 vce_2]]
    write $folder missing_vce [point] [wave {*}[drop $table vce_2]]
    write $folder complex [point] [wave {*}[add $table vb vb]]
    write $folder garbled_wave [point] [wave $header [lreplace $rows 5 5 [lreplace [lindex $rows 5] 2 2 nan]]]
    write $folder short_row [point] [wave $header [lreplace $rows 10 10 [lrange [lindex $rows 10] 0 end-1]]]
    write $folder not_rising [point] [wave $header [lreplace $rows 12 12 [lreplace [lindex $rows 12] 0 0 [lindex $rows 11 0]]]]
    write $folder late_start [point] [wave $header [lrange $rows 1 end]]
    write $folder short_run [point] [wave $header [lrange $rows 0 11]]
    write $folder no_step [point] [wave {*}[table [dict merge $base {vb {constant 1.0}}]]]
}

# write the committed cases
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set folder [expr {$argc > 0 ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
    ::startup_cases::write_all $folder
}
