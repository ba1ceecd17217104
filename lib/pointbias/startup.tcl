# Start-up settling and stress

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::startup 0.1

namespace eval ::pointbias::startup {
    namespace export read_point read_wave measure report main

    # settling band, a fraction of the operating-point value
    variable band 0.01

    # opening of the ringing window after the ramp end, in s
    variable window_delay 200e-9

    # ringing limit, a fraction of the step, printed for the reader
    variable ring_limit 0.01

    # the two files of a run folder
    variable point_file startup_point.txt
    variable wave_file startup_wave.txt

    # the wave columns besides one vce_K an npn
    variable columns {time vcc vb core idd}

    # the label and unit of each signal that settles
    variable signals {vb {VB V} core {{the core current} A}}
}

# raise one line of error
proc ::pointbias::startup::Fail {message} {
    error $message {} {POINTBIAS STARTUP}
}

# read a file into lines, refusing one with no field
proc ::pointbias::startup::Lines {path what} {
    set code {POINTBIAS STARTUP}
    set lines [::pointbias::spice::lines $path $what $code]
    ::pointbias::spice::header $path $lines $code
    return $lines
}

# read one number of a line
proc ::pointbias::startup::Number {where label text} {
    return [::pointbias::spice::finite $where $label $text {POINTBIAS STARTUP}]
}

# read the point file of the start-up testbench
#
# Returns a dict with ramp_end (s), vb (V), core (A) and devices, a dict
# from npn index to instance name in the order of the index.
proc ::pointbias::startup::read_point {path} {
    set lines [Lines $path "start-up point"]

    # read one item a line
    set values [dict create]
    set devices [dict create]
    set seen [dict create]
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set key [lindex $fields 0]

        # read a value line
        if {$key in {ramp_end vb core}} {
            if {[llength $fields] != 2} {
                Fail "$where: expected '$key VALUE', got '[join $fields]'"
            }
            if {[dict exists $values $key]} {
                Fail "$where: $key is on line [lindex [dict get $values $key] 1] already"
            }
            dict set values $key [list [Number $where $key [lindex $fields 1]] $number]
            continue
        }
        if {$key ne "npn"} {
            Fail "$where: expected a ramp_end, vb, core or npn line, got '[join $fields]'"
        }

        # read a device line
        if {[llength $fields] != 3} {
            Fail "$where: expected 'npn INDEX NAME', got '[join $fields]'"
        }
        lassign $fields -> index name
        if {![regexp {^[0-9]+$} $index] || [scan $index %d] == 0} {
            Fail "$where: npn index '$index' is not a whole number from 1"
        }

        # Scanning with %d reads an index such as 010 as ten, not as octal.
        set index [scan $index %d]
        if {[dict exists $devices $index]} {
            Fail "$where: npn index $index is on line [dict get $seen index $index] already"
        }

        # Refuse a name with = in it, because the sign-off tool takes every
        # 'name = number' line of the log as a figure and a row could read as one.
        if {[string first = $name] >= 0} {
            Fail "$where: instance name '$name' holds '=', which the log would read as a figure"
        }

        # Compare names without case, as SPICE does.
        set lower [string tolower $name]
        if {[dict exists $seen name $lower]} {
            Fail "$where: instance $name is on line [dict get $seen name $lower] already"
        }
        dict set seen index $index $number
        dict set seen name $lower $number
        dict set devices $index $name
    }

    # check the values
    foreach key {ramp_end vb core} {
        if {![dict exists $values $key]} {
            Fail "$path: no $key line"
        }
    }
    lassign [dict get $values ramp_end] ramp_end number
    if {$ramp_end <= 0} {
        Fail "$path line $number: ramp_end is $ramp_end s, not after the start of the run"
    }

    # check the indexes
    set count [dict size $devices]
    if {$count == 0} {
        Fail "$path: no npn lines; the testbench must report at least one"
    }
    set indexes [lsort -integer [dict keys $devices]]
    if {[lindex $indexes end] != $count} {
        Fail "$path: the npn indexes are [join $indexes {, }], not 1 to $count"
    }
    set ordered [dict create]
    foreach index $indexes {
        dict set ordered $index [dict get $devices $index]
    }
    return [dict create ramp_end $ramp_end vb [lindex [dict get $values vb] 0] \
        core [lindex [dict get $values core] 0] devices $ordered]
}

# read the wave file of the start-up testbench
#
# Devices is the dict from npn index to name that read_point returns. The
# result holds one list of samples for each of time, vcc, vb, core and idd,
# and vce, a dict from npn index to its list of samples.
proc ::pointbias::startup::read_wave {path devices} {
    variable columns
    set lines [Lines $path "start-up wave"]

    # Find the header, and compare its names without case, as ngspice does.
    lassign [::pointbias::spice::header $path $lines {POINTBIAS STARTUP}] number header
    set header [string tolower $header]
    set where "$path line $number"
    if {[lindex $header 0] ne "time"} {
        if {[::pointbias::spice::decimal [lindex $header 0]]} {
            Fail "$where: no header of vector names; the testbench must set wr_vecnames"
        }
        Fail "$where: expected a header starting with 'time', got '[join $header]'"
    }

    # map the header names to columns
    set wanted $columns
    dict for {index name} $devices {
        lappend wanted vce_$index
    }
    set column [dict create]
    set position 0
    foreach name $header {
        if {[dict exists $column $name]} {
            Fail "$where: column $name is in the header twice; every vector must be real"
        }
        if {$name ni $wanted} {
            if {[string match vce_* $name]} {
                Fail "$where: column $name has no npn of that index in the point file"
            }
            Fail "$where: unknown column '$name'; the columns are [join $columns {, }] and one vce_K an npn"
        }
        dict set column $name $position
        incr position
    }
    foreach name $columns {
        if {![dict exists $column $name]} {
            Fail "$where: no column $name in the header"
        }
    }
    dict for {index name} $devices {
        if {![dict exists $column vce_$index]} {
            Fail "$where: npn $index $name has no column vce_$index"
        }
    }

    # read one sample a row
    set samples [dict create]
    foreach name $header {
        dict set samples $name {}
    }
    set previous {}
    foreach row [::pointbias::spice::rows $path $lines $number [llength $header] {POINTBIAS STARTUP}] {
        lassign $row number fields
        set where "$path line $number"
        foreach name $header text $fields {
            dict lappend samples $name [Number $where $name $text]
        }

        # check the time
        set time [lindex [dict get $samples time] end]
        if {$previous eq {} && $time != 0} {
            Fail [format "%s: the first sample is at %g s, not at 0" $where $time]
        }
        if {$previous ne {} && $time <= [lindex $previous 0]} {
            Fail [format "%s: time %g s does not rise from %g s on line %d" \
                $where $time {*}$previous]
        }
        set previous [list $time $number]
    }
    if {$previous eq {}} {
        Fail "$path: no samples after the header"
    }

    # collect the columns
    set wave [dict create]
    foreach name $columns {
        dict set wave $name [dict get $samples $name]
    }
    dict set wave vce [dict create]
    dict for {index name} $devices {
        dict set wave vce $index [dict get $samples vce_$index]
    }
    return $wave
}

# time of settling into the band
#
# A signal settles at the sample after its last sample outside the band,
# or at the first sample when none is outside.
proc ::pointbias::startup::Settle {signal op times values} {
    variable band
    variable signals
    lassign [dict get $signals $signal] label unit

    # find the last sample outside
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $op) > $band * abs($op)} {
            set last $index
        }
        incr index
    }
    if {$last == [llength $values] - 1} {
        Fail [format "%s does not settle within %g %% of %g %s by %g s" \
            $label [expr {100.0 * $band}] $op $unit [lindex $times end]]
    }
    return [lindex $times [expr {$last + 1}]]
}

# index of the first sample at or after a time
proc ::pointbias::startup::First {times from} {
    set index 0
    foreach time $times {
        if {$time >= $from} {
            break
        }
        incr index
    }
    return $index
}

# largest ringing in the window, in % of the step
#
# Returns the percentage and its time.
proc ::pointbias::startup::Ring {signal op times values first} {
    variable signals
    lassign [dict get $signals $signal] label unit

    # check the step
    set step [expr {$op - [lindex $values 0]}]
    if {$step == 0} {
        Fail [format "%s starts at its operating point of %g %s, so it has no step to ring against" \
            $label $op $unit]
    }

    # find the largest deviation
    set largest {}
    foreach time [lrange $times $first end] value [lrange $values $first end] {
        set ring [expr {100.0 * abs($value - $op) / abs($step)}]
        if {$largest eq {} || $ring > [lindex $largest 0]} {
            set largest [list $ring $time]
        }
    }
    return $largest
}

# measure the start-up figures
#
# Point and wave are dicts as read_point and read_wave return them. The
# result holds the five figures settle_ns, vb_overshoot_pct, idd_peak_ma,
# ring_pct and vce_max_v, and beside them vb_settle_ns, core_settle_ns,
# vb_overshoot_time ({} with no overshoot), idd_peak_time, window_start,
# vb_ring_pct, vb_ring_time, core_ring_pct, core_ring_time, vce_instance,
# vce_time, ramp_end and end (s). A tie goes to the earlier sample, to VB
# before the core current and to the lower npn index.
proc ::pointbias::startup::measure {point wave} {
    variable window_delay
    variable signals
    set times [dict get $wave time]
    set ramp_end [dict get $point ramp_end]
    set result [dict create ramp_end $ramp_end end [lindex $times end]]

    # check the operating points
    dict for {signal labels} $signals {
        lassign $labels label unit
        if {[dict get $point $signal] == 0} {
            Fail "the operating point of $label is 0 $unit, which leaves no band to settle in"
        }
    }

    # Open the window 1 fs early, because the sum can round one step of a
    # double above a sample printed at the opening time.
    set start [expr {$ramp_end + $window_delay}]
    set first [First $times [expr {$start - 1e-15}]]
    if {$first >= [llength $times]} {
        Fail [format "the run ends at %g s, before the ringing window opens at %g s; the run is too short" \
            [lindex $times end] $start]
    }

    dict set result window_start $start

    # find the first sample from the ramp end on
    set from [First $times $ramp_end]

    # find the settling times
    set settle 0.0
    foreach signal {vb core} {
        set time [Settle $signal [dict get $point $signal] $times [dict get $wave $signal]]
        dict set result ${signal}_settle_ns [expr {1e9 * $time}]
        set settle [expr {max($settle, 1e9 * $time)}]
    }
    dict set result settle_ns $settle

    # find the overshoot of VB
    set op [dict get $point vb]
    set overshoot 0.0
    set overshoot_time {}
    foreach time $times value [dict get $wave vb] {
        set excess [expr {($value - $op) / $op}]
        if {$excess > $overshoot} {
            set overshoot $excess
            set overshoot_time $time
        }
    }
    dict set result vb_overshoot_pct [expr {100.0 * $overshoot}]
    dict set result vb_overshoot_time $overshoot_time

    # find the supply current peak
    set peak {}
    foreach time $times value [dict get $wave idd] {
        if {$peak eq {} || $value > [lindex $peak 0]} {
            set peak [list $value $time]
        }
    }
    dict set result idd_peak_ma [expr {1e3 * [lindex $peak 0]}]
    dict set result idd_peak_time [lindex $peak 1]

    # find the ringing of each signal
    set ring 0.0
    foreach signal {vb core} {
        lassign [Ring $signal [dict get $point $signal] $times [dict get $wave $signal] $first] \
            percent time
        dict set result ${signal}_ring_pct $percent
        dict set result ${signal}_ring_time $time
        set ring [expr {max($ring, $percent)}]
    }
    dict set result ring_pct $ring

    # find the largest VCE from the ramp end on
    set largest {}
    dict for {index name} [dict get $point devices] {
        set values [dict get $wave vce $index]
        foreach time [lrange $times $from end] value [lrange $values $from end] {
            if {$largest eq {} || $value > [lindex $largest 0]} {
                set largest [list $value $name $time]
            }
        }
    }
    lassign $largest vce name time
    dict set result vce_max_v $vce
    dict set result vce_instance $name
    dict set result vce_time $time
    return $result
}

# print the report and the five figures
#
# The sign-off tool judges every 'name = number' line of the log, so only
# the figure lines take that form.
proc ::pointbias::startup::report {result} {
    variable band
    variable ring_limit
    dict with result {}
    set percent [expr {100.0 * $band}]

    # print the settling
    puts [format "start-up with the ramp ending at %g s, run to %g s" $ramp_end $end]
    puts [format "VB settles within %g %% at %.3f ns" $percent $vb_settle_ns]
    puts [format "core current settles within %g %% at %.3f ns" $percent $core_settle_ns]

    # print the peaks
    if {$vb_overshoot_time eq {}} {
        puts "VB does not exceed its operating point"
    } else {
        puts [format "VB overshoot %.4f %% at %g s" $vb_overshoot_pct $vb_overshoot_time]
    }
    puts [format "supply current peak %.4f mA at %g s" $idd_peak_ma $idd_peak_time]

    # print the ringing
    puts [format "ringing from %g s in %% of the step, limit %g %%" $window_start [expr {100.0 * $ring_limit}]]
    puts [format "  VB %.4f %% at %g s" $vb_ring_pct $vb_ring_time]
    puts [format "  core current %.4f %% at %g s" $core_ring_pct $core_ring_time]
    puts [format "largest vce from the ramp end %s %.5f V at %g s" $vce_instance $vce_max_v $vce_time]

    # print the figures
    puts [format "settle_ns = %.3f" $settle_ns]
    puts [format "vb_overshoot_pct = %.4f" $vb_overshoot_pct]
    puts [format "idd_peak_ma = %.4f" $idd_peak_ma]
    puts [format "ring_pct = %.4f" $ring_pct]
    puts [format "vce_max_v = %.5f" $vce_max_v]
}

proc ::pointbias::startup::main {arguments} {
    variable point_file
    variable wave_file
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh startup.tcl FOLDER"
        return 1
    }

    # read and measure
    set folder [lindex $arguments 0]
    set status [catch {
        ::pointbias::spice::run_folder $folder {POINTBIAS STARTUP}
        set point [read_point [file join $folder $point_file]]
        set wave [read_wave [file join $folder $wave_file] [dict get $point devices]]

        # name the run folder on a failed measurement
        if {[catch {measure $point $wave} result]} {
            Fail "$folder: $result"
        }
        set result
    } result]
    if {$status != 0} {
        puts stderr "error: [string map {\n { }} $result]"
        return 1
    }
    report $result
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::startup::main $::argv]
}
