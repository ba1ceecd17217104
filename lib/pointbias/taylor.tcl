# Taylor terms of the collector current and of Cbe

package require Tcl 8.6
package provide pointbias::taylor 0.1

# A series is a list of Taylor coefficients {f0 f1 f2 f3} of f(x0 + d) in
# powers of d. The device equations below are written once with series
# arithmetic, so every term comes from the model's own formula, not from a
# typed derivative.
namespace eval ::pointbias::taylor {
    namespace export variable_series constant add subtract scale offset multiply divide \
        exponential power logarithm compose revert depletion transport collector base charge \
        terms

    # Boltzmann constant over the elementary charge, in V/K
    variable k_over_q 8.617333262e-5

    # order of every series
    variable order 3
}

# series of the variable x about x0
proc ::pointbias::taylor::variable_series {x0} {
    variable order
    set series [list [expr {double($x0)}] 1.0]
    while {[llength $series] <= $order} {
        lappend series 0.0
    }
    return $series
}

# series of a constant
proc ::pointbias::taylor::constant {value} {
    variable order
    set series [list [expr {double($value)}]]
    while {[llength $series] <= $order} {
        lappend series 0.0
    }
    return $series
}

proc ::pointbias::taylor::add {a b} {
    return [lmap x $a y $b {expr {$x + $y}}]
}

proc ::pointbias::taylor::subtract {a b} {
    return [lmap x $a y $b {expr {$x - $y}}]
}

proc ::pointbias::taylor::scale {k a} {
    return [lmap x $a {expr {$k * $x}}]
}

# add a constant to the value term
proc ::pointbias::taylor::offset {k a} {
    return [lreplace $a 0 0 [expr {[lindex $a 0] + $k}]]
}

proc ::pointbias::taylor::multiply {a b} {
    set n [llength $a]
    set product {}
    for {set k 0} {$k < $n} {incr k} {
        set sum 0.0
        for {set j 0} {$j <= $k} {incr j} {
            set sum [expr {$sum + [lindex $a $j] * [lindex $b [expr {$k - $j}]]}]
        }
        lappend product $sum
    }
    return $product
}

proc ::pointbias::taylor::divide {a b} {
    set b0 [lindex $b 0]
    if {$b0 == 0.0} {
        error "series division by a zero value term" {} {POINTBIAS TAYLOR}
    }
    set n [llength $a]
    set quotient {}
    for {set k 0} {$k < $n} {incr k} {
        set sum [lindex $a $k]
        for {set j 1} {$j <= $k} {incr j} {
            set sum [expr {$sum - [lindex $b $j] * [lindex $quotient [expr {$k - $j}]]}]
        }
        lappend quotient [expr {$sum / $b0}]
    }
    return $quotient
}

# exp of a series, from f' = g' f
proc ::pointbias::taylor::exponential {g} {
    set n [llength $g]
    set f [list [expr {exp([lindex $g 0])}]]
    for {set k 1} {$k < $n} {incr k} {
        set sum 0.0
        for {set j 1} {$j <= $k} {incr j} {
            set sum [expr {$sum + $j * [lindex $g $j] * [lindex $f [expr {$k - $j}]]}]
        }
        lappend f [expr {$sum / $k}]
    }
    return $f
}

# a series to a real power, from a f' = p a' f
proc ::pointbias::taylor::power {a p} {
    set a0 [lindex $a 0]
    if {$a0 <= 0.0} {
        error "series power of a non-positive value $a0" {} {POINTBIAS TAYLOR}
    }
    set n [llength $a]
    set f [list [expr {pow($a0, $p)}]]
    for {set k 1} {$k < $n} {incr k} {
        set sum 0.0
        for {set j 1} {$j <= $k} {incr j} {
            set sum [expr {$sum + ($p * $j - ($k - $j)) * [lindex $a $j] * [lindex $f [expr {$k - $j}]]}]
        }
        lappend f [expr {$sum / ($k * $a0)}]
    }
    return $f
}

# natural logarithm of a series, from a f' = a'
proc ::pointbias::taylor::logarithm {a} {
    set a0 [lindex $a 0]
    if {$a0 <= 0.0} {
        error "series logarithm of a non-positive value $a0" {} {POINTBIAS TAYLOR}
    }
    set n [llength $a]
    set f [list [expr {log($a0)}]]
    for {set k 1} {$k < $n} {incr k} {
        set sum [lindex $a $k]
        for {set j 1} {$j < $k} {incr j} {
            set sum [expr {$sum - $j * [lindex $f $j] * [lindex $a [expr {$k - $j}]] / double($k)}]
        }
        lappend f [expr {$sum / $a0}]
    }
    return $f
}

# a series of a series
#
# The outer series is f(x0 + d). The inner series g(u0 + e) gives the
# argument, and its value term must be x0, so that only its higher terms
# move the outer one. Horner steps in powers of g - x0.
proc ::pointbias::taylor::compose {outer inner} {
    set step [lreplace $inner 0 0 0.0]
    set result [constant [lindex $outer end]]
    for {set k [expr {[llength $outer] - 2}]} {$k >= 0} {incr k -1} {
        set result [offset [lindex $outer $k] [multiply $result $step]]
    }
    return $result
}

# the inverse of a series
#
# Given f(x0 + d), returns x(f0 + e), the series of the argument against
# the value. Each pass corrects one more term of the inverse by Newton's
# step on f(x(e)) = f0 + e.
proc ::pointbias::taylor::revert {series x0} {
    variable order
    set slope [lindex $series 1]
    if {$slope == 0.0} {
        error "series reversion at a zero slope" {} {POINTBIAS TAYLOR}
    }
    set target [variable_series [lindex $series 0]]
    set inverse [constant $x0]
    lset inverse 1 [expr {1.0 / $slope}]
    for {set pass 1} {$pass < $order} {incr pass} {
        set residual [subtract [compose $series $inverse] $target]
        set inverse [subtract $inverse [scale [expr {1.0 / $slope}] $residual]]
    }
    return $inverse
}

# normalised depletion charge of a junction
#
# This is the charge over the zero-bias capacitance, in volts:
# P (1 - (1 - V/P)^(1 - M)) / (1 - M) up to FC P, and above it the linear
# capacitance of the forward-bias linearisation, which VBIC applies when its
# smoothing factor AJ is zero or negative. A positive AJ selects a smoothed
# form that this module does not hold, so it is refused.
proc ::pointbias::taylor::depletion {v p m fc aj} {
    if {$aj > 0} {
        error "the smoothed depletion charge (aj = $aj > 0) is not modelled" {} {POINTBIAS TAYLOR}
    }
    if {$p <= 0 || $m <= 0 || $m >= 1 || $fc <= 0 || $fc >= 1} {
        error "depletion terms out of range: p $p, m $m, fc $fc" {} {POINTBIAS TAYLOR}
    }
    set v0 [lindex $v 0]

    # below FC P, the depletion formula
    if {$v0 < $fc * $p} {
        set u [offset 1.0 [scale [expr {-1.0 / $p}] $v]]
        set charge [offset 1.0 [scale -1.0 [power $u [expr {1.0 - $m}]]]]
        return [scale [expr {$p / (1.0 - $m)}] $charge]
    }

    # above it, a capacitance linear in V
    set limit [expr {pow(1.0 - $fc, -1.0 - $m)}]
    set at_limit [expr {$p * (1.0 - pow(1.0 - $fc, 1.0 - $m)) / (1.0 - $m)}]
    set excess [offset [expr {-$fc * $p}] $v]
    set slope [offset [expr {1.0 - $fc}] [scale [expr {0.5 * $m / $p}] $excess]]
    return [offset $at_limit [scale $limit [multiply $excess $slope]]]
}

# forward transport and base currents, and qb, at a B-E voltage series
#
# The terms are a dict of temperature-mapped VBIC terms with the bias vbc of
# the internal B-C junction, as pointbias::gp returns them.
proc ::pointbias::taylor::transport {terms v} {
    dict with terms {}
    set forward_vt [expr {$nf * $vt}]

    # forward transport current
    set itzf [offset [expr {-$is}] [scale $is [exponential [scale [expr {1.0 / $forward_vt}] $v]]]]

    # normalised base charge q1 from both depletion charges
    set qdbc [lindex [depletion [constant $vbc] $pc $mc $fc $ajc] 0]
    set q1 [offset [expr {1.0 + $qdbc / $vef}] [scale [expr {1.0 / $ver}] [depletion $v $pe $me $fc $aje]]]

    # high injection with the knee current ikf
    set q2 [scale [expr {1.0 / $ikf}] $itzf]
    set root [power [add [power $q1 [expr {1.0 / $nkf}]] [scale 4.0 $q2]] $nkf]
    set qb [scale 0.5 [add $q1 $root]]

    return [list $itzf $qb]
}

# collector current series at a B-E voltage series
proc ::pointbias::taylor::collector {terms v} {
    lassign [transport $terms $v] itzf qb
    return [divide $itzf $qb]
}

# base current series at a B-E voltage series
proc ::pointbias::taylor::base {terms v} {
    dict with terms {}
    set ideal [scale $ibei [offset -1.0 [exponential [scale [expr {1.0 / ($nei * $vt)}] $v]]]]
    set nonideal [scale $iben [offset -1.0 [exponential [scale [expr {1.0 / ($nen * $vt)}] $v]]]]
    return [add $ideal $nonideal]
}

# B-E charge series, depletion and diffusion
#
# The diffusion charge is tff Itzf / qb with the transit time's XTF term.
# cbeo, the overlap capacitance outside the intrinsic junction, is added as
# a linear term.
proc ::pointbias::taylor::charge {terms v} {
    dict with terms {}
    set depletion_charge [scale $cje [depletion $v $pe $me $fc $aje]]

    # transit time with its current dependence
    lassign [transport $terms $v] itzf qb
    set ratio [divide $itzf [offset $itf $itzf]]
    set factor [expr {$xtf * exp($vbc / (1.44 * $vtf))}]
    set tff [scale $tf [offset 1.0 [scale $factor [multiply $ratio $ratio]]]]
    set diffusion [divide [multiply $tff $itzf] $qb]

    set overlap [scale $cbeo $v]
    return [add [add $depletion_charge $diffusion] $overlap]
}

# Taylor terms of one device at its bias point
#
# Returns i1 (gm), i2 and i3 of the collector current in A/V^k, so that
# ic = I1 + I2 + I3 with Ik = ik vbe^k; the B-E capacitance
# C(vbe) = c0 + c1 vbe + c2 vbe^2 of the depletion charge alone and of the
# whole charge; and gpi, the small-signal base conductance.
proc ::pointbias::taylor::terms {terms} {
    set v [variable_series [dict get $terms vbe]]

    # collector current
    lassign [collector $terms $v] ic i1 i2 i3

    # base current
    lassign [base $terms $v] ib gpi

    # capacitances from the charge, C = dQ/dV
    set depletion_charge [scale [dict get $terms cje] [depletion $v [dict get $terms pe] \
        [dict get $terms me] [dict get $terms fc] [dict get $terms aje]]]
    lassign $depletion_charge -> q1 q2 q3
    set cdep [list $q1 [expr {2.0 * $q2}] [expr {3.0 * $q3}]]
    lassign [charge $terms $v] -> q1 q2 q3
    set cbe [list $q1 [expr {2.0 * $q2}] [expr {3.0 * $q3}]]

    return [dict create ic $ic ib $ib gm $i1 i1 $i1 i2 $i2 i3 $i3 gpi $gpi \
        cdep0 [lindex $cdep 0] cdep1 [lindex $cdep 1] cdep2 [lindex $cdep 2] \
        cbe0 [lindex $cbe 0] cbe1 [lindex $cbe 1] cbe2 [lindex $cbe 2]]
}
