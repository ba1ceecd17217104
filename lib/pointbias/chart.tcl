# SVG chart parts

package require Tcl 8.6
package provide pointbias::chart 0.1

# The plots build their SVG text from these parts, one line a list item.
# Every coordinate is written with two decimals, so the same data gives the
# same file byte for byte.
namespace eval ::pointbias::chart {
    namespace export extremes axis place signed escape begin vertical horizontal \
        bottom_label side_label frame axis_titles heading polyline legend_stroke legend_entry \
        finish save title_error
}

# the least and greatest of values, as {least greatest}
proc ::pointbias::chart::extremes {values} {
    set least Inf
    set greatest -Inf
    foreach value $values {
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    return [list $least $greatest]
}

# the linear axis that covers a span
#
# Returns {low high step}. The step is 5 while that takes at most
# fine_intervals intervals, else 10. A value within 1 of a grid end gets
# one more step there, so that a curve does not run along the frame. An
# axis wider than deepest is refused, since a garbled value would
# otherwise ask for millions of grid lines.
proc ::pointbias::chart::axis {least greatest fine_intervals deepest what unit code} {
    # pick the step
    foreach step {5 10} {
        set low [expr {$step * floor($least / $step)}]
        set high [expr {$step * ceil($greatest / $step)}]
        if {$least - $low < 1.0} {
            set low [expr {$low - $step}]
        }
        if {$high - $greatest < 1.0} {
            set high [expr {$high + $step}]
        }
        if {($high - $low) / $step <= $fine_intervals} {
            break
        }
    }

    # refuse a span past the deepest axis
    if {$high - $low > $deepest} {
        error [format "%s span %.1f to %.1f %s, wider than the %d dB that the axis shows" \
            $what $least $greatest $unit $deepest] {} $code
    }
    return [list [expr {int($low)}] [expr {int($high)}] $step]
}

# the coordinate of a value on a linear axis from start to end
proc ::pointbias::chart::place {value low high start end} {
    set fraction [expr {($value - $low) / double($high - $low)}]
    return [format %.2f [expr {$start + $fraction * ($end - $start)}]]
}

# a value for an id, such as minus-10 for -10
proc ::pointbias::chart::signed {value} {
    if {$value < 0} {
        return minus-[expr {-$value}]
    }
    return $value
}

# text for XML content and attributes
proc ::pointbias::chart::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# the opening lines of a document
# Source names the input in the opening comment, and target the make
# target that writes the file again. A comment may not hold two hyphens in
# a row, so each run of them is written as one.
proc ::pointbias::chart::begin {width height title script source target} {
    regsub -all -- {-{2,}} $source - named
    set lines {}
    lappend lines {<?xml version="1.0" encoding="UTF-8"?>}
    lappend lines "<!-- written by $script from $named -->"
    lappend lines "<!-- Run make $target again rather than edit this file. -->"
    lappend lines [format {<svg xmlns="http://www.w3.org/2000/svg" version="1.1" width="%d" height="%d" viewBox="0 0 %d %d" font-family="sans-serif">} \
        $width $height $width $height]
    lappend lines "<title>[escape $title]</title>"
    lappend lines [format {<rect x="0" y="0" width="%d" height="%d" fill="#ffffff"/>} $width $height]
    return $lines
}

# a grid line across the frame at x, with an id unless it is empty
proc ::pointbias::chart::vertical {id x frame} {
    lassign $frame -> top -> bottom
    set named [expr {$id eq "" ? "" : " id=\"$id\""}]
    return [format {<line%s x1="%s" y1="%d" x2="%s" y2="%d"/>} $named $x $top $x $bottom]
}

# a grid line across the frame at y
proc ::pointbias::chart::horizontal {id y frame} {
    lassign $frame left -> right
    return [format {<line id="%s" x1="%d" y1="%s" x2="%d" y2="%s"/>} $id $left $y $right $y]
}

# the label of a grid line under the frame
proc ::pointbias::chart::bottom_label {x text frame} {
    return [format {<text x="%s" y="%d" text-anchor="middle">%s</text>} \
        $x [expr {[lindex $frame 3] + 18}] $text]
}

# the label of a grid line left of the frame
proc ::pointbias::chart::side_label {y text frame} {
    return [format {<text x="%d" y="%.2f" text-anchor="end">%s</text>} \
        [expr {[lindex $frame 0] - 8}] [expr {$y + 4}] $text]
}

# the outline of the frame
proc ::pointbias::chart::frame {frame} {
    lassign $frame left top right bottom
    return [format {<rect id="frame" x="%d" y="%d" width="%d" height="%d" fill="none" stroke="#333333" stroke-width="1"/>} \
        $left $top [expr {$right - $left}] [expr {$bottom - $top}]]
}

# the names of the axes, under the frame and turned up its left side
proc ::pointbias::chart::axis_titles {frame across up} {
    lassign $frame left top right bottom
    set middle [format %.2f [expr {($left + $right) / 2.0}]]
    set centre [format %.2f [expr {($top + $bottom) / 2.0}]]
    return [list \
        [format {<text x="%s" y="%d" text-anchor="middle">%s</text>} $middle [expr {$bottom + 42}] $across] \
        [format {<text x="22" y="%s" text-anchor="middle" transform="rotate(-90 22 %s)">%s</text>} \
            $centre $centre $up]]
}

# the title over the middle of the frame
proc ::pointbias::chart::heading {frame title} {
    lassign $frame left -> right
    return [format {<text x="%.2f" y="24" font-size="15" font-weight="bold" text-anchor="middle" fill="#222222">%s</text>} \
        [expr {($left + $right) / 2.0}] [escape $title]]
}

# a curve through points given as x,y pairs
# Extra holds further attributes, each with its leading space.
proc ::pointbias::chart::polyline {id coordinates colour {extra ""}} {
    return [format {<polyline id="%s" points="%s" fill="none" stroke="%s" stroke-width="1.8" stroke-linejoin="round"%s/>} \
        $id [join $coordinates " "] $colour $extra]
}

# the short stroke of a legend entry at x on the line at y
# Extra holds further attributes, each with its leading space.
proc ::pointbias::chart::legend_stroke {x y colour {extra ""}} {
    return [format {<line x1="%d" y1="%d" x2="%d" y2="%d" stroke="%s" stroke-width="1.8"%s/>} \
        $x [expr {$y - 4}] [expr {$x + 22}] [expr {$y - 4}] $colour $extra]
}

# one legend entry, its symbols and then its label from x on the line at y
proc ::pointbias::chart::legend_entry {id x y label symbols} {
    return [list [format {<g id="legend-%s">} $id] {*}$symbols \
        [format {<text x="%d" y="%d">%s</text>} [expr {$x + 28}] $y [escape $label]] {</g>}]
}

# close a document and join its lines
proc ::pointbias::chart::finish {lines} {
    lappend lines {</svg>}
    return "[join $lines \n]\n"
}

# write a file only through a whole new copy
proc ::pointbias::chart::save {path text code} {
    if {[catch {
        set channel [open $path.new w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
        file rename -force $path.new $path
    } message options]} {
        catch {close $channel}
        file delete $path.new
        error "$path: cannot be written ([lindex [dict get $options -errorcode] end])" {} $code
    }
}

# what is wrong with a title, or nothing
# XML 1.0 takes no control character but tab and newline, and the title
# is drawn on one line, so every control character is refused.
proc ::pointbias::chart::title_error {title} {
    if {[string trim $title] eq ""} {
        return "the title is empty"
    }
    if {[regexp {[\x00-\x1f\x7f]} $title]} {
        return "the title holds a control character"
    }
    return ""
}
