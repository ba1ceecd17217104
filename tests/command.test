# Command line tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::command
package require pointbias::card
package require pointbias::null

set command [file join $root bin pointbias]

proc progress {message} {
    puts "command: $message"
    flush stdout
}

# run bin/pointbias and return its exit status, stdout and stderr
proc pointbias {args} {
    set errors [file join $::root build test command stderr.txt]
    file mkdir [file dirname $errors]
    set status [catch {exec [info nameofexecutable] $::command {*}$args 2> $errors} output options]
    set code 0
    if {$status != 0} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $error_code 2]
    }
    set channel [open $errors]
    set stderr [read $channel]
    close $channel
    return [list $code $output $stderr]
}

# read name = value lines from the output
proc values {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# pointbias card
test card-figures {card prints the model's terms as name = value} -body {
    lassign [pointbias card --nx 8 --corner typ --temp 27] code output stderr
    set figures [values $output]
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 27]
    list $code [expr {abs([dict get $figures cje] / [dict get $card cje] - 1) < 1e-5}] \
        [expr {[llength [lmap name {is nf cje pe me cjc pc mc re rbx rbi rcx rci tf ikf} {
            if {[dict exists $figures $name]} {continue}; set name}]] == 0}]
} -result {0 1 1}

test card-progress {progress goes to stderr and figures to stdout} -body {
    lassign [pointbias card --nx 8] code output stderr
    list [string match *pointbias:* $output] [string match "pointbias: reading*" $stderr]
} -result {0 1}

test card-nx-past-limit {card refuses 11 emitters} -body {
    lassign [pointbias card --nx 11] code output stderr
    list $code [string match "*nx must be*from 1 to 10*" $stderr]
} -result {1 1}

# pointbias resistor
test resistor-value {resistor prints r_ohm of the kit's rppd} -body {
    lassign [pointbias resistor --type rppd --w 10u --l 0.5u --corner typ --temp 27] code output
    list $code [format %.2f [dict get [values $output] r_ohm]]
} -result {0 19.98}

test resistor-unknown-type {an unknown resistor type is an error} -body {
    lassign [pointbias resistor --type rpoly --w 10u --l 0.5u] code output stderr
    list $code [string match "*rpoly*" $stderr]
} -result {1 1}

# pointbias predict
test predict-one {one drive prints imd3_dbc, gain_db and the terms used} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output
    set figures [values $output]
    list $code [expr {[dict get $figures imd3_dbc] < -30}] [dict exists $figures gain_db] \
        [dict exists $figures gm_s] [dict exists $figures cbe2_f_per_v2] [dict get $figures pout_dbm]
} -result {0 1 1 1 1 -5}

test predict-list {a list of drives prints one line each} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -15,-10,-5] code output
    set rows [lsearch -all -inline -regexp [split $output \n] {^-?[0-9.]+\s}]
    list $code [llength $rows] [lmap row $rows {lindex $row 0}]
} -result {0 3 {-15.000 -10.000 -5.000}}

test predict-amp {a source amplitude may stand for the output power} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --amp 10m] code output
    list $code [dict get [values $output] amp_v]
} -result {0 0.01}

test predict-slope {IMD3 rises 2 dB for each dB of output in back-off} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -25,-20] code output
    set rows [lsearch -all -inline -regexp [split $output \n] {^-?[0-9.]+\s}]
    set slope [expr {([lindex $rows 1 2] - [lindex $rows 0 2]) / 5.0}]
    expr {abs($slope - 2.0) < 0.05}
} -result 1

test predict-table {--table prints the output table} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5 --table] code output
    list $code [llength [lsearch -all -regexp [split $output \n] {^(dc|w1|w2|2w1-w2|2w2-w1|3w1)\s}]]
} -result {0 6}

test predict-missing-ic {predict without --ic is a usage error} -body {
    lassign [pointbias predict --nx 8 --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    list $code [string match "*--ic is required*" $stderr]
} -result {2 1}

test predict-both-drives {predict with --pout and --amp is a usage error} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5 --amp 10m] code output stderr
    list $code [string match "*give either --pout or --amp*" $stderr]
} -result {2 1}

test predict-unknown-option {an unknown option is a usage error} -body {
    lassign [pointbias predict --nx 8 --current 11m] code output stderr
    list $code [string match "*unknown option --current*" $stderr]
} -result {2 1}

test predict-garbled-value {a garbled value is an error} -body {
    lassign [pointbias predict --nx 8 --ic 11q --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    list $code [string match "*'11q' is not a number in SPICE notation*" $stderr]
} -result {1 1}

# pointbias null
test null-figures {null prints i0_a and the terms it used} -body {
    lassign [pointbias null --nx 1 --re 10 --vce 1.0 --corner typ --temp 27] code output
    set figures [values $output]
    set card [::pointbias::card::hbt -nx 1 -corner typ -temp 27]
    set estimate [::pointbias::null::estimate $card 10 1.0]
    list $code [expr {abs([dict get $figures i0_a] / [dict get $estimate i0_a] - 1) < 1e-5}] \
        [expr {[llength [lmap name {nf vt_v ikf_a bf re_model_ohm rb_bias_ohm r_series_ohm
            i0_diode_a rth_k_per_w r_thermal_ohm i0_electrothermal_a} {
            if {[dict exists $figures $name]} {continue}; set name}]] == 0}]
} -result {0 1 1}

test null-sweep {null --sweep prints both simulated nulls beside the tool's} -body {
    set runs [file join $::root build test command null]
    lassign [pointbias null --nx 1 --re 10 --sweep --folder $runs] code output
    set figures [values $output]
    list $code [file isfile [file join $runs selft0 sweep.txt]] [file isfile [file join $runs selft1 sweep.txt]] \
        [expr {abs([dict get $figures i0_residual]) < 0.15}] \
        [dict exists $figures i0_sweep_selft1_a] [dict exists $figures i0_electrothermal_residual]
} -result {0 1 1 1 1 1}

test null-missing-re {null without --re is a usage error} -body {
    lassign [pointbias null --nx 1] code output stderr
    list $code [string match "*--re is required*" $stderr]
} -result {2 1}

test null-negative-re {a negative emitter resistance is an error} -body {
    lassign [pointbias null --nx 1 --re -5] code output stderr
    list $code [string match "*emitter resistance must be zero or positive*" $stderr]
} -result {1 1}

test sensitivity-jobs {sensitivity with --jobs 0 is a usage error} -body {
    lassign [pointbias sensitivity --jobs 0] code output stderr
    list $code [string match "*--jobs takes a whole number of 1 or more, got '0'*" $stderr]
} -result {2 1}

test sensitivity-unknown-option {sensitivity with an unknown option is a usage error} -body {
    lassign [pointbias sensitivity --terms cje] code output stderr
    list $code [string match "*unknown option --terms*" $stderr]
} -result {2 1}

test unknown-verb {an unknown command prints the usage} -body {
    lassign [pointbias shrink --nx 8] code output stderr
    list $code [string match "usage:*" $stderr]
} -result {2 1}

# ---------------------------------------------------------------------------
# limits of the input

# the lines of stderr that are not progress
proc complaints {stderr} {
    set lines {}
    foreach line [split [string trim $stderr] \n] {
        if {![string match "pointbias: *" $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# exit 1 with one line of error, no usage and no stack trace
proc refused {verb code stderr pattern} {
    set lines [complaints $stderr]
    progress "$verb: [join $lines { / }]"
    list $code [llength $lines] [string match "pointbias $verb: error: $pattern" [lindex $lines 0]]
}

# a plain file to stand where a folder is wanted
proc plain_file {name} {
    set path [file join $::root build test command $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "not a folder"
    close $channel
    return $path
}

set plan {--nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g}

# VBE against the card's vbe_max
test predict-vbe-over {a bias whose VBE is over the card's vbe_max is refused} -body {
    lassign [pointbias predict --nx 8 --ic 1 --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    list [refused predict $code $stderr "--ic 1 A needs VBE = 4.9* V at the terminals, above vbe_max = 1.6 V of npn13G2 in sg13g2_hbt_mod.lib"] \
        [string match *imd3_dbc* $output]
} -result {{1 1 1} 0}

test predict-vbe-past-limit {VBE of 1.604 V at 170 mA is refused} -body {
    lassign [pointbias predict --nx 8 --ic 170m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    refused predict $code $stderr "--ic 0.17 A needs VBE = 1.60* V at the terminals, above vbe_max = 1.6 V*"
} -result {1 1 1}

test predict-vbe-within-limit {VBE of 1.596 V at 168 mA is answered} -body {
    lassign [pointbias predict --nx 8 --ic 168m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5] code output stderr
    list $code [format %.3f [dict get [values $output] vbe_v]]
} -result {0 1.596}

test predict-vbe-card {the limit is the card's vbe_max} -body {
    dict get [::pointbias::card::hbt -nx 8] vbe_max
} -result 1.6

# resistor sizes against the PCells' minimums
test resistor-minimum-read {the minimums are the PCells' rppd_minW and the like} -body {
    lmap type {rppd rsil rhigh} {
        set minimum [::pointbias::card::resistor_minimum $type]
        list $type [format %.3f [expr {[dict get $minimum w] * 1e6}]] \
            [format %.3f [expr {[dict get $minimum l] * 1e6}]]
    }
} -result {{rppd 0.500 0.500} {rsil 0.500 0.500} {rhigh 0.500 0.960}}

test resistor-minimum-missing {a tech file without the type's minimum is an error} -body {
    ::pointbias::card::resistor_minimum rppd -file [file join $here cases pcell_tech_no_rppd.json]
} -returnCodes error -match glob -result {*pcell_tech_no_rppd.json: no "rppd_minL"}

test resistor-minimum-garbled {a minimum that is no number is an error} -body {
    ::pointbias::card::resistor_minimum rsil -file [file join $here cases pcell_tech_garbled.json]
} -returnCodes error -match glob -result {*pcell_tech_garbled.json: "rsil_minW" is '0.5O u', not a number}

test resistor-minimum-absent {a missing tech file is an error} -body {
    ::pointbias::card::resistor_minimum rsil -file [file join $here cases pcell_tech_absent.json]
} -returnCodes error -match glob -result {*pcell_tech_absent.json: PCell technology file not found}

test resistor-short {rppd 0.1 um long is refused} -body {
    lassign [pointbias resistor --type rppd --w 10u --l 0.1u] code output stderr
    list [refused resistor $code $stderr "--l 0.1u is under the least rppd length, 0.5 um (rppd_minL in *sg13g2_tech.json)"] [dict size [values $output]]
} -result {{1 1 1} 0}

test resistor-narrow {rppd 0.1 um wide is refused} -body {
    lassign [pointbias resistor --type rppd --w 0.1u --l 1u] code output stderr
    list [refused resistor $code $stderr "--w 0.1u is under the least rppd width, 0.5 um (rppd_minW in *sg13g2_tech.json)"] [dict size [values $output]]
} -result {{1 1 1} 0}

foreach {type width length} {rppd 0.5u 0.5u rsil 0.5u 0.5u rhigh 0.5u 0.96u} {
    test resistor-$type-at-minimum "$type of $width by $length, its least size, is answered" -body {
        lassign [pointbias resistor --type $type --w $width --l $length] code output stderr
        list $code [expr {[dict get [values $output] r_ohm] > 0}]
    } -result {0 1}
}

foreach {type width length name} {
    rppd 0.49u 0.5u w rppd 0.5u 0.49u l
    rsil 0.49u 0.5u w rsil 0.5u 0.49u l
    rhigh 0.49u 0.96u w rhigh 0.5u 0.95u l
} {
    test resistor-$type-$name-past-minimum "$type of $width by $length is refused on --$name" -body {
        lassign [pointbias resistor --type $type --w $width --l $length] code output stderr
        refused resistor $code $stderr "--$name * is under the least $type *"
    } -result {1 1 1}
}

test resistor-emit-sizes {the sizes emit asks for stay accepted} -body {
    lassign [pointbias resistor --type rppd --w 17.6u --l 0.5u] code output stderr
    list $code [expr {[dict get [values $output] r_ohm] > 0}]
} -result {0 1}

# temperature against the range the kit states
test temperature-range-read {the HBT card states -40 to 125 C} -body {
    set range [::pointbias::card::temperature_range sg13g2_hbt_mod.lib]
    list [dict get $range low] [dict get $range high] [dict get $range source]
} -result {-40.0 125.0 sg13g2_hbt_mod.lib}

test temperature-range-resistors {resistors_mod.lib states none, so the narrowest the kit states is used} -body {
    set range [::pointbias::card::temperature_range resistors_mod.lib]
    list [dict get $range low] [dict get $range high] [string match "* resistors_mod.lib states none*" [dict get $range source]]
} -result {-40.0 125.0 1}

test temperature-stated-none {a file that states no range gives none} -body {
    ::pointbias::card::stated_temperature [file join $here cases card_sections.lib]
} -result {}

test temperature-stated-garbled {a garbled range is an error} -body {
    ::pointbias::card::stated_temperature [file join $here cases card_garbled_range.lib]
} -returnCodes error -match glob -result {*card_garbled_range.lib line 3: cannot read the temperature range in '* Temp: -40C - +12S C'}

test temperature-stated-absent {a missing file is an error} -body {
    ::pointbias::card::stated_temperature [file join $here cases card_absent.lib]
} -returnCodes error -match glob -result {*card_absent.lib: library not found}

foreach verb {card resistor predict null} {
    set arguments [dict get {
        card {--nx 8}
        resistor {--type rppd --w 10u --l 0.5u}
        predict {--nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5}
        null {--nx 1 --re 10}
    } $verb]
    foreach temp {1000 -300 125.5 -40.5} {
        test $verb-temperature-$temp "$verb refuses $temp C" -body {
            lassign [pointbias $verb {*}$arguments --temp $temp] code output stderr
            list [refused $verb $code $stderr "--temp $temp C is outside -40 to 125 C, *"] [dict size [values $output]]
        } -result {{1 1 1} 0}
    }
}

foreach verb {card resistor predict} {
    set arguments [dict get {
        card {--nx 8}
        resistor {--type rppd --w 10u --l 0.5u}
        predict {--nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4g --pout -5}
    } $verb]
    test $verb-temperature-ends "$verb answers at -40 C and 125 C" -body {
        lmap temp {-40 125} {
            lindex [pointbias $verb {*}$arguments --temp $temp] 0
        }
    } -result {0 0}
}

# tone frequency and spacing
test predict-freq-milli {2.4M is 2.4 mHz and is refused with a hint} -body {
    lassign [pointbias predict --nx 8 --ic 11m --re 3 --rs 50 --rl 33 --freq 2.4M --pout -5] code output stderr
    list [refused predict $code $stderr "--freq 0.0024 Hz is below 1 MHz; write 2.4meg, since M is milli in SPICE"] [dict size [values $output]]
} -result {{1 1 1} 0}

test predict-freq-past-limit {0.99 MHz is refused and 1 MHz answered} -body {
    lassign [pointbias predict {*}[lrange $plan 0 end-2] --freq 0.99meg --pout -5] code output stderr
    set below [refused predict $code $stderr "--freq 990000 Hz is below 1 MHz*"]
    list $below [lindex [pointbias predict {*}[lrange $plan 0 end-2] --freq 1meg --pout -5] 0]
} -result {{1 1 1} 0}

foreach freq {0 -2.4g} {
    test predict-freq-$freq "a tone at $freq Hz is refused" -body {
        lassign [pointbias predict {*}[lrange $plan 0 end-2] --freq $freq --pout -5] code output stderr
        refused predict $code $stderr "--freq * must be positive*"
    } -result {1 1 1}
}

foreach spacing {0 -40meg} {
    test predict-spacing-$spacing "a spacing of $spacing Hz is refused" -body {
        lassign [pointbias predict {*}$plan --spacing $spacing --pout -5] code output stderr
        refused predict $code $stderr "--spacing * must be positive*"
    } -result {1 1 1}
}

test predict-spacing-milli {a spacing of 40M, which is 40 mHz, is refused with a hint} -body {
    lassign [pointbias predict {*}$plan --spacing 40M --pout -5] code output stderr
    refused predict $code $stderr "--spacing 0.04 Hz is written with M, which is milli in SPICE; write 40meg"
} -result {1 1 1}

# sensitivity files, checked before any run
test sensitivity-folder-file {a --folder that names a file fails before the runs} -body {
    set path [plain_file folder_is_file]
    lassign [pointbias sensitivity --folder $path --output [file join $root build test command page.md]] code output stderr
    list [refused sensitivity $code $stderr "--folder $path is a file, not a folder"] \
        [string match "*runs at*" $stderr]
} -result {{1 1 1} 0}

test sensitivity-folder-unwritable {a --folder that cannot be made fails before the runs} -body {
    set path [file join [plain_file folder_parent_is_file] runs]
    lassign [pointbias sensitivity --folder $path --output [file join $root build test command page.md]] code output stderr
    list [refused sensitivity $code $stderr "--folder $path cannot be made, since [file dirname $path] is a file"] \
        [string match "*runs at*" $stderr]
} -result {{1 1 1} 0}

test sensitivity-folder-refused {a --folder where the system refuses a folder fails before the runs} -body {
    lassign [pointbias sensitivity --folder /proc/pointbias/runs --output [file join $root build test command page.md]] code output stderr
    list [refused sensitivity $code $stderr "--folder /proc/pointbias/runs cannot be made: *"] \
        [string match "*runs at*" $stderr]
} -result {{1 1 1} 0}

test sensitivity-output-folder {an --output that names a folder fails before the runs} -body {
    set path [file join $root build test command]
    file mkdir $path
    lassign [pointbias sensitivity --folder [file join $path runs] --output $path] code output stderr
    list [refused sensitivity $code $stderr "--output $path is a folder, not a file"] \
        [string match "*runs at*" $stderr]
} -result {{1 1 1} 0}

test sensitivity-output-unwritable {an --output whose folder cannot be made fails before the runs} -body {
    set path [file join [plain_file output_parent_is_file] sensitivity.md]
    lassign [pointbias sensitivity --folder [file join $root build test command runs] --output $path] code output stderr
    list [refused sensitivity $code $stderr "--output $path cannot be written, since [file dirname $path] is a file"] \
        [string match "*runs at*" $stderr]
} -result {{1 1 1} 0}

# overdrive of the third-order series
test predict-overdrive-under {at -3.2 dBm the peak signal current is 0.98 of IC and nothing is warned} -body {
    lassign [pointbias predict {*}$plan --pout -3.2] code output stderr
    list $code [format %.3f [dict get [values $output] overdrive]] [complaints $stderr]
} -result {0 0.979 {}}

test predict-overdrive-over {at -2.85 dBm the peak signal current is 1.02 of IC and a warning names it} -body {
    lassign [pointbias predict {*}$plan --pout -2.85] code output stderr
    set lines [complaints $stderr]
    list $code [format %.3f [dict get [values $output] overdrive]] [llength $lines] \
        [string match "pointbias predict: warning: at pout_dbm = -2.85 the peak signal current is 1.020 times IC,*third-order series*" \
            [lindex $lines 0]]
} -result {0 1.020 1 1}

test predict-overdrive-hand {the ratio is 2 V1 / RL / IC with V1 = sqrt(2 RL P) from the printed figures} -body {
    lassign [pointbias predict {*}$plan --pout -2.85] code output stderr
    set figures [values $output]
    set power [expr {1e-3 * pow(10.0, [dict get $figures pout_dbm] / 10.0)}]
    set amplitude [expr {sqrt(2.0 * [dict get $figures rl_ohm] * $power)}]
    set hand [expr {2.0 * $amplitude / [dict get $figures rl_ohm] / [dict get $figures ic_a]}]
    progress [format "overdrive %s, hand %.6f" [dict get $figures overdrive] $hand]
    expr {abs([dict get $figures overdrive] / $hand - 1.0) < 1e-5}
} -result 1

foreach levels {-3.2,-2.85 -2.85,-3.2} {
    test predict-overdrive-table-$levels "a list of $levels prints an overdrive column and warns for -2.85 alone" -body {
        lassign [pointbias predict {*}$plan --pout $levels] code output stderr
        set rows [lsearch -all -inline -regexp [split $output \n] {^-?[0-9.]+\s}]
        set header [lsearch -inline -regexp [split $output \n] {^# pout_dbm}]
        set lines [complaints $stderr]
        list $code [lindex $header end] [lsort [lmap row $rows {list [lindex $row 0] [lindex $row end]}]] \
            [llength $lines] [string match "*at pout_dbm = -2.85 *1.020 times IC*" [lindex $lines 0]]
    } -result {0 overdrive {{-2.850 1.020} {-3.200 0.979}} 1 1}
}

test predict-overdrive-amp {a source amplitude is named in the warning} -body {
    lassign [pointbias predict {*}$plan --amp 80m] code output stderr
    set lines [complaints $stderr]
    list $code [llength $lines] [string match "pointbias predict: warning: at amp_v = 0.08 the peak signal current is *" [lindex $lines 0]]
} -result {0 1 1}

cleanupTests
