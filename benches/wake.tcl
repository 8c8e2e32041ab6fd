# Settling, largest inductor current and pulses fired above the timeout limit, from a wake run's table.
# Usage: tclsh benches/wake.tcl [TABLE]   (default: $SIGNOFF_DIR/wake.dat, else ./wake.dat)

source [file join [file dirname [info script]] measure.tcl]

namespace eval wake {
    variable band 0.04
}

# values at sorted times, in one pass over the waveform
proc wake::sample {time values times} {
    set result {}
    set count [llength $time]
    set i 1
    foreach at $times {
        if {$at < [lindex $time 0] || $at > [lindex $time end]} {
            error "time $at lies outside the waveform"
        }
        while {$i < $count - 1 && [lindex $time $i] < $at} {
            incr i
        }
        set t0 [lindex $time [expr {$i - 1}]]
        set t1 [lindex $time $i]
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# time after which |vin - vref| stays within the band to the end of the run
proc wake::settle_time {time vin vref band} {
    set last_out -1
    set index 0
    foreach x $vin y $vref {
        if {abs($x - $y) > $band} {
            set last_out $index
        }
        incr index
    }
    if {$last_out == [llength $time] - 1} {
        set distance [expr {abs([lindex $vin end] - [lindex $vref end])}]
        error [format "VIN ends the run %.1f mV from the set point, outside the band" [expr {1e3 * $distance}]]
    }
    if {$last_out < 0} {
        return [lindex $time 0]
    }
    set t0 [lindex $time $last_out]
    set t1 [lindex $time [expr {$last_out + 1}]]
    set d0 [expr {abs([lindex $vin $last_out] - [lindex $vref $last_out])}]
    set d1 [expr {abs([lindex $vin [expr {$last_out + 1}]] - [lindex $vref [expr {$last_out + 1}]])}]
    return [expr {$t0 + ($d0 - $band) * ($t1 - $t0) / ($d0 - $d1)}]
}

# delay of the timeout replica from its start to its DONE
proc wake::timeout {time start done level} {
    set starts [measure::crossings $time $start $level rise]
    if {[llength $starts] == 0} {
        error "the timeout replica was never started"
    }
    set begin [lindex $starts 0]
    foreach rise [measure::crossings $time $done $level rise] {
        if {$rise > $begin} {
            return [expr {$rise - $begin}]
        }
    }
    error "the timeout replica never ended"
}

proc wake::figures {columns} {
    variable band

    measure::take $columns time vin il vout vref gate timeout_start timeout_done

    # switch-gate edges at half the final rail
    set level [expr {0.5 * [lindex $vout end]}]
    set timeout_us [expr {1e6 * [wake::timeout $time $timeout_start $timeout_done $level]}]
    set rises [measure::crossings $time $gate $level rise]
    set falls [measure::crossings $time $gate $level fall]

    # on-time of each pulse
    # A pulse cut off by the end of the run takes the longest on-time of the whole pulses.
    set ons {}
    foreach rise $rises {
        set on {}
        foreach fall $falls {
            if {$fall > $rise} {
                set on [expr {$fall - $rise}]
                break
            }
        }
        lappend ons $on
    }
    set whole [lsearch -all -inline -not -exact $ons {}]
    set ton_max 0.0
    if {[llength $whole] > 0} {
        set ton_max [tcl::mathfunc::max {*}$whole]
    } elseif {[llength $rises] > 0} {
        error "no pulse ended inside the run, so no on-time was measured"
    }

    # pulses that start where the timeout, not the ZCD, would end the rectifier phase
    set vin_starts [wake::sample $time $vin $rises]
    set vout_starts [wake::sample $time $vout $rises]
    set above 0
    foreach on $ons v $vin_starts rail $vout_starts {
        if {$on eq {}} {
            set on $ton_max
        }
        set limit [expr {$timeout_us * $rail / ($timeout_us + 1e6 * $on)}]
        if {$v > $limit} {
            incr above
        }
    }

    # largest inductor current of either sign
    set il_max 0.0
    foreach current $il {
        if {abs($current) > $il_max} {
            set il_max [expr {abs($current)}]
        }
    }

    return [dict create \
        settle_us [expr {1e6 * [wake::settle_time $time $vin $vref $band]}] \
        il_max_ma [expr {1e3 * $il_max}] \
        pulses_above $above \
        pulses [llength $rises] \
        ton_max_us [expr {1e6 * $ton_max}] \
        timeout_us $timeout_us \
        points_per_pulse [measure::points_per_pulse $time [lindex $rises 0] [lindex $rises end] \
            [expr {[llength $rises] - 1}]]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main $argv wake.dat wake::figures
}
