# Junction term sensitivity tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set folder [file join $root build test sensitivity]
lappend auto_path [file join $root lib]
package require pointbias::sensitivity

set kit_card [::pointbias::card::library sg13g2_hbt_mod.lib]
set kit_library [::pointbias::card::library cornerHBT.lib]

proc progress {message} {
    puts "sensitivity: $message"
    flush stdout
}

proc read_file {path} {
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    return [file join $::here cases $name]
}

# lines of a patched text that differ from the original
proc changed_lines {before after} {
    set changed {}
    foreach old [split $before \n] new [split $after \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    return $changed
}

# one full sweep, run once and shared by the tests that read it
proc sweep_result {} {
    if {![info exists ::sweep_result]} {
        progress "running the full sweep in [file join $::folder sweep]"
        set ::sweep_result [::pointbias::sensitivity::sweep [file join $::folder sweep]]
    }
    return $::sweep_result
}

proc sweep_row {name} {
    foreach row [dict get [sweep_result] rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "the sweep has no row $name"
}

# patching the card
test patch-cje {CJE +10 % wraps the kit's expression and changes no other line} -body {
    set text [read_file $kit_card]
    changed_lines $text [::pointbias::sensitivity::patch $text cje 1.1]
} -result {{+ cje = '(8.418E-15*(Nx*0.25)**0.975*vbic_cje)*1.1'}}

test patch-bare {PE -10 % wraps a bare number} -body {
    set text [read_file $kit_card]
    changed_lines $text [::pointbias::sensitivity::patch $text pe 0.9]
} -result {{+ pe = '(0.92)*0.9'}}

test patch-subcircuit-only {only the line inside .subckt npn13G2 moves, not the npn13G2_5t copy} -body {
    set text [read_file [case sensitivity_card.lib]]
    changed_lines $text [::pointbias::sensitivity::patch $text cje 1.1]
} -result {{+ cje = '(8.418E-15*(Nx*0.25)**0.975*vbic_cje)*1.1'}}

test patch-unknown-term {a term that the card does not hold is an error} -body {
    ::pointbias::sensitivity::patch [read_file $kit_card] cjx 1.1 kit
} -returnCodes error -result {kit: .subckt npn13G2 holds no term 'cjx'}

test patch-term-pattern {a term that is no name is an error, not a pattern} -body {
    ::pointbias::sensitivity::patch [read_file $kit_card] c.e 1.1 kit
} -returnCodes error -result {term must be a name, got 'c.e'}

test patch-two-lines {a term set on two lines is an error} -body {
    ::pointbias::sensitivity::patch [read_file [case sensitivity_card.lib]] me 1.1 card
} -returnCodes error -result {card: .subckt npn13G2 sets me on 2 lines}

test patch-two-terms {a line that sets two terms is an error} -body {
    ::pointbias::sensitivity::patch [read_file [case sensitivity_card.lib]] cjc 1.1 card
} -returnCodes error -result {card line 10: cannot read the value of cjc in '+ cjc = '1.53E-15*(Nx*0.25)*vbic_cjc' pc = 0.558'}

test patch-no-value {a term without a value is an error} -body {
    ::pointbias::sensitivity::patch [read_file [case sensitivity_card.lib]] mc 1.1 card
} -returnCodes error -result {card line 11: cannot read the value of mc in '+ mc ='}

test patch-garbled {a card without .subckt npn13G2 is an error} -body {
    ::pointbias::sensitivity::patch [read_file [case sensitivity_garbled.lib]] cje 1.1 card
} -returnCodes error -result {card holds no .subckt npn13G2}

test patch-no-ends {a subcircuit without .ends is an error} -body {
    ::pointbias::sensitivity::patch [read_file [case sensitivity_no_ends.lib]] cje 1.1 card
} -returnCodes error -result {card: .subckt npn13G2 on line 2 has no .ends}

test patch-factor {a factor of zero is an error} -body {
    ::pointbias::sensitivity::patch [read_file $kit_card] cje 0
} -returnCodes error -result {factor must be a positive number, got '0'}

# copies of the corner library
test corner-includes {every .include of the copy names an absolute path, the card's the patched copy} -body {
    set text [::pointbias::sensitivity::corner_library [read_file $kit_library] \
        /run/sg13g2_hbt_mod.lib /kit/models]
    set includes [regexp -all -inline -line {^\.include\s+\S+} $text]
    list [llength [lsearch -all $includes {.include /run/sg13g2_hbt_mod.lib}]] \
        [llength [lsearch -all -regexp $includes {^\.include\s+[^/]}]] \
        [llength [lsearch -all $includes {.include /kit/models/sg13g2_hbt_mod_mismatch.lib}]]
} -result {4 0 3}

test corner-no-include {a corner library that does not include the card is an error} -body {
    ::pointbias::sensitivity::corner_library [read_file [case sensitivity_corner.lib]] \
        /run/sg13g2_hbt_mod.lib /kit/models corner
} -returnCodes error -result {corner holds no .include of sg13g2_hbt_mod.lib}

# run folders
test prepare-missing-card {a missing model card is an error} -body {
    ::pointbias::sensitivity::prepare [file join $folder missing] cje 1.1 /no/such/card.lib
} -returnCodes error -result {/no/such/card.lib: model card not found}

test prepare-garbled-card {a garbled model card is an error} -body {
    set card [case sensitivity_garbled.lib]
    ::pointbias::sensitivity::prepare [file join $folder garbled] cje 1.1 $card
} -returnCodes error -match glob -result {*sensitivity_garbled.lib holds no .subckt npn13G2}

test prepare-unknown-term {a term name that the card does not hold is an error} -body {
    ::pointbias::sensitivity::prepare [file join $folder unknown] vjx 1.1
} -returnCodes error -match glob -result {*sg13g2_hbt_mod.lib: .subckt npn13G2 holds no term 'vjx'}

test prepare-copy {the tool reads the moved term, and only it, from a run's copy} -body {
    set kit [::pointbias::card::hbt -nx 8 -selft 0]
    set library [::pointbias::sensitivity::prepare [file join $folder copy] cje 1.1]
    set moved [::pointbias::card::hbt -library $library -nx 8 -selft 0]
    set different {}
    dict for {name value} $kit {
        if {$value ne [dict get $moved $name]} {
            lappend different $name
        }
    }
    list $different [format %.12f [expr {[dict get $moved cje] / [dict get $kit cje]}]]
} -result {cje 1.100000000000}

test prepare-nominal {the nominal copy gives the kit's terms} -body {
    set library [::pointbias::sensitivity::prepare [file join $folder nominal] "" 1.0]
    expr {[::pointbias::card::hbt -library $library -nx 8] eq [::pointbias::card::hbt -nx 8]}
} -result 1

# read-back limits
test readback-within-over {a change 9.5 % over the expected one passes} -body {
    format %.3f [::pointbias::sensitivity::readback cbe 2.19e-15 2.0e-15]
} -result 1.095

test readback-past-over {a change 10.5 % over the expected one is an error} -body {
    ::pointbias::sensitivity::readback cbe 2.21e-15 2.0e-15
} -returnCodes error -result {cbe moved by 2.21 fF where 2 fF was expected, more than 10 % off}

test readback-within-under {a change 9.5 % under the expected one passes} -body {
    format %.3f [::pointbias::sensitivity::readback cbe 1.81e-15 2.0e-15]
} -result 0.905

test readback-past-under {a change 10.5 % under the expected one is an error} -body {
    ::pointbias::sensitivity::readback cbe 1.79e-15 2.0e-15
} -returnCodes error -result {cbe moved by 1.79 fF where 2 fF was expected, more than 10 % off}

test readback-sign {a change of the other sign is an error} -body {
    ::pointbias::sensitivity::readback cbc -3.0e-16 3.0e-16
} -returnCodes error -result {cbc moved by -0.3 fF where 0.3 fF was expected: the patched card was not loaded or its patch missed}

test readback-unmoved {no change at all is an error} -body {
    ::pointbias::sensitivity::readback cbe 0.0 -1.0e-15
} -returnCodes error -result {cbe moved by 0 fF where -1 fF was expected: the patched card was not loaded or its patch missed}

test readback-no-expectation {an expected change of zero is an error} -body {
    ::pointbias::sensitivity::readback cbe 1.0e-15 0.0
} -returnCodes error -result {cbe: the expected change is zero, so the read-back decides nothing}

test readback-garbled {a change that is no number is an error} -body {
    ::pointbias::sensitivity::readback cbe 2.1E-15fF 2.0e-15
} -returnCodes error -result {cbe: read-back change '2.1E-15fF' is not a number}

# most sensitive pick
test most-negative-first {the larger magnitude wins when it is negative and first} -body {
    dict get [::pointbias::sensitivity::most_sensitive \
        {{name a imd3 -0.03} {name b imd3 0.02}} imd3] name
} -result a

test most-negative-last {the larger magnitude wins when it is negative and last} -body {
    dict get [::pointbias::sensitivity::most_sensitive \
        {{name b imd3 0.02} {name a imd3 -0.03}} imd3] name
} -result a

test most-positive-first {the larger magnitude wins when it is positive and first} -body {
    dict get [::pointbias::sensitivity::most_sensitive \
        {{name a gain 0.004} {name b gain -0.001}} gain] name
} -result a

test most-positive-last {the larger magnitude wins when it is positive and last} -body {
    dict get [::pointbias::sensitivity::most_sensitive \
        {{name b gain -0.001} {name a gain 0.004}} gain] name
} -result a

test most-missing {a row without the figure is an error} -body {
    ::pointbias::sensitivity::most_sensitive {{name a imd3 0.1} {name b}} imd3
} -returnCodes error -result {a row has no number for imd3: name b}

test most-empty {no rows is an error} -body {
    ::pointbias::sensitivity::most_sensitive {} imd3
} -returnCodes error -result {no rows to pick from}

test runs-unknown-term {a sweep of a term without a read-back is an error} -body {
    ::pointbias::sensitivity::runs {cje vje}
} -returnCodes error -result {no read-back for term 'vje', expected one of: cje pe me cjc pc mc}

# expected change against a hand calculation
#
# Above FC PE the kit's card (AJE < 0) makes Cbe linear in V:
# C = CJE (1 - FC)^-(1 + ME) (1 - FC (1 + ME) + ME V / PE), with
# CJE = 8.418 fF (8 / 4)^0.975 for Nx = 8, FC 0.8, ME 0.12 and PE 0.92.
test expected-hand {CJE +10 % at 0.8677 V adds 10 % of the hand depletion capacitance} -body {
    set cje [expr {8.418e-15 * pow(2.0, 0.975)}]
    set hand [expr {0.1 * $cje * pow(0.2, -1.12) * (1.0 - 0.8 * 1.12 + 0.12 * 0.8677 / 0.92)}]
    set card [::pointbias::card::hbt -nx 8 -selft 0]
    set bias {vbei_v 0.8677 vbci_v 0.05}
    set tool [::pointbias::sensitivity::expected $card cje 1.1 $bias $bias]
    progress [format "hand %.5g F, tool %.5g F" $hand $tool]
    expr {abs($tool / $hand - 1.0) < 1e-3}
} -result 1

# the full sweep
test sweep-runs {the sweep makes 13 runs of two levels each, and 12 rows that all read back} -body {
    set result [sweep_result]
    set folders [glob -nocomplain -directory [file join $folder sweep] -type d *]
    set benches [glob -nocomplain -directory [file join $folder sweep] -type d */low */high]
    list [llength $folders] [llength $benches] [llength [dict get $result rows]] \
        [lsort -unique [lmap row [dict get $result rows] {expr {abs([dict get $row ratio] - 1.0) < 0.1}}]]
} -result {13 26 12 1}

test sweep-hand {the simulated Cbe change for CJE +10 % is within 1 % of the hand value} -body {
    set row [sweep_row cje_up]
    set vbe [dict get [lindex [dict get [sweep_result] nominal simulated] 0] vbei_v]
    set cje [expr {8.418e-15 * pow(2.0, 0.975)}]
    set hand [expr {0.1 * $cje * pow(0.2, -1.12) * (1.0 - 0.8 * 1.12 + 0.12 * $vbe / 0.92)}]
    progress [format "Cbe moved %.5g F, hand %.5g F at %.5f V" [dict get $row measured_f] $hand $vbe]
    expr {abs([dict get $row measured_f] / $hand - 1.0) < 0.01}
} -result 1

# A second route to CJE +10 % is the kit's own corner parameter vbic_cje,
# set to 1.1 in a copy of the typical section.
test sweep-second-route {CJE +10 % by the kit's vbic_cje moves IMD3 and gain as the patched card does} -body {
    set route [file join $folder vbic_cje]
    file delete -force $route
    file mkdir $route
    set text [read_file $kit_library]
    set text [::pointbias::sensitivity::corner_library $text $kit_card [file dirname $kit_library]]
    regsub {(\.LIB hbt_typ\n\.param vbic_cje = )1\.0} $text {\11.1} text
    set library [file join $route cornerHBT.lib]
    set channel [open $library w]
    puts -nonewline $channel $text
    close $channel

    set result [sweep_result]
    set row [sweep_row cje_up]
    set checks {}
    foreach label {low high} amp [dict get $result amplitudes] nominal [dict get $result nominal simulated] {
        set params [dict merge [dict get $result plan] [dict create amp $amp library $library]]
        set moved [::pointbias::bench::half_twotone [file join $route $label] $params]
        foreach figure {imd3 gain} name {imd3_dbc gain_db} {
            set second [expr {[dict get $moved $name] - [dict get $nominal $name]}]
            set first [dict get $row ${figure}_db_$label]
            progress [format "%s at %s: %.6f dB patched, %.6f dB by vbic_cje" $figure $label $first $second]
            lappend checks [expr {abs($second - $first) <= 0.02 * abs($first)}]
        }
    }
    set checks
} -result {1 1 1 1}

test sweep-tool {the tool's change for PE -10 % is its prediction from the card with PE scaled} -body {
    set result [sweep_result]
    set card [::pointbias::card::hbt -nx 8 -selft 0]
    set scaled [dict replace $card pe [expr {[dict get $card pe] * 0.9}]]
    set amplitudes [dict get $result amplitudes]
    set before [::pointbias::sensitivity::predicted $card $amplitudes]
    set after [::pointbias::sensitivity::predicted $scaled $amplitudes]
    set row [sweep_row pe_down]
    set checks {}
    foreach label {low high} old $before new $after {
        lappend checks [expr {abs(([lindex $new 0] - [lindex $old 0]) - [dict get $row imd3_tool_db_$label]) < 1e-9}]
    }
    set checks
} -result {1 1}

test sweep-any-folder {the page is the same for runs in any folder and names none} -body {
    set result [sweep_result]
    set first [::pointbias::sensitivity::report [dict replace $result folder /runs/first] \
        "bin/pointbias sensitivity"]
    set second [::pointbias::sensitivity::report [dict replace $result folder build/second] \
        "bin/pointbias sensitivity"]
    list [expr {$first eq $second}] [string match */runs/first* $first] [string match *build/second* $second]
} -result {1 0 0}

# The runs go to a folder of their own, away from build/sensitivity, so
# that the page is seen not to depend on where its runs were made.
test sweep-page {the command regenerates doc/sensitivity.md as it is committed} -body {
    set output [file join $folder page sensitivity.md]
    set runs [file join $folder page runs]
    file delete -force [file dirname $output]
    progress "running bin/pointbias sensitivity --folder $runs in $root"
    set log [exec sh -c {cd "$1" && exec ./bin/pointbias sensitivity --folder "$2" --output "$3"} \
        sh $root $runs $output 2>@1]
    set regenerated [read_file $output]
    set committed [read_file [file join $root doc sensitivity.md]]
    if {$regenerated ne $committed} {
        progress "the page differs from doc/sensitivity.md; run 'bin/pointbias sensitivity' and commit it"
        exec diff [file join $root doc sensitivity.md] $output
    }
    expr {$regenerated eq $committed}
} -result 1

# planted bugs in copies of the tool
proc planted {name patch} {
    set copy [file join $::folder planted $name]
    file delete -force $copy
    file mkdir $copy
    foreach part {lib bench} {
        file copy [file join $::root $part] $copy
    }
    if {$patch ne ""} {
        set path [file join $::here faults $patch]
        progress "planting $patch in $copy"
        exec [::pointbias::spice::program patch] -p1 -d $copy -i $path
    }
    return $copy
}

# sweep CJE alone in a copy and return its outcome
proc sweep_copy {copy} {
    set script [join [list \
        [list lappend auto_path [file join $copy lib]] \
        {package require pointbias::sensitivity} \
        [list set folder [file join $copy runs]] \
        {if {[catch {::pointbias::sensitivity::sweep $folder 2 cje} message]} {puts "failed: $message"} else {puts passed}}] \n]
    set output [exec [info nameofexecutable] << $script 2> /dev/null]
    progress "copy: [string range $output 0 200]"
    return $output
}

test planted-clean {a clean copy sweeps CJE and reads it back} -body {
    sweep_copy [planted clean ""]
} -result passed

test planted-patch-missed {a patch that missed its line fails the read-back} -body {
    sweep_copy [planted patch_missed sensitivity_patch_missed.patch]
} -match glob -result {failed: cbe of run cje_up moved by 0 fF where 2.18 fF was expected: the patched card was not loaded or its patch missed}

test planted-card-unloaded {a patched card that was never loaded fails the read-back} -body {
    sweep_copy [planted card_unloaded sensitivity_card_unloaded.patch]
} -match glob -result {failed: cbe of run cje_up moved by 0 fF where 2.18 fF was expected: the patched card was not loaded or its patch missed}

test planted-marked {each planted patch starts by saying it is a deliberate test bug} -body {
    lmap patch {sensitivity_patch_missed.patch sensitivity_card_unloaded.patch} {
        string match "Deliberate test bug*" [lindex [split [read_file [file join $here faults $patch]] \n] 0]
    }
} -result {1 1}

cleanupTests
