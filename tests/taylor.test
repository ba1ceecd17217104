# Taylor term tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::card
package require pointbias::gp
package require pointbias::taylor
package require pointbias::spice

set folder [file join $root build test taylor]

proc progress {message} {
    puts "taylor: $message"
    flush stdout
}

# compare two numbers within a relative tolerance
proc near {value target tolerance} {
    if {$target == 0.0} {
        return [expr {abs($value) <= $tolerance}]
    }
    return [expr {abs($value / $target - 1.0) <= $tolerance}]
}

# compare two series term by term
proc near_series {series targets tolerance} {
    foreach value $series target $targets {
        if {![near $value $target $tolerance]} {
            return [list $series $targets]
        }
    }
    return ok
}

# series arithmetic against closed forms
test series-exponential {exp(2 + d) has the terms e^2 / k!} -body {
    set series [::pointbias::taylor::exponential [::pointbias::taylor::variable_series 2.0]]
    set e2 [expr {exp(2.0)}]
    near_series $series [list $e2 $e2 [expr {$e2 / 2}] [expr {$e2 / 6}]] 1e-12
} -result ok

test series-power {(4 + d)^-0.5 has its binomial terms} -body {
    set series [::pointbias::taylor::power [::pointbias::taylor::variable_series 4.0] -0.5]
    near_series $series {0.5 -0.0625 0.01171875 -0.00244140625} 1e-12
} -result ok

test series-logarithm {ln(2 + d) has the terms 1/2, -1/8, 1/24} -body {
    set series [::pointbias::taylor::logarithm [::pointbias::taylor::variable_series 2.0]]
    near_series $series [list [expr {log(2.0)}] 0.5 -0.125 [expr {1.0 / 24}]] 1e-12
} -result ok

test series-divide {1 / (1 - d) is 1 + d + d^2 + d^3} -body {
    set one [::pointbias::taylor::constant 1.0]
    set denominator [::pointbias::taylor::subtract $one [::pointbias::taylor::variable_series 0.0]]
    near_series [::pointbias::taylor::divide $one $denominator] {1 1 1 1} 1e-12
} -result ok

test series-compose {exp of ln(1 + d) is 1 + d} -body {
    set outer [::pointbias::taylor::exponential [::pointbias::taylor::variable_series 0.0]]
    set inner [::pointbias::taylor::logarithm [::pointbias::taylor::offset 1.0 \
        [::pointbias::taylor::variable_series 0.0]]]
    near_series [::pointbias::taylor::compose $outer $inner] {1 1 0 0} 1e-12
} -result ok

test series-revert {the inverse of exp(2 + d) is ln(e^2 + d)} -body {
    set series [::pointbias::taylor::exponential [::pointbias::taylor::variable_series 2.0]]
    set e2 [expr {exp(2.0)}]
    near_series [::pointbias::taylor::revert $series 2.0] \
        [list 2.0 [expr {1.0 / $e2}] [expr {-0.5 / $e2 ** 2}] [expr {1.0 / (3.0 * $e2 ** 3)}]] 1e-12
} -result ok

# The higher terms of the identity are held to 1e-12 over a step of 26 mV.
test series-revert-round-trip {a series of its inverse is the identity} -body {
    set x [::pointbias::taylor::variable_series 3e-4]
    set series [::pointbias::taylor::add [::pointbias::taylor::scale 0.026 \
        [::pointbias::taylor::logarithm [::pointbias::taylor::scale 1e16 $x]]] \
        [::pointbias::taylor::scale 38.0 $x]]
    set inverse [::pointbias::taylor::revert $series 3e-4]
    set identity [::pointbias::taylor::compose $series $inverse]
    list [near [lindex $identity 0] [lindex $series 0] 1e-12] [near [lindex $identity 1] 1.0 1e-12] \
        [expr {abs([lindex $identity 2] * 0.026) < 1e-12}] \
        [expr {abs([lindex $identity 3] * 0.026 ** 2) < 1e-12}]
} -result {1 1 1 1}

test series-revert-flat {a series of zero slope has no inverse} -body {
    ::pointbias::taylor::revert {1.0 0.0 1.0 0.0} 0.0
} -returnCodes error -result {series reversion at a zero slope}

test series-bad-power {a power of a negative value is an error} -body {
    ::pointbias::taylor::power [::pointbias::taylor::variable_series -1.0] 0.5
} -returnCodes error -result {series power of a non-positive value -1.0}

# depletion capacitance against the formula by hand
#
# At 0.3 V with P = 0.92 and M = 0.12, C / CJE = (1 - 0.3/0.92)^-0.12, its
# slope M/P times (1 - V/P)^-(M+1), and its second Taylor term
# M (M + 1) / (2 P^2) times (1 - V/P)^-(M+2). The signs are positive: the
# capacitance rises ever faster towards P.
test depletion-formula {the depletion series at 0.3 V has the hand terms} -body {
    set charge [::pointbias::taylor::depletion [::pointbias::taylor::variable_series 0.3] 0.92 0.12 0.8 -0.5]
    lassign $charge -> q1 q2 q3
    set u [expr {1.0 - 0.3 / 0.92}]
    near_series [list $q1 [expr {2 * $q2}] [expr {3 * $q3}]] [list \
        [expr {pow($u, -0.12)}] \
        [expr {0.12 / 0.92 * pow($u, -1.12)}] \
        [expr {0.12 * 1.12 / (2 * 0.92 * 0.92) * pow($u, -2.12)}]] 1e-12
} -result ok

test depletion-linearised {above FC P the capacitance is linear in V} -body {
    set charge [::pointbias::taylor::depletion [::pointbias::taylor::variable_series 0.8] 0.92 0.12 0.8 -0.5]
    lassign $charge -> q1 q2 q3
    set limit [expr {pow(0.2, -1.12)}]
    near_series [list $q1 [expr {2 * $q2}] [expr {3 * $q3}]] [list \
        [expr {$limit * (1.0 - 0.8 * 1.12 + 0.12 * 0.8 / 0.92)}] \
        [expr {$limit * 0.12 / 0.92}] 0.0] 1e-12
} -result ok

test depletion-smoothed {a positive smoothing factor is refused} -body {
    ::pointbias::taylor::depletion [::pointbias::taylor::variable_series 0.3] 0.92 0.12 0.8 0.5
} -returnCodes error -match glob -result {*aj = 0.5 > 0*}

test depletion-range {a grading coefficient of 1 is refused} -body {
    ::pointbias::taylor::depletion [::pointbias::taylor::variable_series 0.3] 0.92 1.0 0.8 -0.5
} -returnCodes error -match glob -result {depletion terms out of range*}

# pure exponential against equations 6.2 to 6.4
#
# With IKF and VER out of the way, i2 = gm / (2 NF VT) and
# i3 = gm / (6 (NF VT)^2), as in Linearity of Power AlGaAs/GaAs HBTs,
# section 6.2.
test exponential-terms {a pure exponential gives the Taylor terms of section 6.2} -body {
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 27]
    dict set card ikf 1e9
    dict set card ver 1e9
    dict set card vef 1e9
    set mapped [::pointbias::gp::map $card 1e-3 1.0]
    set terms [::pointbias::taylor::terms [dict get $mapped terms]]
    set nvt [expr {[dict get $mapped gp nf] * [dict get $mapped bias vt]}]
    set gm [dict get $terms gm]
    near_series [list $gm [dict get $terms i2] [dict get $terms i3]] \
        [list [expr {1e-3 / $nvt}] [expr {$gm / (2 * $nvt)}] [expr {$gm / (6 * $nvt * $nvt)}]] 1e-6
} -result ok

# ngspice sweep of the kit device
#
# The sweep steps the external base voltage and reads the internal vbe and
# vbc, the collector current, gm and Cbe of the kit's npn13G2 at each op.
# Self-heating is off, so the device sits at 27 C as the tool assumes.
proc sweep {name start step count {vce 1.0}} {
    set lines [list "npn13G2 capacitance sweep" ".lib cornerHBT.lib hbt_typ" \
        "xq c b 0 0 npn13G2 Nx=8 selft=0" "vc c 0 $vce" "vb b 0 $start" \
        ".control" "set numdgt=12"]
    for {set k 0} {$k < $count} {incr k} {
        set vb [format %.6f [expr {$start + $k * $step}]]
        lappend lines "alter vb dc = $vb" "op" \
            "let vbe_$k = @q.xq.qnpn13g2\[vbe\]" \
            "let vbc_$k = @q.xq.qnpn13g2\[vbc\]" \
            "let cbe_$k = @q.xq.qnpn13g2\[cbe\]" \
            "let gm_$k = @q.xq.qnpn13g2\[gm\]" \
            "let ic_$k = -vc#branch" \
            "print vbe_$k vbc_$k cbe_$k gm_$k ic_$k"
    }
    lappend lines ".endc" ".end"
    set figures [::pointbias::spice::run [file join $::folder $name] [join $lines \n]]

    set points {}
    for {set k 0} {$k < $count} {incr k} {
        set point {}
        foreach quantity {vbe vbc cbe gm ic} {
            if {![dict exists $figures ${quantity}_$k]} {
                error "sweep $name: ${quantity}_$k missing from the run"
            }
            dict set point $quantity [dict get $figures ${quantity}_$k]
        }
        lappend points $point
    }
    return $points
}

# fit y = a + b x + c x^2 about x0 by least squares
#
# The fit gives the Taylor terms of the sampled quantity directly.
proc fit {points x0 quantity} {
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    foreach point $points {
        set x [expr {[dict get $point vbe] - $x0}]
        set y [dict get $point $quantity]
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + pow($x, $k)}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $y * pow($x, $k)}]
        }
    }

    # solve the normal equations by Cramer's rule
    lassign $sums s0 s1 s2 s3 s4
    set matrix [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    set det [determinant $matrix]
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        for {set row 0} {$row < 3} {incr row} {
            lset replaced $row $column [lindex $moments $row]
        }
        lappend result [expr {[determinant $replaced] / $det}]
    }
    return $result
}

proc determinant {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# the tool's terms at an internal bias read from the sweep
proc tool_terms {point} {
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 27 -selft 0]
    set terms [::pointbias::gp::temperature $card]
    dict set terms vbe [dict get $point vbe]
    dict set terms vbc [dict get $point vbc]
    return [::pointbias::taylor::terms $terms]
}

# middle point of a sweep and its neighbours
proc centre {points} {
    set middle [lindex $points [expr {[llength $points] / 2}]]
    return $middle
}

test cbe-depletion {below FC PE the Cbe terms match the kit device within 1, 3 and 10 %} -body {
    progress "sweeping npn13G2 Nx = 8 about vbe = 0.30 V"
    set points [sweep depletion 0.285 0.0025 13]
    set middle [centre $points]
    set x0 [dict get $middle vbe]
    lassign [fit $points $x0 cbe] c0 c1 c2
    set terms [tool_terms $middle]
    set tool [list [dict get $terms cdep0] [dict get $terms cdep1] [dict get $terms cdep2]]
    progress "ngspice at $x0 V: c0 $c0, c1 $c1, c2 $c2"
    progress "tool depletion: $tool"
    list [near $c0 [lindex $tool 0] 0.01] [near $c1 [lindex $tool 1] 0.03] [near $c2 [lindex $tool 2] 0.10]
} -result {1 1 1}

test cbe-forward {above FC PE the whole Cbe and gm terms match the kit device} -body {
    progress "sweeping npn13G2 Nx = 8 about vbe = 0.80 V"
    set points [sweep forward 0.7905 0.0025 13]
    set middle [centre $points]
    set x0 [dict get $middle vbe]
    lassign [fit $points $x0 cbe] c0 c1 c2
    lassign [fit $points $x0 gm] g0 g1 g2
    set terms [tool_terms $middle]

    # ngspice's cbe leaves out the overlap capacitance cbeo
    set cbeo [dict get [::pointbias::card::hbt -nx 8 -corner typ -temp 27] cbeo]
    set tool_c0 [expr {[dict get $terms cbe0] - $cbeo}]
    progress "ngspice at $x0 V: c0 $c0, c1 $c1, c2 $c2, gm $g0, i2 [expr {$g1 / 2}], i3 [expr {$g2 / 3}]"
    progress "tool: c0 $tool_c0, c1 [dict get $terms cbe1], c2 [dict get $terms cbe2],\
        gm [dict get $terms gm], i2 [dict get $terms i2], i3 [dict get $terms i3]"

    # i2 is half of dgm/dV and i3 a third of the gm fit's second term
    list [near $c0 $tool_c0 0.01] [near $c1 [dict get $terms cbe1] 0.03] \
        [near $c2 [dict get $terms cbe2] 0.10] \
        [near $g0 [dict get $terms gm] 0.01] [near [expr {$g1 / 2}] [dict get $terms i2] 0.03] \
        [near [expr {$g2 / 3}] [dict get $terms i3] 0.10]
} -result {1 1 1 1 1 1}

# the transit time's XTF term at a reverse-biased B-C junction
#
# The XTF term falls as exp(VBC / (1.44 VTF)), which is 0.94 at VBC = -1.8 V
# with the card's VTF of 20 V. Leaving that factor out moves the tool's c0
# by 0.2 % and c1 by 1 % at 19 mA, so c0 is held to 0.05 % and c1 to 0.5 %.
# The sweep steps 1 mV, because the quadratic fit's c1 takes 0.6 % of bias
# from the cubic term at the 2.5 mV step of the other sweeps.
test cbe-reverse-collector {at VBC = -1.8 V and 19 mA the Cbe terms match the kit device} -body {
    progress "sweeping npn13G2 Nx = 8 about vbe = 0.89 V at VCE = 3.0 V"
    set points [sweep reverse_collector 0.944 0.001 13 3.0]
    set middle [centre $points]
    set x0 [dict get $middle vbe]
    lassign [fit $points $x0 cbe] c0 c1 c2
    set terms [tool_terms $middle]
    set cbeo [dict get [::pointbias::card::hbt -nx 8 -corner typ -temp 27] cbeo]
    set tool_c0 [expr {[dict get $terms cbe0] - $cbeo}]
    progress "ngspice at $x0 V, vbc [dict get $middle vbc] V, ic [dict get $middle ic] A: c0 $c0, c1 $c1"
    progress "tool: c0 $tool_c0, c1 [dict get $terms cbe1], residuals\
        [format "%+.4f %%, %+.4f %%" [expr {100.0 * ($tool_c0 / $c0 - 1.0)}] \
        [expr {100.0 * ([dict get $terms cbe1] / $c1 - 1.0)}]]"
    list [near $c0 $tool_c0 5e-4] [near $c1 [dict get $terms cbe1] 5e-3]
} -result {1 1}

# bias point against the kit device
test bias-point {the tool's vbe for 4 mA is within 1 mV of an ngspice op} -body {
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 27 -selft 0]
    set figures [::pointbias::spice::run [file join $folder bias] [join {
        "npn13G2 bias" ".lib cornerHBT.lib hbt_typ"
        "xq c b 0 0 npn13G2 Nx=8 selft=0" "vc c 0 1.0" "ib 0 b 5u"
        ".control" "set numdgt=12" "op"
        "let vbe_v = v(b)" "let ic_a = -vc#branch" "print vbe_v ic_a" ".endc" ".end"} \n]]
    set mapped [::pointbias::gp::map $card [dict get $figures ic_a] 1.0]
    set difference [expr {[dict get $mapped bias vbe_external] - [dict get $figures vbe_v]}]
    progress "ngspice vbe [dict get $figures vbe_v] V at ic [dict get $figures ic_a] A, tool off by $difference V"
    expr {abs($difference) < 1e-3}
} -result 1

test bias-hot {at 100 C the tool's vbe for the same current is within 2 mV of ngspice} -body {
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 100 -selft 0]
    set figures [::pointbias::spice::run [file join $folder bias_hot] [join {
        "npn13G2 bias hot" ".lib cornerHBT.lib hbt_typ" ".temp 100"
        "xq c b 0 0 npn13G2 Nx=8 selft=0" "vc c 0 1.0" "ib 0 b 5u"
        ".control" "set numdgt=12" "op"
        "let vbe_v = v(b)" "let ic_a = -vc#branch" "print vbe_v ic_a" ".endc" ".end"} \n]]
    set mapped [::pointbias::gp::map $card [dict get $figures ic_a] 1.0]
    set difference [expr {[dict get $mapped bias vbe_external] - [dict get $figures vbe_v]}]
    progress "ngspice vbe [dict get $figures vbe_v] V at ic [dict get $figures ic_a] A and 100 C, tool off by $difference V"
    expr {abs($difference) < 2e-3}
} -result 1

# bias point near the knee at 100 C
# The kit card leaves XIKF out, so IKF keeps its value at 100 C. Near the
# knee the high-injection term carries enough of VBE that an IKF moved with
# temperature shifts it by 2 mV at 11 mA. The tool agrees with ngspice to
# 0.04 mV there, so 0.2 mV is held.
test bias-hot-knee {at 100 C and 11 mA the tool's vbe is within 0.2 mV of ngspice} -body {
    set card [::pointbias::card::hbt -nx 8 -corner typ -temp 100 -selft 0]
    set figures [::pointbias::spice::run [file join $folder bias_hot_knee] [join {
        "npn13G2 bias hot knee" ".lib cornerHBT.lib hbt_typ" ".temp 100"
        "xq c b 0 0 npn13G2 Nx=8 selft=0" "vc c 0 1.0" "ib 0 b 28u"
        ".control" "set numdgt=12" "op"
        "let vbe_v = v(b)" "let ic_a = -vc#branch" "print vbe_v ic_a" ".endc" ".end"} \n]]
    set mapped [::pointbias::gp::map $card [dict get $figures ic_a] 1.0]
    set difference [expr {[dict get $mapped bias vbe_external] - [dict get $figures vbe_v]}]
    progress "ngspice vbe [dict get $figures vbe_v] V at ic [dict get $figures ic_a] A and 100 C, tool off by $difference V"
    expr {abs($difference) < 0.2e-3}
} -result 1

# gp errors
test bias-negative {a negative collector current is an error} -body {
    ::pointbias::gp::map [::pointbias::card::hbt -nx 8] -1e-3 1.0
} -returnCodes error -result {collector current must be positive, got '-1e-3'}

test bias-garbled {a collector current that is no number is an error} -body {
    ::pointbias::gp::map [::pointbias::card::hbt -nx 8] 11x 1.0
} -returnCodes error -result {collector current must be positive, got '11x'}

test card-missing-term {a card without cje is an error} -body {
    ::pointbias::gp::temperature [dict remove [::pointbias::card::hbt -nx 8] cje]
} -returnCodes error -result {card has no term 'cje'}

cleanupTests
