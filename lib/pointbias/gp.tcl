# VBIC to Gummel-Poon mapping

package require Tcl 8.6
package require pointbias::taylor 0.1
package provide pointbias::gp 0.1

namespace eval ::pointbias::gp {
    namespace export temperature map

    # VBIC defaults for terms that the kit card leaves out
    variable defaults {
        nkf 0.5 qbm 0 xikf 0 aje -0.5 ajc -0.5 dtemp 0 xrbi {} xrbx {} xrci {} xrcx {}
        xre 0 xrb 0 xrc 0 xis 3 xii 3 xin 3 tnf 0
    }

    # Boltzmann constant over the elementary charge, in V/K
    variable k_over_q 8.617333262e-5
}

# read a term of the card, or its VBIC default
proc ::pointbias::gp::term {card name} {
    variable defaults
    if {[dict exists $card $name]} {
        return [dict get $card $name]
    }
    if {[dict exists $defaults $name]} {
        return [dict get $defaults $name]
    }
    error "card has no term '$name'" {} {POINTBIAS GP}
}

# junction potential at a temperature
#
# This is VBIC's mapping: the potential at tnom is taken back to its
# intrinsic value, moved with the band gap through the activation energy,
# and smoothed so that it stays positive.
proc ::pointbias::gp::potential {p activation vt ratio} {
    set nominal_vt [expr {$vt / $ratio}]
    set intrinsic [expr {2.0 * $nominal_vt * log(exp(0.5 * $p / $nominal_vt) - exp(-0.5 * $p / $nominal_vt))}]
    set shifted [expr {$intrinsic * $ratio - 3.0 * $vt * log($ratio) - $activation * ($ratio - 1.0)}]
    return [expr {$shifted + 2.0 * $vt * log(0.5 * (1.0 + sqrt(1.0 + 4.0 * exp(-$shifted / $vt))))}]
}

# saturation current at a temperature
proc ::pointbias::gp::saturation {current exponent activation emission vt ratio} {
    return [expr {$current * pow(pow($ratio, $exponent) * exp(-$activation * (1.0 - $ratio) / $vt), 1.0 / $emission)}]
}

# temperature-mapped VBIC terms at the card's temperature
#
# The mapping is VBIC's, as ngspice applies it, for the terms that the
# analytic model uses. The device runs at the card's temperature with no
# self-heating.
proc ::pointbias::gp::temperature {card} {
    variable k_over_q
    foreach name {temp tnom is nf ibei nei iben nen ikf re rbx rbi rcx rci cje pe me
            cjc pc mc fc vef ver tf xtf vtf itf cbeo ea eaie eaic eane} {
        set $name [term $card $name]
    }
    if {[term $card qbm] >= 0.5} {
        error "the SGP form of qb (qbm = [term $card qbm]) is not modelled" {} {POINTBIAS GP}
    }

    # device and nominal temperatures
    set device [expr {273.15 + $temp + [term $card dtemp]}]
    set nominal [expr {273.15 + $tnom}]
    set vt [expr {$k_over_q * $device}]
    set ratio [expr {$device / $nominal}]
    set delta [expr {$device - $nominal}]

    # resistances; xrb and xrc stand for both parts where these are not given
    set xrbx [term $card xrbx]
    set xrbi [term $card xrbi]
    set xrcx [term $card xrcx]
    set xrci [term $card xrci]
    foreach {name fallback} {xrbx xrb xrbi xrb xrcx xrc xrci xrc} {
        if {[set $name] eq ""} {
            set $name [term $card $fallback]
        }
    }
    set mapped [dict create \
        re [expr {$re * pow($ratio, [term $card xre])}] \
        rbx [expr {$rbx * pow($ratio, $xrbx)}] \
        rbi [expr {$rbi * pow($ratio, $xrbi)}] \
        rcx [expr {$rcx * pow($ratio, $xrcx)}] \
        rci [expr {$rci * pow($ratio, $xrci)}] \
        ikf [expr {$ikf * pow($ratio, [term $card xikf])}]]

    # saturation currents
    dict set mapped is [saturation $is [term $card xis] $ea $nf $vt $ratio]
    dict set mapped ibei [saturation $ibei [term $card xii] $eaie $nei $vt $ratio]
    dict set mapped iben [saturation $iben [term $card xin] $eane $nen $vt $ratio]
    dict set mapped nf [expr {$nf * (1.0 + $delta * [term $card tnf])}]

    # junction potentials and capacitances
    set pe_mapped [potential $pe $eaie $vt $ratio]
    set pc_mapped [potential $pc $eaic $vt $ratio]
    dict set mapped pe $pe_mapped
    dict set mapped pc $pc_mapped
    dict set mapped cje [expr {$cje * pow($pe / $pe_mapped, $me)}]
    dict set mapped cjc [expr {$cjc * pow($pc / $pc_mapped, $mc)}]

    # terms with no temperature mapping
    foreach name {nei nen me mc fc vef ver tf xtf vtf itf cbeo} {
        dict set mapped $name [set $name]
    }
    foreach name {aje ajc nkf} {
        dict set mapped $name [term $card $name]
    }
    dict set mapped vt $vt
    dict set mapped temp $temp
    return $mapped
}

# Gummel-Poon terms at a bias point
#
# The bias is a collector current ic at a collector-emitter voltage vce
# across the device's terminals. Returns the Gummel-Poon terms of the
# derivation, the bias point and the temperature-mapped terms that the
# Taylor module reads.
proc ::pointbias::gp::map {card ic vce} {
    if {![string is double -strict $ic] || $ic <= 0} {
        error "collector current must be positive, got '$ic'" {} {POINTBIAS GP}
    }
    if {![string is double -strict $vce] || $vce <= 0} {
        error "collector-emitter voltage must be positive, got '$vce'" {} {POINTBIAS GP}
    }
    set terms [temperature $card]
    dict with terms {}
    set rc [expr {$rcx + $rci}]

    # solve the internal B-E voltage for ic by Newton steps on ln(ic)
    set vbe [expr {$nf * $vt * log($ic / $is)}]
    set converged 0
    for {set step 0} {$step < 60} {incr step} {
        set vbc [expr {$vbe - ($vce - $ic * $rc - $ic * $re)}]
        dict set terms vbc $vbc
        lassign [::pointbias::taylor::collector $terms [::pointbias::taylor::variable_series $vbe]] current slope
        set error_log [expr {log($ic / $current)}]
        if {abs($error_log) < 1e-10} {
            set converged 1
            break
        }
        set vbe [expr {$vbe + $error_log * $current / $slope}]
    }
    if {!$converged} {
        error "no bias point for ic = $ic A within 60 steps" {} {POINTBIAS GP}
    }
    dict set terms vbe $vbe

    # base current, qb and the external B-E voltage
    lassign [::pointbias::taylor::base $terms [::pointbias::taylor::constant $vbe]] ib
    lassign [::pointbias::taylor::transport $terms [::pointbias::taylor::constant $vbe]] -> qb
    set qb [lindex $qb 0]
    set rb_bias [expr {$rbx + $rbi / $qb}]
    set vbe_external [expr {$vbe + $ib * $rb_bias + ($ic + $ib) * $re}]

    # Gummel-Poon terms of the derivation
    set gp [dict create \
        is $is nf $nf bf [expr {$ic / $ib}] ikf $ikf vaf $vef \
        rb [expr {$rbx + $rbi}] rb_bias $rb_bias re $re rc $rc \
        cje $cje vje $pe mje $me cjc $cjc vjc $pc mjc $mc fc $fc \
        tf $tf xtf $xtf vtf $vtf itf $itf]

    # bias point
    set bias [dict create ic $ic ib $ib vbe $vbe vbe_external $vbe_external \
        vbc $vbc vce $vce qb $qb vt $vt temp $temp]

    return [dict create gp $gp bias $bias terms $terms]
}
