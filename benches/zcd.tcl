# Inductor current at rectifier turn-off, as a share of the pulse's peak, from the table of a zcd run.
# Usage: tclsh benches/zcd.tcl [TABLE]   (default: $SIGNOFF_DIR/zcd.dat, else ./zcd.dat)

source [file join [file dirname [info script]] measure.tcl]

namespace eval zcd {
    # The second pulse is measured, so a run stops as the third starts. In the 30 samples of the CI
    # run of e4d4ab9 the second pulse's figure was within 0.1 % of the peak of the third's.
    variable measured_pulse 2
}

proc zcd::figures {columns} {
    variable measured_pulse

    measure::take $columns time il pulse gp zc vout
    set level [expr {0.5 * [lindex $vout end]}]

    # edges of the measured pulse
    set starts [measure::crossings $time $pulse $level rise]
    if {[llength $starts] < $measured_pulse + 1} {
        error "only [llength $starts] pulses fired, [expr {$measured_pulse + 1}] are needed"
    }
    set start [lindex $starts [expr {$measured_pulse - 1}]]
    set next [lindex $starts $measured_pulse]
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
        points_per_pulse [measure::points_per_pulse $time [lindex $starts 0] $next $measured_pulse]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main $argv zcd.dat zcd::figures
}
