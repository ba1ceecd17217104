# Model card tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::card
package require pointbias::spice

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "card: $message"
    flush stdout
}

# compare terms with their targets and return what is off
proc deviations {values targets tolerance} {
    set deviations {}
    dict for {name target} $targets {
        if {![dict exists $values $name]} {
            error "term $name missing from the card"
        }
        set value [dict get $values $name]
        progress [format "%s = %.10g (target %.10g)" $name $value $target]
        if {$target == 0 ? $value != 0 : abs($value - $target) > $tolerance * abs($target)} {
            lappend deviations [list $name $value $target]
        }
    }
    return $deviations
}

# simulate one kit resistor with 1 mV across it
proc simulated {name type width length section temp {bends 0}} {
    set folder [file join $::root build test card $name]
    set deck [join [list \
        "card $type [format %g $width] by [format %g $length]" \
        ".lib cornerRES.lib $section" \
        ".temp $temp" \
        "xr a b 0 $type w=[format %g $width] l=[format %g $length] b=$bends" \
        "" \
        "* drive and current sense" \
        "va a 0 1m" \
        "vb b 0 0" \
        "" \
        ".control" \
        "op" \
        "let r = 1m / vb#branch" \
        {echo "r_ohm = $&r"} \
        ".endc" \
        ".end"] \n]
    progress "running ngspice in $folder"
    set figures [::pointbias::spice::run $folder $deck]

    # confirm the temperature of the run
    set log [file join $folder ngspice.log]
    set used [temperature $log]
    if {abs($used - $temp) > 1e-6} {
        error "$log: the run was at $used C, not $temp C"
    }
    if {![dict exists $figures r_ohm]} {
        error "$log: no r_ohm"
    }
    return [dict get $figures r_ohm]
}

# read the analysis temperature from an ngspice log
proc temperature {log} {
    if {![file isfile $log]} {
        error "$log: log not found"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {![regexp {Doing analysis at TEMP = (\S+)} $text -> used]} {
        error "$log: no analysis temperature"
    }
    if {![string is double -strict $used]} {
        error "$log: temperature '$used' is not a number"
    }
    return $used
}

# hold a value to a target within a relative tolerance
proc within {value target tolerance} {
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

# card against ngspice, relative deviation
proc against {name type width length corner temp {bends 0}} {
    set card [::pointbias::card::resistor $type $width $length -corner $corner -temp $temp -b $bends]
    set spice [simulated $name $type $width $length res_$corner $temp $bends]
    set deviation [expr {100.0 * ($card / $spice - 1.0)}]
    progress [format "%s %g by %g m, %s, %g C, b = %d: card %.6g ohm, ngspice %.6g ohm, %+.4f %%" \
                  $type $width $length $corner $temp $bends $card $spice $deviation]
    return [within $card $spice 0.01]
}

# ---------------------------------------------------------------------------
# npn13G2 against the text of sg13g2_hbt_mod.lib and cornerHBT.lib

# Hand values at Nx = 8, so Nx*0.25 = 2 and 4/Nx = 0.5, with every vbic_*
# factor 1.0 in hbt_typ.
test hbt-typical {Nx = 8 typ: cje, is, re, rbx + rbi, ikf, itf by hand} -body {
    set card [::pointbias::card::hbt -nx 8 -corner typ]
    dict set card rb [expr {[dict get $card rbx] + [dict get $card rbi]}]
    deviations $card {
        cje 1.654676760e-14
        is 9.62e-17
        re 3.565
        rb 14.97510712
        ikf 0.018
        itf 1.17
    } 1e-9
} -result {}
# cje 8.418E-15 * 2**0.975, is 4.81E-17 * 2, re 7.13 * 0.5, rb (6.93 + 22.0) * 0.5**0.95,
# ikf 0.009 * 2, itf 0.585 * 2

test hbt-identity {the card names its emitter count, temperature, corner and section} -body {
    set card [::pointbias::card::hbt -nx 8]
    dict filter $card key nx temp corner section
} -result {nx 8 temp 27.0 corner typ section hbt_typ}

test hbt-wcs {Nx = 8 wcs: cje and re with the hbt_wcs factors} -body {
    deviations [::pointbias::card::hbt -nx 8 -corner wcs] {
        cje 1.935971809e-14
        re 4.52755
    } 1e-9
} -result {}
# hbt_wcs sets vbic_cje = 1.17 and vbic_re = 1.27: cje 1.17 * 8.418E-15 * 2**0.975, re 1.27 * 3.565

test hbt-bcs {Nx = 8 bcs: cje and re with the hbt_bcs factors} -body {
    deviations [::pointbias::card::hbt -nx 8 -corner bcs] {
        cje 1.373381711e-14
        re 2.60245
    } 1e-9
} -result {}
# hbt_bcs sets vbic_cje = 0.83 and vbic_re = 0.73: cje 0.83 * 8.418E-15 * 2**0.975, re 0.73 * 3.565

test hbt-tf-hot {tf at 100 C follows temper} -body {
    deviations [::pointbias::card::hbt -nx 8 -temp 100] {
        tf 2.422560540e-13
    } 1e-9
} -result {}
# 2.08E-13 * ((100 + 273) / 300)**0.7

test hbt-tf-nominal {tf at 27 C is the bare 2.08E-13} -body {
    deviations [::pointbias::card::hbt -nx 8 -temp 27] {tf 2.08e-13} 1e-9
} -result {}

test hbt-rth-selft {rth with selft 1, the kit default, and with selft 0} -body {
    list [deviations [::pointbias::card::hbt -nx 8] {rth 1746.990744} 1e-9] \
        [deviations [::pointbias::card::hbt -nx 8 -selft 1] {rth 1746.990744} 1e-9] \
        [deviations [::pointbias::card::hbt -nx 8 -selft 0] {rth 0.0} 1e-9]
} -result {{} {} {}}
# 1 * selft * 3.26E+03 * 0.5**0.9

test hbt-nx-limits {Nx = 1 and Nx = 10 are read, re scales with 4/Nx} -body {
    list [deviations [::pointbias::card::hbt -nx 1] {re 28.52} 1e-9] \
        [deviations [::pointbias::card::hbt -nx 10] {re 2.852} 1e-9]
} -result {{} {}}
# 7.13 * 4 and 7.13 * 0.4

test hbt-section {-section overrides -corner} -body {
    set card [::pointbias::card::hbt -nx 8 -corner typ -section hbt_wcs]
    list [dict get $card section] [dict get $card corner] \
        [deviations $card {re 4.52755} 1e-9]
} -result {hbt_wcs wcs {}}

test hbt-every-term {the card holds the listed VBIC terms} -body {
    set card [::pointbias::card::hbt]
    set missing {}
    foreach name {is nf cje pe me aje fc cbeo cjc pc mc re rbx rbi rcx rci tf xtf vtf itf
                  ikf ibei nei iben nen vef ver rth cth ea eaie xis xii xre xrb xrc tnf tnom} {
        if {![dict exists $card $name]} {
            lappend missing $name
        }
    }
    progress "[dict size $card] entries"
    set missing
} -result {}

# ---------------------------------------------------------------------------
# the reader on small libraries in tests/cases

test reader-typical {continuation lines, quotes, braces, comments and mixed case} -body {
    set card [::pointbias::card::parse [case card_sections.lib] hbt_typ]
    deviations [::pointbias::card::model $card npn13g2 NPN13G2_nx_vbic {NX 4}] {
        cje 2e-15
        re 2.5
        rth 100.0
        tf 1e-12
        ikf 2.5e-3
    } 1e-12
} -result {}
# cje 1E-15 * 4*0.5, re 10/4, rth 100 * (4/4)**1, tf 1p at 27 C, ikf 2.5m

test reader-second-section {the second section sets its own factors} -body {
    set card [::pointbias::card::parse [case card_sections.lib] hbt_wcs]
    deviations [::pointbias::card::model $card npn13G2 npn13G2_NX_vbic {nx 4}] {
        cje 3e-15
        re 5.0
    } 1e-12
} -result {}

test reader-subckt-parameters {subckt parameters evaluate in order} -body {
    set card [::pointbias::card::parse [case card_sections.lib] hbt_typ]
    ::pointbias::card::parameters $card npn13G2 {nx 3}
} -result {nx 3.0 selft 1.0 area 1.5}

test reader-rewritten {a library rewritten within the same second is read again} -setup {
    set folder [file join $root build test card reader_rewritten]
    file delete -force $folder
    file mkdir $folder
    foreach name {card_sections.lib card_device.lib} {
        file copy [case $name] $folder
    }
    proc rewrite {file from to} {
        set channel [open $file]
        set text [read $channel]
        close $channel
        set channel [open $file w]
        puts -nonewline $channel [string map [list $from $to] $text]
        close $channel
    }
} -body {
    set file [file join $folder card_sections.lib]
    set before [dict get [::pointbias::card::model [::pointbias::card::parse $file hbt_typ] \
                              npn13G2 npn13G2_NX_vbic {nx 4}] re]
    rewrite [file join $folder card_device.lib] {10/NX} {20/NX}
    set after [dict get [::pointbias::card::model [::pointbias::card::parse $file hbt_typ] \
                             npn13G2 npn13G2_NX_vbic {nx 4}] re]
    list $before $after
} -cleanup {
    rename rewrite {}
} -result {2.5 5.0}

test reader-unknown-override {an override of a parameter the subckt lacks is an error} -body {
    set card [::pointbias::card::parse [case card_sections.lib] hbt_typ]
    ::pointbias::card::model $card npn13G2 npn13G2_NX_vbic {emitters 4}
} -returnCodes error -match glob -result {subckt npn13g2 in *card_device.lib has no parameter emitters}

test reader-model-bare {a .model with a name and a type and no parameters is read} -body {
    set card [::pointbias::card::parse [case card_model_bare.lib] hbt_typ]
    list [dict get $card subckts npn13g2 models npn13g2_bare type] \
        [::pointbias::card::model $card npn13G2 npn13G2_bare]
} -result {npn {}}

test reader-model-no-type {a .model with a name alone is an error} -body {
    ::pointbias::card::parse [case card_model_no_type.lib] hbt_typ
} -returnCodes error -match glob -result {*card_model_no_type.lib line 7: .model needs a name and a type}

# ---------------------------------------------------------------------------
# expressions

test expression-division {4/8 is 0.5, not integer division} -body {
    ::pointbias::card::evaluate 4/8
} -result 0.5

test expression-suffixes {SPICE suffixes scale their numbers} -body {
    lmap text {1f 2p 3n 4u 5m 6k 7meg 8MEG 9g 1t 1e-3 .5E1 2.} {
        ::pointbias::card::evaluate $text
    }
} -result {1e-15 2e-12 3e-9 4e-6 0.005 6000.0 7000000.0 8000000.0 9000000000.0 1000000000000.0 0.001 5.0 2.0}

test expression-precedence {powers bind tighter than signs and group from the left} -body {
    lmap text {-2**2 2**3**2 2*-3 2**-1 10-2-3 2^3 -(2)**2} {
        ::pointbias::card::evaluate $text
    }
} -result {-4.0 64.0 -6.0 0.5 5.0 8.0 -4.0}
# the same seven expressions gave -4, 64, -6, 0.5, 5, 8 and -4 in ngspice-45

test expression-comparisons {comparisons give 0 or 1} -body {
    lmap text {(2>1)*3 (2<1)*3 1==1 1!=1 2>=2 2<=1 (w>0)*w} {
        ::pointbias::card::evaluate $text {W 4}
    }
} -result {3.0 0.0 1.0 0.0 1.0 0.0 4.0}

test expression-names {names are case-insensitive} -body {
    ::pointbias::card::evaluate {Nx*0.25} {NX 8}
} -result 2.0

test expression-garbled-number {a mistyped number is an error} -body {
    ::pointbias::card::evaluate 3.O3
} -returnCodes error -result {expression '3.O3': cannot read the number at '3.o3'}

test expression-unbalanced {an unbalanced parenthesis is an error} -body {
    ::pointbias::card::evaluate {2*(1.0}
} -returnCodes error -result {expression '2*(1.0': missing ')'}

test expression-trailing {two operands in a row are an error} -body {
    ::pointbias::card::evaluate {2 3}
} -returnCodes error -result {expression '2 3': unexpected '3'}

test expression-character {a character outside the grammar is an error} -body {
    ::pointbias::card::evaluate {2 $ 3}
} -returnCodes error -result {expression '2 $ 3': unexpected character '$'}

test expression-function {a function call is an error} -body {
    ::pointbias::card::evaluate {agauss(1)}
} -returnCodes error -result {expression 'agauss(1)': function call 'agauss(' is not supported}

test expression-unknown-name {an unknown name is an error} -body {
    ::pointbias::card::evaluate {2*vbic_cjx}
} -returnCodes error -result {expression '2*vbic_cjx': unknown name 'vbic_cjx'}

test expression-empty {an empty expression is an error} -body {
    ::pointbias::card::evaluate {}
} -returnCodes error -result {expression '': empty expression}

test expression-errorcode {expression errors carry POINTBIAS CARD} -body {
    catch {::pointbias::card::evaluate 1/} message options
    dict get $options -errorcode
} -result {POINTBIAS CARD}

# ---------------------------------------------------------------------------
# missing and garbled input

test missing-file {a missing library file is an error} -body {
    ::pointbias::card::parse [case card_absent.lib] hbt_typ
} -returnCodes error -match glob -result {*card_absent.lib: library not found}

test missing-section {a missing section is an error} -body {
    ::pointbias::card::parse [case card_sections.lib] hbt_bcs
} -returnCodes error -match glob -result {*card_sections.lib: no .LIB section 'hbt_bcs'}

test missing-library-copy {a missing copy of the corner library is an error} -body {
    ::pointbias::card::hbt -library /no/such/cornerHBT.lib
} -returnCodes error -result {/no/such/cornerHBT.lib: library not found}

test missing-include {a missing .include target is an error} -body {
    ::pointbias::card::parse [case card_missing_include.lib] hbt_typ
} -returnCodes error -match glob \
    -result {*card_missing_include.lib line 6: .include target card_absent_device.lib not found}

test garbled-expression {a garbled expression names the parameter, its text and the file} -body {
    set card [::pointbias::card::parse [case card_garbled.lib] hbt_typ]
    ::pointbias::card::model $card npn13G2 npn13G2_NX_vbic {nx 4}
} -returnCodes error -match glob -result {parameter vbic_re = '2\*(1.0' in *card_garbled.lib line 5: missing ')'}

test garbled-errorcode {a garbled expression carries POINTBIAS CARD} -body {
    set card [::pointbias::card::parse [case card_garbled.lib] hbt_typ]
    catch {::pointbias::card::model $card npn13G2 npn13G2_NX_vbic {nx 4}} message options
    dict get $options -errorcode
} -result {POINTBIAS CARD}

test kit-mismatch-section {a kit section with a random function is an error, not a default} -body {
    ::pointbias::card::hbt -section hbt_typ_mismatch
} -returnCodes error -match glob \
    -result {parameter qarea = 'agauss(*' in *sg13g2_hbt_mod_mismatch.lib line *: function call 'agauss(' is not supported}

# ---------------------------------------------------------------------------
# option limits

test nx-zero {Nx = 0 is an error} -body {
    ::pointbias::card::hbt -nx 0
} -returnCodes error -result {nx must be an integer from 1 to 10, got '0'}

test nx-eleven {Nx = 11 is an error} -body {
    ::pointbias::card::hbt -nx 11
} -returnCodes error -result {nx must be an integer from 1 to 10, got '11'}

test nx-fraction {Nx = 2.5 is an error} -body {
    ::pointbias::card::hbt -nx 2.5
} -returnCodes error -result {nx must be an integer from 1 to 10, got '2.5'}

test nx-errorcode {an Nx error carries POINTBIAS CARD} -body {
    catch {::pointbias::card::hbt -nx 11} message options
    dict get $options -errorcode
} -result {POINTBIAS CARD}

test hbt-unknown-corner {an unknown corner is an error} -body {
    ::pointbias::card::hbt -corner fast
} -returnCodes error -result {unknown corner 'fast'; use typ, bcs, wcs}

test hbt-unknown-section {an unknown kit section is an error} -body {
    ::pointbias::card::hbt -section hbt_fast
} -returnCodes error -match glob -result {*cornerHBT.lib: no .LIB section 'hbt_fast'}

test hbt-selft {selft other than 0 or 1 is an error} -body {
    ::pointbias::card::hbt -selft 2
} -returnCodes error -result {selft must be 0 or 1, got '2'}

test hbt-unknown-option {an unknown option is an error} -body {
    ::pointbias::card::hbt -emitters 8
} -returnCodes error -result {unknown option '-emitters'; use -kit, -library, -nx, -corner, -temp, -section, -selft}

test hbt-unknown-kit {an unknown kit is an error} -body {
    ::pointbias::card::hbt -kit nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': */nokit is not a folder}

test resistor-unknown-kit {an unknown kit is an error for resistors too} -body {
    ::pointbias::card::resistor rppd 1e-6 1e-6 -kit nokit
} -returnCodes error -match glob -result {unknown kit 'nokit': */nokit is not a folder}

test kit-errorcode {an unknown kit carries POINTBIAS CARD} -body {
    catch {::pointbias::card::hbt -kit nokit} message options
    dict get $options -errorcode
} -result {POINTBIAS CARD}

test no-pdk-root {an unset PDK_ROOT is an error} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::pointbias::card::hbt
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2}

test resistor-unknown-type {an unknown resistor type is an error} -body {
    ::pointbias::card::resistor rbogus 1e-6 1e-6
} -returnCodes error -result {unknown resistor type 'rbogus'; use rppd, rsil, rhigh}

test resistor-unknown-corner {an unknown resistor corner is an error} -body {
    ::pointbias::card::resistor rppd 1e-6 1e-6 -corner fast
} -returnCodes error -result {unknown corner 'fast'; use typ, bcs, wcs}

test resistor-zero-width {W = 0 is an error} -body {
    ::pointbias::card::resistor rppd 0 1e-6
} -returnCodes error -result {width must be positive, got 0}

test resistor-negative-width {a negative W is an error} -body {
    ::pointbias::card::resistor rppd -1e-6 1e-6
} -returnCodes error -result {width must be positive, got -1e-6}

test resistor-zero-length {L = 0 is an error} -body {
    ::pointbias::card::resistor rsil 1e-6 0
} -returnCodes error -result {length must be positive, got 0}

test resistor-text-width {a width that is no number is an error} -body {
    ::pointbias::card::resistor rppd 10u 1e-6
} -returnCodes error -result {width must be a number, got '10u'}

test resistor-narrow-rhigh {rhigh narrower than its two width offsets is an error} -body {
    ::pointbias::card::resistor rhigh 0.07e-6 1e-6
} -returnCodes error -match glob -result {r3_cmc effective width * um or length 1.0 um is not positive}

test resistor-narrow-rhigh-passes {rhigh just wider than its width offsets is read} -body {
    expr {[::pointbias::card::resistor rhigh 0.09e-6 1e-6] > 0}
} -result 1

# ---------------------------------------------------------------------------
# the r3_cmc function on hand values

test r3-hand {body, width offset, end resistance and both TCs at 37 C} -body {
    set r [::pointbias::card::r3_cmc {rsh 100 xw 0.1 rc 5 tc1 1e-3 tc1rc 2e-3} \
               {w 1e-6 l 10e-6 c1 1 c2 1} 37]
    deviations [dict create r $r] {r 928.3818182} 1e-9
} -result {}
# 100 * 10 / (1 + 0.1) * (1 + 10 * 1e-3) + 2 * 5 * (1 + 10 * 2e-3); the default
# dfinf and dp cancel at zero bias

test r3-no-contacts {with c1 = c2 = 0 there is no end resistance} -body {
    ::pointbias::card::r3_cmc {rsh 100 rc 5} {w 1e-6 l 10e-6} 27
} -result 1000.0

test r3-unmodelled {a term the function does not model is an error} -body {
    ::pointbias::card::r3_cmc {rsh 100 ats 0.1} {w 1e-6 l 1e-6} 27
} -returnCodes error -result {r3_cmc parameter ats = 0.1 is not modelled by the resistor function}

test r3-unknown {an unknown term is an error} -body {
    ::pointbias::card::r3_cmc {rsh 100 rsheet 5} {w 1e-6 l 1e-6} 27
} -returnCodes error -result {r3_cmc parameter rsheet = 5 is not modelled by the resistor function}

# ---------------------------------------------------------------------------
# the comparisons of this file, at and past their limits

test within-limits {0.99 % off passes and 1.01 % off fails, on both sides} -body {
    list [within 100.99 100.0 0.01] [within 101.01 100.0 0.01] \
        [within 99.01 100.0 0.01] [within 98.99 100.0 0.01]
} -result {1 0 1 0}

test deviation-limits {a term 0.99 % off passes and 1.01 % off fails, on both sides} -body {
    deviations {a 100.99 b 101.01 c 99.01 d 98.99} {a 100.0 b 100.0 c 100.0 d 100.0} 0.01
} -result {{b 101.01 100.0} {d 98.99 100.0}}

test deviation-zero {a zero target takes only zero} -body {
    deviations {a 0.0 b 1e-30} {a 0.0 b 0.0} 0.01
} -result {{b 1e-30 0.0}}

test deviation-missing {a target with no term is an error} -body {
    deviations {a 1.0} {a 1.0 b 2.0} 0.01
} -returnCodes error -result {term b missing from the card}

test temperature-read {the analysis temperature is read from the log} -body {
    temperature [case card_temperature.log]
} -result 100.000000

test temperature-missing {a log with no analysis temperature is an error} -body {
    temperature [case card_no_temperature.log]
} -returnCodes error -match glob -result {*card_no_temperature.log: no analysis temperature}

test temperature-garbled {a temperature that is no number is an error} -body {
    temperature [case card_garbled_temperature.log]
} -returnCodes error -match glob -result {*card_garbled_temperature.log: temperature '1OO.000000' is not a number}

test temperature-no-log {a missing log is an error} -body {
    temperature [case card_absent.log]
} -returnCodes error -match glob -result {*card_absent.log: log not found}

# ---------------------------------------------------------------------------
# resistors against ngspice

test rppd-review {rppd 10 um by 0.5 um is 20.0 ohm as in the design review} -body {
    set r [::pointbias::card::resistor rppd 10e-6 0.5e-6]
    deviations [dict create r $r] {r 20.0} 0.01
} -result {}

test rppd-short {rppd 10 um by 0.5 um within 1 % of ngspice} -body {
    against rppd_short rppd 10e-6 0.5e-6 typ 27
} -result 1

test rppd-long {rppd 1 um by 20 um within 1 % of ngspice} -body {
    against rppd_long rppd 1e-6 20e-6 typ 27
} -result 1

test rsil {rsil 1 um by 10 um within 1 % of ngspice} -body {
    against rsil rsil 1e-6 10e-6 typ 27
} -result 1

test rhigh {rhigh 1 um by 5 um within 1 % of ngspice} -body {
    against rhigh rhigh 1e-6 5e-6 typ 27
} -result 1

test rppd-hot {rppd 1 um by 20 um at 100 C within 1 % of ngspice} -body {
    against rppd_hot rppd 1e-6 20e-6 typ 100
} -result 1

test rppd-short-hot {rppd 10 um by 0.5 um at 100 C within 1 % of ngspice} -body {
    against rppd_short_hot rppd 10e-6 0.5e-6 typ 100
} -result 1

test rppd-wcs {rppd 10 um by 0.5 um at res_wcs within 1 % of ngspice} -body {
    against rppd_wcs rppd 10e-6 0.5e-6 wcs 27
} -result 1

test rppd-bend {rppd 2 um by 2 um with one bend within 1 % of ngspice} -body {
    against rppd_bend rppd 2e-6 2e-6 typ 27 1
} -result 1

test rhigh-cold-bcs {rhigh 1 um by 5 um at res_bcs and -40 C within 1 % of ngspice} -body {
    against rhigh_cold_bcs rhigh 1e-6 5e-6 bcs -40
} -result 1

cleanupTests
