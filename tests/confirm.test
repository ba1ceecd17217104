# Whole-core confirmation tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::confirm
package require pointbias::core

set folders [file join $root build test confirm]
set schematic [file join $root build netlist driver_core.spice]
file mkdir $folders

proc progress {message} {
    puts "confirm: $message"
    flush stdout
}

proc case {name} {
    return [file join $::here cases $name]
}

# run a script and print its time
proc timed {label script} {
    set begin [clock milliseconds]
    set result [uplevel 1 $script]
    progress [format "%s took %.1f s" $label [expr {([clock milliseconds] - $begin) / 1000.0}]]
    return $result
}

# print every figure of a result but its table
proc show {label result} {
    dict for {name value} $result {
        if {$name ne "table"} {
            progress "$label: $name = $value"
        }
    }
}

# run the command and keep its status and output
proc command {args} {
    set script [file join $::root lib pointbias confirm.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# the last line of a command's output, which holds its error
proc last_line {output} {
    return [lindex [split $output \n] end]
}

# ---------------------------------------------------------------------------
# options

test options-defaults {the defaults are the bench's own, in SI units} -body {
    set options [::pointbias::confirm::options {}]
    lmap name {hbt res temp current vcas shunt_w shunt_l freq spacing pout settle} {dict get $options $name}
} -result {typ typ 27.0 0.022 1.4 4e-6 5e-7 2400000000.0 40000000.0 -5.0 3e-8}

test options-spice {a value in SPICE notation is read in SI units} -body {
    set options [::pointbias::confirm::options {current 24m freq 2.4g spacing 40meg temp 100}]
    lmap name {current freq spacing temp} {dict get $options $name}
} -result {0.024 2400000000.0 40000000.0 100.0}

test options-unknown {an unknown option fails and names the options} -body {
    ::pointbias::confirm::options {corner typ}
} -returnCodes error -result {unknown option 'corner'; use hbt, res, temp, current, vcas, shunt_w, shunt_l, freq, spacing, pout, settle}

test options-odd {an option without its value fails} -body {
    ::pointbias::confirm::options {temp}
} -returnCodes error -result {options must be pairs of name and value, got 'temp'}

test options-garbled {a garbled current fails} -body {
    ::pointbias::confirm::options {current 22q}
} -returnCodes error -result {option current '22q' is not a number}

test options-corner {a corner outside the kit's sections fails} -body {
    list [catch {::pointbias::confirm::options {hbt fast}} hbt] $hbt \
        [catch {::pointbias::confirm::options {res wcs}}] \
        [catch {::pointbias::confirm::options {res slow}} res] $res
} -result {1 {option hbt 'fast' is not one of typ, bcs, wcs, the hbt_ sections of cornerHBT.lib} 0 1 {option res 'slow' is not one of typ, bcs, wcs, the res_ sections of cornerRES.lib}}

test options-temp-high {125 C passes and 125.1 C fails} -body {
    list [catch {::pointbias::confirm::options {temp 125}}] \
        [catch {::pointbias::confirm::options {temp 125.1}} message] $message
} -result {0 1 {option temp 125.1 C is outside -40 to 125 C, the range stated in sg13g2_hbt_mod.lib}}

test options-temp-low {-40 C passes and -40.1 C fails} -body {
    list [catch {::pointbias::confirm::options {temp -40}}] \
        [catch {::pointbias::confirm::options {temp -40.1}} message] $message
} -result {0 1 {option temp -40.1 C is outside -40 to 125 C, the range stated in sg13g2_hbt_mod.lib}}

test options-current {a current of zero fails} -body {
    ::pointbias::confirm::options {current 0}
} -returnCodes error -result {option current 0 A must be positive}

test options-vcas {VCAS of 2.49 V passes and 2.5 V, the supply, fails} -body {
    list [catch {::pointbias::confirm::options {vcas 2.49}}] \
        [catch {::pointbias::confirm::options {vcas 2.5}} message] $message
} -result {0 1 {option vcas 2.5 V is outside 0 to 2.5 V, the bench's VCC}}

test options-shunt {a shunt of 0.5 um passes and 0.49 um fails, in width and length} -body {
    list [catch {::pointbias::confirm::options {shunt_w 0.5u shunt_l 0.5u}}] \
        [catch {::pointbias::confirm::options {shunt_w 0.49u}} width] \
        [string match {option shunt_w 4.9e-07 m is under 5e-07 m, rppd_minW in */sg13g2_tech.json} $width] \
        [catch {::pointbias::confirm::options {shunt_l 0.49u}} length] \
        [string match {option shunt_l 4.9e-07 m is under 5e-07 m, rppd_minL in */sg13g2_tech.json} $length]
} -result {0 1 1 1 1}

test options-freq {1 MHz passes and 2.4M, which SPICE reads as milli, fails} -body {
    list [catch {::pointbias::confirm::options {freq 1meg spacing 0.5meg}}] \
        [catch {::pointbias::confirm::options {freq 2.4M}} message] $message
} -result {0 1 {option freq 0.0024 Hz is below 1 MHz}}

test options-spacing {a spacing that does not divide the tone a whole number of times fails} -body {
    list [catch {::pointbias::confirm::options {spacing 41meg}} message] $message \
        [catch {::pointbias::confirm::options {spacing 0}} zero] $zero
} -result {1 {option spacing 4.1e+07 Hz must divide freq 2.4e+09 Hz a whole number of times, at least twice, so that one beat period holds whole cycles of both tones} 1 {option spacing 0 Hz must be positive}}

test options-settle {a settling time of 10 ns passes and 9.9 ns, under the window, fails} -body {
    list [catch {::pointbias::confirm::options {settle 10n}}] \
        [catch {::pointbias::confirm::options {settle 9.9n}} message] $message
} -result {0 1 {option settle 9.9e-09 s is under the 1e-08 s window}}

# ---------------------------------------------------------------------------
# netlists and devices

test devices-schematic {every npn13G2 of the schematic core, with its collector and emitter} -body {
    ::pointbias::confirm::devices $schematic
} -result {{XQ2_p OUTP cascode_p} {XQ1_p1 cascode_p emitter_p1} {XQ1_p2 cascode_p emitter_p2} {XQ2_n OUTN cascode_n} {XQ1_n1 cascode_n emitter_n1} {XQ1_n2 cascode_n emitter_n2} {XQdummy_left GND GND} {XQdummy_right GND GND}}

test devices-other {devices of another core, one on a continuation line, none from another cell} -body {
    set devices [::pointbias::confirm::devices [case confirm_devices.spice]]
    list $devices [::pointbias::confirm::Probes [case confirm_devices.spice] $devices]
} -result {{{xq_top OUTP mid} {XQlow mid tail} {XQtail tail GND}} {{xq_top outp xcore.mid} {XQlow xcore.mid xcore.tail} {XQtail xcore.tail 0}}}

test devices-none {a core with no npn13G2 fails} -body {
    ::pointbias::confirm::devices [case core_ideal.spice]
} -returnCodes error -match glob -result {*core_ideal.spice: driver_core holds no npn13G2}

test devices-twice {a device defined twice fails} -body {
    ::pointbias::confirm::devices [case confirm_twice.spice]
} -returnCodes error -match glob -result {*confirm_twice.spice line 4: npn13G2 instance 'XQ1' is defined twice}

test netlist-missing {a missing netlist fails both benches in one line} -body {
    list [catch {::pointbias::confirm::twotone [case confirm_absent.spice] [file join $folders refused]} twotone] \
        [string match {*confirm_absent.spice: netlist not found} $twotone] \
        [catch {::pointbias::confirm::p1db [case confirm_absent.spice] [file join $folders refused]} p1db] \
        [string match {*confirm_absent.spice: netlist not found} $p1db] \
        [llength [split $twotone \n]] [llength [split $p1db \n]] [lindex $::errorCode 1]
} -result {1 1 1 1 1 1 CONFIRM}

test netlist-no-core {a netlist without driver_core fails both benches} -body {
    list [catch {::pointbias::confirm::twotone [case core_no_subckt.spice] [file join $folders refused]} twotone] \
        [string match {*core_no_subckt.spice: no .subckt driver_core} $twotone] \
        [catch {::pointbias::confirm::p1db [case core_no_subckt.spice] [file join $folders refused]} p1db] \
        [string match {*core_no_subckt.spice: no .subckt driver_core} $p1db]
} -result {1 1 1 1}

test bad-option-bench {a bad option fails both benches before any run} -body {
    set folder [file join $folders refused_option]
    file delete -force $folder
    list [catch {::pointbias::confirm::twotone $schematic $folder {temp 130}} twotone] $twotone \
        [catch {::pointbias::confirm::p1db $schematic $folder {pout x}} p1db] $p1db \
        [file exists $folder]
} -result {1 {option temp 130 C is outside -40 to 125 C, the range stated in sg13g2_hbt_mod.lib} 1 {option pout 'x' is not a number} 0}

# ---------------------------------------------------------------------------
# interpolation at 1 dB of compression

# A synthetic curve: 12 dB of gain, compression rising linearly between
# the rows, crossing 1 dB at -5 dBm of drive. There the output is
# -5 + 12 - 1 = 6 dBm and the current 22 + 0.93 * 5 = 26.65 mA.
proc curve {} {
    set rows {}
    foreach {drive compression} {-20 0.0 -10 0.2 -6 0.7 -5.05 0.95 -4.95 1.05 -3 2.0} {
        lappend rows [dict create drive_dbm $drive compression_db $compression \
            pout_dbm [expr {$drive + 12.0 - $compression}] idd_ma [expr {22.0 + 0.93 * ($drive + 10.0)}] \
            vce_least.XQ2_p [expr {0.5 - 0.02 * ($drive + 10.0)}]]
    }
    return $rows
}

# round the figures of a point for comparison
proc rounded {point} {
    set result {}
    foreach name [lsort [dict keys $point]] {
        lappend result $name [format %.6f [dict get $point $name]]
    }
    return $result
}

set curve_point {compression_db 1.000000 drive_dbm -5.000000 idd_ma 26.650000 pout_dbm 6.000000 vce_least.XQ2_p 0.400000}

test interpolate-rising {the synthetic curve's point, rows by rising drive} -body {
    rounded [::pointbias::confirm::interpolate [curve]]
} -result $curve_point

test interpolate-falling {the same point from rows by falling drive} -body {
    rounded [::pointbias::confirm::interpolate [lreverse [curve]]]
} -result $curve_point

test interpolate-first {the first crossing is taken when the curve crosses twice} -body {
    set rows [curve]
    lappend rows [dict create drive_dbm -2.95 compression_db 0.9 pout_dbm 0 idd_ma 0 vce_least.XQ2_p 0] \
        [dict create drive_dbm -2.85 compression_db 1.1 pout_dbm 0 idd_ma 0 vce_least.XQ2_p 0]
    list [rounded [::pointbias::confirm::interpolate $rows]] \
        [rounded [::pointbias::confirm::interpolate [lreverse $rows]]]
} -result [list $curve_point $curve_point]

test interpolate-never {a curve that never compresses by 1 dB fails and names its most, in both orders} -body {
    set rows [lmap row [curve] {dict set row compression_db [expr {[dict get $row compression_db] * 0.45}]}]
    list [catch {::pointbias::confirm::interpolate $rows} rising] $rising \
        [catch {::pointbias::confirm::interpolate [lreverse $rows]} falling] $falling
} -result {1 {the sweep never reaches 1 dB of compression, the most is 0.900 dB at -3.000 dBm of drive} 1 {the sweep never reaches 1 dB of compression, the most is 0.900 dB at -3.000 dBm of drive}}

test interpolate-most-middle {the most compression is named when it is not at the end} -body {
    set rows {{drive_dbm -9 compression_db 0.2} {drive_dbm -8 compression_db 0.95} {drive_dbm -7 compression_db 0.5}}
    list [catch {::pointbias::confirm::interpolate $rows} message] $message
} -result {1 {the sweep never reaches 1 dB of compression, the most is 0.950 dB at -8.000 dBm of drive}}

test interpolate-spacing {steps 0.1 dB apart at the crossing pass and 0.101 dB apart fail} -body {
    set near {{drive_dbm -20 compression_db 0} {drive_dbm -5.05 compression_db 0.95} {drive_dbm -4.95 compression_db 1.05}}
    set far {{drive_dbm -20 compression_db 0} {drive_dbm -5.051 compression_db 0.95} {drive_dbm -4.95 compression_db 1.05}}
    list [format %.4f [dict get [::pointbias::confirm::interpolate $near] drive_dbm]] \
        [catch {::pointbias::confirm::interpolate $far} message] $message
} -result {-5.0000 1 {the steps across 1 dB of compression, at -5.051 and -4.950 dBm of drive, are 0.101 dB apart, more than 0.1 dB}}

test interpolate-exact {a row at exactly 1 dB is the point} -body {
    rounded [::pointbias::confirm::interpolate {{drive_dbm -20 compression_db 0 idd_ma 22} {drive_dbm -5.1 compression_db 0.9 idd_ma 26} {drive_dbm -5 compression_db 1.0 idd_ma 26.5}}]
} -result {compression_db 1.000000 drive_dbm -5.000000 idd_ma 26.500000}

test interpolate-compressed {a sweep compressed at its least drive fails} -body {
    ::pointbias::confirm::interpolate {{drive_dbm -5 compression_db 1.2} {drive_dbm -10 compression_db 1.1}}
} -returnCodes error -result {the least drive, -10.000 dBm, is already compressed by 1.100 dB}

test interpolate-garbled {a garbled row fails} -body {
    set rows [curve]
    lset rows 2 [dict create drive_dbm -6 compression_db 0.7x pout_dbm 5 idd_ma 25 vce_least.XQ2_p 0.4]
    ::pointbias::confirm::interpolate $rows
} -returnCodes error -result {row 3: compression_db '0.7x' is not a number}

test interpolate-odd-row {a row that is no dict fails} -body {
    ::pointbias::confirm::interpolate {{drive_dbm -20 compression_db 0} {drive_dbm -5 compression_db}}
} -returnCodes error -result {row 2 is not pairs of figure and value: 'drive_dbm -5 compression_db'}

test interpolate-missing-figure {a row without a figure of the others fails} -body {
    ::pointbias::confirm::interpolate {{drive_dbm -20 compression_db 0 idd_ma 22} {drive_dbm -5 compression_db 1.1}}
} -returnCodes error -result {row 2 has the figures 'compression_db drive_dbm', expected 'compression_db drive_dbm idd_ma'}

test interpolate-no-compression {rows without compression_db fail} -body {
    ::pointbias::confirm::interpolate {{drive_dbm -20 gain_db 12} {drive_dbm -5 gain_db 11}}
} -returnCodes error -result {row 1 has no compression_db}

test interpolate-one-row {a single row fails} -body {
    ::pointbias::confirm::interpolate {{drive_dbm -20 compression_db 0}}
} -returnCodes error -result {need at least two rows of drive and figures}

test interpolate-same-drive {two rows at one drive fail} -body {
    ::pointbias::confirm::interpolate {{drive_dbm -5 compression_db 0.9} {drive_dbm -5.0 compression_db 1.1}}
} -returnCodes error -result {two rows have the drive -5 dBm}

# ---------------------------------------------------------------------------
# reading a step's files

# A synthetic wave at 1 GHz, 64 samples a period, two windows of 4 ns from
# 0 to 8 ns. OUTP - OUTN has a 1 V tone, 10 log10(1 / 200 / 1 mW) =
# 6.9897 dBm in 100 ohm. The supplies draw 25, 0.1 and 0.2 mA on average
# under their ripple. XQ_rise's VCE climbs through the window and XQ_fall's
# falls, so their peaks and least values sit at opposite ends.
proc synthetic_wave {path args} {
    set skip [expr {[llength $args] > 0 ? [lindex $args 0] : ""}]
    set garble [expr {[llength $args] > 1 ? [lindex $args 1] : -1}]
    set pi [expr {acos(-1.0)}]
    set names {time outp outn vcc#branch vb#branch vcas#branch xcore.a xcore.b xcore.c time}
    set channel [open $path w]
    puts $channel " [join [lsearch -all -inline -not -exact $names $skip] {  }]"
    for {set index 0} {$index <= 512} {incr index} {
        set time [expr {$index * 1e-9 / 64}]
        set phase [expr {2.0 * $pi * 1e9 * $time}]
        set values [dict create time $time \
            outp [expr {1.0 + 0.5 * cos($phase)}] outn [expr {1.0 - 0.5 * cos($phase)}] \
            vcc#branch [expr {-(0.025 + 0.005 * cos($phase) + 0.002 * cos(2.0 * $phase))}] \
            vb#branch [expr {-(1e-4 + 1e-4 * sin($phase))}] \
            vcas#branch [expr {-2e-4 - 1e-5 * cos(3.0 * $phase)}] \
            xcore.a [expr {0.5 + 0.5 * $time / 8e-9}] xcore.b 0.1 \
            xcore.c [expr {1.0 - 0.5 * $time / 8e-9}]]
        set fields {}
        foreach name $names {
            if {$name eq $skip} {
                continue
            }
            lappend fields [format %.15e [dict get $values $name]]
        }
        if {$index == $garble} {
            lset fields 1 1.0.0
        }
        puts $channel " [join $fields {  }]"
    }
    close $channel
}

set synthetic_probes {{XQ_rise xcore.a xcore.b} {XQ_fall xcore.c 0} {XQ_out outp 0} {XQ_dummy 0 0}}

# read one window of a synthetic wave
proc synthetic_window {path start} {
    lassign [::pointbias::confirm::Table $path "single-tone wave"] names rows
    return [::pointbias::confirm::Window $path $names $rows $::synthetic_probes $start 4e-9 1e9]
}

test window-synthetic {the window's tone, average currents and VCE extremes are the synthetic ones} -setup {
    set path [file join $folders synthetic_wave.txt]
    synthetic_wave $path
} -body {
    set window [synthetic_window $path 4e-9]
    set last [expr {(511.0 / 64) * 1e-9}]
    list [format %.4f [dict get $window pout_dbm]] [format %.4f [dict get $window idd_ma]] \
        [format %.4f [dict get $window ivb_ma]] [format %.4f [dict get $window ivcas_ma]] \
        [expr {abs([dict get $window vce_peak XQ_rise] - (0.4 + 0.5 * $last / 8e-9)) < 1e-12}] \
        [format %.4f [dict get $window vce_least XQ_rise]] \
        [format %.4f [dict get $window vce_peak XQ_fall]] \
        [expr {abs([dict get $window vce_least XQ_fall] - (1.0 - 0.5 * $last / 8e-9)) < 1e-12}] \
        [format %.4f [dict get $window vce_peak XQ_out]] [format %.4f [dict get $window vce_least XQ_out]] \
        [dict get $window vce_peak XQ_dummy] [dict get $window vce_least XQ_dummy]
} -result {6.9897 25.0000 0.1000 0.2000 1 0.6500 0.7500 1 1.5000 0.5000 0.0 0.0}

test window-before {the window before reads the same tone and currents, so the run is settled} -body {
    set path [file join $folders synthetic_wave.txt]
    set before [synthetic_window $path 0]
    set after [synthetic_window $path 4e-9]
    lmap moved [::pointbias::confirm::Settled test $before $after 4] {expr {abs($moved) < 1e-9}}
} -result {1 1}

test window-garbled {a garbled cell of the wave fails with its line} -setup {
    set path [file join $folders synthetic_garbled.txt]
    synthetic_wave $path "" 300
} -body {
    synthetic_window $path 4e-9
} -returnCodes error -match glob -result {*synthetic_garbled.txt line 302: outp is '1.0.0', not a number}

test window-missing-column {a wave without the VCAS current fails} -setup {
    set path [file join $folders synthetic_no_vcas.txt]
    synthetic_wave $path vcas#branch
} -body {
    synthetic_window $path 4e-9
} -returnCodes error -match glob -result {*synthetic_no_vcas.txt: no column 'vcas#branch'}

test window-missing-file {a missing wave fails} -body {
    synthetic_window [file join $folders synthetic_absent.txt] 4e-9
} -returnCodes error -match glob -result {*synthetic_absent.txt: single-tone wave file not found}

test window-short {a wave that ends inside the window fails} -body {
    synthetic_window [file join $folders synthetic_wave.txt] 6e-9
} -returnCodes error -match glob -result {*synthetic_wave.txt: the samples end at *}

test rest-synthetic {VCE at rest from an op's rest file} -setup {
    set path [file join $folders synthetic_rest.txt]
    set channel [open $path w]
    puts $channel " outp  outn  outp  xcore.a  xcore.b  xcore.c"
    puts $channel " 1.40  1.39  1.40  0.52  0.03  0.9"
    close $channel
} -body {
    set rest [::pointbias::confirm::Rest $path $synthetic_probes]
    lmap {name volts} $rest {list $name [format %.4f $volts]}
} -result {{XQ_rise 0.4900} {XQ_fall 0.9000} {XQ_out 1.4000} {XQ_dummy 0.0000}}

test rest-garbled {a rest file with a garbled voltage fails} -setup {
    set path [file join $folders synthetic_rest_garbled.txt]
    set channel [open $path w]
    puts $channel " outp  outn  outp  xcore.a  xcore.b  xcore.c"
    puts $channel " 1.40  1.39  1.40  0.52  nan  0.9"
    close $channel
} -body {
    ::pointbias::confirm::Rest $path $synthetic_probes
} -returnCodes error -match glob -result {*synthetic_rest_garbled.txt line 2: xcore.b is 'nan', not a number}

# the settling limits, both signs, just inside and just past
test settle-limits {a change of 0.0099 dB or mA passes and 0.0101 fails, either sign} -body {
    set base {pout_dbm 6.0 idd_ma 25.0}
    set results {}
    foreach {pout idd} {6.0099 25.0 5.9901 25.0 6.0 25.0099 6.0 24.9901 6.0101 25.0 5.9899 25.0 6.0 25.0101 6.0 24.9899} {
        lappend results [catch {::pointbias::confirm::Settled test $base [dict create pout_dbm $pout idd_ma $idd] 30}]
    }
    set results
} -result {0 0 0 0 1 1 1 1}

# ---------------------------------------------------------------------------
# real runs at the typical corner

# run the two-tone once for its tests
proc typical_twotone {} {
    if {![info exists ::typical_twotone]} {
        set ::typical_twotone [timed "two-tone at typical" {
            ::pointbias::confirm::twotone $::schematic [file join $::folders twotone] {}
        }]
        show twotone $::typical_twotone
    }
    return $::typical_twotone
}

# run the stepped single tone once for its tests
proc typical_p1db {} {
    if {![info exists ::typical_p1db]} {
        set ::typical_p1db [timed "p1db sweep at typical" {
            ::pointbias::confirm::p1db $::schematic [file join $::folders p1db] {}
        }]
        show p1db $::typical_p1db
        foreach row [dict get $::typical_p1db table] {
            progress [format "p1db step: drive %8.3f dBm, pout %7.3f dBm, compression %6.3f dB, idd %7.3f mA, settled to %+.4f dB and %+.4f mA" \
                [dict get $row drive_dbm] [dict get $row pout_dbm] [dict get $row compression_db] \
                [dict get $row idd_ma] [dict get $row settle_pout_db] [dict get $row settle_idd_ma]]
        }
    }
    return $::typical_p1db
}

test twotone-current {the two-tone's VCC current at rest is 22 mA within 0.1 %} -body {
    set result [typical_twotone]
    expr {abs([dict get $result idd_ma] / 22.0 - 1.0) <= 1e-3}
} -result 1

test twotone-ac-gain {the two-tone's ac gain is core_gain.cir's within 0.1 dB} -body {
    set result [typical_twotone]
    set core [timed "core_gain.cir" {
        ::pointbias::core::gain $schematic [file join $folders core_gain] -ic 22m
    }]
    set difference [expr {[dict get $result gain_ac_db] - [dict get $core gain_db]}]
    progress [format "gain_ac_db %.4f dB with rppd shunts, core_gain.cir %.4f dB with ideal 50 ohm, difference %+.4f dB" \
        [dict get $result gain_ac_db] [dict get $core gain_db] $difference]
    expr {abs($difference) <= 0.1}
} -result 1

test twotone-gain {the two-tone's gain per tone is its ac gain within 0.3 dB} -body {
    set result [typical_twotone]
    progress [format "gain_db %.4f dB against gain_ac_db %.4f dB" [dict get $result gain_db] [dict get $result gain_ac_db]]
    expr {abs([dict get $result gain_db] - [dict get $result gain_ac_db]) <= 0.3}
} -result 1

test twotone-figures {the two-tone refers IMD3 to -5 dBm from within 0.25 dB, the worse sideband} -body {
    set result [typical_twotone]
    dict with result {}
    list [expr {abs($pout_tone_dbm + 5.0) <= 0.25}] \
        [expr {abs($referred_db - 2.0 * (-5.0 - $pout_tone_dbm)) < 1e-9}] \
        [expr {$imd3_dbc == max($lower_dbc, $upper_dbc)}] \
        [expr {$imd3_dbc < -20 && $imd3_dbc > -80}] $runs
} -result {1 1 1 1 1}

test p1db-current {the p1db's VCC current at rest is 22 mA within 0.1 %} -body {
    set rest [dict get [typical_p1db] rest]
    expr {abs([dict get $rest idd_ma] / 22.0 - 1.0) <= 1e-3}
} -result 1

test p1db-small-gain {the p1db's small-signal gain is its ac gain within 0.3 dB} -body {
    set result [typical_p1db]
    progress [format "gain_small_db %.4f dB against gain_ac_db %.4f dB" \
        [dict get $result gain_small_db] [dict get $result gain_ac_db]]
    expr {abs([dict get $result gain_small_db] - [dict get $result gain_ac_db]) <= 0.3}
} -result 1

test p1db-steps {the steps across the 1 dB point are 0.1 dB apart or less, and every step settled} -body {
    set result [typical_p1db]
    set table [dict get $result table]
    set index 0
    foreach row $table {
        if {[dict get $row compression_db] >= 1.0} {
            break
        }
        incr index
    }
    set gap [expr {[dict get [lindex $table $index] drive_dbm] - [dict get [lindex $table $index-1] drive_dbm]}]
    set settled 1
    foreach row $table {
        if {abs([dict get $row settle_pout_db]) > 0.01 || abs([dict get $row settle_idd_ma]) > 0.01} {
            set settled 0
        }
    }
    list [expr {$gap <= 0.1 + 1e-9}] $settled [expr {[llength $table] == [dict get $result steps]}] \
        [expr {[dict get $result steps] <= 24}]
} -result {1 1 1 1}

test p1db-devices {the p1db reports every npn13G2 at rest, at its peak and at its least} -body {
    set result [typical_p1db]
    set names [lmap device [::pointbias::confirm::devices $schematic] {lindex $device 0}]
    set ordered 1
    foreach name $names {
        set rest [dict get $result vce_rest $name]
        set peak [dict get $result vce_peak $name]
        set least [dict get $result vce_least $name]
        if {$least > $rest + 1e-9 || $peak < $rest - 1e-9} {
            set ordered 0
        }
    }
    list [dict keys [dict get $result vce_rest]] [dict keys [dict get $result vce_peak]] \
        [dict keys [dict get $result vce_least]] $ordered
} -result [list {XQ2_p XQ1_p1 XQ1_p2 XQ2_n XQ1_n1 XQ1_n2 XQdummy_left XQdummy_right} \
    {XQ2_p XQ1_p1 XQ1_p2 XQ2_n XQ1_n1 XQ1_n2 XQdummy_left XQdummy_right} \
    {XQ2_p XQ1_p1 XQ1_p2 XQ2_n XQ1_n1 XQ1_n2 XQdummy_left XQdummy_right} 1]

test p1db-point {the point lies between its straddling steps, and the current rises under drive} -body {
    set result [typical_p1db]
    dict with result {}
    list [expr {$idd_ma > [dict get $rest idd_ma]}] \
        [expr {abs($op1db_dbm - ($drive_dbm + $gain_small_db - 1.0)) < 0.01}]
} -result {1 1}

# rth * cth of npn13G2 in sg13g2_hbt_mod.lib is 4.9 ns at Nx = 1. A step
# at 9 dBm that settles for only 10 ns drew 0.025 mA more in its first
# window than in its second.
test settle-short {a step near compression settled for 10 ns fails the settling check} -body {
    timed "short settle step" {
        catch {::pointbias::confirm::step [case confirm_plan_core.spice] [file join $folders short_settle] \
            {settle 10n} 9} message
    }
    progress $message
    string match {p1db step at 9 dBm: not settled after 10 ns, the tone moved * dB and the VCC current * mA from the window before, more than 0.01 dB or 0.01 mA} $message
} -result 1

# A sizing candidate at fast_hot, whose first op at the old start of 0.9 V
# on VB failed and logged an error.
test fast-hot-start {a step of a candidate core at fast_hot finds its bias and runs} -body {
    set options [::pointbias::confirm::options {hbt bcs res bcs temp 100 current 15m}]
    set result [timed "fast_hot step at -20 dBm" {
        ::pointbias::confirm::step [case confirm_fast_core.spice] [file join $folders fast_hot] $options -20
    }]
    progress [format "fast_hot step: VCC %.4f mA at rest, %.4f mA at -20 dBm" \
        [dict get $result rest idd_ma] [dict get $result idd_ma]]
    expr {abs([dict get $result rest idd_ma] / 15.0 - 1.0) <= 1e-3}
} -result 1

# ---------------------------------------------------------------------------
# the command

test command-twotone {the command prints name = value lines, and a tone compressed past 0.25 dB takes a second run} -body {
    lassign [timed "command two-tone at +1 dBm a tone" {
        command --twotone --hbt typ --res typ --temp 27 --current 22m --pout 1 [case confirm_plan_core.spice] \
            [file join $folders command]
    }] status output
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            progress "command: $line"
            dict set figures $name $value
        }
    }
    list $status [dict get $figures runs] [expr {abs([dict get $figures pout_tone_dbm] - 1.0) <= 0.25}] \
        [file isdirectory [file join $folders command run_2]]
} -result {0 2 1 1}

test command-bad-option {the command refuses a bad option in one line} -body {
    lassign [command --p1db --temp 130 $schematic [file join $folders command_refused]] status output
    list $status $output
} -result {1 {error: option temp 130 C is outside -40 to 125 C, the range stated in sg13g2_hbt_mod.lib}}

test command-unknown-option {the command refuses an unknown option in one line} -body {
    command --p1db --corner typ $schematic [file join $folders command_refused]
} -result {1 {error: unknown option '--corner'}}

test command-missing-netlist {the command fails on a missing netlist in one line} -body {
    lassign [command --p1db [case confirm_absent.spice] [file join $folders command_refused]] status output
    list $status [llength [split $output \n]] [string match {error: *confirm_absent.spice: netlist not found} $output]
} -result {1 1 1}

test command-no-core {the command fails on a netlist without driver_core in one line} -body {
    lassign [command --twotone [case core_no_subckt.spice] [file join $folders command_refused]] status output
    list $status [llength [split $output \n]] [string match {error: *core_no_subckt.spice: no .subckt driver_core} $output]
} -result {1 1 1}

test command-usage {the command without a bench prints its usage in one line} -body {
    lassign [command $schematic [file join $folders command_refused]] status output
    list $status [llength [split $output \n]] [string match {usage: tclsh confirm.tcl --twotone|--p1db *} $output]
} -result {1 1 1}

test command-both {the command refuses both benches at once} -body {
    command --twotone --p1db $schematic [file join $folders command_refused]
} -result {1 {error: give one of --twotone and --p1db}}

cleanupTests
