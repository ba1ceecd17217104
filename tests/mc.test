# Mismatch Monte Carlo tests
#
# The inputs are tests/cases/mc/. signoff_ac.csv and signoff_twotone.csv are
# values files of signoff sim runs of the ac bench with 4 samples and the
# twotone bench with 2 samples on this machine, with signoff's CRLF line
# ends. The other values files and limits.toml are written by hand. The
# pages, histograms and fake run folders are written into build/test/mc/.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]

package require pointbias::mc

set folder [file join $root build test mc]
file delete -force $folder
file mkdir $folder

proc progress {message} {
    puts "mc: $message"
    flush stdout
}

proc case {name} {
    return [file join $::here cases mc $name]
}

# a path in the test folder
proc scratch {name} {
    return [file join $::folder $name]
}

# read a file whole
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# the rows of the test limits with samples, or some of them
proc specs {{names {gain imd3}}} {
    set path [case limits.toml]
    set rows [::pointbias::mc::sample_specs [::pointbias::corners::read_specs $path]]
    lmap row $rows {
        if {[dict get $row name] ni $names} {
            continue
        }
        dict set row path $path
    }
}

# read values files and return each row's samples as a dict from K to value
proc samples {names files} {
    set entries [::pointbias::mc::read_values [lmap name $files {case $name}] [specs $names]]
    dict map {name entry} $entries {
        dict map {sample item} [dict get $entry samples] {lindex $item 0}
    }
}

# the statistics of a row of one values file, with the figures printed
proc spread {name file} {
    set samples [dict get [samples $name [list $file]] $name]
    set limits [dict get [lindex [specs $name] 0] limits]
    set stats [::pointbias::mc::statistics $samples $limits]
    progress "$file: [dict get $stats count] samples, mean [dict get $stats mean],\
        sigma [dict get $stats sigma], least [dict get $stats least],\
        greatest [dict get $stats greatest], misses [dict get $stats misses]"
    return $stats
}

# read a bad case and return its error code, its line count and its message
proc refused {files {names {gain imd3}}} {
    set paths [lmap name $files {case $name}]
    if {![catch {::pointbias::mc::read_values $paths [specs $names]} message options]} {
        return "no error"
    }
    progress "refused: $message"
    return [list [dict get $options -errorcode] [llength [split $message \n]] \
        [string map [list [file join $::here cases mc]/ {}] $message]]
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias mc.tcl]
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
    set stderr [string trimright [slurp $errors] \n]
    set stderr [expr {$stderr eq "" ? {} : [split $stderr \n]}]
    foreach line $stderr {
        progress "$name: $line"
    }
    return [list $status [expr {$output eq "" ? {} : [split $output \n]}] $stderr]
}

# write the report of the hand cases into the test folder
proc write_report {name files} {
    set arguments [list report --limits [case limits.toml] --output [scratch $name.md] \
        --histograms [scratch $name] --run "a test run" {*}[lmap file $files {case $file}]]
    return [command $name $arguments]
}

# Mean and sigma against the hand calculation. The mean of 10, 12 and 14 is
# 12, and the squares about it add to 8, which over n - 1 = 2 gives a
# sigma of 2.
test hand-mean-sigma {10, 12 and 14 dB give a mean of 12 and a sigma of 2} -body {
    set stats [spread gain hand_gain.csv]
    list [dict get $stats count] [format %.12f [dict get $stats mean]] [format %.12f [dict get $stats sigma]]
} -result {3 12.000000000000 2.000000000000}

test hand-three-sigma {the 3-sigma points and margins of the hand sets} -body {
    set gain [spread gain hand_gain.csv]
    set imd3 [spread imd3 hand_imd3.csv]
    lmap bound [list [dict get $gain bounds min] [dict get $imd3 bounds max]] {
        lmap number $bound {format %.9f $number}
    }
} -result {{6.000000000 -4.000000000} {-36.000000000 0.000000000}}

# The least and greatest are taken with each at both ends of the order,
# since a pick that takes the wrong end passes one of the two.
test least-first {the least value first and the greatest last} -body {
    set stats [spread gain order_least_first.csv]
    list [dict get $stats least] [dict get $stats greatest]
} -result {{1 11.2} {4 12.9}}

test least-last {the greatest value first and the least last} -body {
    set stats [spread gain order_least_last.csv]
    list [dict get $stats least] [dict get $stats greatest]
} -result {{4 11.2} {1 12.9}}

test least-tie {equal values go to the lower sample number} -body {
    set stats [::pointbias::mc::statistics {1 11.0 2 10.5 3 12.0 4 10.5 5 12.0} {min 10}]
    list [dict get $stats least] [dict get $stats greatest]
} -result {{2 10.5} {3 12.0}}

# samples at the limits
test miss-min {9.999 dB is past the min of 10 dB, 10.001 dB is inside} -body {
    dict get [spread gain edge_min.csv] misses
} -result {{2 9.999 min}}

test miss-max {-35.999 dBc is past the max of -36 dBc, -36.001 dBc is inside} -body {
    dict get [spread imd3 edge_max.csv] misses
} -result {{2 -35.999 max}}

test miss-on-limit {a sample on the limit meets it in both senses} -body {
    list [dict get [::pointbias::mc::statistics {1 10 2 11} {min 10}] misses] \
        [dict get [::pointbias::mc::statistics {1 -36 2 -37} {max -36}] misses]
} -result {{} {}}

# values files written by signoff
test signoff-values {signoff's CRLF files give each row its samples in order} -body {
    set values [samples {gain imd3} {signoff_ac.csv signoff_twotone.csv}]
    list [dict keys [dict get $values gain]] [dict get $values gain 4] [dict keys [dict get $values imd3]]
} -result {{1 2 3 4} 11.6691 {1 2}}

test quoted-fields {quoted fields are read, one with a comma among them} -body {
    list [::pointbias::mc::Split here {gain_corners,"typical, mean of 3 samples",12.5,dB,schematic}] \
        [::pointbias::mc::Split here {a,"b ""c""",d}] [dict get [samples gain quoted.csv] gain]
} -result {{gain_corners {typical, mean of 3 samples} 12.5 dB schematic} {a {b "c"} d} {1 10.0 2 12.0 3 14.0}}

# bad values files
test values-missing {a missing values file fails} -body {
    refused no_such_values.csv
} -result {{POINTBIAS MC} 1 {no_such_values.csv: values file not found}}

test values-empty {an empty values file fails} -body {
    refused empty.csv
} -result {{POINTBIAS MC} 1 {empty.csv: the file is empty}}

test values-garbled-header {a header with other separators fails} -body {
    refused garbled_header.csv
} -result {{POINTBIAS MC} 1 {garbled_header.csv line 1: expected the header 'row,where,value,unit,netlist', got 'row;where;value;unit;netlist'}}

test values-garbled-short {a line with four fields fails} -body {
    refused garbled_short.csv
} -result {{POINTBIAS MC} 1 {garbled_short.csv line 3: expected the 5 fields 'row,where,value,unit,netlist', got 4}}

test values-garbled-quote {a quote that is not closed fails} -body {
    refused garbled_quote.csv
} -match glob -result {{POINTBIAS MC} 1 {garbled_quote.csv line 3: a quote stands inside a field or is not closed, in *}}

test values-not-number {a value with a suffix fails} -body {
    refused non_number.csv
} -result {{POINTBIAS MC} 1 {non_number.csv line 3: the value of gain is '12.1x', not a number}}

test values-nan {a nan value fails} -body {
    refused nan_value.csv
} -result {{POINTBIAS MC} 1 {nan_value.csv line 3: the value of gain is 'nan', not a number}}

test values-twice {a sample listed twice fails} -body {
    refused twice.csv gain
} -match glob -result {{POINTBIAS MC} 1 {twice.csv line 4: sample 2 of row gain is listed twice, first at *twice.csv line 3}}

test values-twice-files {a sample in two files fails} -body {
    refused {hand_gain.csv order_least_first.csv} gain
} -match glob -result {{POINTBIAS MC} 1 {order_least_first.csv line 2: sample 1 of row gain is listed twice, first at *hand_gain.csv line 2}}

test values-gap {a sample missing between others fails} -body {
    refused gap.csv gain
} -result {{POINTBIAS MC} 1 {gap.csv: row gain has samples up to 4 with sample 3 missing}}

test values-not-sample {a line of a row with samples at a plain corner fails} -body {
    refused not_sample.csv gain
} -result {{POINTBIAS MC} 1 {not_sample.csv line 3: row gain at 'typical' is not a sample, 'CORNER sample K'}}

test values-unit {a unit other than the limits' fails} -body {
    refused wrong_unit.csv gain
} -result {{POINTBIAS MC} 1 {wrong_unit.csv line 2: row gain is in 'dBc', the limits give 'dB'}}

test values-netlist {samples on two netlists fail} -body {
    refused mixed_netlist.csv gain
} -result {{POINTBIAS MC} 1 {mixed_netlist.csv line 3: sample 2 of row gain has the netlist 'layout', the others 'schematic'}}

test values-no-samples {a row with no samples fails, naming its line in the limits} -body {
    refused no_samples.csv gain
} -result {{POINTBIAS MC} 1 {limits.toml line 11: row gain has no samples in no_samples.csv}}

test values-one-sample {a row with one sample fails, since a sigma needs two} -body {
    refused one_sample.csv gain
} -result {{POINTBIAS MC} 1 {limits.toml line 11: row gain has one sample in one_sample.csv, and a sigma needs two}}

test values-other-row {a row of the limits missing from the files fails} -body {
    refused hand_gain.csv
} -result {{POINTBIAS MC} 1 {limits.toml line 18: row imd3 has no samples in hand_gain.csv}}

# the configuration's rows and folders
test config-rows {the driver's configuration gives gain to ac and imd3 to twotone through its include} -body {
    set specs [::pointbias::mc::config_specs [file join $root signoff driver.toml]]
    lmap bench {ac twotone dc} {
        lmap row [::pointbias::mc::sample_specs $specs $bench] {
            list [dict get $row name] [file tail [dict get $row path]] [dict get $row limits]
        }
    }
} -result {{{gain driver.limits.toml {min 10}}} {{imd3 driver.limits.toml {max -36}}} {}}

test config-folder {the runs of a bench are in build/signoff/NAME.sim.BENCH/spec} -body {
    ::pointbias::mc::bench_folder [file join $root signoff driver.toml] twotone
} -result {build/signoff/driver.sim.twotone/spec}

# progress of a run, on a fake folder tree
# Of the sample folders 1 to 4, only 1 and 4 hold a fresh, non-empty
# post.log. Sample 2's is empty, sample 3 has none, sample 5 has an old
# one, sample 6 is past the count and the typical run is no sample.
test progress-count {samples count once their post.log is written in this run} -body {
    set tree [scratch tree]
    set start [clock seconds]
    foreach {name text} {typical_sample_1 figures typical_sample_2 "" typical_sample_3 - \
            typical_sample_4 figures typical_sample_5 figures typical_sample_6 figures \
            typical figures} {
        file mkdir [file join $tree ac $name]
        if {$text eq "-"} {
            continue
        }
        set channel [open [file join $tree ac $name post.log] w]
        puts -nonewline $channel $text
        close $channel
    }
    file mtime [file join $tree ac typical_sample_5 post.log] [expr {$start - 60}]
    set counts [list [::pointbias::mc::done_samples $tree ac 5 $start] \
        [::pointbias::mc::done_samples $tree ac 6 $start] \
        [::pointbias::mc::done_samples [scratch no_tree] ac 5 $start]]
    progress "counts of 5, of 6 and of no tree: $counts"
    set counts
} -result {2 3 0}

# outcome of a run
# A copy of a values file in a fake spec folder stands for signoff's.
proc outcome {status file samples {age 0}} {
    set spec [scratch outcome]
    file delete -force $spec
    file mkdir $spec
    file copy [case $file] [file join $spec values.csv]
    set start [clock seconds]
    file mtime [file join $spec values.csv] [expr {$start - $age}]
    if {[catch {::pointbias::mc::check_run $status {{row gain, missed} {}} $spec [specs gain] \
            $samples $start} message]} {
        progress "outcome refused: $message"
        return [list error [string map [list $::folder/ {}] $message]]
    }
    return [list taken [file tail $message]]
}

test outcome-complete {exit 1 with every sample is taken} -body {
    list [outcome 0 signoff_ac.csv 4] [outcome 1 signoff_ac.csv 4]
} -result {{taken values.csv} {taken values.csv}}

test outcome-short {exit 1 with a sample short fails} -body {
    outcome 1 signoff_ac.csv 5
} -result {error {outcome/values.csv: signoff sim exited 1 and row gain has 4 samples, expected 5}}

test outcome-status {exit 2 fails with signoff's last line} -body {
    outcome 2 signoff_ac.csv 4
} -result {error {signoff sim exited 2: row gain, missed}}

test outcome-stale {a values file older than the run fails} -body {
    outcome 0 signoff_ac.csv 4 60
} -result {error {outcome/values.csv: signoff sim exited 0 and wrote no values file}}

# the report page and histograms
test report-page {the page of the hand sets holds its lines} -body {
    lassign [write_report hand {hand_gain.csv hand_imd3.csv}] status output errors
    set lines [split [slurp [scratch hand.md]] \n]
    set results [lsearch -all -inline -regexp $lines {^\| (gain|imd3) \| `[a-z0-9_]+\.[a-z0-9_]+` \|}]
    set seeds [lsearch -all -inline -regexp $lines {^\| (gain|imd3) \| 1 to }]
    foreach line [concat $results $seeds] {
        progress "page: $line"
    }
    list $status $errors [lindex $lines 0] \
        [string match {This page is generated. `tclsh lib/pointbias/mc.tcl report --limits *limits.toml --output *hand.md --histograms * --run 'a test run' *hand_gain.csv *hand_imd3.csv` wrote it.*} [lindex $lines 2]] \
        [string match {*The values come from a test run.} [lindex $lines 4]] \
        {*}$results [expr {"No sample misses its limit." in $lines}] \
        [lmap line $seeds {regsub {`[^`]*`} $line {FILE}}]
} -result [list 0 {} {# Mismatch Monte Carlo} 1 1 \
    {| gain | `ac.gain_db` | at least 10 dB | typical, schematic | 3 | 12.000 dB | 2.000 dB | 10.000 dB at sample 1 | 14.000 dB at sample 3 | 6.000 dB, mean less 3 sigma | -4.000 dB | none |} \
    {| imd3 | `twotone.imd3_dbc` | at most -36 dBc | typical, schematic | 3 | -42.000 dBc | 2.000 dB | -44.000 dBc at sample 3 | -40.000 dBc at sample 1 | -36.000 dBc, mean plus 3 sigma | 0.000 dB | none |} \
    1 {{| gain | 1 to 3 | FILE | not known, the file is not in a signoff sim folder |} {| imd3 | 1 to 3 | FILE | not known, the file is not in a signoff sim folder |}}]

test report-misses {the page lists each sample past its limit} -body {
    lassign [write_report edges {edge_min.csv edge_max.csv}] status
    set lines [split [slurp [scratch edges.md]] \n]
    list $status [lsearch -all -inline -regexp $lines {^\| (gain|imd3) \| 2 \|}] \
        [llength [lsearch -all -inline -regexp $lines {\| 1 \|$}]]
} -result {0 {{| gain | 2 | 9.999 dB | at least 10 dB |} {| imd3 | 2 | -35.999 dBc | at most -36 dBc |}} 2}

test report-command {the page names signoff's command for a file in a signoff sim folder} -body {
    set spec [scratch build/signoff/driver.sim.ac/spec]
    file mkdir $spec
    file copy -force [case signoff_ac.csv] [file join $spec values.csv]
    ::pointbias::mc::Maker [file join $spec values.csv] 4
} -result {`signoff sim signoff/driver.toml ac --samples 4`}

# Bars, limit and 3-sigma lines are read back from the hand set's SVG.
test report-histogram {the gain histogram holds every sample and the limit at its place} -body {
    set text [slurp [file join [scratch hand] gain.svg]]
    set counts [regexp -all -inline {<rect id="bin-[^"]*"[^>]*><title>(\d+)</title>} $text]
    set total 0
    foreach {-> count} $counts {
        incr total $count
    }

    # place the limit from the first and last grid lines
    regexp {<line id="grid-x-0" x1="([0-9.]+)"} $text -> first_x
    set marks [regexp -all -inline {<text x="([0-9.]+)" y="390" text-anchor="middle">([0-9.-]+)</text>} $text]
    lassign [lrange $marks 1 2] -> low
    lassign [lrange $marks end-1 end] last_x high
    regexp {<line id="limit-min" x1="([0-9.]+)"} $text -> limit_x
    set expected [expr {$first_x + (10.0 - $low) / ($high - $low) * ($last_x - $first_x)}]
    progress "gain.svg: $total samples in [expr {[llength $counts] / 2}] bins, limit at $limit_x px, expected $expected px"
    list $total [expr {abs($limit_x - $expected) < 0.02}] \
        [regexp {id="limit-min-label"[^>]*>limit, at least 10 dB</text>} $text] \
        [regexp {id="three-sigma-min-label"[^>]*>mean less 3 sigma, 6.000 dB</text>} $text] \
        [string match {*<!-- Run make mc again rather than edit this file. -->*} $text]
} -result {3 1 1 1 1}

test report-histogram-flat {equal samples of a row with no unit fill one bin, labels to 3 decimals} -body {
    set row [dict create name mu figure ac.mu_min unit "" limits {min 1}]
    set samples {1 2.29 2 2.29 3 2.29}
    set text [::pointbias::mc::histogram_svg $row [::pointbias::mc::statistics $samples {min 1}] \
        $samples "flat samples" "a test"]
    list [regexp -all -inline {<title>\d+</title>} $text] \
        [regexp -inline {id="three-sigma-min-label"[^>]*>([^<]*)} $text] \
        [regexp -inline {id="limit-min-label"[^>]*>([^<]*)} $text]
} -match glob -result {<title>3</title> {* {mean less 3 sigma, 2.290}} {* {limit, at least 1}}}

test report-missing-file {a missing values file fails in one line and writes no page} -body {
    lassign [write_report missing {hand_gain.csv no_such_values.csv}] status output errors
    list $status [llength $errors] [string match {error: *no_such_values.csv: values file not found} \
        [lindex $errors 0]] [file exists [scratch missing.md]]
} -result {1 1 1 0}

test report-garbled-file {a garbled values file fails in one line naming its line} -body {
    lassign [write_report garbled {hand_imd3.csv garbled_short.csv}] status output errors
    list $status [llength $errors] [string match {error: *garbled_short.csv line 3: *} [lindex $errors 0]]
} -result {1 1 1}

test report-usage {an option left out, a bad count or an unknown step fails with one line naming it} -body {
    set first [command usage [list report --limits [case limits.toml] --output [scratch usage.md] \
        --run text [case hand_gain.csv]]]
    set second [command count [list run --samples 1 signoff/driver.toml ac]]
    set third [command empty_run [list report --limits [case limits.toml] --output [scratch usage.md] \
        --histograms [scratch usage] --run " " [case hand_gain.csv]]]
    set fourth [command unknown [list run --samples 4 --corner typical signoff/driver.toml ac]]
    set fifth [command words [list run --samples 4 signoff/driver.toml]]
    set sixth [command step [list plot]]
    list $first $second $third $fourth $fifth [lindex $sixth 0] [llength [lindex $sixth 2]] \
        [string match {error: expected the step run or report, got 'plot'; usage: *} [lindex $sixth 2 0]]
} -result {{1 {} {{error: --histograms is missing}}} {1 {} {{error: --samples '1' is not a whole number from 2 to 99999}}} {1 {} {{error: --run: the text is empty}}} {1 {} {{error: unknown option --corner, expected --samples}}} {1 {} {{error: run takes CONFIG and BENCH after its option, got 'signoff/driver.toml'}}} 1 1 1}

cleanupTests
