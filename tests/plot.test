# S-parameter plot tests
#
# The sweeps are written by this file into build/test/plot/, each from a
# rule in dB against frequency, so that every point of a curve is known.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::plot

set folder [file join $root build test plot]
file delete -force $folder
file mkdir $folder

proc progress {message} {
    puts "plot: $message"
    flush stdout
}

# a path in the test folder
proc scratch {name} {
    return [file join $::folder $name]
}

# frequencies at 10 a decade from start, count of them
proc decades {start count} {
    lmap step [lsearch -all [lrepeat $count x] x] {expr {$start * 10.0 ** ($step / 10.0)}}
}

# write a two-port sweep as wrdata does
#
# Rule takes a frequency and returns the four parameters {s11 s12 s21 s22}
# in dB, each given a phase of its own, so that a mix of real and imaginary
# parts would show.
proc sweep {name frequencies rule} {
    set text " frequency"
    foreach vector {S_1_1 S_1_2 S_2_1 S_2_2} {
        append text " $vector $vector"
    }
    append text \n
    foreach frequency $frequencies {
        append text [format " %.10e" $frequency]
        set phase [expr {-$frequency / 1e9}]
        foreach level [{*}$rule $frequency] offset {0.5 1.0 0.0 2.0} {
            set magnitude [expr {10.0 ** ($level / 20.0)}]
            append text [format " %.10e %.10e" \
                [expr {$magnitude * cos($phase + $offset)}] [expr {$magnitude * sin($phase + $offset)}]]
        }
        append text \n
    }
    set path [scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# |S21| falls 6 dB a decade through 0 dB at 1 GHz, |S11| is flat at -15 dB
proc sloped {frequency} {
    list -15.0 -40.0 [expr {-6.0 * log10($frequency / 1e9)}] -6.0
}

# |S21| flat at 10 dB and |S11| at -20 dB, with |S12| and |S22| apart from both
proc flat {frequency} {
    list -20.0 -40.0 10.0 -6.0
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias plot.tcl]
    set errors [scratch $name.stderr]
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2> $errors} output options]
    if {$status != 0} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex $code 2]
    }
    set channel [open $errors]
    set stderr [read -nonewline $channel]
    close $channel
    set stderr [expr {$stderr eq "" ? {} : [split $stderr \n]}]
    return [list $status [expr {$output eq "" ? {} : [split $output \n]}] $stderr]
}

# plot a sweep and return the SVG text
proc plot {name sweep_path {title "a test sweep"}} {
    set output [scratch $name.svg]
    lassign [command $name [list --title $title $sweep_path $output]] status lines errors
    if {$status != 0 || $errors ne {}} {
        error "plot of $sweep_path exited $status: $errors"
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    return $text
}

# one attribute of the element with an id
proc attribute {text id name} {
    if {![regexp "<\\w+ id=\"$id\"\[^>\]*\\s$name=\"(\[^\"\]*)\"" $text -> value]} {
        error "no $name on an element with id $id"
    }
    return $value
}

# the points of a polyline as a list of {x y}
proc polyline {text id} {
    lmap pair [attribute $text $id points] {split $pair ,}
}

# the y of a level, read from the 0 and -5 dB grid lines
# The grid lines are written to 0.01 px, so the y is good to about 0.02 px.
proc level_y {text level} {
    set zero [attribute $text grid-0-db y1]
    set five [attribute $text grid-minus-5-db y1]
    return [expr {$zero + $level / -5.0 * ($five - $zero)}]
}

# whether two coordinates lie within 0.02 px
proc near {a b} {
    expr {abs($a - $b) <= 0.02}
}

# the frame as {left top right bottom}
proc frame {text} {
    set left [attribute $text frame x]
    set top [attribute $text frame y]
    list $left $top [expr {$left + [attribute $text frame width]}] [expr {$top + [attribute $text frame height]}]
}

# the x of a frequency, from the frame and the axis of 0.1 to 20 GHz
proc place {text frequency} {
    lassign [frame $text] left -> right
    format %.2f [expr {$left + ($right - $left) * log10($frequency / 1e8) / log10(200.0)}]
}

# the stroke and text of a legend entry
proc legend {text id} {
    if {![regexp "<g id=\"legend-$id\">\\s*<line \[^>\]*stroke=\"(\[^\"\]*)\"\[^>\]*/>\\s*<text\[^>\]*>(\[^<\]*)</text>" \
            $text -> stroke label]} {
        error "no legend entry $id"
    }
    return [list $stroke $label]
}

# the axis mapping
# The 1 GHz line lies log10(10)/log10(200) of the frame's width from its
# left, and 0 dB at 1 GHz must land where the 1 GHz and 0 dB lines cross.
test point {|S21| of 0 dB at 1 GHz lands on the crossing of the 1 GHz and 0 dB grid lines} -body {
    set text [plot point [sweep point [concat [decades 1e8 24] 2e10] sloped]]
    lassign [frame $text] left -> right
    set x [attribute $text grid-1-ghz x1]
    set y [attribute $text grid-0-db y1]
    set expected [format %.2f [expr {$left + ($right - $left) / log10(200.0)}]]
    set points [polyline $text s21]
    progress "1 GHz line at x $x (frame $left to $right), 0 dB line at y $y, |S21| point [lindex $points 10]"
    list [expr {$x == $expected}] [expr {[list $x $y] in $points}] [llength $points]
} -result {1 1 25}

test decades {the decade lines of 0.1, 1 and 10 GHz lie at the frame's left and 1/log10(200) of its width apart} -body {
    set text [plot point [sweep point [concat [decades 1e8 24] 2e10] sloped]]
    lassign [frame $text] left -> right
    set width [expr {($right - $left) / log10(200.0)}]
    lmap {label decade} {0.1 0 1 1 10 2} {
        expr {[attribute $text grid-$label-ghz x1] eq [format %.2f [expr {$left + $decade * $width}]]}
    }
} -result {1 1 1}

# The sweep runs from 0.09 to 22.6 GHz with no point on either end of the
# axis. |S21| is linear in log frequency, so the ends placed between the
# sweep points hold its exact values, 6 dB and -6 log10(20) dB.
test ends {a sweep past both ends is cut at 0.1 and 20 GHz with the ends placed between its points} -body {
    set text [plot ends [sweep ends [decades 0.9e8 25] sloped]]
    lassign [frame $text] left -> right
    set points [polyline $text s21]
    set first [lindex $points 0]
    set last [lindex $points end]
    progress "ends: first point $first, last point $last, [llength $points] points"
    list [llength $points] [near [lindex $first 0] $left] [near [lindex $first 1] [level_y $text 6.0]] \
        [near [lindex $last 0] $right] [near [lindex $last 1] [level_y $text [expr {-6.0 * log10(20.0)}]]]
} -result {25 1 1 1 1}

# the curves not swapped
# |S12| at -40 dB and |S22| at -6 dB lie off both curves, so a curve drawn
# from either of them shows too.
test curves {|S21| at 10 dB and |S11| at -20 dB lie on their own grid lines, each with its legend colour} -body {
    set text [plot flat [sweep flat [concat [decades 1e8 24] 2e10] flat]]
    set ten [attribute $text grid-10-db y1]
    set twenty [attribute $text grid-minus-20-db y1]
    set s21 [lsort -unique [lmap point [polyline $text s21] {lindex $point 1}]]
    set s11 [lsort -unique [lmap point [polyline $text s11] {lindex $point 1}]]
    lassign [legend $text s21] s21_stroke s21_label
    lassign [legend $text s11] s11_stroke s11_label
    progress "flat: 10 dB line at y $ten, |S21| at y $s21, -20 dB line at y $twenty, |S11| at y $s11"
    list [expr {$s21 eq $ten}] [expr {$s11 eq $twenty}] $s21_label $s11_label \
        [expr {$s21_stroke eq [attribute $text s21 stroke]}] [expr {$s11_stroke eq [attribute $text s11 stroke]}] \
        [expr {$s21_stroke ne $s11_stroke}]
} -result {1 1 |S21| |S11| 1 1 1}

test band {the band spans 1.5 to 3 GHz and the marker lies at 2.4 GHz} -body {
    set text [plot flat [sweep flat [concat [decades 1e8 24] 2e10] flat]]
    set band_left [attribute $text band x]
    set band_right [format %.2f [expr {$band_left + [attribute $text band width]}]]
    list [expr {$band_left eq [place $text 1.5e9]}] [expr {$band_right eq [place $text 3e9]}] \
        [expr {[attribute $text marker x1] eq [place $text 2.4e9]}]
} -result {1 1 1}

# the level axis
# Points are {frequency s21_db s11_db}. A curve within 1 dB of a grid end
# gets one more step, and 5 dB steps hold to 8 intervals.
test levels-fine {flat curves at 10 and -20 dB take 8 intervals of 5 dB} -body {
    ::pointbias::plot::levels {{1e9 10.0 -20.0}}
} -result {-25 15 5}

test levels-coarse {a curve at -25 dB needs 9 intervals of 5 dB and takes 10 dB} -body {
    ::pointbias::plot::levels {{1e9 10.0 -25.0}}
} -result {-30 20 10}

# the least and greatest in both orders, over the curves and the points
test levels-order {the extremes are found in either curve and at either point} -body {
    lmap points {
        {{1e9 10.0 -25.0} {2e9 0.0 0.0}}
        {{1e9 -25.0 10.0} {2e9 0.0 0.0}}
        {{1e9 0.0 0.0} {2e9 10.0 -25.0}}
        {{1e9 0.0 0.0} {2e9 -25.0 10.0}}
    } {
        ::pointbias::plot::levels $points
    }
} -result {{-30 20 10} {-30 20 10} {-30 20 10} {-30 20 10}}

test levels-deepest {an axis of 200 dB is drawn and one of 210 dB is refused} -body {
    set inside [::pointbias::plot::levels {{1e9 10.0 -179.0}}]
    set status [catch {::pointbias::plot::levels {{1e9 10.0 -179.5}}} message]
    progress "deepest: $message"
    list $inside $status $message
} -result {{-180 20 10} 1 {the curves span -179.5 to 10.0 dB, wider than the 200 dB that the axis shows}}

# the written file
test same {two runs on one sweep write the same file} -body {
    set path [sweep same [concat [decades 1e8 24] 2e10] sloped]
    expr {[plot same_first $path] eq [plot same_second $path]}
} -result 1

# A title with the characters that XML escapes must leave the file
# well-formed.
test well-formed {the file with an escaped title parses as XML} -body {
    set title {S21 & S11 < 0 dB > "gain"}
    set text [plot escaped [sweep escaped [concat [decades 1e8 24] 2e10] sloped] $title]
    set parse {import sys, xml.dom.minidom; d = xml.dom.minidom.parse(sys.argv[1]); print(d.documentElement.tagName, d.getElementsByTagName("title")[0].firstChild.data)}
    set result [exec python3 -c $parse [scratch escaped.svg]]
    progress "escaped: $result"
    list $result [regexp {<script|@import|url\(} $text]
} -result {{svg S21 & S11 < 0 dB > "gain"} 0}

# missing, garbled and short inputs
# Each bad input gets one stderr line naming it, exit 1, and neither the
# output file nor its .new copy.
proc refused {name arguments} {
    set output [scratch $name.svg]
    file delete $output $output.new
    lassign [command $name [concat $arguments [list $output]]] status lines errors
    progress "$name: [string map [list $::folder/ {}] $errors]"
    list $status $lines [llength $errors] [file exists $output] [file exists $output.new] \
        [string map [list $::folder/ {}] [lindex $errors 0]]
}

test bad-missing {a missing sweep is refused} -body {
    refused missing [list --title missing [scratch absent.txt]]
} -result {1 {} 1 0 0 {error: absent.txt: S-parameter file not found}}

test bad-garbled {a garbled value is refused} -body {
    set path [sweep garbled [concat [decades 1e8 24] 2e10] sloped]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 5]]
    lset fields 5 O.5
    lset lines 5 [join $fields]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    refused garbled [list --title garbled $path]
} -result {1 {} 1 0 0 {error: garbled.txt line 6: the real part of S_2_1 is 'O.5', not a number}}

# The limit is 20 GHz within a millionth, so a sweep ending 0.5 ppm short
# is drawn and one 5 ppm short is refused.
test short-inside {a sweep ending 0.5 ppm short of 20 GHz is drawn} -body {
    set path [sweep short_inside [concat [decades 1e8 23] [expr {2e10 * (1.0 - 5e-7)}]] sloped]
    set points [polyline [plot short_inside $path] s21]
    llength $points
} -result 24

test bad-short {a sweep ending 5 ppm short of 20 GHz is refused} -body {
    refused short [list --title short [sweep short [concat [decades 1e8 23] [expr {2e10 * (1.0 - 5e-6)}]] sloped]]
} -result {1 {} 1 0 0 {error: short.txt: the sweep runs from 0.1 to 19.9999 GHz and does not cover 0.1 to 20 GHz}}

test bad-late {a sweep starting 5 ppm above 0.1 GHz is refused} -body {
    refused late [list --title late [sweep late [concat [expr {1e8 * (1.0 + 5e-6)}] [lrange [decades 1e8 24] 1 end] 2e10] sloped]]
} -result {1 {} 1 0 0 {error: late.txt: the sweep runs from 0.1000005 to 20 GHz and does not cover 0.1 to 20 GHz}}

test bad-zero {an S11 of zero has no value in dB and is refused} -body {
    set path [sweep zero [concat [decades 1e8 24] 2e10] sloped]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set fields [regexp -all -inline {\S+} [lindex $lines 3]]
    lset fields 1 0
    lset fields 2 0
    lset lines 3 [join $fields]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    refused zero [list --title zero $path]
} -result {1 {} 1 0 0 {error: zero.txt: S11 is zero at 0.158489319 GHz, so it has no value in dB}}

test bad-four-port {a four-port sweep is refused} -body {
    set path [scratch four_port.txt]
    set header frequency
    set row 2.4e9
    foreach row_port {1 2 3 4} {
        foreach column_port {1 2 3 4} {
            append header " S_${row_port}_$column_port S_${row_port}_$column_port"
            append row " 0.1 0"
        }
    }
    set channel [open $path w]
    puts $channel $header\n$row
    close $channel
    refused four_port [list --title four $path]
} -result {1 {} 1 0 0 {error: four_port.txt: expected a two-port file, got 4 ports}}

test bad-folder {an output in a missing folder is refused} -body {
    set path [sweep folder [concat [decades 1e8 24] 2e10] sloped]
    set output [scratch absent/folder.svg]
    lassign [command folder [list --title folder $path $output]] status lines errors
    list $status $lines [string map [list $::folder/ {}] $errors] [file exists $output.new]
} -result {1 {} {{error: absent/folder.svg: cannot be written (no such file or directory)}} 0}

test bad-keeps {a refused run leaves an older output as it was} -body {
    set output [scratch keeps.svg]
    set channel [open $output w]
    puts -nonewline $channel older
    close $channel
    lassign [command keeps [list --title keeps [scratch absent.txt] $output]] status
    set channel [open $output]
    set text [read $channel]
    close $channel
    list $status $text [file exists $output.new]
} -result {1 older 0}

test bad-usage {a call without its title, its output or a title's text is refused} -body {
    set path [sweep usage [concat [decades 1e8 24] 2e10] sloped]
    set output [scratch usage.svg]
    set result {}
    foreach arguments [list {} [list $path $output] [list --title usage $path] \
            [list --title usage $path $output extra] [list --other usage $path $output]] {
        lassign [command usage $arguments] status lines errors
        lappend result $status $lines $errors
    }
    foreach title [list "" "  " "two\nlines"] {
        lassign [command usage [list --title $title $path $output]] status lines errors
        lappend result $status $lines $errors
    }
    lappend result [file exists $output] [file exists $output.new]
} -result [concat [lrepeat 5 1 {} {{usage: tclsh plot.tcl --title TEXT SWEEP_FILE OUTPUT.svg}}] \
    [list 1 {} {{error: the title is empty}} 1 {} {{error: the title is empty}}] \
    [list 1 {} {{error: the title holds a control character}} 0 0]]

cleanupTests
