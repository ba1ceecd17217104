# Driver operating point tests

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require pointbias::spice
package require pointbias::emit

set corners {typical slow_cold slow_hot fast_cold fast_hot}

# limits of the design review
# DR1 holds every npn13G2 at or under 1.5 V VCE at rest, and DR11 the core's
# current within 5 % of the replica's scaled current.
set vce_limit 1.5
set tracking_limit 5.0

# the hand phase margin agrees with the loop bench within this, in degrees
set margin_tolerance 10.0

proc progress {message} {
    puts "driver: $message"
    flush stdout
}

# run a bench on the schematic
# signoff supplies the corners. Its 'BENCH CORNER: name=value, ...' lines
# hold every figure that the bench and its post step print.
proc run_bench {bench args} {
    set log [file join $::root build test driver $bench.log]
    file mkdir [file dirname $log]
    progress "signoff sim signoff/driver.toml $bench --schematic $args"
    set start [clock milliseconds]
    set status [catch {exec -ignorestderr signoff sim signoff/driver.toml $bench --schematic {*}$args \
        > $log 2>@1}]
    progress [format "%s took %.1f s" [string trim "$bench [join $args]"] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "signoff sim failed, see $log"
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp "^$bench (\\S+): (.*)\$" $line -> corner list]} {
            continue
        }
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]
                    || ![::pointbias::spice::decimal $value]} {
                error "$log: unreadable figure '$pair' at $corner"
            }
            dict set result $corner $name $value
        }
    }
    return $result
}

# the figures that a run lacks, as CORNER/NAME
proc missing {figures corners names} {
    set result {}
    foreach corner $corners {
        foreach name $names {
            if {![dict exists $figures $corner $name]} {
                lappend result $corner/$name
            }
        }
    }
    return $result
}

cd $root
set figures [run_bench dc]

test corners {the dc bench ran at every corner with every figure} -body {
    missing $figures $corners {idd_ma vb_v vcas_v core_ma replica_scaled_ma tracking_pct vce_max_v lv_vmax_v}
} -result {}

# print the operating point
foreach corner $corners {
    if {[dict exists $figures $corner]} {
        dict with figures $corner {}
        progress [format "%-10s idd %.3f mA, core %.3f mA, replica x32 %.3f mA, tracking %+.2f %%, VB %.4f V, VCAS %.4f V, largest VCE %.4f V, largest lv pair %.4f V" \
            $corner $idd_ma $core_ma $replica_scaled_ma $tracking_pct $vb_v $vcas_v $vce_max_v $lv_vmax_v]
    }
}

test vce-rest {every npn13G2 is at or under 1.5 V VCE at rest at every corner (DR1)} -body {
    set over {}
    foreach corner $corners {
        set vce [dict get $figures $corner vce_max_v]
        if {!($vce <= $vce_limit)} {
            lappend over "$corner $vce"
        }
    }
    set over
} -result {}

test tracking {the core's current is within 5 % of the replica's scaled current at every corner (DR11)} -body {
    set over {}
    foreach corner $corners {
        set tracking [dict get $figures $corner tracking_pct]
        if {!(abs($tracking) <= $tracking_limit)} {
            lappend over "$corner $tracking"
        }
    }
    set over
} -result {}

# The sizing sets VCAS through the stack resistor by hand. Hold the
# typical VCAS to the sizing's value, so the two cannot drift apart.
test vcas {VCAS at typical is within 2 % of the sizing's 1.40 V} -body {
    set sizing [::pointbias::emit::read_sizing [file join $root design driver sizing.tcl]]
    set target [dict get $sizing vcas voltage]
    set vcas [dict get $figures typical vcas_v]
    progress [format "VCAS %.4f V against %.2f V, %+.2f %%" $vcas $target [expr {100.0 * ($vcas / $target - 1)}]]
    expr {abs($vcas / $target - 1) <= 0.02}
} -result 1

# the table in each corner's log
test tables {each corner's log holds the VCE of every npn13G2 and the largest pair of every lv device} -body {
    set short {}
    foreach corner $corners {
        set log [file join $root build signoff driver.sim.dc spec dc $corner post.log]
        set rows 0
        if {[file isfile $log]} {
            set channel [open $log]
            foreach line [split [read $channel] \n] {
                if {[regexp {^x\S+\s+(\S+\s+)?-?[0-9.]+$} $line]} {
                    incr rows
                }
            }
            close $channel
        }
        if {$rows != 26} {
            lappend short "$corner $rows"
        }
    }
    set short
} -result {}

# the loop's phase margin by hand at typical
# Two poles make the loop. The replica's collector node has the bench's
# resistance and the follower_base caps, and VB has the follower's output
# resistance and the VB caps. The loop's transconductance is the replica's,
# with its emitter resistor and the card's internal emitter resistance, and
# the follower's gain into VB is taken as 1. A cap_cmim is 1.5 fF/um2 over
# its area and 40 aF/um along its edge.
package require pointbias::card
set loop [run_bench loop --corner typical]

proc hand_margin {figures} {
    set sizing [::pointbias::emit::read_sizing [file join $::root design driver sizing.tcl]]
    set derived [::pointbias::emit::derive $sizing]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set emitter [dict get [::pointbias::card::hbt -nx 1 -corner typ -temp 27] re]
    dict with figures {}

    # the two poles
    set capacitors [dict get $sizing capacitors]
    set w [expr {[dict get $capacitors w] * 1e6}]
    set l [expr {[dict get $capacitors l] * 1e6}]
    set unit [expr {1.5e-15 * $w * $l + 40e-18 * 2 * ($w + $l)}]
    set node [expr {$collector_node_kohm * 1e3}]
    set node_cap [expr {[dict get $capacitors follower_base] * $unit}]
    set follower [expr {$thermal / ($follower_ma * 1e-3) + $emitter}]
    set vb_cap [expr {[dict get $capacitors vb] * $unit}]
    set pole1 [expr {1.0 / (2 * acos(-1) * $node * $node_cap)}]
    set pole2 [expr {1.0 / (2 * acos(-1) * $follower * $vb_cap)}]

    # the loop gain at dc
    set transconductance [expr {1.0 / ($thermal / ($replica_ma * 1e-3) + $emitter \
        + [dict get $derived replica_ohm])}]
    set gain [expr {$transconductance * $node}]

    # bisect for unity gain in log frequency
    set low $pole1
    set high [expr {1e3 * $pole2}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($middle / $pole1) ** 2) * (1 + ($middle / $pole2) ** 2))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {sqrt($low * $high)}]
    set degrees [expr {180.0 / acos(-1)}]
    set margin [expr {180 - $degrees * (atan($unity / $pole1) + atan($unity / $pole2))}]
    return [dict create gm_ms [expr {$transconductance * 1e3}] node_kohm $collector_node_kohm \
        node_pf [expr {$node_cap * 1e12}] follower_ohm $follower vb_pf [expr {$vb_cap * 1e12}] \
        pole1_mhz [expr {$pole1 / 1e6}] pole2_mhz [expr {$pole2 / 1e6}] ugf_mhz [expr {$unity / 1e6}] \
        pm_deg $margin]
}

test loop-hand {the loop bench's phase margin at typical is within 10 degrees of the hand value} -body {
    set hand [hand_margin [dict get $loop typical]]
    dict with hand {}
    progress [format "loop by hand: gm %.3f mS, node %.3f kohm and %.3f pF, pole %.3f MHz; follower %.2f ohm and %.3f pF, pole %.1f MHz" \
        $gm_ms $node_kohm $node_pf $pole1_mhz $follower_ohm $vb_pf $pole2_mhz]
    progress [format "loop by hand: unity gain %.2f MHz, phase margin %.2f degrees; bench %.2f MHz, %.2f degrees" \
        $ugf_mhz $pm_deg [dict get $loop typical ugf_mhz] [dict get $loop typical pm_deg]]
    expr {abs($pm_deg - [dict get $loop typical pm_deg]) <= $margin_tolerance}
} -result 1

# the common-mode stability by a second simulation at typical
# The direct deck ties each pair's pins to one 25 ohm port. The schematic is
# symmetric, so this two-port must equal the common-mode two-port that the cm
# bench forms from its four 50 ohm ports.
package require pointbias::stability
set cm [run_bench cm --corner typical]

proc direct_cm {} {
    set netlist [file join $::root build netlist driver.spice]
    set deck [join [list "driver common mode with 25 ohm ports" \
        ".lib cornerMOSlv.lib mos_tt" ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" ".temp 27" ".include $netlist" \
        "xdut vcc 0 in in out out ibias driver" \
        "vsupply supply 0 2.5" "rsupply supply supply_wire 0.2" "lsupply supply_wire vcc 1n" \
        "ibias 0 ibias dc 100u" \
        "cport1 in port1 1" "vport1 port1 0 dc 0 ac 1 portnum 1 z0 25" \
        "cport2 out port2 1" "vport2 port2 0 dc 0 ac 1 portnum 2 z0 25" \
        ".control" "sp dec 50 100meg 20g" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata direct.txt S_1_1 S_1_2 S_2_1 S_2_2" "let points = length(frequency)" \
        {echo "points = $&points"} ".endc" ".end"] \n]
    set folder [file join $::root build test driver cm_direct]
    ::pointbias::spice::run $folder $deck
    set data [::pointbias::stability::read_sparameters [file join $folder direct.txt]]
    return [::pointbias::stability::measure [::pointbias::stability::two_port $data two-port]]
}

test cm-direct {the cm bench's least mu at typical equals a direct run with 25 ohm ports within 0.5 %} -body {
    set direct [direct_cm]
    set bench [dict get $cm typical mu_min]
    set frequency [dict get $cm typical mu_min_ghz]
    progress [format "cm by direct ports: mu %.5f at %.4f GHz; bench %.5f at %.4f GHz" \
        [dict get $direct mu_min] [expr {[dict get $direct mu_min_hz] / 1e9}] $bench $frequency]
    list [expr {abs([dict get $direct mu_min] / $bench - 1) <= 0.005}] \
        [expr {abs([dict get $direct mu_min_hz] / 1e9 / $frequency - 1) <= 0.01}]
} -result {1 1}

# the small-signal and noise benches at every corner
# The finer grid below runs the typical deck of the first run. The second
# run is the typical corner with the 30 mismatch samples of the gain row,
# run here for its time alone, since signoff judges that row.
package require pointbias::ac
set ac [run_bench ac --samples 0]
run_bench ac --corner typical --samples 30
set noise [run_bench noise]

foreach corner $corners {
    if {[dict exists $ac $corner] && [dict exists $noise $corner]} {
        dict with ac $corner {}
        progress [format "%-10s gain %.3f dB, worst S11 %.3f dB at %.2f GHz, S22 %.3f dB, least mu %.4f at %.2f GHz, NF %.3f dB" \
            $corner $gain_db $s11_db $s11_ghz $s22_db $mu_min $mu_min_ghz [dict get $noise $corner nf_db]]
    }
}

test ac-corners {the ac bench ran at every corner with every figure} -body {
    missing $ac $corners {gain_db s11_db s11_ghz s22_db mu_min mu_min_ghz}
} -result {}

test noise-corners {the noise bench ran at every corner with its figure} -body {
    missing $noise $corners {nf_db}
} -result {}

# the bench's grid against one ten times finer
proc fine_grid {} {
    set source [file join $::root build signoff driver.sim.ac spec ac typical]
    set files [dict create]
    foreach name {run.sp cells.spice} {
        set channel [open [file join $source $name]]
        dict set files $name [read $channel]
        close $channel
    }
    set deck [string map {"sp dec 100 100meg 21g" "sp dec 1000 100meg 21g"
        "sp lin 151 1.5g 3g" "sp lin 1501 1.5g 3g"} [dict get $files run.sp]]
    if {[regexp -all {sp dec 1000 100meg 21g|sp lin 1501 1.5g 3g} $deck] != 2} {
        error "$source/run.sp lacks a sweep of the ac bench"
    }
    set folder [file join $::root build test driver ac_fine]
    ::pointbias::spice::run $folder $deck [dict remove $files run.sp]
    set wide [::pointbias::stability::two_port \
        [::pointbias::stability::read_sparameters [file join $folder ac_wide.txt]] two-port]
    set band [::pointbias::stability::two_port \
        [::pointbias::stability::read_sparameters [file join $folder ac_band.txt]] two-port]
    return [::pointbias::ac::measure $wide $band]
}

test ac-grid {a grid ten times finer at typical moves the least mu by under 0.5 % and the worst S11 by under 0.05 dB} -body {
    set fine [fine_grid]
    dict with ac typical {}
    progress [format "typical on a ten times finer grid: least mu %.5f at %.4f GHz (bench %.5f at %.4f GHz), worst S11 %.4f dB at %.4f GHz (bench %.4f dB at %.4f GHz)" \
        [dict get $fine mu_min] [expr {[dict get $fine mu_min_hz] / 1e9}] $mu_min $mu_min_ghz \
        [dict get $fine s11_db] [expr {[dict get $fine s11_hz] / 1e9}] $s11_db $s11_ghz]
    list [expr {abs([dict get $fine mu_min] / $mu_min - 1) < 0.005}] \
        [expr {abs([dict get $fine s11_db] - $s11_db) < 0.05}]
} -result {1 1}

# the time of each run of a bench
# signoff writes run.sp before it starts ngspice and the reader's post.log
# once the run ends, so their times of change bracket each run.
proc run_times {bench} {
    set result {}
    set spec [file join $::root build signoff driver.sim.$bench spec $bench]
    foreach folder [lsort -dictionary [glob -nocomplain -type d -directory $spec *]] {
        set files [list [file join $folder run.sp] [file join $folder post.log]]
        if {[catch {exec stat -c %.3Y {*}$files} text] || [llength $text] != 2} {
            error "$folder: no times of run.sp and post.log"
        }
        lassign $text begin end
        lappend result [file tail $folder] [expr {$end - $begin}]
    }
    return $result
}

# print the times of a bench's runs, each and in all
proc print_times {bench} {
    set times [run_times $bench]
    set total 0.0
    set longest 0.0
    dict for {run seconds} $times {
        set total [expr {$total + $seconds}]
        set longest [expr {max($longest, $seconds)}]
        if {![string match *_sample_* $run]} {
            progress [format "%s at %s ran %.1f s" $bench $run $seconds]
        }
    }
    set samples [dict filter $times key *_sample_*]
    if {[dict size $samples] > 0} {
        set sum 0.0
        foreach seconds [dict values $samples] {
            set sum [expr {$sum + $seconds}]
        }
        progress [format "%s ran %d samples in %.1f s of run time, %.1f s a sample" \
            $bench [dict size $samples] $sum [expr {$sum / [dict size $samples]}]]
    }
}

# the large-signal benches at every corner
# The twotone bench also runs at typical with the 30 mismatch samples of the
# imd3 row, for its time and its spread, and the ideal-VB study at typical.
package require pointbias::spectrum
package require pointbias::dft
set twotone [run_bench twotone --samples 0]
print_times twotone
set ideal [run_bench twotone_ideal_vb --corner typical --samples 0]
print_times twotone_ideal_vb
set p1db [run_bench p1db --samples 0]
print_times p1db

foreach corner $corners {
    if {[dict exists $twotone $corner] && [dict exists $p1db $corner]} {
        dict with twotone $corner {}
        progress [format "%-10s IMD3 %.3f dBc (lower %.3f, upper %.3f, measured %.3f at %.4f dBm a tone), drive %.4f dBm, %d transients" \
            $corner $imd3_dbc $imd3_lower_dbc $imd3_upper_dbc $imd3_measured_dbc $pout_tone_dbm $drive_dbm \
            [expr {int($transients)}]]
        dict with p1db $corner {}
        progress [format "%-10s OP1dB %.3f dBm at %.4f dBm of drive, VCC current %.3f mA, peak VCE %.4f V, %d steps" \
            $corner $op1db_dbm $drive_1db_dbm $idd_ma $vce_peak_v [expr {int($steps)}]]
    }
}

test twotone-corners {the twotone bench ran at every corner with every figure} -body {
    missing $twotone $corners {imd3_dbc imd3_lower_dbc imd3_upper_dbc imd3_measured_dbc pout_tone_dbm
        drive_dbm transients gain_ac_db}
} -result {}

test p1db-corners {the p1db bench ran at every corner with every figure} -body {
    missing $p1db $corners {op1db_dbm idd_ma vce_peak_v drive_1db_dbm gain_small_db steps gain_ac_db}
} -result {}

# the mismatch samples of the imd3 row
# signoff prints their range, and each sample's reader log holds its figure.
run_bench twotone --corner typical --samples 30
print_times twotone

test twotone-samples {the twotone bench printed IMD3 for each of the 30 samples at typical} -body {
    set spec [file join $root build signoff driver.sim.twotone spec twotone]
    set values {}
    for {set sample 1} {$sample <= 30} {incr sample} {
        set figures [::pointbias::spice::figures [file join $spec typical_sample_$sample post.log]]
        lappend values [list $sample [dict get $figures imd3_dbc]]
    }
    set sorted [lsort -real -index 1 $values]
    set sum 0.0
    foreach pair $values {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    set mean [expr {$sum / 30}]
    set square 0.0
    foreach pair $values {
        set square [expr {$square + ([lindex $pair 1] - $mean) ** 2}]
    }
    progress [format "IMD3 over 30 samples at typical: mean %.3f dBc, sigma %.3f dB, best %.3f dBc (sample %d), worst %.3f dBc (sample %d)" \
        $mean [expr {sqrt($square / 29)}] [lindex $sorted 0 1] [lindex $sorted 0 0] \
        [lindex $sorted end 1] [lindex $sorted end 0]]
    llength $values
} -result 30

# the fft reading against the DFT on one driver run
# pointbias::dft correlates the final beat that the bench wrote at the exact
# tone and product frequencies.
test twotone-dft {the fft's tones and products at typical agree with the DFT of the same samples within 0.1 dB} -body {
    set folder [file join $root build signoff driver.sim.twotone spec twotone typical]
    set final [::pointbias::spectrum::read_spectrum [file join $folder twotone_spectrum.txt]]
    set samples [::pointbias::dft::read_wrdata [file join $folder twotone_wave.txt]]
    set frequencies {2.36e9 2.40e9 2.44e9 2.48e9}
    set amplitudes [::pointbias::dft::amplitudes $samples 50e-9 25e-9 $frequencies]
    set worst 0.0
    foreach bin {59 60 61 62} frequency $frequencies {
        set fft [lindex $final $bin]
        set dft [dict get $amplitudes $frequency]
        set difference [expr {20 * log10($fft / $dft)}]
        progress [format "bin %d at %.2f GHz: fft %.6g V, DFT %.6g V, %+.4f dB" \
            $bin [expr {$frequency / 1e9}] $fft $dft $difference]
        set worst [expr {max($worst, abs($difference))}]
    }
    expr {$worst <= 0.1}
} -result 1

# the study of the architecture with VB held by an ideal source
test twotone-ideal-vb {IMD3 with the real bias network is within 1 dB of that with an ideal VB at typical} -body {
    set real [dict get $twotone typical imd3_dbc]
    set held [dict get $ideal typical imd3_dbc]
    progress [format "IMD3 at typical: %.3f dBc with the bias network, %.3f dBc with VB at %.4f V and VCAS at %.4f V held, %+.3f dB" \
        $real $held [dict get $ideal typical vb_v] [dict get $ideal typical vcas_v] [expr {$real - $held}]]
    expr {abs($real - $held) <= 1.0}
} -result 1

# the p1db bench's reference step against the ac gain
# The reference step runs 20 dB under the coarse start, so its transducer
# gain from the transient must equal the ac bench's gain at 2.4 GHz.
test p1db-reference {the p1db bench's small-signal gain equals the ac gain within 0.05 dB at every corner} -body {
    set off {}
    foreach corner $corners {
        set small [dict get $p1db $corner gain_small_db]
        set gain [dict get $ac $corner gain_db]
        progress [format "%-10s p1db reference gain %.4f dB, ac gain %.4f dB" $corner $small $gain]
        if {!(abs($small - $gain) <= 0.05)} {
            lappend off "$corner $small $gain"
        }
    }
    set off
} -result {}

# S22 by hand at typical
# The cascodes' collectors leave the two loads, 2 RL across the port, so
# S22 = (2 RL - 100) / (2 RL + 100). At 2.4 GHz the collector capacitance
# moves it by a few hundredths of a dB.
package require pointbias::card
test ac-output-match {the ac bench's S22 at typical is within 0.3 dB of the two loads by hand} -body {
    set sizing [::pointbias::emit::read_sizing [file join $root design driver sizing.tcl]]
    set load [::pointbias::card::resistor rppd [dict get $sizing core load_w] [dict get $sizing core load_l]]
    set hand [expr {20 * log10((2 * $load - 100) / (2 * $load + 100))}]
    set bench [dict get $ac typical s22_db]
    progress [format "S22 at typical: bench %.3f dB, hand %.3f dB from two loads of %.2f ohm" $bench $hand $load]
    expr {abs($bench - $hand) < 0.3}
} -result 1

cleanupTests
