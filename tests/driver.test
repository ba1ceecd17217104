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

proc progress {message} {
    puts "driver: $message"
    flush stdout
}

# run the dc bench on the schematic at every corner
# signoff supplies the corners. Its 'dc CORNER: name=value, ...' lines hold
# every figure that the bench and its stress measurement print.
proc run_dc {} {
    set log [file join $::root build test driver signoff_sim.log]
    file mkdir [file dirname $log]
    progress "signoff sim signoff/driver.toml dc --schematic"
    set status [catch {exec -ignorestderr signoff sim signoff/driver.toml dc --schematic > $log 2>@1}]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status} {
        error "signoff sim failed, see $log"
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^dc (\S+): (.*)$} $line -> corner list]} {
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

cd $root
set figures [run_dc]

test corners {the dc bench ran at every corner with every figure} -body {
    set missing {}
    foreach corner $corners {
        foreach name {idd_ma vb_v vcas_v core_ma replica_scaled_ma tracking_pct vce_max_v lv_vmax_v} {
            if {![dict exists $figures $corner $name]} {
                lappend missing $corner/$name
            }
        }
    }
    set missing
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

cleanupTests
