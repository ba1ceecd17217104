# Output compression of the driver

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::confirm 0.1
package provide pointbias::compression 0.1

namespace eval ::pointbias::compression {
    namespace export read_devices step_lines read_steps measure report main

    # the two files of a run folder
    variable devices_file p1db_devices.txt
    variable steps_file p1db_steps.txt

    # the figures of a step line besides one vce_K a device
    variable names {step level drive_dbm pout_dbm settling_pout_dbm idd_ma settling_idd_ma}

    # largest change from the settling window to the final window
    variable settle_pout_db 0.01
    variable settle_idd_ma 0.01

    # A difference of two six-digit numbers can land a rounding step above
    # a limit that it meets, so the settling limits take this much slack.
    variable slack 1e-9
}

# raise one line of error
proc ::pointbias::compression::Fail {message} {
    error $message {} {POINTBIAS COMPRESSION}
}

# read one number of a line
proc ::pointbias::compression::Number {where label text} {
    return [::pointbias::spice::finite $where $label $text {POINTBIAS COMPRESSION}]
}

# read the npn13G2 list that the p1db bench writes
#
# Returns the instance names in the order of their index, so that the
# name of npn K is element K - 1.
proc ::pointbias::compression::read_devices {path} {
    set code {POINTBIAS COMPRESSION}
    set lines [::pointbias::spice::lines $path "p1db devices" $code]
    ::pointbias::spice::header $path $lines $code

    # read one device a line
    set devices {}
    set seen [dict create]
    set number 0
    foreach line $lines {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 3 || [lindex $fields 0] ne "npn"} {
            Fail "$where: expected 'npn INDEX INSTANCE', got '[join $fields]'"
        }
        lassign $fields -> index name

        # check the index
        set expected [expr {[llength $devices] + 1}]
        if {![regexp {^[0-9]+$} $index] || [scan $index %d] != $expected} {
            Fail "$where: npn index '$index' where $expected was expected; the devices must be numbered 1, 2, 3 in order"
        }

        # check the name
        ::pointbias::spice::instance $where $name seen $number $code
        lappend devices $name
    }
    return $devices
}

# read the step lines of a p1db steps file
#
# Returns one {number pairs} a step line, in file order, where pairs is a
# dict from each name of the line to its text. The header must be 'steps'
# and each line pairs of name and value with no name twice. Code is the
# caller's error code.
proc ::pointbias::compression::step_lines {path code} {
    set lines [::pointbias::spice::lines $path "p1db steps" $code]
    lassign [::pointbias::spice::header $path $lines $code] header fields
    if {$fields ne "steps"} {
        error "$path line $header: expected the header 'steps', got '[join $fields]'" {} $code
    }

    # read one step a line
    set result {}
    set number $header
    foreach line [lrange $lines $header end] {
        incr number
        set where "$path line $number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] % 2} {
            error "$where: expected pairs of name and value, got [llength $fields] fields" {} $code
        }
        set pairs [dict create]
        foreach {name text} $fields {
            if {[dict exists $pairs $name]} {
                error "$where: $name is on the line twice" {} $code
            }
            dict set pairs $name $text
        }
        lappend result [list $number $pairs]
    }
    return $result
}

# read the step lines that the p1db bench writes
#
# Devices is the list that read_devices returns. Returns one dict a step,
# in step order, of line (its line number), the figures of the line as
# doubles and vce, the list of the devices' peaks in device order.
proc ::pointbias::compression::read_steps {path devices} {
    variable names
    set count [llength $devices]
    set wanted $names
    for {set index 1} {$index <= $count} {incr index} {
        lappend wanted vce_$index
    }

    # read one step a line
    set steps {}
    foreach line [step_lines $path {POINTBIAS COMPRESSION}] {
        lassign $line number fields
        set where "$path line $number"

        # read the pairs
        set values [dict create]
        dict for {name text} $fields {
            if {$name ni $wanted} {
                if {[regexp {^vce_([0-9]+)$} $name]} {
                    Fail "$where: $name has no npn [string range $name 4 end] in the devices file, which lists $count"
                }
                Fail "$where: unknown name '$name'; a step holds [join $names {, }] and vce_1 to vce_$count"
            }
            if {$name eq "step"} {
                dict set values $name $text
                continue
            }
            dict set values $name [Number $where $name $text]
        }
        foreach name $wanted {
            if {![dict exists $values $name]} {
                if {[string match vce_* $name]} {
                    set device [lindex $devices [string range $name 4 end]-1]
                    Fail "$where: no $name, the peak of npn [string range $name 4 end] $device"
                }
                Fail "$where: no $name"
            }
        }

        # check the step number
        set expected [expr {[llength $steps] + 1}]
        set text [dict get $values step]
        if {![regexp {^[0-9]+$} $text] || [scan $text %d] != $expected} {
            Fail "$where: step '$text' where step $expected was expected; the steps must be numbered 1, 2, 3 in order"
        }

        # keep the step
        set step [dict create line $number step $expected]
        foreach name [lrange $names 1 end] {
            dict set step $name [dict get $values $name]
        }
        dict set step vce [lmap name [lrange $wanted [llength $names] end] {dict get $values $name}]
        lappend steps $step
    }

    # require the reference and a step after it
    if {[llength $steps] == 0} {
        Fail "$path: no step lines after the header"
    }
    if {[llength $steps] == 1} {
        Fail "$path: the reference step alone; at least one more step is needed"
    }
    return $steps
}

# check the settling of one step
proc ::pointbias::compression::Settled {path row role} {
    variable settle_pout_db
    variable settle_idd_ma
    variable slack
    set what "$path line [dict get $row line]: step [dict get $row step] ($role)"

    # compare each window with the one before
    foreach {name unit limit} [list pout_dbm dB $settle_pout_db idd_ma mA $settle_idd_ma] {
        set final [dict get $row $name]
        set settling [dict get $row settling_$name]
        set moved [expr {abs($final - $settling)}]
        if {$moved > $limit + $slack} {
            Fail [format "%s has not settled: %s %.6g against settling_%s %.6g, %.4f %s apart, more than %g %s" \
                $what $name $final $name $settling $moved $unit $limit $unit]
        }
    }
}

# the figures at the 1 dB point
#
# Steps and devices are as read_steps and read_devices return them, and
# path names the steps file in messages. Returns a dict of op1db_dbm,
# idd_ma, vce_peak_v, drive_1db_dbm and gain_small_db, and beside them
# steps (each with compression_db added), devices, vce (the peak of each
# device at the 1 dB point), greatest (the index of the greatest peak from
# 0, the first of equal peaks), lower and upper (the indexes of the two
# steps across the point from 0) and fraction (of the way in drive from
# lower to upper).
proc ::pointbias::compression::measure {steps devices path} {
    set point $::pointbias::confirm::compression

    # compression against the reference step
    set reference [lindex $steps 0]
    set small [expr {[dict get $reference pout_dbm] - [dict get $reference drive_dbm]}]
    set rows {}
    set index 0
    foreach step $steps {
        set compression [expr {$small - ([dict get $step pout_dbm] - [dict get $step drive_dbm])}]
        lset steps $index [dict replace $step compression_db $compression]
        set row [dict create drive_dbm [dict get $step drive_dbm] compression_db $compression]
        foreach name {pout_dbm idd_ma} {
            dict set row $name [dict get $step $name]
        }
        set device 0
        foreach volts [dict get $step vce] {
            dict set row vce_[incr device] $volts
        }
        lappend rows $row
        incr index
    }

    # interpolate every figure at the point
    if {[catch {::pointbias::confirm::interpolate $rows} figures]} {
        Fail "$path: $figures"
    }

    # find the two steps across it, as the interpolation takes them
    set order [lsort -real -indices [lmap step $steps {dict get $step drive_dbm}]]
    set lower {}
    set upper {}
    foreach index $order {
        if {[dict get [lindex $steps $index] compression_db] >= $point} {
            set upper $index
            break
        }
        set lower $index
    }

    # check the settling where the figures are taken
    Settled $path $reference "the reference"
    Settled $path [lindex $steps $lower] "below the 1 dB point"
    Settled $path [lindex $steps $upper] "above the 1 dB point"

    # find the greatest peak
    set vce {}
    set greatest 0
    for {set device 1} {$device <= [llength $devices]} {incr device} {
        lappend vce [dict get $figures vce_$device]
        if {[lindex $vce end] > [lindex $vce $greatest]} {
            set greatest [expr {$device - 1}]
        }
    }

    # collect the figures
    set low [dict get [lindex $steps $lower] drive_dbm]
    set high [dict get [lindex $steps $upper] drive_dbm]
    return [dict create op1db_dbm [dict get $figures pout_dbm] idd_ma [dict get $figures idd_ma] \
        vce_peak_v [lindex $vce $greatest] drive_1db_dbm [dict get $figures drive_dbm] \
        gain_small_db $small steps $steps devices $devices vce $vce greatest $greatest \
        lower $lower upper $upper fraction [expr {([dict get $figures drive_dbm] - $low) / ($high - $low)}]]
}

# print the steps, the peaks and the figures
#
# The sign-off tool judges every 'name = number' line of the log, so only
# the figure lines take that form.
proc ::pointbias::compression::report {result} {
    dict with result {}
    set below [dict get [lindex $steps $lower] step]
    set above [dict get [lindex $steps $upper] step]

    # print the steps
    puts [format "%d steps, small-signal gain %.4f dB at the reference step 1" [llength $steps] $gain_small_db]
    puts [format "%4s %10s %10s %10s %15s %9s %12s %12s" step "level dBm" "drive dBm" "pout dBm" \
        "compression dB" "idd mA" "settling dB" "settling mA"]
    foreach step $steps {
        set note {}
        if {[dict get $step step] == 1} {
            set note reference
        } elseif {[dict get $step step] == $below} {
            set note "below 1 dB"
        } elseif {[dict get $step step] == $above} {
            set note "above 1 dB"
        }
        set values [lmap name {step level drive_dbm pout_dbm compression_db idd_ma} {dict get $step $name}]
        lappend values [expr {[dict get $step pout_dbm] - [dict get $step settling_pout_dbm]}] \
            [expr {[dict get $step idd_ma] - [dict get $step settling_idd_ma]}]
        puts [string trimright [format "%4d %10.4f %10.4f %10.4f %15.4f %9.4f %12.4f %12.4f  %s" {*}$values $note]]
    }

    # print the peaks of every device
    puts [format "peak VCE in V at the 1 dB point, %.4f of the way in drive from step %d to step %d" \
        $fraction $below $above]
    puts [format "%4s %-32s %10s %10s %10s" npn instance "1 dB point" "step $below" "step $above"]
    set index 0
    foreach name $devices volts $vce {
        puts [string trimright [format "%4d %-32s %10.4f %10.4f %10.4f  %s" [expr {$index + 1}] $name $volts \
            [lindex [dict get [lindex $steps $lower] vce] $index] \
            [lindex [dict get [lindex $steps $upper] vce] $index] \
            [expr {$index == $greatest ? "greatest" : ""}]]]
        incr index
    }

    # print the figures
    puts [format "op1db_dbm = %.4f" $op1db_dbm]
    puts [format "idd_ma = %.4f" $idd_ma]
    puts [format "vce_peak_v = %.4f" $vce_peak_v]
    puts [format "drive_1db_dbm = %.4f" $drive_1db_dbm]
    puts [format "gain_small_db = %.4f" $gain_small_db]
}

proc ::pointbias::compression::main {arguments} {
    variable devices_file
    variable steps_file
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        puts stderr "usage: tclsh compression.tcl FOLDER"
        return 1
    }

    # read and measure
    set folder [lindex $arguments 0]
    set status [catch {
        ::pointbias::spice::run_folder $folder {POINTBIAS COMPRESSION}
        set devices [read_devices [file join $folder $devices_file]]
        set path [file join $folder $steps_file]
        measure [read_steps $path $devices] $devices $path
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
    exit [::pointbias::compression::main $::argv]
}
