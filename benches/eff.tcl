# Efficiency, regulation and output power of a converter run, from the table that the deck wrote.
# Usage: tclsh benches/eff.tcl [TABLE]   (default: $SIGNOFF_DIR/eff.dat, else ./eff.dat)

source [file join [file dirname [info script]] measure.tcl]

namespace eval eff {
    variable first_pulse 3
    variable last_pulse 23
    variable settle_time 1e-6
    # A pulse that starts this soon after the hold-off ends was fired by a comparator that was
    # still high, so it belongs to the group of the pulse before it.
    variable chain_time 100e-9
    # A chained pulse clears the hold-off as soon as hold passes its inverter's trip, which can lie
    # below half the rail, so the hold-off's end is taken at a quarter of it.
    variable hold_share 0.25
}

# largest number of pulses fired back to back, each as the previous one's hold-off ended
proc eff::largest_group {time pulse hold level hold_level first last} {
    variable chain_time
    set starts [measure::crossings $time $pulse $level rise]
    set releases [measure::crossings $time $hold $hold_level rise]
    # a group that starts before the window counts whole
    set largest 1
    set group 1
    for {set k 1} {$k <= $last} {incr k} {
        set start [lindex $starts $k]
        set chained 0
        foreach release $releases {
            if {$release > [lindex $starts [expr {$k - 1}]] && $release <= $start
                && $start - $release <= $chain_time} {
                set chained 1
            }
        }
        if {$chained} {
            incr group
        } else {
            set group 1
        }
        if {$k >= $first && $group > $largest} {
            set largest $group
        }
    }
    return $largest
}

proc eff::figures {columns} {
    variable first_pulse
    variable last_pulse
    variable settle_time
    variable hold_share

    measure::take $columns time vin isrc cin vout iout pulse lx vref hold
    set cin [lindex $cin 0]

    # pulse edges at half the rail
    set level [expr {0.5 * [lindex $vout end]}]
    set starts [measure::crossings $time $pulse $level rise]
    set ends [measure::crossings $time $pulse $level fall]
    if {[llength $starts] < $last_pulse} {
        error "only [llength $starts] pulses fired, $last_pulse are needed"
    }
    set start [lindex $starts [expr {$first_pulse - 1}]]
    set stop [lindex $starts [expr {$last_pulse - 1}]]

    # energy balance
    # The input node gives what the source delivers less what the input capacitor gains.
    set vin_start [measure::value_at $time $vin $start]
    set vin_stop [measure::value_at $time $vin $stop]
    set energy_in [expr {[measure::integral $time [measure::product $vin $isrc] $start $stop]
                         - 0.5 * $cin * ($vin_stop * $vin_stop - $vin_start * $vin_start)}]
    set energy_out [measure::integral $time [measure::product $vout $iout] $start $stop]
    if {$energy_in <= 0} {
        error "no energy drawn from the input between pulses $first_pulse and $last_pulse"
    }
    set span [expr {$stop - $start}]

    # LX settling after each measured rectifier phase
    set settle 0.0
    foreach end $ends {
        if {$end < $start || $end > $stop} continue
        set at [expr {$end + $settle_time}]
        set distance [expr {abs([measure::value_at $time $lx $at] - [measure::value_at $time $vin $at])}]
        if {$distance > $settle} {
            set settle $distance
        }
    }

    return [dict create \
        eff_pct [expr {100.0 * $energy_out / $energy_in}] \
        vin_err_mv [expr {1e3 * [measure::max_distance $time $vin $vref $start $stop]}] \
        pout_uw [expr {1e6 * $energy_out / $span}] \
        pin_uw [expr {1e6 * $energy_in / $span}] \
        pulses [llength $starts] \
        pulse_rate_khz [expr {1e-3 * ($last_pulse - $first_pulse) / $span}] \
        pulse_group [eff::largest_group $time $pulse $hold $level \
            [expr {$hold_share * [lindex $vout end]}] [expr {$first_pulse - 1}] [expr {$last_pulse - 2}]] \
        lx_settle_mv [expr {1e3 * $settle}] \
        points_per_pulse [measure::points_per_pulse $time $start $stop [expr {$last_pulse - $first_pulse}]]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    measure::main $argv eff.dat eff::figures
}
