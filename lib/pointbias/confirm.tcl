# Whole-core confirmation benches

package require Tcl 8.6

# The command-line entry finds its sibling packages from here.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require pointbias::spice 0.1
package require pointbias::dft 0.1
package require pointbias::card 0.1
package require pointbias::core 0.1
package provide pointbias::confirm 0.1

namespace eval ::pointbias::confirm {
    namespace export options devices twotone step p1db interpolate main

    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable decks [dict create \
        twotone [file join $root bench core_twotone.cir] \
        p1db [file join $root bench core_p1db.cir]]

    # options of every bench, in SI units
    variable defaults {
        hbt typ res typ temp 27 current 22e-3 vcas 1.40 shunt_w 4e-6 shunt_l 0.5e-6
        freq 2.4e9 spacing 40e6 pout -5 settle 30e-9
    }

    # options that are names, not numbers
    variable names {hbt res}

    # sections of cornerHBT.lib and cornerRES.lib, without hbt_ and res_
    variable corners {typ bcs wcs}

    # the bench's VCC, the ceiling of VCAS
    variable supply 2.5

    # The tone must be at least 1 MHz, so that 2.4M, which SPICE reads as
    # 2.4 mHz, is caught.
    variable least_tone 1e6

    # bench nodes on the ports of driver_core, in port order
    variable nodes {vcc 0 inp inn vcas outp outn}

    # a VCC current within 0.1 % of the target
    variable tolerance 1e-3

    # two-tone grid, samples a period of f1 and beats of settling
    # On build/netlist/driver_core.spice at typical, 64, 128 and 256 samples
    # gave IMD3 of -46.047, -46.057 and -46.059 dBc, and 1, 2 and 4 beats of
    # settling agreed within 0.0004 dB. Two beats are kept, as in
    # half_twotone.cir, for sizings that settle more slowly.
    variable twotone_samples 128
    variable twotone_settle 2

    # tone power within this many dB of pout is referred with the slope
    variable pout_window 0.25

    # single-tone grid, samples a period and the least window in s
    variable p1db_samples 64
    variable window 10e-9

    # largest change from the window before, in dB and mA
    # rth * cth of npn13G2 in sg13g2_hbt_mod.lib is 4.9 ns at Nx = 1 and
    # 5.5 ns at Nx = 10. At 9 dBm on the schematic core at typical, the VCC
    # current moved 0.025 mA from the window before after 10 ns of settling,
    # and 0.0012 mA after 30 ns.
    variable settle_pout_db 0.01
    variable settle_idd_ma 0.01

    # drive levels, as the output power at the ac gain in dBm
    # The reference sits 20 dB under the coarse start. The schematic core at
    # typical compressed by 0.13 dB at 0 dBm, and third-order scaling puts it
    # near 0.001 dB at the reference.
    variable reference_level -20
    variable coarse_start 0
    variable coarse_step 3
    variable coarse_count 8

    # step limits
    variable step_limit 24
    variable fine_step 0.1

    # compression of the point in dB
    variable compression 1.0
}

# raise one line of error
proc ::pointbias::confirm::Fail {message} {
    error $message {} {POINTBIAS CONFIRM}
}

proc ::pointbias::confirm::progress {message} {
    puts stderr "confirm: $message"
    flush stderr
}

# check the options and fill in the defaults
#
# Takes a dict of option names and values, numbers in SI units or SPICE
# notation. Returns the whole dict with every number a double.
proc ::pointbias::confirm::options {given} {
    variable defaults
    variable names
    variable corners
    variable supply
    variable least_tone
    variable window

    # merge with the defaults
    if {[catch {dict size $given}]} {
        Fail "options must be pairs of name and value, got '$given'"
    }
    dict for {name value} $given {
        if {![dict exists $defaults $name]} {
            Fail "unknown option '$name'; use [join [dict keys $defaults] {, }]"
        }
    }
    set options [dict merge $defaults $given]

    # read the numbers
    dict for {name text} $options {
        if {$name in $names} {
            continue
        }
        if {[catch {::pointbias::spice::value $text} value] || !($value > -Inf && $value < Inf)} {
            Fail "option $name '$text' is not a number"
        }
        dict set options $name $value
    }
    dict with options {}

    # corner sections
    foreach {name file} {hbt cornerHBT.lib res cornerRES.lib} {
        if {[dict get $options $name] ni $corners} {
            Fail "option $name '[dict get $options $name]' is not one of [join $corners {, }],\
                the ${name}_ sections of $file"
        }
    }

    # temperature within the range the kit states
    if {[catch {::pointbias::card::temperature_range sg13g2_hbt_mod.lib} range]} {
        Fail $range
    }
    if {$temp < [dict get $range low] || $temp > [dict get $range high]} {
        Fail [format "option temp %g C is outside %g to %g C, the range stated in %s" \
            $temp [dict get $range low] [dict get $range high] [dict get $range source]]
    }

    # bias
    if {$current <= 0} {
        Fail [format "option current %g A must be positive" $current]
    }
    if {$vcas <= 0 || $vcas >= $supply} {
        Fail [format "option vcas %g V is outside 0 to %g V, the bench's VCC" $vcas $supply]
    }

    # shunt resistors no smaller than the PCell draws
    if {[catch {::pointbias::card::resistor_minimum rppd} minimum]} {
        Fail $minimum
    }
    foreach {name key} {shunt_w w shunt_l l} {
        if {[dict get $options $name] < [dict get $minimum $key]} {
            Fail [format "option %s %g m is under %g m, rppd_min%s in %s" $name [dict get $options $name] \
                [dict get $minimum $key] [string toupper $key] [dict get $minimum source]]
        }
    }

    # tones
    if {$freq < $least_tone} {
        Fail [format "option freq %g Hz is below %g MHz" $freq [expr {$least_tone / 1e6}]]
    }
    if {$spacing <= 0} {
        Fail [format "option spacing %g Hz must be positive" $spacing]
    }
    set ratio [expr {$freq / $spacing}]
    if {abs($ratio - round($ratio)) > 1e-6 * $ratio || round($ratio) < 2} {
        Fail [format "option spacing %g Hz must divide freq %g Hz a whole number of times, at least twice,\
            so that one beat period holds whole cycles of both tones" $spacing $freq]
    }

    # settling, at least the window before the measured one
    if {$settle < $window} {
        Fail [format "option settle %g s is under the %g s window" $settle $window]
    }
    return $options
}

# check the netlist and return its absolute path
proc ::pointbias::confirm::Netlist {path} {
    if {[catch {::pointbias::core::check_netlist $path} result]} {
        Fail $result
    }
    return $result
}

# every npn13G2 of driver_core with its collector and emitter
#
# Returns a list of instance, collector node and emitter node, in the
# netlist's order and spelling. An instance is any X line whose subcircuit
# is npn13G2, and its first node is the collector and its third the emitter.
proc ::pointbias::confirm::devices {netlist} {
    set netlist [Netlist $netlist]
    set devices {}
    set inside 0
    set seen [dict create]
    foreach statement [::pointbias::spice::statements $netlist] {
        lassign $statement number text
        set fields [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $fields 0]]

        # keep to the body of driver_core
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] driver_core]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "x"} {
            continue
        }

        # take the subcircuit name, the last field that is no parameter
        set positional [lsearch -all -inline -not -glob $fields *=*]
        if {![string equal -nocase [lindex $positional end] npn13G2]} {
            continue
        }
        if {[llength $positional] < 5} {
            Fail "$netlist line $number: npn13G2 instance '[lindex $fields 0]' has no emitter node"
        }
        set name [lindex $fields 0]
        if {[dict exists $seen [string tolower $name]]} {
            Fail "$netlist line $number: npn13G2 instance '$name' is defined twice"
        }
        dict set seen [string tolower $name] 1
        lappend devices [list $name [lindex $positional 1] [lindex $positional 3]]
    }
    if {[llength $devices] == 0} {
        Fail "$netlist: driver_core holds no npn13G2"
    }
    return $devices
}

# the bench vectors of each device's collector and emitter
#
# Returns a list of instance, collector vector and emitter vector, with 0
# for ground. A port of driver_core takes the bench's node on that port.
proc ::pointbias::confirm::Probes {netlist devices} {
    variable nodes
    set ports [string tolower [::pointbias::spice::subckt_ports $netlist driver_core {POINTBIAS CONFIRM}]]
    set probes {}
    foreach device $devices {
        set probe [list [lindex $device 0]]
        foreach node [lrange $device 1 2] {
            set node [string tolower $node]
            set index [lsearch -exact $ports $node]
            if {$index >= 0} {
                lappend probe [lindex $nodes $index]
            } elseif {$node eq "0"} {
                lappend probe 0
            } else {
                lappend probe xcore.$node
            }
        }
        lappend probes $probe
    }
    return $probes
}

# write the params file of a run
proc ::pointbias::confirm::Params {netlist options values saves} {
    set lines {}
    foreach {name key} {idd current vcas_v vcas shunt_w shunt_w shunt_l shunt_l} {
        lappend lines [format ".param %s = %.12g" $name [dict get $options $key]]
    }
    dict for {name value} $values {
        lappend lines [format ".param %s = %.12g" $name $value]
    }
    lappend lines ".lib cornerHBT.lib hbt_[dict get $options hbt]"
    lappend lines ".lib cornerRES.lib res_[dict get $options res]"
    lappend lines [format ".temp %.12g" [dict get $options temp]]
    lappend lines ".include $netlist"
    foreach save $saves {
        lappend lines ".save $save"
    }
    return [join $lines \n]
}

# run a deck in its folder and return its figures
proc ::pointbias::confirm::Run {what folder deck params names} {
    if {![file isfile $deck]} {
        Fail "$deck: deck not found"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel

    # run one thread in the folder
    set begin [clock milliseconds]
    if {[catch {::pointbias::spice::run $folder $text [dict create params.spice $params]} figures]} {
        set errors [::pointbias::spice::log_errors $folder]
        if {[llength $errors] > 0} {
            append figures "; the log says: [join $errors {; }]"
        }
        Fail "$what: $figures"
    }
    progress [format "%s: ngspice took %.2f s in %s" $what \
        [expr {([clock milliseconds] - $begin) / 1000.0}] $folder]

    # require every figure
    foreach name $names {
        if {![dict exists $figures $name]} {
            Fail "$what: the run in $folder printed no $name"
        }
    }
    return $figures
}

# compare the settled VCC current with the target
proc ::pointbias::confirm::Current {what idd_ma current} {
    variable tolerance
    if {abs($idd_ma * 1e-3 / $current - 1.0) > $tolerance} {
        Fail [format "%s: VCC current %.6g mA is not within 0.1 %% of %g mA" \
            $what $idd_ma [expr {$current * 1e3}]]
    }
}

# power in dBm of a tone in the 100 ohm load
proc ::pointbias::confirm::Dbm {amplitude} {
    if {$amplitude <= 0} {
        Fail "a tone has no amplitude, so it has no power in dBm"
    }
    return [expr {10.0 * log10($amplitude ** 2 / 200.0 / 1e-3)}]
}

# two-tone IMD3 and gain of the whole core
#
# Returns a dict of imd3_dbc, lower_dbc and upper_dbc referred to pout,
# gain_db, gain_ac_db, pout_tone_dbm, drive_dbm, referred_db, idd_ma, vb_v
# and runs, the count of transients.
proc ::pointbias::confirm::twotone {netlist folder {given {}}} {
    variable decks
    variable twotone_samples
    variable twotone_settle
    variable pout_window
    set options [options $given]
    set netlist [Netlist $netlist]
    dict with options {}

    # one beat period after settling
    set f2 [expr {$freq + $spacing}]
    set beat [expr {1.0 / $spacing}]
    set cycles [expr {round($freq / $spacing)}]
    set step [expr {$beat / ($twotone_samples * $cycles)}]
    set start [expr {$twotone_settle * $beat}]
    set stop [expr {$start + $beat}]
    set frequencies [list $freq $f2 [expr {2.0 * $freq - $f2}] [expr {2.0 * $f2 - $freq}]]
    set saves {v(outp) v(outn) v(source_p) v(source_n) i(vcc)}
    progress [format "twotone: %s, hbt_%s res_%s %g C, %g mA, %g dBm a tone, in %s" \
        $netlist $hbt $res $temp [expr {$current * 1e3}] $pout $folder]

    # clear the runs of an earlier call
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder -type d run_*] {
        file delete -force $old
    }

    # run, and again at the corrected drive on a miss
    set correction 0.0
    set runs 0
    while 1 {
        incr runs
        set run [file join $folder run_$runs]
        set values [dict create f1 $freq f2 $f2 pout $pout correction $correction \
            step $step start $start stop $stop]
        set figures [Run "twotone run $runs" $run [dict get $decks twotone] \
            [Params $netlist $options $values $saves] {idd_ma vb_v op_runs gain_ac_db drive_dbm}]
        Current "twotone run $runs" [dict get $figures idd_ma] $current

        # read the tones and products
        set wave [file join $run wave.txt]
        if {[catch {
            set samples [::pointbias::dft::read_wrdata $wave]
            set amplitudes [::pointbias::dft::amplitudes $samples $start $beat $frequencies]
            set measured [::pointbias::dft::imd3 $amplitudes $freq $f2]
        } message]} {
            Fail "twotone run $runs: $message"
        }
        set tone1_dbm [Dbm [dict get $amplitudes $freq]]
        set tone2_dbm [Dbm [dict get $amplitudes $f2]]
        set pout_tone [expr {($tone1_dbm + $tone2_dbm) / 2.0}]
        set miss [expr {$pout - $pout_tone}]
        progress [format "twotone run %d: drive %.4f dBm, tones %.4f and %.4f dBm, imd3 %.3f dBc" \
            $runs [dict get $figures drive_dbm] $tone1_dbm $tone2_dbm [dict get $measured imd3_dbc]]
        if {abs($miss) <= $pout_window} {
            break
        }
        if {$runs >= 2} {
            Fail [format "twotone: the tone power %.3f dBm at the corrected drive still misses %g dBm by more than %g dB" \
                $pout_tone $pout $pout_window]
        }
        set correction [expr {$correction + $miss}]
    }

    # refer the products to pout, 2 dB per dB of tone power
    set referred [expr {2.0 * $miss}]
    set result [dict create]
    foreach name {imd3_dbc lower_dbc upper_dbc} {
        dict set result $name [expr {[dict get $measured $name] + $referred}]
    }
    dict set result gain_db [expr {$pout_tone - [dict get $figures drive_dbm]}]
    foreach name {gain_ac_db drive_dbm idd_ma vb_v} {
        dict set result $name [expr {double([dict get $figures $name])}]
    }
    dict set result pout_tone_dbm $pout_tone
    dict set result referred_db $referred
    dict set result runs $runs
    progress [format "twotone: imd3_dbc = %.3f, gain_db = %.3f, gain_ac_db = %.3f after %d runs" \
        [dict get $result imd3_dbc] [dict get $result gain_db] [dict get $result gain_ac_db] $runs]
    return $result
}

# read a wrdata file with a header of vector names
#
# Returns the names and the rows as lists of line number and fields.
proc ::pointbias::confirm::Table {path what} {
    set code {POINTBIAS CONFIRM}
    set lines [::pointbias::spice::lines $path $what $code]
    lassign [::pointbias::spice::header $path $lines $code] number names
    set rows [::pointbias::spice::rows $path $lines $number [llength $names] $code]
    if {[llength $rows] == 0} {
        Fail "$path: no rows under the header"
    }
    return [list [string tolower $names] $rows]
}

# column of a vector, past the scale in the first column
proc ::pointbias::confirm::Column {path names vector} {
    set index [lsearch -exact [lrange $names 1 end] $vector]
    if {$index < 0} {
        Fail "$path: no column '$vector'"
    }
    return [expr {$index + 1}]
}

# one number of a row
proc ::pointbias::confirm::Cell {path row index label} {
    lassign $row number fields
    return [::pointbias::spice::finite "$path line $number" $label [lindex $fields $index] \
        {POINTBIAS CONFIRM}]
}

# VCE of each device at rest, from the op's rest file
proc ::pointbias::confirm::Rest {path probes} {
    lassign [Table $path "rest point"] names rows
    set row [lindex $rows 0]
    set result [dict create]
    foreach probe $probes {
        set volts {}
        foreach vector [lrange $probe 1 2] {
            if {$vector eq "0"} {
                lappend volts 0.0
            } else {
                lappend volts [Cell $path $row [Column $path $names $vector] $vector]
            }
        }
        dict set result [lindex $probe 0] [expr {[lindex $volts 0] - [lindex $volts 1]}]
    }
    return $result
}

# figures of one window of a step's wave
#
# Returns pout_dbm, idd_ma, ivb_ma, ivcas_ma, and vce_peak and vce_least,
# dicts from instance to volts.
proc ::pointbias::confirm::Window {path names rows probes start period frequency} {
    if {[lindex $names 0] ne "time"} {
        Fail "$path: the first column is '[lindex $names 0]', not time"
    }
    if {[llength $rows] < 2} {
        Fail "$path: a single row, no wave"
    }

    # find the columns
    set columns [dict create]
    foreach vector {outp outn vcc#branch vb#branch vcas#branch} {
        dict set columns $vector [Column $path $names $vector]
    }
    foreach probe $probes {
        foreach vector [lrange $probe 1 2] {
            if {$vector ne "0"} {
                dict set columns $vector [Column $path $names $vector]
            }
        }
    }

    # collect the samples of the window
    # The last grid point lies one period after the start and belongs to
    # the next window, as in pointbias::dft.
    set step [expr {[Cell $path [lindex $rows 1] 0 time] - [Cell $path [lindex $rows 0] 0 time]}]
    set samples {}
    set waves [dict create]
    set output [dict get $columns outp]
    set inverse [dict get $columns outn]
    foreach row $rows {
        set now [Cell $path $row 0 time]
        if {$now < $start - 0.5 * $step || $now >= $start + $period - 0.5 * $step} {
            continue
        }
        dict for {vector index} $columns {
            dict lappend waves $vector [Cell $path $row $index $vector]
        }
        set difference [expr {[Cell $path $row $output outp] - [Cell $path $row $inverse outn]}]
        lappend samples [list $now $difference]
    }
    if {[llength $samples] < 2} {
        Fail [format "%s: no samples from %.10g s" $path $start]
    }

    # tone power by the project's DFT
    if {[catch {::pointbias::dft::amplitudes $samples $start $period [list $frequency]} amplitudes]} {
        Fail "$path: $amplitudes"
    }
    set result [dict create pout_dbm [Dbm [dict get $amplitudes $frequency]]]

    # average currents drawn from the sources
    set count [llength $samples]
    foreach {name vector} {idd_ma vcc#branch ivb_ma vb#branch ivcas_ma vcas#branch} {
        set sum [tcl::mathop::+ {*}[dict get $waves $vector]]
        dict set result $name [expr {-1000.0 * $sum / $count}]
    }

    # largest and least VCE of each device
    set zeros [lrepeat $count 0.0]
    foreach probe $probes {
        lassign $probe name collector emitter
        set high [expr {$collector eq "0" ? $zeros : [dict get $waves $collector]}]
        set low [expr {$emitter eq "0" ? $zeros : [dict get $waves $emitter]}]
        set vce [lmap top $high bottom $low {expr {$top - $bottom}}]
        dict set result vce_peak $name [tcl::mathfunc::max {*}$vce]
        dict set result vce_least $name [tcl::mathfunc::min {*}$vce]
    }
    return $result
}

# the change of tone power and VCC current from the window before
#
# Returns the change in dB and in mA, and fails past either limit.
proc ::pointbias::confirm::Settled {what before after settle_ns} {
    variable settle_pout_db
    variable settle_idd_ma
    set moved_db [expr {[dict get $after pout_dbm] - [dict get $before pout_dbm]}]
    set moved_ma [expr {[dict get $after idd_ma] - [dict get $before idd_ma]}]
    if {abs($moved_db) > $settle_pout_db || abs($moved_ma) > $settle_idd_ma} {
        Fail [format "%s: not settled after %.4g ns, the tone moved %.4f dB and the VCC current %.4f mA\
            from the window before, more than %g dB or %g mA" \
            $what $settle_ns $moved_db $moved_ma $settle_pout_db $settle_idd_ma]
    }
    return [list $moved_db $moved_ma]
}

# one drive step of the single-tone bench
#
# level is the output power in dBm that the ac gain predicts, and the deck
# sets the drive from it. Returns a dict of level_dbm, drive_dbm, pout_dbm,
# gain_db, gain_ac_db, idd_ma, ivb_ma, ivcas_ma (averages over the window),
# settle_pout_db and settle_idd_ma (the change from the window before),
# vce_peak and vce_least (dicts from instance to volts), rest {idd_ma vb_v
# ivb_ma ivcas_ma} and vce_rest.
proc ::pointbias::confirm::step {netlist folder given level} {
    variable decks
    variable p1db_samples
    variable window
    set options [options $given]
    set netlist [Netlist $netlist]
    set devices [devices $netlist]
    if {[catch {::pointbias::spice::value $level} level]} {
        Fail "level '$level' is not a number"
    }
    dict with options {}

    # whole periods for the window and the settling
    set period [expr {1.0 / $freq}]
    set cycles [expr {int(ceil($window * $freq - 1e-6))}]
    set settled [expr {int(ceil($settle * $freq - 1e-6))}]
    set length [expr {$cycles * $period}]
    set start [expr {$settled * $period}]
    set values [dict create freq $freq level $level step [expr {$period / $p1db_samples}] \
        start [expr {($settled - $cycles) * $period}] stop [expr {$start + $length}]]

    # save the nodes of every device
    set probes [Probes $netlist $devices]
    set saves {v(outp) v(outn) v(source_p) v(source_n) i(vcc) i(vb) i(vcas)}
    foreach probe $probes {
        foreach vector [lrange $probe 1 2] {
            if {$vector ne "0" && "v($vector)" ni $saves} {
                lappend saves v($vector)
            }
        }
    }

    # run the step
    set what [format "p1db step at %g dBm" $level]
    set figures [Run $what $folder [dict get $decks p1db] [Params $netlist $options $values $saves] \
        {idd_ma vb_v op_runs ivb_ma ivcas_ma gain_ac_db drive_dbm}]
    Current $what [dict get $figures idd_ma] $current

    # read both windows
    set path [file join $folder wave.txt]
    lassign [Table $path "single-tone wave"] names rows
    set before [Window $path $names $rows $probes [expr {$start - $length}] $length $freq]
    set after [Window $path $names $rows $probes $start $length $freq]

    # check the settling
    lassign [Settled $what $before $after [expr {$start * 1e9}]] moved_db moved_ma

    # collect the figures
    set drive [expr {double([dict get $figures drive_dbm])}]
    set result [dict create level_dbm $level drive_dbm $drive]
    dict set result pout_dbm [dict get $after pout_dbm]
    dict set result gain_db [expr {[dict get $after pout_dbm] - $drive}]
    dict set result gain_ac_db [expr {double([dict get $figures gain_ac_db])}]
    foreach name {idd_ma ivb_ma ivcas_ma vce_peak vce_least} {
        dict set result $name [dict get $after $name]
    }
    dict set result settle_pout_db $moved_db
    dict set result settle_idd_ma $moved_ma
    dict set result rest [dict create]
    foreach name {idd_ma vb_v ivb_ma ivcas_ma} {
        dict set result rest $name [expr {double([dict get $figures $name])}]
    }
    dict set result vce_rest [Rest [file join $folder rest.txt] $probes]
    progress [format "%s: drive %.4f dBm, pout %.4f dBm, gain %.4f dB, idd %.4f mA, settled to %.4f dB and %.4f mA" \
        $what [dict get $result drive_dbm] [dict get $result pout_dbm] [dict get $result gain_db] \
        [dict get $result idd_ma] $moved_db $moved_ma]
    return $result
}

# check the rows of a sweep and sort them by drive
proc ::pointbias::confirm::Rows {rows} {
    if {[catch {llength $rows} count] || $count < 2} {
        Fail "need at least two rows of drive and figures"
    }
    set keys {}
    set sorted {}
    set index 0
    foreach row $rows {
        incr index
        if {[catch {dict size $row}] || [llength $row] % 2} {
            Fail "row $index is not pairs of figure and value: '$row'"
        }
        if {$keys eq {}} {
            set keys [lsort [dict keys $row]]
            foreach name {drive_dbm compression_db} {
                if {$name ni $keys} {
                    Fail "row $index has no $name"
                }
            }
        } elseif {[lsort [dict keys $row]] ne $keys} {
            Fail "row $index has the figures '[lsort [dict keys $row]]', expected '$keys'"
        }
        dict for {name value} $row {
            if {![::pointbias::spice::decimal $value]} {
                Fail "row $index: $name '$value' is not a number"
            }
        }
        lappend sorted $row
    }
    set pairs [lsort -real -index 0 [lmap row $sorted {list [dict get $row drive_dbm] $row}]]
    set sorted [lmap pair $pairs {lindex $pair 1}]
    foreach lower [lrange $sorted 0 end-1] upper [lrange $sorted 1 end] {
        if {[dict get $lower drive_dbm] == [dict get $upper drive_dbm]} {
            Fail "two rows have the drive [dict get $lower drive_dbm] dBm"
        }
    }
    return $sorted
}

# index of the first row at or past the compression, or -1
proc ::pointbias::confirm::Crossing {sorted} {
    variable compression
    set index 0
    foreach row $sorted {
        if {[dict get $row compression_db] >= $compression} {
            return $index
        }
        incr index
    }
    return -1
}

# every figure at the first crossing of 1 dB of compression
#
# rows is a list of dicts with drive_dbm, compression_db and any other
# figures, in either order of drive. Returns one dict of every figure,
# interpolated linearly in drive between the two rows that straddle the
# first crossing.
proc ::pointbias::confirm::interpolate {rows} {
    variable compression
    variable fine_step
    set sorted [Rows $rows]

    # find the first crossing
    set index [Crossing $sorted]
    if {$index < 0} {
        set most [lindex $sorted 0]
        foreach row $sorted {
            if {[dict get $row compression_db] > [dict get $most compression_db]} {
                set most $row
            }
        }
        Fail [format "the sweep never reaches %g dB of compression, the most is %.3f dB at %.3f dBm of drive" \
            $compression [dict get $most compression_db] [dict get $most drive_dbm]]
    }
    if {$index == 0} {
        set row [lindex $sorted 0]
        Fail [format "the least drive, %.3f dBm, is already compressed by %.3f dB" \
            [dict get $row drive_dbm] [dict get $row compression_db]]
    }
    set lower [lindex $sorted $index-1]
    set upper [lindex $sorted $index]

    # require a fine step across it
    set gap [expr {[dict get $upper drive_dbm] - [dict get $lower drive_dbm]}]
    if {$gap > $fine_step + 1e-9} {
        Fail [format "the steps across %g dB of compression, at %.3f and %.3f dBm of drive, are %.3f dB apart,\
            more than %g dB" $compression [dict get $lower drive_dbm] [dict get $upper drive_dbm] \
            $gap $fine_step]
    }

    # interpolate every figure
    set fraction [expr {($compression - [dict get $lower compression_db])
        / ([dict get $upper compression_db] - [dict get $lower compression_db])}]
    set result [dict create]
    dict for {name value} $lower {
        dict set result $name [expr {$value + $fraction * ([dict get $upper $name] - $value)}]
    }
    return $result
}

# flatten a step into a row of the sweep
proc ::pointbias::confirm::Row {result small} {
    set row [dict create]
    foreach name {level_dbm drive_dbm pout_dbm gain_db idd_ma ivb_ma ivcas_ma settle_pout_db settle_idd_ma} {
        dict set row $name [dict get $result $name]
    }
    dict set row compression_db [expr {$small - [dict get $result gain_db]}]
    foreach name {vce_peak vce_least} {
        dict for {device volts} [dict get $result $name] {
            dict set row $name.$device $volts
        }
    }
    return $row
}

# output power at 1 dB of compression from stepped single tones
#
# Returns a dict of op1db_dbm, drive_dbm, gain_small_db, gain_ac_db,
# idd_ma, ivb_ma and ivcas_ma at the 1 dB point, rest {idd_ma vb_v ivb_ma
# ivcas_ma}, vce_rest, vce_peak and vce_least (dicts from instance to
# volts, the latter two at the 1 dB point), steps (the count of
# transients) and table (the rows of the steps, by drive).
proc ::pointbias::confirm::p1db {netlist folder {given {}}} {
    variable reference_level
    variable coarse_start
    variable coarse_step
    variable coarse_count
    variable step_limit
    variable fine_step
    variable compression
    set options [options $given]
    set netlist [Netlist $netlist]
    set devices [devices $netlist]
    progress [format "p1db: %s, hbt_%s res_%s %g C, %g mA, %d npn13G2, in %s" \
        $netlist [dict get $options hbt] [dict get $options res] [dict get $options temp] \
        [expr {[dict get $options current] * 1e3}] [llength $devices] $folder]

    # clear the steps of an earlier sweep
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder -type d step_*] {
        file delete -force $old
    }

    # small-signal reference
    set count 1
    set first [step $netlist [file join $folder step_01] $options $reference_level]
    set small [dict get $first gain_db]
    set rows [list [Row $first $small]]

    # coarse steps, upward until compressed, downward when the first already is
    set level $coarse_start
    set coarse 0
    while {$coarse < $coarse_count} {
        incr count
        incr coarse
        set result [step $netlist [file join $folder [format step_%02d $count]] $options $level]
        set row [Row $result $small]
        lappend rows $row
        set compressed [expr {[dict get $row compression_db] >= $compression}]
        if {$coarse == 1 && $compressed} {
            set direction -1
        } elseif {$coarse == 1} {
            set direction 1
        }
        if {($direction > 0 && $compressed) || ($direction < 0 && !$compressed)} {
            break
        }
        set level [expr {$level + $direction * $coarse_step}]
        if {$level <= $reference_level} {
            break
        }
    }

    # fine steps across the crossing, two at a time around the estimate
    while 1 {
        set sorted [Rows $rows]
        set index [Crossing $sorted]
        if {$index <= 0} {
            break
        }
        set lower [lindex $sorted $index-1]
        set upper [lindex $sorted $index]
        set low [dict get $lower level_dbm]
        set high [dict get $upper level_dbm]
        if {$high - $low <= $fine_step + 1e-9} {
            break
        }

        # estimate the crossing
        # Compression at third order grows as the drive power, so its log is
        # near linear in dB of drive and a linear estimate falls short.
        set least [dict get $lower compression_db]
        set most [dict get $upper compression_db]
        if {$least > 0} {
            set fraction [expr {log($compression / $least) / log($most / $least)}]
        } else {
            set fraction [expr {($compression - $least) / ($most - $least)}]
        }
        set estimate [expr {$low + $fraction * ($high - $low)}]
        set levels {}
        # The pair is placed 0.9 of a step apart, since the drive read back
        # from the run carries six digits and a pair exactly one step apart
        # can read a little over it.
        foreach offset [list [expr {-0.45 * $fine_step}] [expr {0.45 * $fine_step}]] {
            set candidate [expr {round(($estimate + $offset) * 1000.0) / 1000.0}]
            if {$candidate > $low + 0.001 && $candidate < $high - 0.001} {
                lappend levels $candidate
            }
        }
        foreach level $levels {
            if {$count >= $step_limit} {
                Fail [format "p1db: no two steps within %g dB across %g dB of compression after %d steps" \
                    $fine_step $compression $count]
            }
            incr count
            set result [step $netlist [file join $folder [format step_%02d $count]] $options $level]
            lappend rows [Row $result $small]
        }
    }

    # interpolate at the point
    if {[catch {interpolate $rows} point]} {
        Fail "p1db after $count steps: $point"
    }
    set result [dict create op1db_dbm [dict get $point pout_dbm] drive_dbm [dict get $point drive_dbm]]
    dict set result gain_small_db $small
    dict set result gain_ac_db [dict get $first gain_ac_db]
    foreach name {idd_ma ivb_ma ivcas_ma} {
        dict set result $name [dict get $point $name]
    }
    dict set result rest [dict get $first rest]
    dict set result vce_rest [dict get $first vce_rest]
    foreach name {vce_peak vce_least} {
        dict set result $name [dict create]
        foreach device $devices {
            set instance [lindex $device 0]
            dict set result $name $instance [dict get $point $name.$instance]
        }
    }
    dict set result steps $count
    dict set result table [Rows $rows]
    progress [format "p1db: op1db_dbm = %.3f, idd_ma = %.3f at drive %.3f dBm after %d steps" \
        [dict get $result op1db_dbm] [dict get $result idd_ma] [dict get $result drive_dbm] $count]
    return $result
}

proc ::pointbias::confirm::usage {} {
    return "usage: tclsh confirm.tcl --twotone|--p1db ?--hbt CORNER? ?--res CORNER? ?--temp C?\
        ?--current A? ?--vcas V? ?--shunt-w M? ?--shunt-l M? ?--freq HZ? ?--spacing HZ? ?--pout DBM?\
        ?--settle S? NETLIST FOLDER"
}

# print the figures of a bench as name = value
proc ::pointbias::confirm::Print {result} {
    dict for {name value} $result {
        switch -- $name {
            table {}
            rest {
                dict for {figure number} $value {
                    puts [format "rest_%s = %.6g" $figure $number]
                }
            }
            vce_rest - vce_peak - vce_least {
                dict for {device volts} $value {
                    puts [format "%s_v.%s = %.6g" $name $device $volts]
                }
            }
            default {
                puts [format "%s = %.6g" $name $value]
            }
        }
    }
}

proc ::pointbias::confirm::main {arguments} {
    # read the bench and the options
    set bench ""
    set given [dict create]
    while {[llength $arguments] > 0 && [string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments flag]
        if {$flag in {--twotone --p1db}} {
            if {$bench ne ""} {
                puts stderr "error: give one of --twotone and --p1db"
                return 1
            }
            set bench [string range $flag 2 end]
            continue
        }
        set name [string map {- _} [string range $flag 2 end]]
        if {![dict exists $::pointbias::confirm::defaults $name]} {
            puts stderr "error: unknown option '$flag'"
            return 1
        }
        if {[llength $arguments] == 0} {
            puts stderr "error: option $flag needs a value"
            return 1
        }
        set arguments [lassign $arguments value]
        dict set given $name $value
    }
    if {$bench eq "" || [llength $arguments] != 2} {
        puts stderr [usage]
        return 1
    }
    lassign $arguments netlist folder

    # run the bench and print its figures
    if {[catch {$bench $netlist $folder $given} result]} {
        puts stderr "error: $result"
        return 1
    }
    Print $result
    return 0
}

# run as a command
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pointbias::confirm::main $::argv]
}
