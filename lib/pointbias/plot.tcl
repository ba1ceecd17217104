# S-parameter plot of a two-port

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::stability 0.1
package require pointbias::ac 0.1
package require pointbias::chart 0.1
package provide pointbias::plot 0.1

# The plot draws |S21| and |S11| in dB of a wide sweep, as the ac bench
# writes it, on a log frequency axis from 0.1 to 20 GHz. Every coordinate
# is written with two decimals, so the same sweep gives the same file.
namespace eval ::pointbias::plot {
    namespace export curves levels svg main

    # canvas and plot frame, in px
    variable width 720
    variable height 420
    variable frame {72 60 696 352}

    # frequencies of the axis, the marker and the band, in Hz
    variable range {1.0e8 2.0e10}
    variable marker 2.4e9
    variable band {1.5e9 3.0e9}

    # most intervals of the 5 dB grid, past which the grid takes 10 dB
    variable fine_intervals 8

    # widest level axis, in dB
    variable deepest 200

    # the curves in the order of the legend, as {id label column colour}
    # The column is that of the points of curves. |S21| is drawn last, on top.
    variable curves {
        {s21 |S21| 1 #1f5fa8}
        {s11 |S11| 2 #c0392b}
    }
}

# raise one line of error
proc ::pointbias::plot::Fail {message} {
    error $message {} {POINTBIAS PLOT}
}

# a point between two points, linear in dB against log frequency
# The reader refuses a frequency that does not rise, so the two differ.
proc ::pointbias::plot::Between {before after frequency} {
    set low [lindex $before 0]
    set fraction [expr {log($frequency / $low) / log([lindex $after 0] / $low)}]
    set point [list $frequency]
    foreach low [lrange $before 1 end] high [lrange $after 1 end] {
        lappend point [expr {$low + $fraction * ($high - $low)}]
    }
    return $point
}

# the curves of a sweep over the axis
#
# Parameters are the rows of pointbias::stability::two_port, one {frequency
# s11 s12 s21 s22} a frequency. Returns one {frequency s21_db s11_db} a
# point from 0.1 to 20 GHz. Where the sweep runs past an end of the axis,
# the point at that end is placed between the sweep points on each side.
proc ::pointbias::plot::curves {parameters} {
    variable range
    set tolerance $::pointbias::ac::tolerance
    if {[llength $parameters] == 0} {
        Fail "the sweep has no frequencies"
    }

    # check the span
    lassign $range low high
    ::pointbias::ac::covers $parameters $low $high sweep

    # convert every point to dB
    set points {}
    foreach row $parameters {
        lassign $row frequency s11 -> s21
        lappend points [list $frequency [::pointbias::ac::decibels $s21 S21 $frequency] \
            [::pointbias::ac::decibels $s11 S11 $frequency]]
    }

    # keep the points on the axis
    set result {}
    set before {}
    set after {}
    foreach point $points {
        set frequency [lindex $point 0]
        if {$frequency < $low * (1.0 - $tolerance)} {
            set before $point
        } elseif {$frequency > $high * (1.0 + $tolerance)} {
            if {$after eq {}} {
                set after $point
            }
        } else {
            lappend result $point
        }
    }

    # place the ends that fall between sweep points
    if {$before ne {} && ($result eq {} || [lindex $result 0 0] > $low * (1.0 + $tolerance))} {
        set next [expr {$result eq {} ? $after : [lindex $result 0]}]
        set result [linsert $result 0 [Between $before $next $low]]
    }
    if {$after ne {} && [lindex $result end 0] < $high * (1.0 - $tolerance)} {
        lappend result [Between [lindex $result end] $after $high]
    }
    return $result
}

# the level axis that covers the curves
#
# Returns {low high step} in dB. The step is 5 dB while that takes at most
# fine_intervals intervals, else 10 dB. A curve within 1 dB of a grid end
# gets one more step there, so that it does not run along the frame.
proc ::pointbias::plot::levels {points} {
    variable fine_intervals
    variable deepest

    # find the extremes
    set values [concat {*}[lmap point $points {lrange $point 1 end}]]
    lassign [::pointbias::chart::extremes $values] least greatest

    # pick the step
    return [::pointbias::chart::axis $least $greatest $fine_intervals $deepest \
        "the curves" dB {POINTBIAS PLOT}]
}

# the x of a frequency in the frame
proc ::pointbias::plot::X {frequency} {
    variable frame
    variable range
    lassign $frame left -> right
    lassign $range low high
    set fraction [expr {log10($frequency / $low) / log10($high / $low)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [::pointbias::chart::place $fraction 0.0 1.0 $left $right]
}

# the y of a level in the frame
proc ::pointbias::plot::Y {level low high} {
    variable frame
    lassign $frame -> top -> bottom
    return [::pointbias::chart::place $level $low $high $bottom $top]
}

# the SVG text of the curves
#
# Points are those of curves. Source names the sweep in the file's opening
# comment. Each grid line, curve and legend entry has an id, so that a test
# can read back where each is placed.
proc ::pointbias::plot::svg {points title source} {
    variable width
    variable height
    variable frame
    variable range
    variable marker
    variable band
    variable curves
    lassign $frame left top right bottom
    lassign [levels $points] low high step

    # open the document
    set lines [::pointbias::chart::begin $width $height $title lib/pointbias/plot.tcl $source plot]

    # shade the band
    lassign $band band_low band_high
    set band_left [X $band_low]
    set band_right [X $band_high]
    lappend lines [format {<rect id="band" x="%s" y="%d" width="%.2f" height="%d" fill="#fbeecb"/>} \
        $band_left $top [expr {$band_right - $band_left}] [expr {$bottom - $top}]]

    # draw the minor frequency lines at 2 to 9 a decade
    lassign $range range_low range_high
    lappend lines {<g stroke="#e2e2e2" stroke-width="1">}
    for {set decade $range_low} {$decade < $range_high} {set decade [expr {$decade * 10.0}]} {
        for {set digit 2} {$digit <= 9} {incr digit} {
            set frequency [expr {$digit * $decade}]
            if {$frequency >= $range_high * (1.0 - 1e-9)} {
                break
            }
            lappend lines [::pointbias::chart::vertical "" [X $frequency] $frame]
        }
    }
    lappend lines {</g>}

    # draw the decade and level lines
    lappend lines {<g stroke="#b4b4b4" stroke-width="1">}
    foreach {frequency label} {1.0e8 0.1 1.0e9 1 1.0e10 10} {
        lappend lines [::pointbias::chart::vertical grid-$label-ghz [X $frequency] $frame]
    }
    for {set level $low} {$level <= $high} {incr level $step} {
        lappend lines [::pointbias::chart::horizontal grid-[::pointbias::chart::signed $level]-db \
            [Y $level $low $high] $frame]
    }
    lappend lines {</g>}

    # draw the marker
    set x [X $marker]
    lappend lines [format {<line id="marker" x1="%s" y1="%d" x2="%s" y2="%d" stroke="#555555" stroke-width="1" stroke-dasharray="4 3"/>} \
        $x $top $x $bottom]
    lappend lines [format {<text x="%.2f" y="%d" font-size="11" fill="#555555">%s GHz</text>} \
        [expr {$x + 4}] [expr {$top + 14}] [format %g [expr {$marker / 1e9}]]]

    # draw the curves
    foreach curve [lreverse $curves] {
        lassign $curve name label column colour
        set coordinates [lmap point $points {
            string cat [X [lindex $point 0]] , [Y [lindex $point $column] $low $high]
        }]
        lappend lines [::pointbias::chart::polyline $name $coordinates $colour]
    }

    # draw the frame
    lappend lines [::pointbias::chart::frame $frame]

    # label the axes
    lappend lines {<g font-size="12" fill="#333333">}
    foreach {frequency label} {1.0e8 0.1 1.0e9 1 1.0e10 10} {
        lappend lines [::pointbias::chart::bottom_label [X $frequency] $label $frame]
    }
    for {set level $low} {$level <= $high} {incr level $step} {
        lappend lines [::pointbias::chart::side_label [Y $level $low $high] $level $frame]
    }
    lappend lines {*}[::pointbias::chart::axis_titles $frame "frequency (GHz)" "magnitude (dB)"]
    lappend lines {</g>}

    # write the title
    lappend lines [::pointbias::chart::heading $frame $title]

    # write the legend above the frame, right-aligned
    set x [expr {$right - 330}]
    set y [expr {$top - 12}]
    lappend lines {<g font-size="12" fill="#333333">}
    foreach curve $curves {
        lassign $curve name label column colour
        set stroke [::pointbias::chart::legend_stroke $x $y $colour]
        lappend lines {*}[::pointbias::chart::legend_entry $name $x $y $label [list $stroke]]
        incr x 72
    }
    lappend lines [format {<rect x="%d" y="%d" width="22" height="10" fill="#fbeecb" stroke="#e0c88a" stroke-width="0.5"/>} \
        $x [expr {$y - 9}]]
    lappend lines [format {<text x="%d" y="%d">band %g to %g GHz</text>} \
        [expr {$x + 28}] $y [expr {$band_low / 1e9}] [expr {$band_high / 1e9}]]
    lappend lines {</g>}
    return [::pointbias::chart::finish $lines]
}

proc ::pointbias::plot::main {arguments} {
    set usage "usage: tclsh plot.tcl --title TEXT SWEEP_FILE OUTPUT.svg"
    if {[llength $arguments] != 4 || [lindex $arguments 0] ne "--title"
            || [string match -* [lindex $arguments 2]] || [string match -* [lindex $arguments 3]]} {
        puts stderr $usage
        return 1
    }
    lassign $arguments -> title path output

    # check the title
    set problem [::pointbias::chart::title_error $title]
    if {$problem ne ""} {
        puts stderr "error: $problem"
        return 1
    }

    # read the sweep
    if {[catch {::pointbias::ac::read_two_port $path} parameters]} {
        puts stderr "error: [string map {\n { }} $parameters]"
        return 1
    }

    # draw and write
    if {[catch {svg [curves $parameters] $title $path} text]} {
        puts stderr "error: $path: [string map {\n { }} $text]"
        return 1
    }
    if {[catch {::pointbias::chart::save $output $text {POINTBIAS PLOT}} message]} {
        puts stderr "error: [string map {\n { }} $message]"
        return 1
    }
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::plot::main $::argv]
}
