# Inductor current at rectifier turn-off, as a share of the pulse's peak, from the table of a zcd run.
# Usage: tclsh benches/zcd.tcl [TABLE]   (default: $SIGNOFF_DIR/zcd.dat, else ./zcd.dat)

source [file join [file dirname [info script]] measure.tcl]

namespace eval zcd {
    # The first pulse is measured, and the zcd run ends at its turn-off. Over the 30 samples and the
    # three corners its figure was within 0.07 % of the peak of the second pulse's at 8cd0cff.
    variable measured_pulse 1
}

proc zcd::figures {columns} {
    variable measured_pulse

    measure::take $columns time il pulse gp zc vout
    set level [expr {0.5 * [lindex $vout end]}]

    # edges of the measured pulse, up to the next pulse or the end of the run
    set starts [measure::crossings $time $pulse $level rise]
    if {[llength $starts] < $measured_pulse} {
        error "[llength $starts] pulses fired, pulse $measured_pulse is measured"
    }
    set start [lindex $starts [expr {$measured_pulse - 1}]]
    set next [lindex $time end]
    if {[llength $starts] > $measured_pulse} {
        set next [lindex $starts $measured_pulse]
    }
    set inside {}
    foreach edge [measure::crossings $time $gp $level rise] {
        if {$edge > $start && $edge < $next} {
            lappend inside $edge
        }
    }
    if {[llength $inside] != 1} {
        error "the rectifier gate rose [llength $inside] times in pulse $measured_pulse"
    }
    set off [lindex $inside 0]
    set decisions {}
    foreach edge [measure::crossings $time $zc $level rise] {
        if {$edge > $start && $edge < $off} {
            lappend decisions $edge
        }
    }
    if {[llength $decisions] == 0} {
        error "the ZCD did not fire in pulse $measured_pulse"
    }

    set peak [measure::peak $time $il $start $off]
    if {$peak <= 0} {
        error "no inductor current in pulse $measured_pulse"
    }
    return [dict create \
        il_off_pct [expr {100.0 * [measure::value_at $time $il $off] / $peak}] \
        il_peak_ma [expr {1e3 * $peak}] \
        loop_delay_ns [expr {1e9 * ($off - [lindex $decisions end])}] \
        points_per_pulse [measure::points_per_pulse $time [lindex $starts 0] $off $measured_pulse]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main $argv zcd.dat zcd::figures
}
