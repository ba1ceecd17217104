# Two-tone spectrum tests
#
# The inputs spectrum_*.txt are written by tests/cases/spectrum_cases.tcl
# into build/test/spectrum/cases on each run, apart from
# tests/cases/spectrum_driver_*.txt, which are the files of one twotone
# bench run of the driver. The stand-ins
# tests/cases/twotone_standin*.spice run through bench/twotone.sp in ngspice.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::dft
package require pointbias::spectrum
source [file join $here cases spectrum_cases.tcl]

set folder [file join $root build test spectrum]
file mkdir $folder

# the bench's files and the figures that the command prints
set bench_files {twotone_spectrum.txt twotone_settling.txt twotone_target.txt}
set figure_names {imd3_dbc imd3_lower_dbc imd3_upper_dbc imd3_measured_dbc pout_tone_dbm}

# peak volts of a -5 dBm tone in the 100 ohm load
set target_amplitude [expr {sqrt(0.2 * 10.0 ** -0.5)}]

# write the generated cases for this run
# They are made here on each run rather than committed, since each full
# spectrum is 4097 rows.
set generated [file join $folder cases]
file delete -force $generated
file mkdir $generated
::spectrum_cases::write $generated

# a case file, generated or committed
proc case {name} {
    set path [file join $::generated $name]
    if {[file isfile $path]} {
        return $path
    }
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "spectrum: $message"
    flush stdout
}

# read a file whole
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# write a file whole
proc spill {path text} {
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias spectrum.tcl]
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
    return [list $status [expr {$output eq "" ? {} : [split $output \n]}] $stderr]
}

# the lines that the sign-off tool takes as figures
proc figure_lines {lines} {
    lsearch -all -inline -regexp $lines {^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*\S+\s*$}
}

# fill a run folder with case files under the bench's names
# An empty name leaves that file out.
proc assemble {name final settling target} {
    set run [file join $::folder cases $name]
    file delete -force $run
    file mkdir $run
    foreach source [list $final $settling $target] file $::bench_files {
        if {$source ne ""} {
            file copy [case $source] [file join $run $file]
        }
    }
    return $run
}

# run the command on a folder and keep its status, stdout and stderr
# The folder is shown as RUN.
proc run_folder {name run} {
    lassign [command $name [list $run]] status lines errors
    set errors [string map [list $run RUN] $errors]
    progress "$name: exit $status, [join [concat [figure_lines $lines] $errors] {, }]"
    return [list $status $lines $errors]
}

# run the command on case files and keep its status, figure lines and stderr
# The settling beat is the final beat's file unless given.
proc run {name final {settling same} {target spectrum_target.txt}} {
    if {$settling eq "same"} {
        set settling $final
    }
    set run [assemble $name $final $settling $target]
    lassign [run_folder $name $run] status lines errors
    return [list $status [figure_lines $lines] $errors]
}

# figure lines of the given values, in the command's order
proc figures {values} {
    lmap name $::figure_names value $values {format "%s = %.4f" $name $value}
}

# one refusal, with no figure line
proc refused {message} {
    list 1 {} [list "error: $message"]
}

# the bins of a spectrum with tones in dBm and products in dBc
proc bins {tones products} {
    set bins [lrepeat 4097 1e-7]
    lassign $tones lower upper
    lassign $products lower_product upper_product
    set lower [expr {sqrt(0.2 * 10.0 ** ($lower / 10.0))}]
    set upper [expr {sqrt(0.2 * 10.0 ** ($upper / 10.0))}]
    lset bins 60 $lower
    lset bins 61 $upper
    lset bins 59 [expr {$lower * 10.0 ** ($lower_product / 20.0)}]
    lset bins 62 [expr {$upper * 10.0 ** ($upper_product / 20.0)}]
    return $bins
}

test standin-pins {each stand-in has the driver's pins in the bench's order} -body {
    set bench [file join $root bench twotone.sp]
    if {[regexp -all -line {^xdut vcc 0 inp inn outp outn ibias driver$} [slurp $bench]] != 1} {
        error "$bench: expected one line 'xdut vcc 0 inp inn outp outn ibias driver'"
    }
    lmap name {twotone_standin.spice twotone_standin_swapped.spice twotone_standin_cubic.spice} {
        ::pointbias::spice::subckt_ports [case $name] driver {POINTBIAS TEST}
    }
} -result [lrepeat 3 {vcc gnd inp inn outp outn ibias}]

# referral by hand
# Tones of -5.2 dBm are 0.2 dB under the target of -5 dBm, so products
# of -42.0 dBc refer to -42.0 + 2 (0.2) = -41.6 dBc.
test referral-hand {products of -42 dBc at tones of -5.2 dBm refer to -41.6 dBc} -body {
    set plain [bins {-5.2 -5.2} {-42.0 -42.0}]
    set result [::pointbias::spectrum::measure $plain $plain -5.0]
    progress [format "referral: imd3_dbc %.4f, pout_tone_dbm %.4f" \
        [dict get $result imd3_dbc] [dict get $result pout_tone_dbm]]
    lmap name {imd3_dbc imd3_lower_dbc imd3_upper_dbc imd3_measured_dbc pout_tone_dbm} {
        format %.4f [dict get $result $name]
    }
} -result {-41.6000 -41.6000 -41.6000 -42.0000 -5.2000}

# the driver's own run
# The figures are worked out here from bins 59 to 62 of its final beat.
test driver {the driver's run at typical gives the figures of its bins} -body {
    set lines [split [slurp [case spectrum_driver_spectrum.txt]] \n]
    lassign [lmap row {60 61 62 63} {lindex [regexp -all -inline {\S+} [lindex $lines $row]] 1}] \
        lower_product lower upper upper_product
    set lower_dbm [expr {10 * log10($lower ** 2 / 0.2)}]
    set upper_dbm [expr {10 * log10($upper ** 2 / 0.2)}]
    set pout [expr {($lower_dbm + $upper_dbm) / 2}]
    set lower_dbc [expr {20 * log10($lower_product / $lower) + 2 * (-5 - $pout)}]
    set upper_dbc [expr {20 * log10($upper_product / $upper) + 2 * (-5 - $pout)}]
    set measured [expr {max(20 * log10($lower_product / $lower), 20 * log10($upper_product / $upper))}]
    set hand [figures [list [expr {max($lower_dbc, $upper_dbc)}] $lower_dbc $upper_dbc $measured $pout]]
    progress "driver: by hand [join $hand {, }]"
    set outcome [run driver spectrum_driver_spectrum.txt spectrum_driver_settling.txt spectrum_driver_target.txt]
    expr {$outcome eq [list 0 $hand {}]}
} -result 1

# the printed lines in order
test lines {the command prints two log lines and then the five figures} -body {
    set run [assemble lines spectrum_lower_worse.txt spectrum_lower_worse.txt spectrum_target.txt]
    lindex [run_folder lines $run] 1
} -result [list \
    {tones -5.1900 and -5.2100 dBm, products -42.0000 and -43.0000 dBc, target -5 dBm} \
    {settled: tones moved 0.0000 and 0.0000 dB, products 0.0000 and 0.0000 dB} \
    {imd3_dbc = -41.6000} {imd3_lower_dbc = -41.6000} {imd3_upper_dbc = -42.6000} \
    {imd3_measured_dbc = -42.0000} {pout_tone_dbm = -5.2000}]

# the worse product, either side
# The tones average -5.2 dBm, so the products of -42 and -43 dBc refer to
# -41.6 and -42.6 dBc, whichever side holds the worse one.
test lower-worse {the lower product is the worse one} -body {
    run lower_worse spectrum_lower_worse.txt
} -result [list 0 [figures {-41.6 -41.6 -42.6 -42.0 -5.2}] {}]

test upper-worse {the upper product is the worse one} -body {
    run upper_worse spectrum_upper_worse.txt
} -result [list 0 [figures {-41.6 -42.6 -41.6 -42.0 -5.2}] {}]

# tones 0.24 and 0.26 dB from the target, either side
test target-below-inside {tones 0.24 dB under the target are referred} -body {
    run target_below_inside spectrum_lower_worse.txt same spectrum_target_below_inside.txt
} -result [list 0 [figures {-41.52 -41.52 -42.52 -42.0 -5.2}] {}]

test target-above-inside {tones 0.24 dB over the target are referred} -body {
    run target_above_inside spectrum_lower_worse.txt same spectrum_target_above_inside.txt
} -result [list 0 [figures {-42.48 -42.48 -43.48 -42.0 -5.2}] {}]

test target-below-past {tones 0.26 dB under the target are refused} -body {
    run target_below_past spectrum_lower_worse.txt same spectrum_target_below_past.txt
} -result [refused "RUN: twotone_spectrum.txt: tones of -5.2000 dBm lie 0.2600 dB from the target of -4.94 dBm in twotone_target.txt, more than 0.25 dB"]

test target-above-past {tones 0.26 dB over the target are refused} -body {
    run target_above_past spectrum_lower_worse.txt same spectrum_target_above_past.txt
} -result [refused "RUN: twotone_spectrum.txt: tones of -5.2000 dBm lie 0.2600 dB from the target of -5.46 dBm in twotone_target.txt, more than 0.25 dB"]

# the settling beat against the final beat
test settling-inside {tones 0.009 dB and products 0.09 dB from the final beat pass} -body {
    set run [assemble settling_inside spectrum_lower_worse.txt spectrum_settling_inside.txt spectrum_target.txt]
    lassign [run_folder settling_inside $run] status lines errors
    list $status [lindex $lines 1] [figure_lines $lines] $errors
} -result [list 0 {settled: tones moved 0.0090 and 0.0090 dB, products 0.0900 and 0.0900 dB} \
    [figures {-41.6 -41.6 -42.6 -42.0 -5.2}] {}]

foreach {name message} {
    lower_tone {twotone_settling.txt: lower tone of -5.2010 dBm is 0.0110 dB from the -5.1900 dBm of twotone_spectrum.txt, more than 0.01 dB}
    upper_tone {twotone_settling.txt: upper tone of -5.1990 dBm is 0.0110 dB from the -5.2100 dBm of twotone_spectrum.txt, more than 0.01 dB}
    lower_product {twotone_settling.txt: lower product of -41.8900 dBc is 0.1100 dB from the -42.0000 dBc of twotone_spectrum.txt, more than 0.1 dB}
    upper_product {twotone_settling.txt: upper product of -43.1100 dBc is 0.1100 dB from the -43.0000 dBc of twotone_spectrum.txt, more than 0.1 dB}
} {
    test settling-$name "a settling beat with the [string map {_ { }} $name] just past its limit is refused" -body {
        run settling_$name spectrum_lower_worse.txt spectrum_settling_$name.txt
    } -result [refused "RUN: $message"]
}

# one beat of 8192 points and its bin width
foreach {name message} {
    rows_short {RUN/twotone_spectrum.txt: 4096 rows, expected 4097 from a 25 ns beat of 8192 points with no padding}
    rows_long {RUN/twotone_spectrum.txt: 4098 rows, expected 4097 from a 25 ns beat of 8192 points with no padding}
    span_50ns {RUN/twotone_spectrum.txt line 3: bin 1 is at 20.0024 MHz, more than 0.1 % from the 40 MHz of a 25 ns beat}
    bin_above {RUN/twotone_spectrum.txt line 3: bin 1 is at 40.044 MHz, more than 0.1 % from the 40 MHz of a 25 ns beat}
    bin_below {RUN/twotone_spectrum.txt line 3: bin 1 is at 39.956 MHz, more than 0.1 % from the 40 MHz of a 25 ns beat}
} {
    test beat-$name "spectrum_$name.txt is refused" -body {
        run $name spectrum_$name.txt
    } -result [refused $message]
}

test beat-bin-inside {bin 1 at 0.09 % over 40 MHz passes} -body {
    run bin_inside spectrum_bin_inside.txt
} -result [list 0 [figures {-41.6 -41.6 -42.6 -42.0 -5.2}] {}]

# the tones as the two largest bins
# The spur between the tones, 0.2457 V, lies under the lower tone and
# over the upper one.
foreach {name message} {
    upper_product_large {RUN/twotone_spectrum.txt: bin 62 at 2.48 GHz holds 0.3 V, not below the tones of 0.2460453 and 0.2454794 V in bins 60 and 61, which must be the two largest of bins 1 to 4096}
    lower_product_large {RUN/twotone_spectrum.txt: bin 59 at 2.36 GHz holds 0.3 V, not below the tones of 0.2460453 and 0.2454794 V in bins 60 and 61, which must be the two largest of bins 1 to 4096}
    nyquist_large {RUN/twotone_spectrum.txt: bin 4096 at 163.84 GHz holds 0.3 V, not below the tones of 0.2460453 and 0.2454794 V in bins 60 and 61, which must be the two largest of bins 1 to 4096}
    between_tones {RUN/twotone_spectrum.txt: bin 62 at 2.48 GHz holds 0.2457 V, not below the tones of 0.2460453 and 0.2454794 V in bins 60 and 61, which must be the two largest of bins 1 to 4096}
} {
    test tones-$name "spectrum_$name.txt is refused" -body {
        run $name spectrum_$name.txt
    } -result [refused $message]
}

# the pick of the largest bin, in both orders, checked in process
# With the upper tone the larger, a spur between the tones still fails,
# and of two spurs over the tones the larger is named.
proc refusal {bins} {
    catch {::pointbias::spectrum::check BEAT $bins} message
    progress "check: $message"
    return $message
}

test tones-pick {the smaller tone and the larger spur are taken, whichever side they lie} -body {
    set swapped [bins {-5.21 -5.19} {-42.0 -43.0}]
    lset swapped 59 0.2457
    set first [bins {-5.19 -5.21} {-42.0 -43.0}]
    lset first 59 0.4
    lset first 62 0.3
    set second $first
    lset second 59 0.3
    lset second 62 0.4
    lmap bins [list $swapped $first $second] {
        regexp -inline {bin \d+ at \S+ GHz holds \S+ V} [refusal $bins]
    }
} -result {{{bin 59 at 2.36 GHz holds 0.2457 V}} {{bin 59 at 2.36 GHz holds 0.4 V}} {{bin 62 at 2.48 GHz holds 0.4 V}}}

test tones-settling {a settling beat with a product over the tones is refused by name} -body {
    run settling_large spectrum_lower_worse.txt spectrum_upper_product_large.txt
} -result [refused {RUN/twotone_settling.txt: bin 62 at 2.48 GHz holds 0.3 V, not below the tones of 0.2460453 and 0.2454794 V in bins 60 and 61, which must be the two largest of bins 1 to 4096}]

test tones-dc-large {a DC offset of 1 V in bin 0 is no tone and passes} -body {
    run dc_large spectrum_dc_large.txt
} -result [list 0 [figures {-41.6 -41.6 -42.6 -42.0 -5.2}] {}]

# missing and garbled inputs
# Each bad file is refused with one stderr line that names it, and no
# figure line. The lists give the final beat, settling beat and target.
foreach {name files message} {
    absent {{} spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt: spectrum file not found}
    settling_absent {spectrum_lower_worse.txt {} spectrum_target.txt}
        {RUN/twotone_settling.txt: spectrum file not found}
    empty {spectrum_empty.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt: the file is empty}
    garbled {spectrum_garbled.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt line 4: magnitude is '1.4O00000e-07', not a number}
    settling_garbled {spectrum_lower_worse.txt spectrum_garbled.txt spectrum_target.txt}
        {RUN/twotone_settling.txt line 4: magnitude is '1.4O00000e-07', not a number}
    short_row {spectrum_short_row.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt line 4: expected 2 numbers, got 1}
    negative {spectrum_negative.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt line 4: magnitude -1.4000000e-07 is negative}
    not_from_zero {spectrum_not_from_zero.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt line 2: the first frequency is 1.0000000e+00 Hz, expected 0}
    falling {spectrum_falling.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt line 4: frequency 4.0000000e+07 Hz does not rise}
    wrong_header {spectrum_wrong_header.txt spectrum_lower_worse.txt spectrum_target.txt}
        {RUN/twotone_spectrum.txt line 1: expected the header 'frequency magnitude', got 'time vout'}
    target_absent {spectrum_lower_worse.txt spectrum_lower_worse.txt {}}
        {RUN/twotone_target.txt: target file not found}
    target_empty {spectrum_lower_worse.txt spectrum_lower_worse.txt spectrum_empty.txt}
        {RUN/twotone_target.txt: the file is empty}
    target_garbled {spectrum_lower_worse.txt spectrum_lower_worse.txt spectrum_target_garbled.txt}
        {RUN/twotone_target.txt line 1: target_dbm is '-5.O', not a number}
    target_wrong_name {spectrum_lower_worse.txt spectrum_lower_worse.txt spectrum_target_wrong_name.txt}
        {RUN/twotone_target.txt line 1: expected 'target_dbm NUMBER', got 'tone_dbm -5'}
    target_two_lines {spectrum_lower_worse.txt spectrum_lower_worse.txt spectrum_target_two_lines.txt}
        {RUN/twotone_target.txt line 2: expected only the line 'target_dbm NUMBER', got 'target_dbm -4'}
} {
    test bad-$name "the command refuses the run folder with $name" -body {
        run $name {*}$files
    } -result [refused $message]
}

test bad-folder {the command refuses a run folder that does not exist} -body {
    set run [file join $folder cases no_such_folder]
    file delete -force $run
    run_folder no_such_folder $run
} -result [refused {RUN: run folder not found}]

test bad-usage {the command without one folder prints its usage and exits 1} -body {
    set usage {usage: tclsh spectrum.tcl RUN_FOLDER}
    set wrong {}
    foreach arguments [list {} [list $folder $folder] [list -folder]] {
        set outcome [command usage $arguments]
        if {$outcome ne [list 1 {} [list $usage]]} {
            lappend wrong $arguments $outcome
        }
    }
    set wrong
} -result {}

# second source: the stand-ins through the twotone bench
#
# Each run folder holds the bench behind its title line, the supply and an
# .include of the stand-in, and no .spiceinit, since no kit model is used.
proc simulate {name standin} {
    set bench [file join $::root bench twotone.sp]
    set lines [split [slurp $bench] \n]
    set run [file join $::folder $name]
    file delete -force $run
    file mkdir $run

    # compose the deck
    set deck [join [list [lindex $lines 0] {.param vdd = 2.5} {.include standin.spice} \
        {*}[lrange $lines 1 end]] \n]
    spill [file join $run deck.cir] $deck
    file copy [case $standin] [file join $run standin.spice]

    # run ngspice on one thread and read the figures of its log
    progress "$name: running bench/twotone.sp with $standin"
    set command [list env OMP_NUM_THREADS=1 \
        sh -c {cd "$1" && exec "$2" -b deck.cir > ngspice.log 2> ngspice.err} \
        sh $run [::pointbias::spice::program ngspice]]
    set status [catch {exec {*}$command} message options]
    set printed [::pointbias::spice::outcome $run $status $message $options]
    progress "$name: [join [lmap {key value} $printed {string cat "$key = $value"}] {, }]"
    return [list $run $printed]
}

# products of a run by the reader and by the DFT of its waveform
proc products {name run} {
    set final [::pointbias::spectrum::read_spectrum [file join $run twotone_spectrum.txt]]
    set settling [::pointbias::spectrum::read_spectrum [file join $run twotone_settling.txt]]
    set target [::pointbias::spectrum::read_target [file join $run twotone_target.txt]]
    set reader [::pointbias::spectrum::measure $final $settling $target]

    set samples [::pointbias::dft::read_wrdata [file join $run twotone_wave.txt]]
    set amplitudes [::pointbias::dft::amplitudes $samples 50e-9 25e-9 {2.36e9 2.4e9 2.44e9 2.48e9}]
    set lower [expr {20 * log10([dict get $amplitudes 2.36e9] / [dict get $amplitudes 2.4e9])}]
    set upper [expr {20 * log10([dict get $amplitudes 2.48e9] / [dict get $amplitudes 2.44e9])}]
    progress [format "%s: reader %.4f and %.4f dBc, DFT %.4f and %.4f dBc, tones %.4f dBm" $name \
        [dict get $reader lower_measured_dbc] [dict get $reader upper_measured_dbc] $lower $upper \
        [dict get $reader pout_tone_dbm]]
    return [list [dict get $reader lower_measured_dbc] [dict get $reader upper_measured_dbc] $lower $upper]
}

# misses of the reader against the DFT and of both against the hand values
proc misses {values hand} {
    lassign $values lower upper dft_lower dft_upper
    lassign $hand hand_lower hand_upper
    set misses {}
    foreach {label value target tolerance} [list \
            "reader lower against DFT" $lower $dft_lower 0.1 \
            "reader upper against DFT" $upper $dft_upper 0.1 \
            "reader lower against hand" $lower $hand_lower 0.05 \
            "reader upper against hand" $upper $hand_upper 0.05 \
            "DFT lower against hand" $dft_lower $hand_lower 0.05 \
            "DFT upper against hand" $dft_upper $hand_upper 0.05] {
        if {abs($value - $target) > $tolerance} {
            lappend misses [format "%s: %.4f against %.4f" $label $value $target]
        }
    }
    return $misses
}

# The linear stand-in's products are -40.00 dBc below and -46.02 dBc above
# tones of -5 dBm, and the swapped one's the other way round.
foreach {name standin hand} {
    linear twotone_standin.spice {-40.00 -46.02}
    swapped twotone_standin_swapped.spice {-46.02 -40.00}
} {
    test second-source-$name "the reader, the DFT and the hand values agree on $standin" -body {
        lassign [simulate standin_$name $standin] run printed
        lassign [run_folder standin_$name $run] status lines errors
        list $status [llength [figure_lines $lines]] [dict get $printed transients] $errors \
            [misses [products standin_$name $run] $hand]
    } -result {0 5 1 {} {}}
}

# IMD3 of the cubic by hand at exactly -5 dBm
# With vout = a1 vin - a3 vin^3 and A volts a tone at the pins, each tone
# is a1 A - (9/4) a3 A^3 and each product (3/4) a3 A^3. Bisection finds the
# A that puts the tone at the target, below the tone's peak at
# A = sqrt(a1 / (6.75 a3)).
proc cubic_hand {a1 a3 tone} {
    set low 0.0
    set high [expr {sqrt($a1 / (6.75 * $a3))}]
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {$a1 * $middle - 2.25 * $a3 * $middle ** 3 < $tone} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {20 * log10(0.75 * $a3 * $low ** 3 / $tone)}]
}

test second-source-cubic {the cubic stand-in needs a second transient and reads its hand IMD3 within 0.3 dB} -body {
    set hand [cubic_hand 2.0 3.0 $target_amplitude]
    lassign [simulate standin_cubic twotone_standin_cubic.spice] run printed
    lassign [run_folder standin_cubic $run] status lines errors
    regexp {^imd3_dbc = (\S+)$} [lindex [figure_lines $lines] 0] -> imd3
    progress [format "standin_cubic: imd3_dbc %.4f against %.4f by hand at -5 dBm" $imd3 $hand]
    list $status [dict get $printed transients] $errors [expr {abs($imd3 - $hand) <= 0.3}]
} -result {0 2 {} 1}

cleanupTests
