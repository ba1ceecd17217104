# Output power and IMD3 against drive

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::chart 0.1
package require pointbias::compression 0.1
package provide pointbias::drive 0.1

# The plots draw the p1db bench's single-tone steps and the twotone bench's
# runs against the drive, the available power per tone of the source. The
# steps come in run order and the run logs in any order, so every curve is
# sorted by drive before it is drawn.
namespace eval ::pointbias::drive {
    namespace export read_steps read_runs curves power_svg imd3_svg main

    # canvas and plot frame, in px
    variable width 720
    variable height 440
    variable frame {72 80 696 372}

    # most intervals of the 5 dB grid, past which the grid takes 10 dB
    variable fine_intervals 8

    # widest axis, in dB
    variable deepest 200

    # output power per tone of the marked point, in dBm
    variable target -5.0

    # IMD3 limit of the specification, in dBc
    variable limit -36.0

    # the curves of the output power plot in the order of the legend, as
    # {name id label colour dashed}
    # The name is that of the curve in the dict of curves.
    variable power_curves {
        {single_tone single-tone {single tone} #1f5fa8 0}
        {small_signal small-signal {1 dB per dB at the small-signal gain} #777777 1}
        {two_tone two-tone {two tones, each} #2e8b57 0}
        {product product {third-order product, each} #c0392b 0}
    }
}

# raise one line of error
proc ::pointbias::drive::Fail {message} {
    error $message {} {POINTBIAS DRIVE}
}

# read the steps of the p1db bench
#
# Returns one {drive_dbm pout_dbm} a step, in run order, so the first is
# the small-signal reference. Every value of a step line must be a number,
# and the steps must be numbered 1, 2, 3 in order.
proc ::pointbias::drive::read_steps {path} {
    # read one step a line
    set code {POINTBIAS DRIVE}
    set steps {}
    foreach line [::pointbias::compression::step_lines $path $code] {
        lassign $line number texts
        set where "$path line $number"

        # read every value
        set values [dict create]
        dict for {name text} $texts {
            dict set values $name [::pointbias::spice::finite $where $name $text $code]
        }
        foreach name {step drive_dbm pout_dbm} {
            if {![dict exists $values $name]} {
                Fail "$where: the step line has no $name"
            }
        }

        # check the numbering
        set expected [expr {[llength $steps] + 1}]
        if {[dict get $texts step] ne $expected} {
            Fail "$where: expected step $expected, got step [dict get $texts step]"
        }

        # refuse a drive taken twice
        set drive [dict get $values drive_dbm]
        set earlier [lsearch -real -index 0 $steps $drive]
        if {$earlier >= 0} {
            Fail "$where: step $expected has the drive of step [expr {$earlier + 1}],\
                [dict get $texts drive_dbm] dBm"
        }
        lappend steps [list $drive [dict get $values pout_dbm]]
    }
    if {[llength $steps] < 2} {
        Fail "$path: expected at least two steps, got [llength $steps]"
    }
    return $steps
}

# the figures of one run, from a log or a run folder
# signoff keeps the deck's lines in a run folder's run.log and those of the
# bench's reader in post.log, so a folder reads both.
proc ::pointbias::drive::Figures {log} {
    if {![file isdirectory $log]} {
        return [::pointbias::spice::figures $log]
    }
    return [dict merge [::pointbias::spice::figures [file join $log run.log]] \
        [::pointbias::spice::figures [file join $log post.log]]]
}

# read the figures of the twotone runs
#
# Each of logs is a run's log or its run folder. Returns one
# {drive_dbm pout_tone_dbm imd3_measured_dbc} a log, in the order of the
# logs.
proc ::pointbias::drive::read_runs {logs} {
    set code {POINTBIAS DRIVE}
    if {[llength $logs] < 2} {
        Fail "expected at least two two-tone run logs, got only [join $logs]"
    }

    # read each log
    set runs {}
    foreach log $logs {
        set figures [Figures $log]
        set run {}
        foreach name {drive_dbm pout_tone_dbm imd3_measured_dbc} {
            if {![dict exists $figures $name]} {
                Fail "$log: the run printed no $name"
            }
            lappend run [::pointbias::spice::finite $log $name [dict get $figures $name] $code]
        }

        # refuse a drive taken twice
        set earlier [lsearch -real -index 0 $runs [lindex $run 0]]
        if {$earlier >= 0} {
            Fail "$log: the run has the drive of [lindex $logs $earlier],\
                [dict get $figures drive_dbm] dBm"
        }
        lappend runs $run
    }
    return $runs
}

# the curves of both plots
#
# Steps are those of read_steps and runs those of read_runs. Returns a dict
# of curves, each a list of {drive_dbm value} in rising drive: single_tone,
# small_signal (the two ends of the 1 dB per dB line through the reference
# step, over the span of every drive), two_tone, product and imd3. Nearest
# is the run whose output per tone lies nearest the target, as
# {drive_dbm pout_tone_dbm imd3_measured_dbc}. On a tie the lower drive is taken.
proc ::pointbias::drive::curves {steps runs} {
    variable target

    # sort both inputs by drive
    set single_tone [lsort -real -index 0 $steps]
    set runs [lsort -real -index 0 $runs]

    # split the runs into curves
    set two_tone {}
    set product {}
    set imd3 {}
    set nearest {}
    foreach run $runs {
        lassign $run drive pout distortion
        lappend two_tone [list $drive $pout]
        lappend product [list $drive [expr {$pout + $distortion}]]
        lappend imd3 [list $drive $distortion]
        if {$nearest eq {} || abs($pout - $target) < abs([lindex $nearest 1] - $target)} {
            set nearest $run
        }
    }

    # draw the small-signal line over every drive
    lassign [lindex $steps 0] reference_drive reference_pout
    set gain [expr {$reference_pout - $reference_drive}]
    set drives [lmap point [concat $single_tone $runs] {lindex $point 0}]
    set small_signal [lmap drive [::pointbias::chart::extremes $drives] {
        list $drive [expr {$drive + $gain}]
    }]
    return [dict create single_tone $single_tone small_signal $small_signal \
        two_tone $two_tone product $product imd3 $imd3 nearest $nearest]
}

# the axes of a plot, as {x_axis y_axis}, each {low high step}
#
# More holds values that the y axis covers beside the points. What names
# the values in the error of an axis too wide.
proc ::pointbias::drive::Axes {points more what unit} {
    variable fine_intervals
    variable deepest
    set code {POINTBIAS DRIVE}
    lassign [::pointbias::chart::extremes [lmap point $points {lindex $point 0}]] least greatest
    set x_axis [::pointbias::chart::axis $least $greatest $fine_intervals $deepest \
        "the drives" dBm $code]
    lassign [::pointbias::chart::extremes [concat $more [lmap point $points {lindex $point 1}]]] \
        least greatest
    set y_axis [::pointbias::chart::axis $least $greatest $fine_intervals $deepest \
        $what $unit $code]
    return [list $x_axis $y_axis]
}

# the x and y of a point in the frame
proc ::pointbias::drive::Place {point x_axis y_axis} {
    variable frame
    lassign $frame left top right bottom
    lassign $point drive value
    return [list [::pointbias::chart::place $drive {*}[lrange $x_axis 0 1] $left $right] \
        [::pointbias::chart::place $value {*}[lrange $y_axis 0 1] $bottom $top]]
}

# the grid values of both axes with their coordinates
# Returns {x_marks y_marks}, each a list of {value coordinate}.
proc ::pointbias::drive::Marks {x_axis y_axis} {
    variable frame
    lassign $frame left top right bottom
    set result {}
    foreach axis [list $x_axis $y_axis] start [list $left $bottom] end [list $right $top] {
        lassign $axis low high step
        set marks {}
        for {set value $low} {$value <= $high} {incr value $step} {
            lappend marks [list $value [::pointbias::chart::place $value $low $high $start $end]]
        }
        lappend result $marks
    }
    return $result
}

# the opening of a plot, up to its grid
proc ::pointbias::drive::Open {title source x_axis y_axis unit} {
    variable width
    variable height
    variable frame
    set lines [::pointbias::chart::begin $width $height $title lib/pointbias/drive.tcl $source plot]

    # draw the grid
    lassign [Marks $x_axis $y_axis] x_marks y_marks
    lappend lines {<g stroke="#d0d0d0" stroke-width="1">}
    foreach mark $x_marks {
        lassign $mark drive x
        lappend lines [::pointbias::chart::vertical grid-x-[::pointbias::chart::signed $drive]-dbm $x $frame]
    }
    foreach mark $y_marks {
        lassign $mark level y
        lappend lines [::pointbias::chart::horizontal grid-y-[::pointbias::chart::signed $level]-$unit $y $frame]
    }
    lappend lines {</g>}
    return $lines
}

# a measured curve, its line and a dot at each point
proc ::pointbias::drive::Curve {id points colour x_axis y_axis} {
    set places [lmap point $points {Place $point $x_axis $y_axis}]
    set lines [list [::pointbias::chart::polyline $id [lmap place $places {join $place ,}] $colour]]
    lappend lines [format {<g id="points-%s" fill="%s">} $id $colour]
    foreach place $places {
        lappend lines [format {<circle cx="%s" cy="%s" r="2.5"/>} {*}$place]
    }
    lappend lines {</g>}
    return $lines
}

# the close of a plot, from its frame to its legend
#
# Entries are {id label symbols} in the order of the legend, two a row
# above the frame.
proc ::pointbias::drive::Close {lines title x_axis y_axis up entries} {
    variable frame
    lassign $frame left top

    # draw the frame
    lappend lines [::pointbias::chart::frame $frame]

    # label the axes
    lassign [Marks $x_axis $y_axis] x_marks y_marks
    lappend lines {<g font-size="12" fill="#333333">}
    foreach mark $x_marks {
        lappend lines [::pointbias::chart::bottom_label [lindex $mark 1] [lindex $mark 0] $frame]
    }
    foreach mark $y_marks {
        lappend lines [::pointbias::chart::side_label [lindex $mark 1] [lindex $mark 0] $frame]
    }
    lappend lines {*}[::pointbias::chart::axis_titles $frame \
        "available drive power per tone (dBm)" $up]
    lappend lines {</g>}

    # write the title
    lappend lines [::pointbias::chart::heading $frame $title]

    # write the legend above the frame
    lappend lines {<g font-size="12" fill="#333333">}
    set index 0
    foreach entry $entries {
        lassign $entry id label symbols
        set x [expr {$left + 312 * ($index % 2)}]
        set y [expr {$top - 34 + 18 * ($index / 2)}]
        lappend lines {*}[::pointbias::chart::legend_entry $id $x $y $label [{*}$symbols $x $y]]
        incr index
    }
    lappend lines {</g>}
    return [::pointbias::chart::finish $lines]
}

# the legend symbols of a curve, a stroke with a dot unless dashed
proc ::pointbias::drive::Stroke {colour dashed x y} {
    if {$dashed} {
        return [list [::pointbias::chart::legend_stroke $x $y $colour { stroke-dasharray="6 4"}]]
    }
    return [list [::pointbias::chart::legend_stroke $x $y $colour] \
        [format {<circle cx="%d" cy="%d" r="2.5" fill="%s"/>} [expr {$x + 11}] [expr {$y - 4}] $colour]]
}

# the legend symbol of the marked point
proc ::pointbias::drive::Ring {x y} {
    return [list [format {<circle cx="%d" cy="%d" r="5" fill="none" stroke="#222222" stroke-width="1.5"/>} \
        [expr {$x + 11}] [expr {$y - 4}]]]
}

# the SVG text of output power against drive
#
# Curves are those of curves. Source names the inputs in the file's
# opening comment. Each grid line, curve and legend entry has an id, so
# that a test can read back where each is placed.
proc ::pointbias::drive::power_svg {curves title source} {
    variable power_curves
    set points {}
    foreach curve $power_curves {
        lappend points {*}[dict get $curves [lindex $curve 0]]
    }
    lassign [Axes $points {} "the output powers" dBm] x_axis y_axis
    set lines [Open $title $source $x_axis $y_axis dbm]

    # draw the curves, the dashed line under the others
    set dashed_lines {}
    set measured_lines {}
    set entries {}
    foreach curve $power_curves {
        lassign $curve name id label colour dashed
        set points [dict get $curves $name]
        if {$dashed} {
            set places [lmap point $points {join [Place $point $x_axis $y_axis] ,}]
            lappend dashed_lines [::pointbias::chart::polyline $id $places $colour { stroke-dasharray="6 4"}]
        } else {
            lappend measured_lines {*}[Curve $id $points $colour $x_axis $y_axis]
        }
        lappend entries [list $id $label [list Stroke $colour $dashed]]
    }
    lappend lines {*}$dashed_lines {*}$measured_lines
    return [Close $lines $title $x_axis $y_axis "output power per tone (dBm)" $entries]
}

# the SVG text of IMD3 against drive
#
# The limit is drawn as a dashed line across the frame, and the point
# nearest the target output is ringed and labelled with its figures.
proc ::pointbias::drive::imd3_svg {curves title source} {
    variable frame
    variable limit
    variable target
    lassign $frame left top right bottom
    set points [dict get $curves imd3]
    lassign [Axes $points [list $limit] "the IMD3 figures" dBc] x_axis y_axis
    set lines [Open $title $source $x_axis $y_axis dbc]

    # draw the limit
    set y [lindex [Place [list 0 $limit] $x_axis $y_axis] 1]
    lappend lines [format {<line id="limit" x1="%d" y1="%s" x2="%d" y2="%s" stroke="#c0392b" stroke-width="1.5" stroke-dasharray="6 4"/>} \
        $left $y $right $y]
    lappend lines [format {<text id="limit-label" x="%d" y="%.2f" font-size="11" fill="#c0392b">specification limit %g dBc</text>} \
        [expr {$left + 6}] [expr {$y - 6}] $limit]

    # draw the curve
    lappend lines {*}[Curve imd3 $points #1f5fa8 $x_axis $y_axis]

    # ring the point nearest the target
    # Its label stands below and right of a point in the left half and
    # above and left of one in the right half, clear of a rising curve.
    lassign [dict get $curves nearest] drive pout distortion
    lassign [Place [list $drive $distortion] $x_axis $y_axis] x y
    lappend lines [format {<circle id="nearest" cx="%s" cy="%s" r="5" fill="none" stroke="#222222" stroke-width="1.5"/>} $x $y]
    if {$x < ($left + $right) / 2.0} {
        set anchor start
        set label_x [expr {$x + 10}]
        set label_y [expr {$y + 16}]
    } else {
        set anchor end
        set label_x [expr {$x - 10}]
        set label_y [expr {$y - 10}]
    }
    set label_y [expr {min($bottom - 6, max($top + 14, $label_y))}]
    lappend lines [format {<text id="nearest-label" x="%.2f" y="%.2f" font-size="11" fill="#222222" text-anchor="%s">%.2f dBc at %.2f dBm output per tone</text>} \
        $label_x $label_y $anchor $distortion $pout]

    # close with the legend
    set entries [list [list imd3 "IMD3, the worse product" [list Stroke #1f5fa8 0]] \
        [list nearest [format "nearest %g dBm output per tone" $target] Ring]]
    return [Close $lines $title $x_axis $y_axis "IMD3 (dBc)" $entries]
}

proc ::pointbias::drive::main {arguments} {
    set usage "usage: tclsh drive.tcl --title TEXT --power POWER.svg --imd3 IMD3.svg P1DB_STEPS_FILE TWOTONE_LOG_OR_RUN_FOLDER..."

    # take the options
    set options [dict create]
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments name value]
        if {$name ni {--title --power --imd3} || [dict exists $options $name]} {
            puts stderr $usage
            return 1
        }
        dict set options $name $value
    }
    if {[dict size $options] != 3 || [llength $arguments] < 2
            || [lsearch -glob $arguments -*] >= 0
            || [string match -* [dict get $options --power]]
            || [string match -* [dict get $options --imd3]]} {
        puts stderr $usage
        return 1
    }
    set title [dict get $options --title]
    set power_path [dict get $options --power]
    set imd3_path [dict get $options --imd3]
    set steps_path [lindex $arguments 0]
    set logs [lrange $arguments 1 end]

    # check the title and the outputs
    set problem [::pointbias::chart::title_error $title]
    if {$problem eq "" && [file normalize $power_path] eq [file normalize $imd3_path]} {
        set problem "--power and --imd3 name the same file"
    }
    if {$problem ne ""} {
        puts stderr "error: $problem"
        return 1
    }

    # read the inputs
    if {[catch {curves [read_steps $steps_path] [read_runs $logs]} curves]} {
        puts stderr "error: [string map {\n { }} $curves]"
        return 1
    }

    # draw both plots
    set source "$steps_path and [llength $logs] two-tone run logs"
    if {[catch {
        set power [power_svg $curves "output power against drive, $title" $source]
        set imd3 [imd3_svg $curves "IMD3 against drive, $title" $source]
    } message]} {
        puts stderr "error: $source: [string map {\n { }} $message]"
        return 1
    }

    # write them
    if {[catch {
        ::pointbias::chart::save $power_path $power {POINTBIAS DRIVE}
        ::pointbias::chart::save $imd3_path $imd3 {POINTBIAS DRIVE}
    } message]} {
        puts stderr "error: [string map {\n { }} $message]"
        return 1
    }
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::drive::main $::argv]
}
