# Small-signal figure tests
#
# The inputs tests/cases/ac_*.txt are written by tests/cases/ac_cases.tcl,
# which this file sources for the values of its two-ports. The pads of
# tests/cases/ac_pad*.spice run through bench/ac.sp in ngspice.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::emit
package require pointbias::ac
source [file join $here cases ac_cases.tcl]

set folder [file join $root build test ac]
file mkdir $folder

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "ac: $message"
    flush stdout
}

# read a file whole
proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# run the command and return its exit status, stdout and stderr lines
proc command {name arguments} {
    set script [file join $::root lib pointbias ac.tcl]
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

# show the cases folder as CASES in lines
proc masked {lines} {
    string map [list [file join $::here cases]/ CASES/] $lines
}

# the figures of a command run as a dict of printed values
# A run that fails or prints no figure raises its stderr.
proc figures {name wide band {label {}}} {
    lassign [command $name [list $wide $band]] status lines errors
    set result [dict create]
    foreach line [figure_lines $lines] {
        regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value
        dict set result $figure $value
    }
    if {$status != 0 || [dict size $result] == 0} {
        error "ac.tcl on $name exited $status: [masked $errors]"
    }
    if {$label eq {}} {
        set label $name
    }
    progress "$label: [join [lmap {figure value} $result {list $figure $value}] {, }]"
    return $result
}

# the figures of two committed cases
proc measure {wide band} {
    figures ${wide}_$band [case $wide.txt] [case $band.txt] "$wide.txt and $band.txt"
}

# some figures of a result, in order
proc pick {result names} {
    lmap name $names {dict get $result $name}
}

# check a value against a target within a tolerance
proc near {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# Edwards-Sinsky mu of a two-port with real parameters
# mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), with
# Delta = S11 S22 - S12 S21, as pointbias::stability::mu takes it.
proc real_mu {s11 s12 s21 s22} {
    set delta [expr {$s11 * $s22 - $s12 * $s21}]
    return [expr {(1.0 - $s11 ** 2) / (abs($s22 - $delta * $s11) + abs($s12 * $s21))}]
}

# run bench/ac.sp with a subcircuit in place of the driver
# The deck adds the supply voltage and the temperature, which the bench
# leaves to its corner.
proc bench_run {name subcircuit} {
    set bench [file join $::root bench ac.sp]
    set text [slurp $bench]
    foreach pattern {{^xdut vcc 0 inp inn outp outn ibias driver$} {^\.control$} {^\.endc$}} {
        if {[regexp -all -line $pattern $text] != 1} {
            error "$bench: expected one line matching $pattern"
        }
    }
    set deck [string map [list "\n.control\n" "\n.param vdd=2.5\n.temp 16.85\n.include driver.spice\n\n.control\n"] \
        $text]
    set run [file join $::folder $name]
    set printed [::pointbias::spice::run $run $deck [dict create driver.spice [slurp [case $subcircuit]]]]
    progress "$name: ngspice wrote [dict get $printed wide_points] wide and [dict get $printed band_points] band points"
    figures $name [file join $run ac_wide.txt] [file join $run ac_band.txt]
}

test cases-current {the generator writes the committed ac cases byte for byte, and no others} -body {
    set written [file join $folder cases]
    file delete -force $written
    file mkdir $written
    exec [info nameofexecutable] [case ac_cases.tcl] $written
    set names [lsort [lsearch -all -inline -glob [dict keys [::ac_cases::cases]] ac_*]]
    set changed {}
    foreach name $names {
        if {[slurp [case $name]] ne [slurp [file join $written $name]]} {
            lappend changed $name
        }
    }
    set committed [lsort [lmap path [glob -directory [case {}] ac_*.txt] {file tail $path}]]
    list $changed [expr {$committed eq $names}]
} -result {{} 1}

test pad-pins {both pads have the driver's pins in order} -body {
    set pins [dict keys $::pointbias::emit::bench_nets]
    lmap name {ac_pad.spice ac_pad_reversed.spice} {
        expr {[::pointbias::spice::subckt_ports [case $name] driver {POINTBIAS TEST}] eq $pins}
    }
} -result {1 1}

# the pad through the ac bench
# The 100 ohm ports lie across each pair, so the pad is a two-port of 30 +
# 30 = 60 ohm in series and 300 ohm in shunt at its output.
# Zin = 60 + 300 || 100 = 135 ohm, so S11 = 35/235 = 7/47, -16.5400 dB.
# Zout = 300 || 160 = 104.348 ohm, so S22 = 4.348/204.348 = 1/47, -33.4420 dB.
# From a 1 V source, V1 = 135/235 and V2 = V1 75/135 = 75/235, so
# S21 = 2 V2 = 30/47 = 0.638298, -3.8995 dB, and S12 = S21 by reciprocity.
# Delta = (7 - 900)/2209 = -893/2209, |S22 - Delta S11| = 180/2209 and
# |S12 S21| = 900/2209, so mu = (2160/2209) / (1080/2209) = 2.
# The pad has no reactance, so every point ties and the lower frequency wins.
test pad {the pad through the ac bench has the hand S-parameters and mu} -body {
    set result [bench_run pad ac_pad.spice]
    set hand [list [expr {20 * log10(30 / 47.0)}] [expr {20 * log10(7 / 47.0)}] \
        [expr {20 * log10(1 / 47.0)}] [real_mu [expr {7 / 47.0}] [expr {30 / 47.0}] [expr {30 / 47.0}] [expr {1 / 47.0}]]]
    progress [format "pad by hand: gain %.4f dB, S11 %.4f dB, S22 %.4f dB, mu %.5f" {*}$hand]
    set near {}
    foreach value [pick $result {gain_db s11_db s22_db mu_min}] target $hand tolerance {0.001 0.001 0.001 1e-4} {
        lappend near [near $value $target $tolerance]
    }
    list $near [pick $result {s11_ghz mu_min_ghz}]
} -result {{1 1 1 1} {1.5000 0.1000}}

# The pad turned round has 300 ohm across its input, so S11 and S22 swap.
# S11 = 1/47 and S22 = 7/47, and S21 = S12 = 30/47 as before.
# |S22 - Delta S11| = (7 2209 + 893)/(2209 47) = 348/2209, so
# mu = (2208/2209) / (1248/2209) = 1.769231.
test pad-reversed {the reversed pad swaps S11 and S22 and has its own mu} -body {
    set result [bench_run pad_reversed ac_pad_reversed.spice]
    set hand [list [expr {20 * log10(30 / 47.0)}] [expr {20 * log10(1 / 47.0)}] \
        [expr {20 * log10(7 / 47.0)}] [real_mu [expr {1 / 47.0}] [expr {30 / 47.0}] [expr {30 / 47.0}] [expr {7 / 47.0}]]]
    progress [format "reversed pad by hand: gain %.4f dB, S11 %.4f dB, S22 %.4f dB, mu %.5f" {*}$hand]
    set near {}
    foreach value [pick $result {gain_db s11_db s22_db mu_min}] target $hand tolerance {0.001 0.001 0.001 1e-4} {
        lappend near [near $value $target $tolerance]
    }
    list [format %.6f [lindex $hand 3]] $near
} -result {1.769231 {1 1 1 1}}

# the plain buffer
# S21 = 0.5 is -6.0206 dB, S11 = 0.1 is -20 dB and S22 = 0.2 is -13.9794 dB.
# Delta = 0.02 - 0.025 = -0.005, |0.2 + 0.0005| + 0.025 = 0.2255, so
# mu = 0.99 / 0.2255 = 4.39024 at every point, and the lower frequency wins.
test plain {the plain sweeps print the hand figures} -body {
    lassign [command plain [list [case ac_wide.txt] [case ac_band.txt]]] status lines errors
    progress "plain: exit $status, [join [figure_lines $lines] {, }]"
    list [format %.5f [real_mu 0.1 0.05 0.5 0.2]] $status [figure_lines $lines] $errors
} -result {4.39024 0 {{gain_db = -6.0206} {s11_db = -20.0000} {s11_ghz = 1.5000} {s22_db = -13.9794} {mu_min = 4.39024} {mu_min_ghz = 0.1000}} {}}

# the worst S11 in both orders, tied and outside the band
# S11 = 0.3 is -10.4576 dB and S11 = 0.2 is -13.9794 dB.
test s11-first {the worst S11 on the first band point is picked with its frequency} -body {
    pick [measure ac_wide ac_s11_first] {s11_db s11_ghz}
} -result {-10.4576 1.5000}

test s11-last {the worst S11 on the last band point is picked with its frequency} -body {
    pick [measure ac_wide ac_s11_last] {s11_db s11_ghz}
} -result {-10.4576 3.0000}

test s11-tie {of two equal worst S11 the lower frequency is picked} -body {
    pick [measure ac_wide ac_s11_tie] {s11_db s11_ghz}
} -result {-10.4576 2.4000}

# S11 = 0.5 at 1.499 and 3.001 GHz lies outside the band and is left out,
# though its mu of 0.75 / 0.1875 = 4 still counts as it lies within 20 GHz.
test s11-outside {a worse S11 just outside 1.5 to 3 GHz is left out} -body {
    set result [measure ac_wide ac_s11_outside]
    list [pick $result {s11_db s11_ghz mu_min mu_min_ghz}] [format %.5f [real_mu 0.5 0.05 0.5 0.2]]
} -result {{-13.9794 2.4000 4.00000 1.4990} 4.00000}

# the least mu in both orders and outside the range
# S21 = 4 gives Delta = -0.18 and mu = 0.99 / (0.218 + 0.2) = 2.36842.
# S21 = 2 gives Delta = -0.08 and mu = 0.99 / (0.208 + 0.1) = 3.21429.
# S21 = 8 gives Delta = -0.38 and mu = 0.99 / (0.238 + 0.4) = 1.55172.
test mu-hand {the hand values of mu for S21 of 4, 2 and 8} -body {
    lmap gain {4 2 8} {format %.5f [real_mu 0.1 0.05 $gain 0.2]}
} -result {2.36842 3.21429 1.55172}

test mu-first {the least mu on the first wide point is picked with its frequency} -body {
    pick [measure ac_mu_first ac_band] {mu_min mu_min_ghz}
} -result {2.36842 0.1000}

test mu-last {the least mu on the last wide point within 20 GHz is picked with its frequency} -body {
    pick [measure ac_mu_last ac_band] {mu_min mu_min_ghz}
} -result {2.36842 20.0000}

# mu of 1.55172 at 99.9 MHz, 20.01 GHz and 20.9 GHz lies outside the range.
test mu-outside {a smaller mu just below 0.1 GHz and above 20 GHz is left out} -body {
    pick [measure ac_mu_outside ac_band] {mu_min mu_min_ghz}
} -result {2.36842 10.0000}

# The human line of the least mu must name the same frequency as the
# mu_min_ghz figure. In ac_mu_outside.txt the least mu within the range,
# 2.36842, lies at 10 GHz, so the line reads 'least mu 2.36842 at 10.0000 GHz'.
test mu-human-line {the 'least mu' line gives the frequency of mu_min_ghz} -body {
    lassign [command mu_human_line [list [case ac_mu_outside.txt] [case ac_band.txt]]] status lines errors
    set human [lsearch -all -inline -regexp $lines {^least mu }]
    progress "mu human line: exit $status, [join $human {; }]"
    set figures [dict create]
    foreach line [figure_lines $lines] {
        regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value
        dict set figures $figure $value
    }
    set mu {}
    set ghz {}
    set parsed [regexp {^least mu (\S+) at (\S+) GHz$} [lindex $human 0] -> mu ghz]
    list $status $errors [llength $human] $parsed $mu $ghz [dict get $figures mu_min_ghz] \
        [expr {$ghz == [dict get $figures mu_min_ghz]}] [expr {$mu == [dict get $figures mu_min]}]
} -result {0 {} 1 1 2.36842 10.0000 10.0000 1 1}

# the active two-port at 2.4 GHz
# S21 = 2+1j is 20 log10 sqrt(5) = 6.9897 dB, S22 = 0.5-0.2j is
# 10 log10 0.29 = -5.3760 dB and S11 = 0.3+0.4j is 20 log10 0.5 = -6.0206 dB.
# Its mu of 0.698187 is worked in tests/stability.test and lies below the
# plain 4.39024 of every other point.
test active {the active two-port in the band sets every figure at 2.4 GHz} -body {
    set hand [expr {0.75 / (sqrt(0.393125) + sqrt(0.2))}]
    set result [measure ac_wide ac_active]
    list [format %.6f $hand] [pick $result {gain_db s11_db s11_ghz s22_db mu_min mu_min_ghz}]
} -result {0.698187 {6.9897 -6.0206 2.4000 -5.3760 0.69819 2.4000}}

# S21 of 3.1623 is 10.00006 dB and 3.1622 is 9.99979 dB.
test gain-10db {S21 just above and just below 10 dB print on their side} -body {
    set result {}
    foreach name {ac_gain_above ac_gain_below} gain {3.1623 3.1622} {
        set printed [dict get [measure ac_wide $name] gain_db]
        lappend result [format %.5f [expr {20 * log10($gain)}]] $printed [expr {$printed >= 10.0}]
    }
    set result
} -result {10.00006 10.0001 1 9.99979 9.9998 0}

# missing and garbled inputs
# Each bad pair is refused with one stderr line that names the file at
# fault, and no figure line.
foreach {name wide band message} {
    absent_wide ac_absent ac_band {error: CASES/ac_absent.txt: S-parameter file not found}
    absent_band ac_wide ac_absent {error: CASES/ac_absent.txt: S-parameter file not found}
    empty_wide ac_empty ac_band {error: CASES/ac_empty.txt: the file is empty}
    empty_band ac_wide ac_empty {error: CASES/ac_empty.txt: the file is empty}
    garbled_wide ac_garbled ac_band {error: CASES/ac_garbled.txt line 3: the real part of S_2_1 is '5.0000000O0000e-01', not a number}
    garbled_band ac_wide ac_garbled {error: CASES/ac_garbled.txt line 3: the real part of S_2_1 is '5.0000000O0000e-01', not a number}
    short_row ac_wide ac_short_row {error: CASES/ac_short_row.txt line 3: expected 9 numbers, got 8}
    no_centre ac_wide ac_no_centre {error: CASES/ac_wide.txt and CASES/ac_no_centre.txt: the band sweep has no point at 2.4 GHz}
    wide_short ac_wide_short ac_band {error: CASES/ac_wide_short.txt and CASES/ac_band.txt: the wide sweep runs from 0.1 to 19.9526231 GHz and does not cover 0.1 to 20 GHz}
    wide_late ac_wide_late ac_band {error: CASES/ac_wide_late.txt and CASES/ac_band.txt: the wide sweep runs from 0.1001 to 20.9 GHz and does not cover 0.1 to 20 GHz}
    band_late ac_wide ac_band_late {error: CASES/ac_wide.txt and CASES/ac_band_late.txt: the band sweep runs from 1.501 to 3 GHz and does not cover 1.5 to 3 GHz}
    band_short ac_wide ac_band_short {error: CASES/ac_wide.txt and CASES/ac_band_short.txt: the band sweep runs from 1.5 to 2.999 GHz and does not cover 1.5 to 3 GHz}
    swapped ac_band ac_wide {error: CASES/ac_band.txt and CASES/ac_wide.txt: the wide sweep runs from 1.5 to 3 GHz and does not cover 0.1 to 20 GHz}
    four_ports_wide ac_four_ports ac_band {error: CASES/ac_four_ports.txt: expected a two-port file, got 4 ports}
    four_ports_band ac_wide ac_four_ports {error: CASES/ac_four_ports.txt: expected a two-port file, got 4 ports}
    zero_gain ac_wide ac_zero_gain {error: CASES/ac_wide.txt and CASES/ac_zero_gain.txt: S21 is zero at 2.4 GHz, so it has no value in dB}
} {
    test bad-$name "the command refuses $wide.txt with $band.txt" -body {
        lassign [command $name [list [case $wide.txt] [case $band.txt]]] status lines errors
        progress "$name: exit $status, [masked $errors]"
        list $status [figure_lines $lines] [masked $errors]
    } -result [list 1 {} [list $message]]
}

test bad-usage {the command without two file names prints its usage and exits 1} -body {
    set usage {usage: tclsh ac.tcl WIDE_SWEEP_FILE BAND_SWEEP_FILE}
    set wrong {}
    foreach arguments [list {} [list [case ac_wide.txt]] \
            [list [case ac_wide.txt] [case ac_band.txt] [case ac_band.txt]] \
            [list -wide [case ac_band.txt]]] {
        set outcome [command usage $arguments]
        if {$outcome ne [list 1 {} [list $usage]]} {
            lappend wrong $arguments $outcome
        }
    }
    set wrong
} -result {}

cleanupTests
