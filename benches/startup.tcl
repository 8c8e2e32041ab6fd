# Bias start-up time, final currents and BGOOD timing, from the table of a startup run.
# Usage: tclsh benches/startup.tcl [TABLE]   (default: $SIGNOFF_DIR/startup.dat, else ./startup.dat)

source [file join [file dirname [info script]] measure.tcl]

# The bias block is designed for 13 nA (ss, 0 C) to 37 nA (ff, 85 C) in one unit, and VOUT from 1.5
# to 2.5 V moves that by under 2 %. The window is widened to 10 and 50 nA for mismatch, and still
# rejects a loop left in its zero-current state or settled at a wrong operating point.
namespace eval startup {
    variable window {10e-9 50e-9}
    variable band 0.1
    variable early_guard 10e-6  ;# BGOOD's early level is read up to this long before settling
}

# A run that is judged wrong is reported with this error code. It prints its reason in place of
# the figures and exits 0, so the row fails for want of a figure. A table that can't be read is
# an error of the bench itself and exits 1.
proc startup::reject {message} {
    return -code error -errorcode {STARTUP REJECTED} $message
}

proc startup::nanoamps {current} {
    format %.3g [expr {1e9 * $current}]
}

# The final current must lie inside the window. A current that never reached the window is
# reported as a bias that did not start.
proc startup::check_final {bias low high} {
    set final [lindex $bias end]
    if {$final >= $low && $final <= $high} {
        return $final
    }
    set window "the [startup::nanoamps $low] to [startup::nanoamps $high] nA window"
    set ends "its current ends the run at [startup::nanoamps $final] nA"
    if {[tcl::mathfunc::max {*}$bias] < $low} {
        startup::reject "the bias never started: $ends and never reached $window"
    }
    if {$final < $low} {
        startup::reject "the bias settled low: $ends, below $window"
    }
    startup::reject "the bias settled high: $ends, above $window"
}

# time after which the current stays inside the window and within the band of its final value
proc startup::settle_time {time bias low high band} {
    set final [startup::check_final $bias $low $high]
    set lower [expr {max($low, (1.0 - $band) * $final)}]
    set upper [expr {min($high, (1.0 + $band) * $final)}]

    set last_out -1
    set index 0
    foreach current $bias {
        if {$current < $lower || $current > $upper} {
            set last_out $index
        }
        incr index
    }
    if {$last_out < 0} {
        return [lindex $time 0]
    }

    set t0 [lindex $time $last_out]
    set t1 [lindex $time [expr {$last_out + 1}]]
    set i0 [lindex $bias $last_out]
    set i1 [lindex $bias [expr {$last_out + 1}]]
    set edge [expr {$i0 < $lower ? $lower : $upper}]
    return [expr {$t0 + ($edge - $i0) * ($t1 - $t0) / ($i1 - $i0)}]
}

# BGOOD is judged against half the rail at each time point, because during the ramp a high BGOOD
# follows the rail and would meet half the final supply only when the rail does. It must start low,
# rise once after the bias has settled, and stay high to the end of the run.
proc startup::good_time {time good rail settled} {
    set excess {}
    foreach output $good supply $rail {
        lappend excess [expr {$output - 0.5 * $supply}]
    }
    foreach output $good supply $rail value $excess {
        if {$supply > 0} {
            if {$value >= 0} {
                startup::reject [format \
                    "BGOOD is high at the start of the ramp (%.3g V with the rail at %.3g V)" $output $supply]
            }
            break
        }
    }

    set rises [measure::crossings $time $excess 0 rise]
    if {[llength $rises] == 0} {
        startup::reject [format "BGOOD never rose (it ends at %.3g V with the rail at %.3g V)" \
            [lindex $good end] [lindex $rail end]]
    }
    set rise [lindex $rises 0]
    if {$rise < $settled} {
        startup::reject [format "BGOOD rose at %.1f us, before the bias settled at %.1f us" \
            [expr {1e6 * $rise}] [expr {1e6 * $settled}]]
    }
    foreach fall [measure::crossings $time $excess 0 fall] {
        if {$fall > $rise} {
            startup::reject [format "BGOOD fell at %.1f us after rising at %.1f us" \
                [expr {1e6 * $fall}] [expr {1e6 * $rise}]]
        }
    }
    return $rise
}

proc startup::figures {columns} {
    variable window
    variable band
    variable early_guard
    measure::take $columns time supply load bias rail good
    lassign $window low high

    if {[lindex $rail end] <= 0} {
        error "no supply in the table"
    }

    # The ramp starts at time zero in the deck, so the times below are counted from it.
    set settled [startup::settle_time $time $bias $low $high $band]
    set rise [startup::good_time $time $good $rail $settled]
    set early [measure::peak $time $good 0 [expr {$settled - $early_guard}]]

    return [dict create \
        t_start_us [expr {1e6 * $settled}] \
        i_bias_na [expr {1e9 * [lindex $bias end]}] \
        i_total_na [expr {1e9 * ([lindex $supply end] - [lindex $load end])}] \
        t_good_us [expr {1e6 * $rise}] \
        bgood_early_mv [expr {1e3 * $early}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {measure::main $argv startup.dat startup::figures} message options]} {
        if {[dict get $options -errorcode] eq {STARTUP REJECTED}} {
            puts $message
            exit 0
        }
        puts stderr $message
        exit 1
    }
}
