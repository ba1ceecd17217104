# Device stress tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::stress

set folder [file join $root build test stress]
file mkdir $folder

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "stress: $message"
    flush stdout
}

# read and pick a case, and print its figures
proc pick {name} {
    set result [::pointbias::stress::pick [::pointbias::stress::read_point [case $name.txt]]]
    dict with result {}
    progress [format "%s: vce %s %.5f V, lv %s %s %.5f V" $name \
        $vce_instance $vce_max_v $lv_instance $lv_pair $lv_vmax_v]
    return $result
}

# the two figures with instance and pair, at 5 decimals
proc figures {result} {
    dict with result {}
    return [list $vce_instance [format %.5f $vce_max_v] $lv_instance $lv_pair [format %.5f $lv_vmax_v]]
}

# read a bad case and return its error code, its line count and its message
proc failure {name} {
    if {![catch {::pointbias::stress::read_point [case $name]} message options]} {
        return "no error"
    }
    progress "[file tail [case $name]]: $message"
    return [list [dict get $options -errorcode] [llength [split $message \n]] $message]
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias stress.tcl]
    set errors [file join $::folder $name.stderr]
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
    return [list $status [split $output \n] $stderr]
}

# the lines that the sign-off tool takes as figures
proc figure_lines {lines} {
    lsearch -all -inline -regexp $lines {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$}
}

# the hand values
# VCE of xcore.XQ1_n1 is 1.35 - 0.0215 = 1.3285 V. The d-b pair of
# xbias.XMbias_2 is 1.25 - 0 = 1.25 V, above its d-s pair of 1.1 V.
test good-figures {the largest VCE and lv pair of a good file are the hand values} -body {
    figures [pick stress_good]
} -result {xcore.XQ1_n1 1.32850 xbias.XMbias_2 d-b 1.25000}

test good-rows {every device has its VCE or largest pair in the order of the file} -body {
    set result [pick stress_good]
    set rows {}
    dict for {name vce} [dict get $result npn] {
        lappend rows $name [format %.5f $vce]
    }
    dict for {name row} [dict get $result lv] {
        lappend rows $name [dict get $row pair] [format %.6f [dict get $row volts]]
    }
    set rows
} -result {xcore.XQ1_p1 1.28950 xcore.XQ1_n1 1.32850 xcore.XQ2_p1 1.19000 xbias.XMmirror_1 d-s 0.912021 xbias.XMbias_2 d-b 1.250000}

test good-read {the reader keeps each voltage and line, an exponent form included} -body {
    set devices [::pointbias::stress::read_point [case stress_good.txt]]
    list [dict keys [dict get $devices npn]] [dict get $devices lv xbias.XMmirror_1]
} -result {{xcore.XQ1_p1 xcore.XQ1_n1 xcore.XQ2_p1} {line 3 d 0.912 g 0.91 s -2.1e-5 b 0.0}}

# the largest in both orders
test order-first {the largest VCE and lv pair on the first lines are picked} -body {
    figures [pick stress_order_first]
} -result {XQ1 1.40000 XM1 d-b 1.30000}

test order-last {the largest VCE and lv pair on the last lines are picked} -body {
    figures [pick stress_order_last]
} -result {XQ3 1.40000 XM3 d-b 1.30000}

# each pair the largest
# The d-s, g-s and s-b cases have the larger terminal second, so that the
# pick takes the absolute value.
foreach {pair volts} {dg 1.50000 ds 1.40000 db 1.40000 gs 1.40000 gb 1.40000 sb 1.40000} {
    set name [string index $pair 0]-[string index $pair 1]
    test pair-$pair "the $name pair is picked when it is the largest" -body {
        lrange [figures [pick stress_pair_$pair]] 2 end
    } -result [list XMpair $name $volts]
}

# just past the limits
test lv-past {an lv pair of 1.65001 V prints 1.65001 and compares above 1.65 V} -body {
    set result [pick stress_lv_past]
    set printed [format %.5f [dict get $result lv_vmax_v]]
    list [lrange [figures $result] 2 end] [expr {$printed > 1.65}] \
        [expr {[dict get $result lv_vmax_v] > 1.65}]
} -result {{XMswitch d-s 1.65001} 1 1}

test vce-past {a VCE of 1.50001 V prints 1.50001 and compares above 1.5 V} -body {
    set result [pick stress_vce_past]
    set printed [format %.5f [dict get $result vce_max_v]]
    list [lrange [figures $result] 0 1] [expr {$printed > 1.5}] \
        [expr {[dict get $result vce_max_v] > 1.5}]
} -result {{XQ2 1.50001} 1 1}

test negative-vce {a reversed device of larger magnitude is not picked over a forward one} -body {
    set result [pick stress_negative_vce]
    list [lrange [figures $result] 0 1] [format %.5f [dict get $result npn XQrev_1]]
} -result {{XQ1 0.40000} -1.80000}

# missing and garbled inputs
test missing-file {a missing file is an error} -body {
    failure stress_absent.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_absent.txt: operating point file not found}}

test folder {a folder in place of the file is an error} -body {
    set result [failure {}]
    lreplace $result end end [string map [list [case {}] CASES] [lindex $result end]]
} -result {{POINTBIAS STRESS} 1 {CASES: not a file}}

test empty-file {an empty file is an error} -body {
    failure stress_empty.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_empty.txt: the file is empty}}

test blank-file {a file of blank lines is an error} -body {
    failure stress_blank.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_blank.txt: the file is empty}}

test no-header {a file without its header is an error} -body {
    failure stress_no_header.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_no_header.txt line 1: expected the header 'devices NPN_COUNT LV_COUNT', got 'npn XQ1 1.2 0.9 0'}}

test garbled-header {a header count that is no integer is an error} -body {
    failure stress_garbled_header.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_garbled_header.txt line 1: expected the header 'devices NPN_COUNT LV_COUNT' with two counts, got 'devices 1 one'}}

test short-header {a header with one count is an error} -body {
    failure stress_short_header.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_short_header.txt line 1: expected the header 'devices NPN_COUNT LV_COUNT' with two counts, got 'devices 1'}}

test missing-line {a header that counts more npn lines than the file has is an error} -body {
    failure stress_missing_line.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_missing_line.txt: the header counts 3 npn lines, the file has 2}}

test extra-line {a header that counts fewer lv lines than the file has is an error} -body {
    failure stress_extra_line.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_extra_line.txt: the header counts 1 lv line, the file has 2}}

test unknown-kind {a line of another kind is an error} -body {
    failure stress_unknown_kind.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_unknown_kind.txt line 3: expected an npn or lv line, got 'pnp XQ9 0 0.6 1.2'}}

test npn-fields {an npn line without its emitter is an error} -body {
    failure stress_npn_fields.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_npn_fields.txt line 3: expected 'npn NAME VC VB VE', got 'npn XQ2 1.3 0.9'}}

test lv-fields {an lv line with a fifth voltage is an error} -body {
    failure stress_lv_fields.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_lv_fields.txt line 3: expected 'lv NAME VD VG VS VBULK', got 'lv XMfill 0.9 0.6 0 0 0'}}

test garbled-value {a voltage that is no number is an error} -body {
    failure stress_garbled_value.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_garbled_value.txt line 3: VS of XMfill is 'O', not a number}}

test nan-value {a voltage of nan is an error} -body {
    failure stress_nan_value.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_nan_value.txt line 2: VC of XQ1 is 'nan', not a number}}

test infinite-value {a voltage too large for a double is an error} -body {
    failure stress_infinite_value.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_infinite_value.txt line 3: VD of XMfill is '1e999', not a finite number}}

test suffix-value {a voltage with a SPICE suffix is an error} -body {
    failure stress_suffix_value.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_suffix_value.txt line 2: VB of XQ1 is '900m', not a number}}

test duplicate {an instance named twice, in another case, is an error} -body {
    failure stress_duplicate.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_duplicate.txt line 4: instance xq1 is on line 2 already}}

test no-npn {a header that counts no npn devices is an error} -body {
    failure stress_no_npn.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_no_npn.txt line 1: the header counts no npn devices; the testbench must report at least one}}

test no-lv {a header that counts no lv devices is an error} -body {
    failure stress_no_lv.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_no_lv.txt line 1: the header counts no lv devices; the testbench must report at least one}}

test equals-name {an instance name with = is an error} -body {
    failure stress_equals_name.txt
} -match glob -result {{POINTBIAS STRESS} 1 {*stress_equals_name.txt line 2: instance name 'vce_max_v=' holds '=', which the log would read as a figure}}

test pick-empty {picking from no lv devices is an error} -body {
    ::pointbias::stress::pick {npn {XQ1 {c 1.2 b 0.9 e 0.0}} lv {}}
} -returnCodes error -errorCode {POINTBIAS STRESS} -result {no lv devices to pick from}

# the command
test command-good {the command prints the table and two figure lines and exits 0} -body {
    lassign [command good [list [case stress_good.txt]]] status lines errors
    progress "command on stress_good.txt:\n[join $lines \n]"
    list $status $errors [llength $lines] [lindex $lines 2] [lindex $lines 7] \
        [lindex $lines end-3] [lindex $lines end-2] [figure_lines $lines]
} -result {0 {} 13 {xcore.XQ1_p1                          1.28950} {xbias.XMmirror_1                      d-s  0.91202} {largest vce xcore.XQ1_n1 1.32850 V} {largest lv pair xbias.XMbias_2 d-b 1.25000 V} {{vce_max_v = 1.32850} {lv_vmax_v = 1.25000}}}

test command-past {the command prints 1.65001 and 1.50001 as they are} -body {
    lassign [command lv_past [list [case stress_lv_past.txt]]] status lines
    set result [list $status [figure_lines $lines]]
    lassign [command vce_past [list [case stress_vce_past.txt]]] status lines
    lappend result $status [figure_lines $lines]
} -result {0 {{vce_max_v = 1.20000} {lv_vmax_v = 1.65001}} 0 {{vce_max_v = 1.50001} {lv_vmax_v = 0.90000}}}

test command-bad {the command prints one stderr line and exits 1 on a bad file} -body {
    lassign [command bad [list [case stress_missing_line.txt]]] status lines errors
    list $status $lines [llength $errors] [string match {error: *stress_missing_line.txt: the header counts 3 npn lines, the file has 2} [lindex $errors 0]]
} -result {1 {} 1 1}

# Every bad case goes through the command, so that no failure leaves a
# figure line or a stack trace in the log.
test command-every-bad {the command exits 1 with one stderr line and no output on every bad case} -body {
    set good {stress_good.txt stress_lv_past.txt stress_negative_vce.txt stress_order_first.txt
        stress_order_last.txt stress_vce_past.txt}
    set names [list stress_absent.txt]
    foreach path [lsort [glob -directory [file join $here cases] stress_*.txt]] {
        set name [file tail $path]
        if {$name ni $good && ![string match stress_pair_* $name]} {
            lappend names $name
        }
    }
    set results {}
    foreach name $names {
        lassign [command [file rootname $name] [list [case $name]]] status lines errors
        if {$status != 1 || $lines ne {} || [llength $errors] != 1
                || ![string match "error: *[file rootname $name].txt*" [lindex $errors 0]]} {
            lappend results $name $status $lines $errors
        }
    }
    progress "command on [llength $names] bad cases, [expr {[llength $results] / 4}] misbehaved"
    set results
} -result {}

test command-usage {the command without a file prints its usage and exits 1} -body {
    command usage {}
} -result {1 {} {{usage: tclsh stress.tcl OPERATING_POINT_FILE}}}

cleanupTests
