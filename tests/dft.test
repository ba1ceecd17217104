# Two-tone DFT tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::dft
package require pointbias::spice
source [file join $here cases dft_cases.tcl]

set folder [file join $root build test dft ngspice]
set f1 2.40e9
set f2 2.44e9
set products [list $f1 $f2 2.36e9 2.48e9]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "dft: $message"
    flush stdout
}

# measure a two-tone and print its figures
proc measure {samples start} {
    set amplitudes [::pointbias::dft::amplitudes $samples $start 25e-9 $::products]
    set figures [::pointbias::dft::imd3 $amplitudes $::f1 $::f2]
    progress [format "lower_dbc = %.4f, upper_dbc = %.4f, imd3_dbc = %.4f, tone_v = %.6f" \
        {*}[lmap name {lower_dbc upper_dbc imd3_dbc tone_v} {dict get $figures $name}]]
    return $figures
}

# deviations over a tolerance, as name, value and target
proc misses {figures targets tolerance} {
    set misses {}
    dict for {name target} $targets {
        set value [dict get $figures $name]
        if {abs($value - $target) > $tolerance} {
            lappend misses [list $name $value $target]
        }
    }
    return $misses
}

# run the command-line entry and return its exit status and output
proc command {args} {
    set script [file join $::root lib pointbias dft.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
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

# shift one sample off its grid time by a fraction of the step
proc displace {samples index fraction} {
    set step [expr {25e-9 / 2000}]
    lassign [lindex $samples $index] time value
    return [lreplace $samples $index $index [list [expr {$time + $fraction * $step}] $value]]
}

# a clean tone of amplitude 1 at f1
proc tone {points} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index <= $points} {incr index} {
        set time [expr {$index * 25e-9 / $points}]
        lappend samples [list $time [expr {cos(2.0 * $pi * $::f1 * $time)}]]
    }
    return $samples
}

# synthetic two-tone
test synthetic-lower-worse {products at -40 dBc below and -46 dBc above read within 0.1 dB} -body {
    set figures [measure [::dft_cases::samples -40.0 -46.0 2000] 5e-9]
    list [misses $figures {lower_dbc -40.0 upper_dbc -46.0 imd3_dbc -40.0 tone_v 0.25} 0.1] \
        [format %.3f [dict get $figures imd3_dbc]]
} -result {{} -40.000}

test synthetic-upper-worse {products at -46 dBc below and -40 dBc above read within 0.1 dB} -body {
    set figures [measure [::dft_cases::samples -46.0 -40.0 2000] 5e-9]
    list [misses $figures {lower_dbc -46.0 upper_dbc -40.0 imd3_dbc -40.0 tone_v 0.25} 0.1] \
        [format %.3f [dict get $figures imd3_dbc]]
} -result {{} -40.000}

test synthetic-tones {tones of 0.3 and 0.2 V, the offset and the third harmonic read back} -body {
    set amplitudes [::pointbias::dft::amplitudes [::dft_cases::samples -40.0 -46.0 2000] \
        5e-9 25e-9 {0 2.4e9 2.44e9 7.2e9}]
    lmap {frequency amplitude} $amplitudes {format %.9f $amplitude}
} -result {0.700000000 0.300000000 0.200000000 0.010000000}

test endpoint-once {the sample at start + period is left out of the window} -body {
    set samples [::dft_cases::samples -40.0 -46.0 2000]
    set samples [lreplace $samples end end [list [lindex $samples end 0] 1e6]]
    set amplitudes [::pointbias::dft::amplitudes $samples 5e-9 25e-9 {0}]
    format %.9f [dict get $amplitudes 0]
} -result {0.700000000}

# committed file and ngspice file
test read-file {the committed two-tone reads within 0.1 dB} -body {
    set samples [::pointbias::dft::read_wrdata [case dft_twotone.txt]]
    set figures [measure $samples 5e-9]
    list [llength $samples] [misses $figures {lower_dbc -40.0 upper_dbc -46.0 imd3_dbc -40.0} 0.1]
} -result {601 {}}

test ngspice-file {the same signal made by ngspice reads within 0.1 dB, its tones within 0.01 dB} -body {
    # Each part is a sin source, and the five sum in series into a resistor.
    # The step is 1/128 of a period of f1, as in bench/half_twotone.cir.
    set lines [list "synthetic two-tone for the DFT test"]
    set node 0
    set low 0
    foreach {amplitude frequency phase} [::dft_cases::components -40.0 -46.0] {
        set offset [expr {$node == 0 ? $::dft_cases::offset : 0}]
        incr node
        lappend lines [format "v%d n%d %s dc 0 sin(%.12g %.12g %.12g 0 0 %.12g)" \
            $node $node $low $offset $amplitude $frequency $phase]
        set low n$node
    }
    lappend lines "r1 n$node 0 1k" \
        ".param step = {25n / 7680}" \
        ".tran {step} 30n 5n {step}" \
        ".control" \
        "set numdgt = 12" \
        "run" \
        "linearize v(n$node)" \
        "wrdata twotone.txt v(n$node)" \
        "let points = length(time)" \
        {echo "points = $&points"} \
        ".endc" \
        ".end"
    progress "running ngspice in $folder"
    set begin [clock milliseconds]
    set run [::pointbias::spice::run $folder [join $lines \n]]
    progress [format "ngspice took %.2f s, %d points" \
        [expr {([clock milliseconds] - $begin) / 1000.0}] [dict get $run points]]

    # read the file back
    set samples [::pointbias::dft::read_wrdata [file join $folder twotone.txt]]
    set figures [measure $samples 5e-9]
    set amplitudes [::pointbias::dft::amplitudes $samples 5e-9 25e-9 [list $f1 $f2]]
    set tones [dict create \
        tone1_db [expr {20.0 * log10([dict get $amplitudes $f1] / 0.3)}] \
        tone2_db [expr {20.0 * log10([dict get $amplitudes $f2] / 0.2)}]]
    progress [format "tone errors %.4f dB and %.4f dB" {*}[dict values $tones]]
    list [misses $figures {lower_dbc -40.0 upper_dbc -46.0 imd3_dbc -40.0} 0.1] \
        [misses $tones {tone1_db 0.0 tone2_db 0.0} 0.01]
} -result {{} {}}

# limits, one case at the limit and one just past it
test grid-within {a sample 0.9 % of a step off its grid time passes} -body {
    set samples [displace [::dft_cases::samples -40.0 -46.0 2000] 1000 0.009]
    format %.3f [dict get [measure $samples 5e-9] imd3_dbc]
} -result {-40.000}

test grid-past {a sample 1.1 % of a step off its grid time is an error} -body {
    set samples [displace [::dft_cases::samples -40.0 -46.0 2000] 1000 0.011]
    measure $samples 5e-9
} -returnCodes error -match glob -result {not a uniform grid: sample 600 is at *}

test grid-raw {a grid of uneven steps is an error} -body {
    set samples {}
    foreach time {0 1e-11 3e-11 4e-11 6e-11 7e-11} {
        lappend samples [list $time 0.0]
    }
    ::pointbias::dft::amplitudes $samples 0 6e-11 {0}
} -returnCodes error -match glob -result {not a uniform grid: sample 1 is at 1e-11 s, the grid puts it at 1.5e-11 s}

test cycles-within {a period 0.9e-6 cycles of f1 from whole passes} -body {
    set period [expr {(60.0 + 0.9e-6) / 2.4e9}]
    set amplitudes [::pointbias::dft::amplitudes [tone 2000] 0 $period {2.4e9}]
    format %.6f [dict get $amplitudes 2.4e9]
} -result {1.000000}

test cycles-past {a period 1.1e-6 cycles of f1 from whole is an error} -body {
    set period [expr {(60.0 + 1.1e-6) / 2.4e9}]
    ::pointbias::dft::amplitudes [tone 2000] 0 $period {2.4e9}
} -returnCodes error -result {the period of 2.500000046e-08 s holds 60.0000011 cycles of 2400000000 Hz, not a whole number}

test cycles-partial {a period of 24 ns does not hold whole cycles of 2.40 GHz} -body {
    ::pointbias::dft::amplitudes [::dft_cases::samples -40.0 -46.0 2000] 5e-9 24e-9 $products
} -returnCodes error -result {the period of 2.4e-08 s holds 57.6 cycles of 2400000000 Hz, not a whole number}

test nyquist-below {a frequency one bin under half the sample rate passes} -body {
    dict size [::pointbias::dft::amplitudes [tone 2000] 0 25e-9 {39.96e9}]
} -result 1

test nyquist-at {a frequency at half the sample rate is an error} -body {
    ::pointbias::dft::amplitudes [tone 2000] 0 25e-9 {40e9}
} -returnCodes error -result {4e+10 Hz is not below half the sample rate of 2000 samples in 2.5e-08 s}

# window errors
test start-off-grid {a start between two samples is an error} -body {
    ::pointbias::dft::amplitudes [tone 2000] 0.5e-11 25e-9 {2.4e9}
} -returnCodes error -result {no sample at the start time 5e-12 s}

test short-record {samples that end inside the period are an error} -body {
    ::pointbias::dft::amplitudes [lrange [tone 2000] 0 999] 0 25e-9 {2.4e9}
} -returnCodes error -result {the samples end at 1.24875e-08 s, before the end of the period at 2.5e-08 s}

# measurement errors
test imd3-order {f2 under f1 is an error} -body {
    ::pointbias::dft::imd3 {2.4e9 1.0 2.44e9 1.0 2.36e9 0.01 2.48e9 0.01} 2.44e9 2.4e9
} -returnCodes error -result {need 0 < f2 - f1 < f1, got f1 2.44e9 Hz and f2 2.4e9 Hz}

test imd3-missing {a product not measured is an error} -body {
    ::pointbias::dft::imd3 {2.4e9 1.0 2.44e9 1.0 2.36e9 0.01} 2.4e9 2.44e9
} -returnCodes error -result {no amplitude at 2480000000 Hz}

test imd3-spelling {frequencies match by value, not by spelling} -body {
    dict get [::pointbias::dft::imd3 {2.4e9 1.0 2440000000 0.5 2.36e+09 0.01 2.48e9 0.005} \
        2400000000.0 2.44e9] lower_dbc
} -result -40.0

# file errors
test missing-file {a missing file is an error} -body {
    ::pointbias::dft::read_wrdata [case dft_absent.txt]
} -returnCodes error -match glob -result {*dft_absent.txt: wrdata file not found}

test empty-file {an empty file is an error} -body {
    ::pointbias::dft::read_wrdata [case dft_empty.txt]
} -returnCodes error -match glob -result {*dft_empty.txt: no samples}

test garbled-value {a value that is no number names its line} -body {
    ::pointbias::dft::read_wrdata [case dft_garbled.txt]
} -returnCodes error -match glob -result {*dft_garbled.txt line 4: expected a time and a value, got '1.500000000000e-10  7.1O4418620583e-01'}

test one-column {a line with one column names its line} -body {
    ::pointbias::dft::read_wrdata [case dft_one_column.txt]
} -returnCodes error -match glob -result {*dft_one_column.txt line 3: expected a time and a value, got '1.000000000000e-10'}

# SPICE notation
# worse sideband, both orders
test worse-lower {the lower sideband is picked when it is worse} -body {
    ::pointbias::dft::worse -40.0 -46.0
} -result -40.0

test worse-upper {the upper sideband is picked when it is worse} -body {
    ::pointbias::dft::worse -46.0 -40.0
} -result -40.0

test worse-garbled {a sideband that is no number is an error} -body {
    ::pointbias::dft::worse -46.0 nan
} -returnCodes error -result {sideband 'nan' is not a number}

# command-line entry
test command-good {the command prints the figures of the committed two-tone} -body {
    command --f1 2.40g --f2 2.44g --start 5n --period 25n [case dft_twotone.txt]
} -result {0 {imd3_dbc = -40.0000
lower_dbc = -40.0000
upper_dbc = -46.0000
tone_v = 0.25}}

test command-missing {the command exits 1 on a missing file} -body {
    lassign [command --f1 2.40g --f2 2.44g --start 5n --period 25n [case dft_absent.txt]] status output
    list $status [string match {error: *dft_absent.txt: wrdata file not found} $output]
} -result {1 1}

test command-usage {the command exits 1 without its options} -body {
    command [case dft_twotone.txt]
} -result {1 {usage: tclsh dft.tcl --f1 F1 --f2 F2 --start T0 --period T FILE}}

cleanupTests
