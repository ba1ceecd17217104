# Stability factor of a two-port

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package provide pointbias::stability 0.1

namespace eval ::pointbias::stability {
    namespace export read_sparameters two_port mu measure report main

    # port count that each mode reads
    variable modes {two-port 2 common 4 differential 4}

    # rows of the table when the sweep is longer
    variable shown 11

    # the two-port of each mode in the table title
    variable titles {
        two-port two-port
        common {common-mode two-port}
        differential {differential two-port}
    }
}

# raise one line of error
proc ::pointbias::stability::Fail {message} {
    error $message {} {POINTBIAS STABILITY}
}

# complex numbers as {real imaginary}
proc ::pointbias::stability::Sum {args} {
    set real 0.0
    set imaginary 0.0
    foreach {sign value} $args {
        set real [expr {$real + $sign * [lindex $value 0]}]
        set imaginary [expr {$imaginary + $sign * [lindex $value 1]}]
    }
    return [list $real $imaginary]
}

proc ::pointbias::stability::Product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pointbias::stability::Conjugate {a} {
    return [list [lindex $a 0] [expr {-[lindex $a 1]}]]
}

proc ::pointbias::stability::Magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# read the S-parameters that wrdata wrote
#
# Returns a dict with ports, the port count of 2 or 4, and rows, one
# {frequency matrix} a frequency in the order of the file. The matrix is a
# list of rows of {real imaginary} pairs, so that S_i_j is
# [lindex $matrix i-1 j-1].
proc ::pointbias::stability::read_sparameters {path} {
    # read the file and find the header
    set code {POINTBIAS STABILITY}
    set lines [::pointbias::spice::lines $path S-parameter $code]
    lassign [::pointbias::spice::header $path $lines $code] number header
    set where "$path line $number"
    set format "frequency S_1_1 S_1_1 S_1_2 S_1_2 ..."
    if {[string tolower [lindex $header 0]] ne "frequency"} {
        Fail "$where: expected the header '$format', got '[join $header]'"
    }

    # Each complex vector takes two columns under one name, real then
    # imaginary. A lone name is a real vector, which no S-parameter is.
    set columns [lrange $header 1 end]
    if {[llength $columns] % 2 != 0} {
        Fail "$where: expected two columns for each complex vector, got [llength $columns] columns after frequency"
    }

    # map each vector to its columns
    set vectors [dict create]
    set ports 0
    foreach {real imaginary} $columns {
        # Compare names without case, as SPICE does.
        if {![string equal -nocase $real $imaginary]} {
            Fail "$where: expected the real and imaginary columns of one vector, got '$real $imaginary'"
        }
        if {![regexp -nocase {^s_([1-4])_([1-4])$} $real -> row column]} {
            Fail "$where: expected a vector S_I_J with I and J from 1 to 4, got '$real'"
        }
        if {[dict exists $vectors $row,$column]} {
            Fail "$where: vector $real is named twice"
        }
        dict set vectors $row,$column [dict size $vectors]
        set ports [expr {max($ports, $row, $column)}]
    }
    if {$ports != 2 && $ports != 4} {
        Fail "$where: the vectors name $ports ports, expected 2 or 4"
    }

    # check that every vector is there
    set missing {}
    for {set row 1} {$row <= $ports} {incr row} {
        for {set column 1} {$column <= $ports} {incr column} {
            if {![dict exists $vectors $row,$column]} {
                lappend missing S_${row}_$column
            }
        }
    }
    if {$missing ne {}} {
        Fail "$where: the $ports-port header lacks [join $missing {, }]"
    }

    # read one row a frequency
    set count [expr {1 + 2 * $ports * $ports}]
    set rows {}
    set last {}
    foreach row [::pointbias::spice::rows $path $lines $number $count $code] {
        lassign $row number fields
        set where "$path line $number"

        # check that the frequency rises
        set frequency [::pointbias::spice::finite $where frequency [lindex $fields 0] $code]
        if {$last ne {} && $frequency <= [lindex $last 0]} {
            lassign $last -> text previous
            Fail "$where: frequency [lindex $fields 0] does not rise above $text of line $previous"
        }
        set last [list $frequency [lindex $fields 0] $number]

        # place each vector in the matrix
        set matrix {}
        for {set row 1} {$row <= $ports} {incr row} {
            set values {}
            for {set column 1} {$column <= $ports} {incr column} {
                set index [expr {1 + 2 * [dict get $vectors $row,$column]}]
                set name S_${row}_$column
                lappend values [list \
                    [::pointbias::spice::finite $where "the real part of $name" [lindex $fields $index] $code] \
                    [::pointbias::spice::finite $where "the imaginary part of $name" [lindex $fields $index+1] \
                        $code]]
            }
            lappend matrix $values
        }
        lappend rows [list $frequency $matrix]
    }
    if {$rows eq {}} {
        Fail "$path: the header has no rows of numbers below it"
    }
    return [dict create ports $ports rows $rows]
}

# one mixed-mode parameter of a four-port
#
# Sign is +1 for the common mode and -1 for the differential mode. The
# first and second are the pairs {1 2} or {3 4} of the parameter's ports.
proc ::pointbias::stability::Mixed {matrix sign first second} {
    lassign $first p n
    lassign $second q m
    set value [Sum \
        1.0 [lindex $matrix $p-1 $q-1] $sign [lindex $matrix $p-1 $m-1] \
        $sign [lindex $matrix $n-1 $q-1] 1.0 [lindex $matrix $n-1 $m-1]]
    return [list [expr {[lindex $value 0] / 2.0}] [expr {[lindex $value 1] / 2.0}]]
}

# the two-port of a mode at each frequency
#
# Data is a dict as read_sparameters returns it. Mode is two-port for a
# two-port file, or common or differential for a four-port file with the
# input pair on ports 1 and 2 and the output pair on ports 3 and 4. Returns
# one {frequency s11 s12 s21 s22} a frequency, each s a {real imaginary}
# pair. The mixed-mode parameters are those of Bockelman and Eisenstadt,
# with a_c = (a1 + a2)/sqrt2 and a_d = (a1 - a2)/sqrt2.
proc ::pointbias::stability::two_port {data mode} {
    variable modes
    if {![dict exists $modes $mode]} {
        Fail "unknown mode '$mode', expected two-port, common or differential"
    }
    set ports [dict get $data ports]
    if {$ports != [dict get $modes $mode]} {
        Fail "mode $mode needs a [dict get $modes $mode]-port file, this file has $ports ports"
    }

    # take the pairs or the file's own matrix
    set sign [expr {$mode eq "differential" ? -1.0 : 1.0}]
    set result {}
    foreach row [dict get $data rows] {
        lassign $row frequency matrix
        if {$mode eq "two-port"} {
            lappend result [list $frequency {*}[concat {*}$matrix]]
            continue
        }
        set parameters [list $frequency]
        foreach {first second} {{1 2} {1 2} {1 2} {3 4} {3 4} {1 2} {3 4} {3 4}} {
            lappend parameters [Mixed $matrix $sign $first $second]
        }
        lappend result $parameters
    }
    return $result
}

# Edwards-Sinsky mu of one two-port
#
# Returns the distance from the centre of the load reflection plane to the
# nearest load that makes the input unstable. Above 1 the two-port is
# unconditionally stable.
proc ::pointbias::stability::mu {s11 s12 s21 s22} {
    # compute the parts
    set feedback [Product $s12 $s21]
    set delta [Sum 1.0 [Product $s11 $s22] -1.0 $feedback]
    set output [Magnitude [Sum 1.0 $s22 -1.0 [Product $delta [Conjugate $s11]]]]
    set numerator [expr {1.0 - [lindex $s11 0] ** 2 - [lindex $s11 1] ** 2}]
    set denominator [expr {$output + [Magnitude $feedback]}]

    # Refuse a zero denominator, where the two-port is matched and one-way
    # and mu is undecided rather than infinite.
    if {$denominator == 0.0} {
        Fail "the denominator |S22 - Delta conj(S11)| + |S12 S21| of mu is zero"
    }

    # Refuse values so large that their squares overflow.
    if {[catch {expr {$numerator / $denominator}} value]
            || !($value > -Inf && $value < Inf)} {
        Fail "mu is not a finite number"
    }
    return $value
}

# mu at each frequency and its least
#
# Parameters are the rows of two_port. Returns a dict with points, one
# {frequency mu} a frequency, the least mu_min, its frequency mu_min_hz and
# its index least in the points. On a tie the lower frequency wins.
proc ::pointbias::stability::measure {parameters} {
    if {[llength $parameters] == 0} {
        Fail "no frequencies to measure"
    }

    # compute mu at each frequency
    set points {}
    foreach row $parameters {
        set frequency [lindex $row 0]
        if {[catch {mu {*}[lrange $row 1 4]} value]} {
            Fail "at [format %.9g [expr {$frequency / 1e9}]] GHz: $value"
        }
        lappend points [list $frequency $value]
    }

    # find the least
    set least 0
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 1] < [lindex $points $least 1]} {
            set least $index
        }
    }
    lassign [lindex $points $least] frequency value
    return [dict create points $points least $least mu_min $value mu_min_hz $frequency]
}

# print the table and the two figures
#
# The sign-off tool judges every 'name = number' line of the log, so only
# the two figure lines take that form. A long sweep is shown at a handful of
# evenly spaced points and its least.
proc ::pointbias::stability::report {result mode} {
    variable shown
    variable titles
    dict with result {}

    # pick the rows
    set count [llength $points]
    set rows [expr {min($count, $shown)}]
    set indices [list 0 $least]
    for {set step 1} {$step < $rows} {incr step} {
        lappend indices [expr {int(round($step * ($count - 1.0) / ($rows - 1)))}]
    }
    set indices [lsort -integer -unique $indices]

    # print the table
    puts "mu of the [dict get $titles $mode] at [llength $indices] of $count frequencies"
    puts [format "%12s %10s" frequency_ghz mu]
    foreach index $indices {
        lassign [lindex $points $index] frequency value
        set mark [expr {$index == $least ? " least" : ""}]
        puts [format "%12.4f %10.5f%s" [expr {$frequency / 1e9}] $value $mark]
    }

    # print the figures
    puts [format "least mu %.5f at %.4f GHz" $mu_min [expr {$mu_min_hz / 1e9}]]
    puts [format "mu_min = %.5f" $mu_min]
    puts [format "mu_min_ghz = %.4f" [expr {$mu_min_hz / 1e9}]]
}

proc ::pointbias::stability::main {arguments} {
    variable modes
    set usage "usage: tclsh stability.tcl --mode two-port|common|differential S_PARAMETER_FILE"
    if {[llength $arguments] != 3 || [lindex $arguments 0] ne "--mode"
            || [string match -* [lindex $arguments 2]]} {
        puts stderr $usage
        return 1
    }
    lassign $arguments -> mode path
    if {![dict exists $modes $mode]} {
        puts stderr "error: unknown mode '$mode', expected two-port, common or differential"
        return 1
    }

    # read, convert and measure
    if {[catch {read_sparameters $path} data]} {
        puts stderr "error: [string map {\n { }} $data]"
        return 1
    }
    if {[catch {measure [two_port $data $mode]} result]} {
        puts stderr "error: $path: [string map {\n { }} $result]"
        return 1
    }
    report $result $mode
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::stability::main $::argv]
}
