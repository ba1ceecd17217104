# Noise figure tests
#
# The inputs tests/cases/noise_*.txt are written by
# tests/cases/ac_cases.tcl. The attenuator of
# tests/cases/noise_attenuator.spice runs through bench/noise.sp in ngspice.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::emit
package require pointbias::noise
source [file join $here cases ac_cases.tcl]

set folder [file join $root build test noise]
file mkdir $folder

# the source's own density by hand, sqrt(4 k 290 K 100 ohm) in V/sqrt(Hz)
set source_density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 100.0)}]

proc case {name} {
    return [file join $::here cases $name]
}

proc progress {message} {
    puts "noise: $message"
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
    set script [file join $::root lib pointbias noise.tcl]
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

# run the command on a file and keep its status, figure lines and stderr
proc run {name path} {
    lassign [command $name [list $path]] status lines errors
    progress "$name: exit $status, [join [concat [figure_lines $lines] [masked $errors]] {, }]"
    return [list $status [figure_lines $lines] [masked $errors]]
}

# the noise figure of a density at 2.4 GHz, at 4 decimals
proc figure {density} {
    format %.4f [dict get [::pointbias::noise::measure [list [list 2.4e9 $density]]] nf_db]
}

test cases-current {the generator writes the committed noise cases byte for byte, and no others} -body {
    set written [file join $folder cases]
    file delete -force $written
    file mkdir $written
    exec [info nameofexecutable] [case ac_cases.tcl] $written
    set names [lsort [lsearch -all -inline -glob [dict keys [::ac_cases::cases]] noise_*]]
    set changed {}
    foreach name $names {
        if {[slurp [case $name]] ne [slurp [file join $written $name]]} {
            lappend changed $name
        }
    }
    set committed [lsort [lmap path [glob -directory [case {}] noise_*.txt] {file tail $path}]]
    list $changed [expr {$committed eq $names}]
} -result {{} 1}

test attenuator-pins {the attenuator has the driver's pins in order} -body {
    expr {[::pointbias::spice::subckt_ports [case noise_attenuator.spice] driver {POINTBIAS TEST}]
        eq [dict keys $::pointbias::emit::bench_nets]}
} -result 1

# the matched attenuator through the noise bench
# A matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / T0,
# so at .temp 16.85, which is 290 K, its F is its loss of 4, 6.0206 dB.
# Then vn^2 = 3 * 4 k 290 K 100 ohm, and vn = 2.19196 nV/sqrt(Hz).
# From the bench's 1 V source the 100 ohm source resistor halves the
# voltage at the pad and the pad halves it again, so onoise / inoise = 1/4.
test attenuator {the attenuator through the noise bench has a noise figure equal to its loss} -body {
    set bench [file join $root bench noise.sp]
    set text [slurp $bench]
    foreach pattern {{^xdut vcc 0 inp inn outp outn ibias driver$} {^\.control$} {^\.endc$}} {
        if {[regexp -all -line $pattern $text] != 1} {
            error "$bench: expected one line matching $pattern"
        }
    }

    # add the supply, the temperature and the pad
    set deck [string map [list "\n.control\n" "\n.param vdd=2.5\n.temp 16.85\n.include driver.spice\n\n.control\n"] \
        $text]
    set run [file join $folder attenuator]
    set printed [::pointbias::spice::run $run $deck \
        [dict create driver.spice [slurp [case noise_attenuator.spice]]]]
    progress "attenuator: ngspice wrote [dict get $printed noise_points] noise point"

    # read the densities and the figure
    set lines [split [string trim [slurp [file join $run noise_spectrum.txt]]] \n]
    lassign [regexp -all -inline {\S+} [lindex $lines 1]] -> inoise onoise
    set hand [expr {sqrt(3.0) * $source_density}]
    progress [format "attenuator: inoise %.5f nV/sqrt(Hz) against %.5f by hand, onoise / inoise %.5f" \
        [expr {$inoise * 1e9}] [expr {$hand * 1e9}] [expr {$onoise / $inoise}]]
    lassign [run attenuator [file join $run noise_spectrum.txt]] status figures errors
    regexp {^nf_db = (\S+)$} [lindex $figures 0] -> nf_db
    list [format %.4f [expr {20 * log10(2.0)}]] $status [llength $figures] \
        [expr {abs($nf_db - 20 * log10(2.0)) <= 0.01}] [expr {abs($onoise / $inoise - 0.25) <= 1e-5}] $errors
} -result {6.0206 0 1 1 1 {}}

# the noise figure by hand
# A density equal to the source's own, 1.2655 nV/sqrt(Hz), doubles the
# noise power, F = 2, and none leaves F = 1. Twice the source's density
# gives F = 1 + 4 = 5, 6.9897 dB, where a density taken as a power would
# give 3.0103 dB twice over.
test source-density {the source's own density gives 3.0103 dB and none 0 dB} -body {
    set source [dict get [::pointbias::noise::measure [list [list 2.4e9 $source_density]]] source_vn]
    list [format %.4f [expr {$source_density * 1e9}]] [expr {abs($source / $source_density - 1) < 1e-12}] \
        [figure $source_density] [figure 0.0] [figure [expr {2.0 * $source_density}]]
} -result {1.2655 1 3.0103 0.0000 6.9897}

test command-source {the command prints 3.0103 dB for the source's own density and 0 dB for none} -body {
    list [run source [case noise_source.txt]] [run zero [case noise_zero.txt]]
} -result {{0 {{nf_db = 3.0103}} {}} {0 {{nf_db = 0.0000}} {}}}

# The sweep holds no noise at 2.3 GHz and 10 nV/sqrt(Hz) at 2.5 GHz.
test sweep {of three points the one at 2.4 GHz is taken} -body {
    run sweep [case noise_sweep.txt]
} -result {0 {{nf_db = 6.9897}} {}}

# onoise_spectrum of 10 nV/sqrt(Hz) stands before inoise_spectrum.
test columns {the input noise is found by its name after the output noise} -body {
    run columns [case noise_columns.txt]
} -result {0 {{nf_db = 3.0103}} {}}

# 2.4000012 GHz lies 5e-7 from the centre, within its tolerance of 1e-6.
test near-centre {a point just inside the tolerance stands for 2.4 GHz} -body {
    run near_centre [case noise_near_centre.txt]
} -result {0 {{nf_db = 3.0103}} {}}

# missing and garbled inputs
# Each bad file is refused with one stderr line that names it, and no
# figure line.
foreach {name message} {
    absent {error: CASES/noise_absent.txt: noise file not found}
    empty {error: CASES/noise_empty.txt: the file is empty}
    no_inoise {error: CASES/noise_no_inoise.txt line 1: expected the header 'frequency inoise_spectrum ...', got 'frequency onoise_spectrum'}
    garbled {error: CASES/noise_garbled.txt line 2: inoise_spectrum is '1.265524729114e-O9', not a number}
    negative {error: CASES/noise_negative.txt line 2: inoise_spectrum -1.265524729114e-09 is negative}
    off_centre {error: CASES/noise_off_centre.txt: no point at 2.4000 GHz}
    falling {error: CASES/noise_falling.txt line 3: frequency 2.400000000000e+09 Hz does not rise}
} {
    test bad-$name "the command refuses noise_$name.txt" -body {
        run $name [case noise_$name.txt]
    } -result [list 1 {} [list $message]]
}

test bad-usage {the command without one file name prints its usage and exits 1} -body {
    set usage {usage: tclsh noise.tcl NOISE_FILE}
    set wrong {}
    foreach arguments [list {} [list [case noise_source.txt] [case noise_zero.txt]] \
            [list -file]] {
        set outcome [command usage $arguments]
        if {$outcome ne [list 1 {} [list $usage]]} {
            lappend wrong $arguments $outcome
        }
    }
    set wrong
} -result {}

cleanupTests
