# ZCD trip on the slow ramp, loop delay on the 10 uW ramp and the current at the 10 uW turn-off,
# from the table of a zcd_block run.
# Usage: tclsh benches/zcd_block.tcl [TABLE]   (default: $SIGNOFF_DIR/zcd_block.dat, else ./zcd_block.dat)

source [file join [file dirname [info script]] measure.tcl]

namespace eval zcd_block {}

# FULL-high windows as start and stop pairs, the last one open to the end of the run
proc zcd_block::windows {time gate level} {
    set rises [measure::crossings $time $gate $level rise]
    set falls [measure::crossings $time $gate $level fall]
    set windows {}
    foreach start $rises {
        set stop [lindex $time end]
        foreach fall $falls {
            if {$fall > $start} {
                set stop $fall
                break
            }
        }
        lappend windows [list $start $stop]
    }
    return $windows
}

# The decision is the last rise of ZC in the window, and no fall may follow it before the window
# ends. Earlier rises are the pair's recovery from the LX step.
proc zcd_block::decision {time output level start stop} {
    set last {}
    foreach rise [measure::crossings $time $output $level rise] {
        if {$rise > $start && $rise < $stop} {
            set last $rise
        }
    }
    if {$last eq {}} {
        error [format "ZC did not rise between %.4g and %.4g s" $start $stop]
    }
    foreach fall [measure::crossings $time $output $level fall] {
        if {$fall > $last && $fall < $stop} {
            error [format "ZC fell at %.4g s after its last rise and made no decision before %.4g s" \
                $fall $stop]
        }
    }
    return $last
}

# Inductor current when the rectifier's gate rises, as a share of the pulse's peak. The pulse
# must fire once, and the rectifier must turn on before it turns off.
proc zcd_block::turn_off {time il pulse rectifier decision level} {
    set starts [measure::crossings $time $pulse $level rise]
    if {[llength $starts] != 1} {
        error "the pulse started [llength $starts] times, the bench fires it once"
    }
    set start [lindex $starts 0]

    set on {}
    foreach fall [measure::crossings $time $rectifier $level fall] {
        if {$fall > $start} {
            set on $fall
            break
        }
    }
    if {$on eq {}} {
        error "the rectifier did not turn on in the pulse"
    }
    set off {}
    foreach rise [measure::crossings $time $rectifier $level rise] {
        if {$rise > $on} {
            set off $rise
            break
        }
    }
    if {$off eq {}} {
        error "the rectifier did not turn off in the pulse"
    }

    set fired {}
    foreach rise [measure::crossings $time $decision $level rise] {
        if {$rise > $on && $rise < $off} {
            set fired $rise
        }
    }
    if {$fired eq {}} {
        error "the ZCD did not fire before the rectifier turned off"
    }

    set peak [measure::peak $time $il $start $off]
    if {$peak <= 0} {
        error "no inductor current in the pulse"
    }
    return [dict create \
        il_off_pct [expr {100.0 * [measure::value_at $time $il $off] / $peak}] \
        il_peak_ma [expr {1e3 * $peak}] \
        loop_delay_ns [expr {1e9 * ($off - $fired)}]]
}

proc zcd_block::figures {columns} {
    measure::take $columns time diff output gate supply
    set level [expr {0.5 * [lindex $supply 0]}]
    if {$level <= 0} {
        error "no supply in the table"
    }

    set windows [zcd_block::windows $time $gate $level]
    if {[llength $windows] != 2} {
        error "FULL rose [llength $windows] times, the bench drives it twice"
    }
    lassign [lindex $windows 0] fast_start fast_stop
    lassign [lindex $windows 1] slow_start slow_stop

    # static trip on the slow ramp
    set slow_decision [zcd_block::decision $time $output $level $slow_start $slow_stop]
    set trip [measure::value_at $time $diff $slow_decision]

    # delay from the fast ramp's crossing of the static trip
    set cross {}
    foreach fall [measure::crossings $time $diff $trip fall] {
        if {$fall > $fast_start && $fall < $fast_stop} {
            set cross $fall
            break
        }
    }
    if {$cross eq {}} {
        error [format "the fast ramp never fell through the trip of %.4g mV" [expr {1e3 * $trip}]]
    }
    set fast_decision [zcd_block::decision $time $output $level $fast_start $fast_stop]

    set figures [dict create \
        trip_mv [expr {1e3 * $trip}] \
        delay_ns [expr {1e9 * ($fast_decision - $cross)}] \
        v_zc_mv [expr {1e3 * [measure::value_at $time $diff $fast_decision]}]]

    # turn-off of the pulse through the power stage
    measure::take $columns il pulse rectifier decision
    return [dict merge $figures [zcd_block::turn_off $time $il $pulse $rectifier $decision $level]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main $argv zcd_block.dat zcd_block::figures
}
