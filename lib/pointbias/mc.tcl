# Mismatch Monte Carlo

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::chart 0.1
package require pointbias::corners 0.1
package provide pointbias::mc 0.1

# The run step simulates one bench's rows with samples through signoff sim,
# which leaves one line a row figure and sample in the bench's values.csv.
# The report step reads those files, writes the spread of each row with
# samples and draws its histogram. Sample K of a row has seed K.
namespace eval ::pointbias::mc {
    namespace export config_specs sample_specs bench_folder done_samples read_values check_samples \
        check_run statistics histogram_svg report_text run report main

    # the fields of a values file, in order
    variable fields {row where value unit netlist}

    # time between looks at the sample folders, in ms
    variable poll_ms 2000

    # canvas and plot frame of a histogram, in px
    variable width 720
    variable height 440
    variable frame {72 80 696 372}

    # most grid intervals of the value axis and of the count axis
    variable value_intervals 8
    variable count_intervals 6

    # fewest and most bins that the samples spread over
    variable least_bins 5
    variable most_bins 30
}

# raise one line of error
proc ::pointbias::mc::Fail {message} {
    error $message {} {POINTBIAS MC}
}

# the rows of a configuration and the files it includes
#
# Included paths are read from the project's root, as signoff reads them.
# Returns the rows of read_specs, each with the key path added.
proc ::pointbias::mc::config_specs {config {seen {}}} {
    if {[file normalize $config] in $seen} {
        Fail "$config: includes itself through its include keys"
    }
    lappend seen [file normalize $config]
    set code {POINTBIAS MC}
    set lines [::pointbias::spice::lines $config configuration $code]

    # read its own rows
    set result {}
    foreach row [::pointbias::corners::read_specs $config] {
        lappend result [dict set row path $config]
    }

    # read the included files
    set top [lindex [::pointbias::corners::tables $config $lines ""] 0]
    if {[dict exists $top include]} {
        set include [dict get $top include]
        set paths [list $include]
        if {[string index $include 0] eq "\["} {
            set paths [lmap {-> path} [regexp -all -inline {"([^"]*)"} $include] {set path}]
        }
        foreach path $paths {
            lappend result {*}[config_specs $path $seen]
        }
    }
    return $result
}

# the rows with samples, of all benches or of one
proc ::pointbias::mc::sample_specs {specs {bench ""}} {
    set result {}
    foreach row $specs {
        if {[dict get $row samples] eq ""} {
            continue
        }
        if {$bench ne "" && ![string match $bench.* [dict get $row figure]]} {
            continue
        }
        lappend result $row
    }
    return $result
}

# the folder in which signoff sim leaves a bench's runs and values
# signoff names the folder after the configuration's name key, which is the
# file's own name unless the file sets it.
proc ::pointbias::mc::bench_folder {config bench} {
    set lines [::pointbias::spice::lines $config configuration {POINTBIAS MC}]
    set top [lindex [::pointbias::corners::tables $config $lines ""] 0]
    set name [file rootname [file tail $config]]
    if {[dict exists $top name]} {
        set name [dict get $top name]
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        Fail "$config: the name '$name' is not a plain file name, which this script needs to find the runs"
    }
    return [file join build signoff $name.sim.$bench spec]
}

# the samples of a bench whose post.log is written
#
# A sample counts once its folder BENCH/CORNER_sample_K, with K from 1 to
# samples, holds a non-empty post.log. A post.log older than start, in
# seconds, is left from an earlier run and does not count, since signoff
# empties the folder only once it has begun.
proc ::pointbias::mc::done_samples {folder bench samples start} {
    set count 0
    foreach log [glob -nocomplain -directory [file join $folder $bench] -types d *_sample_*] {
        if {![regexp {_sample_([1-9][0-9]*)$} $log -> sample] || $sample > $samples} {
            continue
        }
        set path [file join $log post.log]
        if {[catch {expr {[file size $path] > 0 && [file mtime $path] >= $start}} written]} {
            continue
        }
        if {$written} {
            incr count
        }
    }
    return $count
}

# split one line of a values file into its fields
# signoff writes the file with Python's csv module, which quotes a field
# that holds a comma or a quote and doubles each quote inside it.
proc ::pointbias::mc::Split {where line} {
    set result {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,?)(.*)$} $rest -> text comma after]} {
            set text [string map {{""} {"}} $text]
        } else {
            regexp {^([^,"]*)(,?)(.*)$} $rest -> text comma after
        }
        if {$comma eq "" && $after ne ""} {
            Fail "$where: a quote stands inside a field or is not closed, in '$line'"
        }
        lappend result $text
        if {$comma eq ""} {
            return $result
        }
        set rest $after
    }
}

# read the samples of rows from values files
#
# Specs are rows of read_specs with samples. Every line of such a row must
# be one sample, CORNER sample K, with a number, and every row must have
# samples numbered from 1 with none missing, all at one corner, on one
# netlist and in the row's unit. Returns a dict from row name to a dict of
# corner, netlist, paths (the files that hold the row) and samples, a dict
# from K, rising, to {value path line}.
proc ::pointbias::mc::read_values {paths specs} {
    variable fields
    set code {POINTBIAS MC}
    if {[llength $paths] == 0} {
        Fail "no values file given"
    }
    set units [dict create]
    foreach row $specs {
        dict set units [dict get $row name] [dict get $row unit]
    }

    # read each file
    set found [dict create]
    foreach path $paths {
        set lines [::pointbias::spice::lines $path values $code]
        lassign [::pointbias::spice::header $path $lines $code] number header
        set text [string trim [lindex $lines [expr {$number - 1}]]]
        if {[Split "$path line $number" $text] ne $fields} {
            Fail "$path line $number: expected the header '[join $fields ,]', got '$text'"
        }

        # take each line of a row with samples
        foreach line [lrange $lines $number end] {
            incr number
            set where "$path line $number"
            if {[string trim $line] eq ""} {
                continue
            }
            set values [Split $where $line]
            if {[llength $values] != [llength $fields]} {
                Fail "$where: expected the [llength $fields] fields '[join $fields ,]', got [llength $values]"
            }
            lassign $values name place value unit netlist
            if {![dict exists $units $name]} {
                continue
            }

            # read the sample
            if {![regexp {^(\S+) sample ([1-9][0-9]{0,5})$} $place -> corner sample]} {
                Fail "$where: row $name at '$place' is not a sample, 'CORNER sample K'"
            }
            set value [::pointbias::spice::finite $where "the value of $name" $value $code]
            if {$unit ne [dict get $units $name]} {
                Fail "$where: row $name is in '$unit', the limits give '[dict get $units $name]'"
            }

            # check it against the row's earlier samples
            if {![dict exists $found $name]} {
                dict set found $name [dict create corner $corner netlist $netlist paths {} samples {}]
            }
            set entry [dict get $found $name]
            if {[dict exists $entry samples $sample]} {
                lassign [dict get $entry samples $sample] -> first_path first_line
                Fail "$where: sample $sample of row $name is listed twice, first at $first_path line $first_line"
            }
            foreach {key text} [list corner $corner netlist $netlist] {
                if {[dict get $entry $key] ne $text} {
                    Fail "$where: sample $sample of row $name has the $key '$text', the others '[dict get $entry $key]'"
                }
            }
            if {$path ni [dict get $entry paths]} {
                dict lappend entry paths $path
            }
            dict set entry samples $sample [list $value $path $number]
            dict set found $name $entry
        }
    }

    # check that every row has its samples
    foreach row $specs {
        set name [dict get $row name]
        set where "[dict get $row path] line [dict get $row line]"
        if {![dict exists $found $name]} {
            Fail "$where: row $name has no samples in [join $paths {, }]"
        }
        set samples [dict get $found $name samples]
        set numbers [lsort -integer [dict keys $samples]]
        if {[llength $numbers] < 2} {
            Fail "$where: row $name has one sample in [join [dict get $found $name paths] {, }], and a sigma needs two"
        }
        set last [lindex $numbers end]
        if {$last != [llength $numbers]} {
            for {set missing 1} {$missing in $numbers} {incr missing} {}
            Fail "[join [dict get $found $name paths] {, }]: row $name has samples up to $last with sample $missing missing"
        }
        set sorted [dict create]
        foreach sample $numbers {
            dict set sorted $sample [dict get $samples $sample]
        }
        dict set found $name samples $sorted
    }
    return $found
}

# check that each row of a run has its samples
# Returns "" when every row has samples 1 to count, else what is short.
proc ::pointbias::mc::check_samples {entries count} {
    dict for {name entry} $entries {
        set have [dict size [dict get $entry samples]]
        if {$have != $count} {
            return "row $name has $have samples, expected $count"
        }
    }
    return ""
}

# the spread of a row's samples
#
# Samples is a dict from K to the value, and limits a dict from min or max
# to the limit. Returns a dict of count, mean, sigma (with count - 1),
# least and greatest as {K value} (of equal values the lower K), misses as
# a list of {K value sense}, and bounds, a dict from each sense of the limits
# to {point margin} with the point at 3 sigma from the mean toward the limit.
proc ::pointbias::mc::statistics {samples limits} {
    set count [dict size $samples]
    if {$count < 2} {
        Fail "a sigma needs two samples, got $count"
    }

    # take the mean and sigma in two passes
    set sum 0.0
    foreach value [dict values $samples] {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value [dict values $samples] {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    # pick the least and greatest
    set least {}
    set greatest {}
    dict for {sample value} $samples {
        if {$least eq {} || $value < [lindex $least 1]} {
            set least [list $sample $value]
        }
        if {$greatest eq {} || $value > [lindex $greatest 1]} {
            set greatest [list $sample $value]
        }
    }

    # list the samples past a limit
    set misses {}
    dict for {sample value} $samples {
        foreach {sense limit} $limits {
            if {[::pointbias::corners::margin $value $sense $limit] < 0} {
                lappend misses [list $sample $value $sense]
            }
        }
    }

    # place 3 sigma toward each limit
    set bounds [dict create]
    foreach {sense limit} $limits {
        set point [expr {$sense eq "min" ? $mean - 3.0 * $sigma : $mean + 3.0 * $sigma}]
        dict set bounds $sense [list $point [::pointbias::corners::margin $point $sense $limit]]
    }
    return [dict create count $count mean $mean sigma $sigma least $least greatest $greatest \
        misses $misses bounds $bounds]
}

# the grid step, 1, 2 or 5 times a power of ten, that splits a span into
# at most intervals
proc ::pointbias::mc::Step {span intervals} {
    set power [expr {10.0 ** floor(log10(double($span) / $intervals))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$span / $step <= $intervals + 1e-9} {
            return $step
        }
    }
    return [expr {10.0 * $power}]
}

# the decimals that show a grid step
proc ::pointbias::mc::Decimals {step} {
    return [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
}

# a number with its unit, if any
proc ::pointbias::mc::Quantity {value unit {digits 3}} {
    set text [format "%.${digits}f" $value]
    if {[regexp {^-0\.0*$} $text]} {
        set text [string range $text 1 end]
    }
    if {$unit eq ""} {
        return $text
    }
    return "$text $unit"
}

# the unit of a difference of two values
# A difference of two levels in dBc or dBm is in dB.
proc ::pointbias::mc::Difference {unit} {
    if {[string match dB* $unit]} {
        return dB
    }
    return $unit
}

# the words of a limit, such as 'at least 10 dB'
proc ::pointbias::mc::Limit {sense limit unit} {
    set words [dict get {min "at least" max "at most"} $sense]
    return [expr {$unit eq "" ? "$words $limit" : "$words $limit $unit"}]
}

# the SVG text of a row's histogram
#
# Row is a row of read_specs and stats those of statistics for samples, a
# dict from K to the value. The value axis covers the samples, each limit
# and each 3-sigma point. Each limit is a red dashed line and each 3-sigma
# point a grey one, both labelled. Bins are 1, 2 or 5 times a power of ten
# wide and start on a multiple of their width.
proc ::pointbias::mc::histogram_svg {row stats samples title source} {
    variable width
    variable height
    variable frame
    variable value_intervals
    variable count_intervals
    variable least_bins
    variable most_bins
    lassign $frame left top right bottom
    set unit [dict get $row unit]
    set values [dict values $samples]

    # lay the value axis over the samples, limits and 3-sigma points
    set marks [dict values [dict get $row limits]]
    foreach bound [dict values [dict get $stats bounds]] {
        lappend marks [lindex $bound 0]
    }
    lassign [::pointbias::chart::extremes [concat $values $marks]] least greatest
    set span [expr {$greatest - $least}]
    if {$span <= 0} {
        set span [expr {max(abs($greatest), 1.0)}]
    }
    set step [Step $span $value_intervals]
    set low [expr {$step * floor($least / $step)}]
    set high [expr {$step * ceil($greatest / $step)}]

    # give a line near an end of the axis a step more, clear of the frame
    if {$least - $low < $step / 4.0} {
        set low [expr {$low - $step}]
    }
    if {$high - $greatest < $step / 4.0} {
        set high [expr {$high + $step}]
    }

    # count the samples in each bin
    lassign [::pointbias::chart::extremes $values] first last
    set bins [expr {min($most_bins, max($least_bins, int(ceil(sqrt([llength $values])))))}]
    set bin [expr {$last > $first ? min($step, [Step [expr {$last - $first}] $bins]) : $step / 10.0}]
    set counts [dict create]
    foreach value $values {
        dict incr counts [expr {entier(floor($value / $bin + 1e-9))}]
    }
    set most [tcl::mathfunc::max {*}[dict values $counts]]

    # widen the value axis over the outer bins
    # A bin 2 wide does not end on a grid of 5, so an outer bin can reach
    # past the axis by up to one bin, which is at most one step.
    set indices [dict keys $counts]
    if {$low > [tcl::mathfunc::min {*}$indices] * $bin + 1e-9 * $step} {
        set low [expr {$low - $step}]
    }
    if {$high < ([tcl::mathfunc::max {*}$indices] + 1) * $bin - 1e-9 * $step} {
        set high [expr {$high + $step}]
    }

    # lay the count axis from zero, with room over the tallest bin
    set count_step [expr {max(1, int([Step $most $count_intervals]))}]
    set top_count [expr {$count_step * (($most / $count_step) + 1)}]

    # open the page and draw the grid
    set lines [::pointbias::chart::begin $width $height $title lib/pointbias/mc.tcl $source mc]
    set value_marks {}
    set intervals [expr {int(round(($high - $low) / $step))}]
    for {set index 0} {$index <= $intervals} {incr index} {
        set value [expr {$low + $index * $step}]
        lappend value_marks [list [format %.[Decimals $step]f $value] \
            [::pointbias::chart::place $value $low $high $left $right]]
    }
    set count_marks {}
    for {set count 0} {$count <= $top_count} {incr count $count_step} {
        lappend count_marks [list $count [::pointbias::chart::place $count 0 $top_count $bottom $top]]
    }
    lappend lines {<g stroke="#d0d0d0" stroke-width="1">}
    foreach mark $value_marks {
        lappend lines [::pointbias::chart::vertical grid-x-[lsearch -exact $value_marks $mark] \
            [lindex $mark 1] $frame]
    }
    foreach mark $count_marks {
        lappend lines [::pointbias::chart::horizontal grid-y-[lindex $mark 0] [lindex $mark 1] $frame]
    }
    lappend lines {</g>}

    # draw the bins
    lappend lines {<g fill="#1f5fa8" stroke="#ffffff" stroke-width="0.5">}
    foreach index [lsort -integer [dict keys $counts]] {
        set count [dict get $counts $index]
        set x1 [::pointbias::chart::place [expr {$index * $bin}] $low $high $left $right]
        set x2 [::pointbias::chart::place [expr {($index + 1) * $bin}] $low $high $left $right]
        set y [::pointbias::chart::place $count 0 $top_count $bottom $top]
        lappend lines [format {<rect id="bin-%s" x="%s" y="%s" width="%.2f" height="%.2f"><title>%d</title></rect>} \
            [::pointbias::chart::signed $index] $x1 $y [expr {$x2 - $x1}] [expr {$bottom - $y}] $count]
    }
    lappend lines {</g>}

    # draw each limit and its 3-sigma point
    # A label stands right of a line in the left half of the frame and left
    # of one in the right half, so it stays inside the frame.
    set label_y [expr {$top + 14}]
    dict for {sense limit} [dict get $row limits] {
        lassign [dict get $stats bounds $sense] point
        set words [dict get {min less max plus} $sense]
        foreach {id value colour text} [list limit-$sense $limit #c0392b \
                "limit, [Limit $sense $limit $unit]" \
                three-sigma-$sense $point #555555 "mean $words 3 sigma, [Quantity $point $unit]"] {
            set x [::pointbias::chart::place $value $low $high $left $right]
            lappend lines [format {<line id="%s" x1="%s" y1="%d" x2="%s" y2="%d" stroke="%s" stroke-width="1.5" stroke-dasharray="6 4"/>} \
                $id $x $top $x $bottom $colour]
            if {$x < ($left + $right) / 2.0} {
                set anchor start
                set label_x [expr {$x + 6}]
            } else {
                set anchor end
                set label_x [expr {$x - 6}]
            }
            lappend lines [format {<text id="%s-label" x="%.2f" y="%d" font-size="11" fill="%s" text-anchor="%s">%s</text>} \
                $id $label_x $label_y $colour $anchor [::pointbias::chart::escape $text]]
            incr label_y 16
        }
    }

    # draw the frame and label the axes
    lappend lines [::pointbias::chart::frame $frame]
    lappend lines {<g font-size="12" fill="#333333">}
    foreach mark $value_marks {
        lappend lines [::pointbias::chart::bottom_label [lindex $mark 1] [lindex $mark 0] $frame]
    }
    foreach mark $count_marks {
        lappend lines [::pointbias::chart::side_label [lindex $mark 1] [lindex $mark 0] $frame]
    }
    set across [expr {$unit eq "" ? [dict get $row figure] : "[dict get $row figure] ($unit)"}]
    set up "samples in each bin of [Quantity $bin [Difference $unit] [Decimals $bin]]"
    lappend lines {*}[::pointbias::chart::axis_titles $frame [::pointbias::chart::escape $across] \
        [::pointbias::chart::escape $up]]
    lappend lines {</g>}
    lappend lines [::pointbias::chart::heading $frame $title]
    return [::pointbias::chart::finish $lines]
}

# a command line as it is typed, each word with a space quoted
proc ::pointbias::mc::Typed {words} {
    set typed {}
    foreach word $words {
        if {![regexp {^[A-Za-z0-9_./=,:+-]+$} $word]} {
            set word "'[string map {' '\\''} $word]'"
        }
        lappend typed $word
    }
    return [join $typed " "]
}

# the command that made a values file, from its folder
# signoff sim leaves it in build/signoff/NAME.sim.BENCH/spec/, and the
# project keeps the configuration NAME in signoff/NAME.toml.
proc ::pointbias::mc::Maker {path count} {
    if {![regexp {(?:^|/)build/signoff/([^/]+)\.sim\.([^/]+)/spec/values\.csv$} $path -> name bench]} {
        return "not known, the file is not in a signoff sim folder"
    }
    return "`signoff sim signoff/$name.toml $bench --samples $count`"
}

# one markdown table row
proc ::pointbias::mc::Row {cells} {
    return "| [join $cells { | }] |"
}

# the text of the report page
#
# Specs are the rows with samples, entries those of read_values, and
# figures a dict from row name to its statistics. Command is the command
# line that writes the page, run the words that name the run, and
# histograms the folder of the SVG files.
proc ::pointbias::mc::report_text {specs entries figures command run histograms} {
    # write the title and source
    set lines {}
    lappend lines "# Mismatch Monte Carlo" ""
    lappend lines "This page is generated. `$command` wrote it. To change it, change\
lib/pointbias/mc.tcl or the specification and run `make mc` again, rather than edit the page." ""
    lappend lines "Each row of `[dict get [lindex $specs 0] path]` with samples must hold in every\
mismatch sample at its corner. This page gives the spread of each such row over many samples, so that you see how far the\
rows stand from their limits. Each sample is one simulation of the whole block with its own\
device mismatch, and sample K runs with seed K. The values come from $run." ""

    # tabulate the results
    lappend lines "## Results" ""
    lappend lines "The 3-sigma point lies 3 sigma from the mean toward the limit,\
and its margin is positive when it meets the limit. Sigma is the sample standard deviation, over N - 1." ""
    set header {row figure limit corner samples mean sigma least greatest "3-sigma point" margin "samples past the limit"}
    lappend lines [Row $header] [Row [lrepeat [llength $header] ---]]
    foreach row $specs {
        set name [dict get $row name]
        set unit [dict get $row unit]
        set entry [dict get $entries $name]
        set stats [dict get $figures $name]
        dict for {sense limit} [dict get $row limits] {
            lassign [dict get $stats bounds $sense] point margin
            set past [llength [lsearch -all -index 2 [dict get $stats misses] $sense]]
            lappend lines [Row [list $name "`[dict get $row figure]`" [Limit $sense $limit $unit] \
                "[dict get $entry corner], [dict get $entry netlist]" [dict get $stats count] \
                [Quantity [dict get $stats mean] $unit] [Quantity [dict get $stats sigma] [Difference $unit]] \
                "[Quantity [lindex [dict get $stats least] 1] $unit] at sample [lindex [dict get $stats least] 0]" \
                "[Quantity [lindex [dict get $stats greatest] 1] $unit] at sample [lindex [dict get $stats greatest] 0]" \
                "[Quantity $point $unit], mean [dict get {min less max plus} $sense] 3 sigma" \
                [Quantity $margin [Difference $unit]] [expr {$past == 0 ? "none" : $past}]]]
        }
    }
    lappend lines ""

    # list the samples past a limit
    lappend lines "## Samples past the limit" ""
    set missed {}
    foreach row $specs {
        set name [dict get $row name]
        foreach miss [dict get $figures $name misses] {
            lassign $miss sample value sense
            lappend missed [Row [list $name $sample [Quantity $value [dict get $row unit]] \
                [Limit $sense [dict get $row limits $sense] [dict get $row unit]]]]
        }
    }
    if {[llength $missed] == 0} {
        lappend lines "No sample misses its limit." ""
    } else {
        lappend lines "Each sample below a lower limit or above an upper one is listed here.\
Its seed is its sample number, so the same command simulates it again." ""
        lappend lines [Row {row sample value limit}] [Row {--- --- --- ---}] {*}$missed ""
    }

    # name the histograms
    lappend lines "## Histograms" ""
    lappend lines "Each row's histogram is drawn into the file below, with its limit as a red dashed\
line and its 3-sigma point as a grey one." ""
    lappend lines [Row {row histogram}] [Row {--- ---}]
    foreach row $specs {
        set name [dict get $row name]
        lappend lines [Row [list $name "`[file join $histograms $name.svg]`"]]
    }
    lappend lines ""

    # name the seeds and commands
    lappend lines "## Seeds and commands" ""
    lappend lines "The values come from these files, and the commands wrote them." ""
    lappend lines [Row {row seeds "values file" command}] [Row {--- --- --- ---}]
    foreach row $specs {
        set name [dict get $row name]
        set count [dict get $figures $name count]
        lappend lines [Row [list $name "1 to $count" \
            [join [lmap path [dict get $entries $name paths] {string cat ` $path `}] ", "] \
            [join [lmap path [dict get $entries $name paths] {Maker $path $count}] ", "]]]
    }
    return "[join $lines \n]\n"
}

# simulate a bench's samples and check its values
#
# signoff sim prints nothing until it ends, so the sample folders are
# counted every poll_ms and the count printed when it changes. Its exit 1
# only says that a sample missed a row, and is taken when every row has all
# its samples.
proc ::pointbias::mc::run {samples config bench} {
    variable poll_ms
    set specs [sample_specs [config_specs $config] $bench]
    if {[llength $specs] == 0} {
        Fail "$config: no row of bench $bench has samples"
    }
    set folder [bench_folder $config $bench]
    set words [list signoff sim $config $bench --samples $samples]
    puts "$bench: [Typed $words]"
    flush stdout

    # start signoff
    set start [clock seconds]
    set program [::pointbias::spice::program signoff]
    if {[catch {open |[list $program {*}[lrange $words 1 end] < /dev/null 2>@1] r} channel]} {
        Fail "signoff sim could not start: $channel"
    }
    fconfigure $channel -blocking 0
    set output {}
    set shown -1

    # read its output and count the samples until it closes
    while 1 {
        while {[gets $channel line] >= 0} {
            lappend output $line
        }
        if {[eof $channel]} {
            break
        }
        set done [done_samples $folder $bench $samples $start]
        if {$done != $shown} {
            puts "$bench: sample $done of $samples"
            flush stdout
            set shown $done
        }
        after $poll_ms
    }

    # collect its exit
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            Fail "signoff sim of $bench ended without an exit status: $message"
        }
        set status [lindex $code 2]
    }
    set done [done_samples $folder $bench $samples $start]
    if {$done != $shown} {
        puts "$bench: sample $done of $samples"
    }
    foreach line $output {
        puts $line
    }
    flush stdout
    set path [check_run $status $output $folder $specs $samples $start]
    set names [join [lmap row $specs {dict get $row name}] ", "]
    puts "$bench: $path holds $samples samples of $names"
    return $path
}

# check the outcome of a signoff sim run
#
# Status is its exit status and output its lines. signoff exits 1 when a
# sample misses a row, which is taken only when the values file is from
# this run, written at start in seconds or later, and every row has all
# its samples. Returns the path of the values file.
proc ::pointbias::mc::check_run {status output folder specs samples start} {
    if {$status ni {0 1}} {
        set last [lindex [lsearch -all -inline -regexp $output {\S}] end]
        Fail "signoff sim exited $status: [string trim $last]"
    }
    set path [file join $folder values.csv]
    if {![file isfile $path] || [file mtime $path] < $start} {
        Fail "$path: signoff sim exited $status and wrote no values file"
    }
    set short [check_samples [read_values [list $path] $specs] $samples]
    if {$short ne ""} {
        Fail "$path: signoff sim exited $status and $short"
    }
    return $path
}

# write the report page and the histograms
proc ::pointbias::mc::report {limits output histograms run paths command} {
    set code {POINTBIAS MC}
    set specs [lmap row [sample_specs [::pointbias::corners::read_specs $limits]] {dict set row path $limits}]
    if {[llength $specs] == 0} {
        Fail "$limits: no row has samples"
    }
    set entries [read_values $paths $specs]

    # take the statistics of each row
    set figures [dict create]
    foreach row $specs {
        set name [dict get $row name]
        set values [dict map {sample item} [dict get $entries $name samples] {lindex $item 0}]
        dict set figures $name [statistics $values [dict get $row limits]]
    }

    # draw each histogram
    if {[catch {file mkdir $histograms} message]} {
        Fail "$histograms: the histogram folder cannot be made ($message)"
    }
    foreach row $specs {
        set name [dict get $row name]
        set entry [dict get $entries $name]
        set values [dict map {sample item} [dict get $entry samples] {lindex $item 0}]
        set stats [dict get $figures $name]
        set title "$name over [dict get $stats count] mismatch samples at [dict get $entry corner],\
[dict get $entry netlist]"
        set svg [histogram_svg $row $stats $values $title [join [dict get $entry paths] " and "]]
        ::pointbias::chart::save [file join $histograms $name.svg] $svg $code
    }

    # write the page
    ::pointbias::chart::save $output [report_text $specs $entries $figures $command $run $histograms] $code
    puts "mc: wrote $output and [llength $specs] histograms into $histograms"
}

# take the options of a step
# Returns the dict of options and the words after them. An unknown option,
# one given twice, with no value or left out fails with one line.
proc ::pointbias::mc::Options {arguments names} {
    set options [dict create]
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments name value]
        if {$name ni $names} {
            Fail "unknown option $name, expected [join $names {, }]"
        }
        if {[dict exists $options $name]} {
            Fail "$name is given twice"
        }
        if {$value eq ""} {
            Fail "$name needs a value"
        }
        dict set options $name $value
    }
    foreach name $names {
        if {![dict exists $options $name]} {
            Fail "$name is missing"
        }
    }
    return [list $options $arguments]
}

# check a step's command line
# Returns the job to run.
proc ::pointbias::mc::Job {step arguments} {
    if {$step eq "run"} {
        lassign [Options $arguments --samples] options words
        if {[llength $words] != 2 || [lsearch -glob $words -*] >= 0} {
            Fail "run takes CONFIG and BENCH after its option, got '[join $words]'"
        }
        set samples [dict get $options --samples]
        if {![regexp {^[1-9][0-9]{0,4}$} $samples] || $samples < 2} {
            Fail "--samples '$samples' is not a whole number from 2 to 99999"
        }
        return [list run $samples {*}$words]
    }
    if {$step eq "report"} {
        lassign [Options $arguments {--limits --output --histograms --run}] options paths
        if {[llength $paths] == 0} {
            Fail "report takes at least one values file after its options"
        }
        if {[lsearch -glob $paths -*] >= 0} {
            Fail "report takes values files after its options, got '[lsearch -inline -glob $paths -*]'"
        }
        set run [dict get $options --run]
        set problem [::pointbias::chart::title_error $run]
        if {$problem eq "" && [string first ` $run] >= 0} {
            set problem "the title holds a backquote, which would end the page's code"
        }
        if {$problem ne ""} {
            Fail "--run: [string map {title text} $problem]"
        }
        set command [Typed [list tclsh lib/pointbias/mc.tcl report {*}$arguments]]
        return [list report [dict get $options --limits] [dict get $options --output] \
            [dict get $options --histograms] $run $paths $command]
    }
    Fail "expected the step run or report, got '$step'; usage: tclsh mc.tcl run --samples N CONFIG BENCH,\
or tclsh mc.tcl report --limits LIMITS.toml --output PAGE.md --histograms FOLDER --run TEXT VALUES.csv..."
}

proc ::pointbias::mc::main {arguments} {
    set arguments [lassign $arguments step]

    # check the command line and run the step
    if {[catch {
        set job [Job $step $arguments]
        {*}$job
    } message]} {
        puts stderr "error: [string map {\n { }} $message]"
        return 1
    }
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::mc::main $::argv]
}
