# Width table tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::density

proc case {name} {
    return [file join $::here cases $name]
}

# run the command-line entry and return its exit status and output
proc command {table} {
    set script [file join $::root lib pointbias density.tcl]
    set status [catch {exec [info nameofexecutable] $script $table 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        return -options $options $output
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [lindex $code 2] $output]
}

# check a table and return what failed
proc failures {table} {
    return [::pointbias::density::check $table]
}

# committed table
test committed-passes {the committed width table passes} -body {
    failures [file join $root layout widths.csv]
} -result {}

test committed-command {the command prints ok for every row and exits 0} -body {
    lassign [command [file join $root layout widths.csv]] status output
    set verdicts [lsort -unique [lmap line [split $output \n] {lindex $line end}]]
    list $status $verdicts
} -result {0 ok}

# limits, one row at the limit and one just past it
test metal1-wide {Metal1 above 0.36 um holds 1 mA/um} -body {
    failures [case density_metal1_wide.csv]
} -result {{past_limit 14.01 14.0}}

test metal1-narrow {Metal1 from 0.16 to 0.36 um holds 0.36 mA, and under 0.16 um nothing} -body {
    failures [case density_metal1_narrow.csv]
} -result {{past_limit 0.37 0.36} {under_minimum 0.1 0.0}}

test metal2-wide {Metal2 above 0.3 um holds 2 mA/um} -body {
    failures [case density_metal2_wide.csv]
} -result {{past_limit 15.01 15.0}}

test metal2-narrow {Metal2 from 0.2 to 0.3 um holds 0.6 mA, and under 0.2 um nothing} -body {
    failures [case density_metal2_narrow.csv]
} -result {{past_limit 0.61 0.6} {under_minimum 0.1 0.0}}

test rppd {rppd holds 1.2 mA/um} -body {
    failures [case density_rppd.csv]
} -result {{past_limit 12.01 12.0}}

test cont {a contact holds 0.3 mA, three hold 0.9 mA despite rounding} -body {
    lmap failure [failures [case density_cont.csv]] {
        lassign $failure name current capacity
        list $name $current [format %.6g $capacity]
    }
} -result {{past_limit 0.91 0.9}}

test via1 {a Via1 holds 0.4 mA} -body {
    lmap failure [failures [case density_via1.csv]] {
        lassign $failure name current capacity
        list $name $current [format %.6g $capacity]
    }
} -result {{past_limit 14.01 14}}

test metal3-to-metal5 {Metal3 to Metal5 share the Metal2 limits} -body {
    lmap layer {metal3 metal4 metal5} {
        list [::pointbias::density::capacity $layer 0.25 {}] \
            [::pointbias::density::capacity $layer 7.5 {}] \
            [::pointbias::density::capacity $layer 0.19 {}]
    }
} -result {{0.6 15.0 0.0} {0.6 15.0 0.0} {0.6 15.0 0.0}}

test via2-to-via4 {Via2 to Via4 hold 0.4 mA each} -body {
    lmap layer {via2 via3 via4} {
        format %.6g [::pointbias::density::capacity $layer {} 35]
    }
} -result {14 14 14}

test failing-command {the command prints FAIL for the row past its limit and exits 1} -body {
    command [case density_rppd.csv]
} -result {1 {at_limit rppd 12 12 ok
past_limit rppd 12.01 12 FAIL}}

# garbled and missing input
test garbled {a non-numeric current names its line} -body {
    failures [case density_garbled.csv]
} -returnCodes error -match glob -result {*density_garbled.csv line 2: current_ma '1O' is not a number}

test missing-column {a row with a missing column names its line} -body {
    failures [case density_missing_column.csv]
} -returnCodes error -match glob -result {*density_missing_column.csv line 2: expected 5 fields*got 4}

test unknown-layer {an unknown layer names its line} -body {
    failures [case density_unknown_layer.csv]
} -returnCodes error -match glob -result {*density_unknown_layer.csv line 2: unknown layer 'metal6'*}

test missing-file {a missing table is an error} -body {
    failures [case density_absent.csv]
} -returnCodes error -match glob -result {*density_absent.csv: width table not found}

test missing-file-command {the command exits 1 on a missing table} -body {
    command [case density_absent.csv]
} -match glob -result {1 {error: *density_absent.csv: width table not found}}

test duplicate {a duplicate name names both lines} -body {
    failures [case density_duplicate.csv]
} -returnCodes error -match glob -result {*line 3: duplicate name 'q1_strap', first on line 2}

test empty {a table without rows is an error} -body {
    failures [case density_empty.csv]
} -returnCodes error -match glob -result {*density_empty.csv: the table has a header but no rows}

test no-header {a table without its header is an error} -body {
    failures [case density_no_header.csv]
} -returnCodes error -match glob -result {*line 1: expected the header*}

test zero-current {a zero current is an error} -body {
    failures [case density_zero_current.csv]
} -returnCodes error -match glob -result {*line 2: current_ma 0 must be positive}

test negative-width {a negative width is an error} -body {
    failures [case density_negative_width.csv]
} -returnCodes error -match glob -result {*line 2: width_um -14.8 must be positive}

test cut-with-width {a cut row with a width is an error} -body {
    failures [case density_cut_width.csv]
} -returnCodes error -match glob -result {*line 2: a via1 row takes no width, got '3'}

test wire-with-cuts {a metal row with cuts is an error} -body {
    failures [case density_wire_cuts.csv]
} -returnCodes error -match glob -result {*line 2: a metal1 row takes no cuts, got '3'}

test fractional-cuts {a fractional cut count is an error} -body {
    failures [case density_fractional_cuts.csv]
} -returnCodes error -match glob -result {*line 2: cuts '30.5' of a via1 row is not a whole number}

cleanupTests
