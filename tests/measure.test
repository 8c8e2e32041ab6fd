package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches eff.tcl]
source [file join $root benches zcd.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc eff_case {name} {
    eff::figures [measure::read_table [file join $::cases $name]]
}

# EDGES AND INTEGRALS
test crossings-rise {a rising crossing is found where it is} -body {
    measure::crossings {0 1 2 3 4} {0 0 2 2 0} 1.0 rise
} -result 1.5

test crossings-fall {a falling crossing is not taken for a rising one} -body {
    measure::crossings {0 1 2 3 4} {0 0 2 2 0} 1.0 fall
} -result 3.5

test integral-ramp {integral of a ramp between interpolated end points} -body {
    near [measure::integral {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-12
} -result 1

test max-distance-above {worst distance with the first trace above} -body {
    near [measure::max_distance {0 1 2 3} {0 0.3 0.1 0} {0 0 0 0} 0 3] 0.3 1e-12
} -result 1

test max-distance-below {worst distance with the first trace below} -body {
    near [measure::max_distance {0 1 2 3} {0 -0.1 -0.3 0} {0 0 0 0} 0 3] 0.3 1e-12
} -result 1

# EFFICIENCY
test eff-known {80 % from constant powers} -body {
    near [dict get [eff_case eff_known.dat] eff_pct] 80.0 0.1
} -result 1

test eff-power {8 uW out over the window of pulses 3 to 23} -body {
    near [dict get [eff_case eff_known.dat] pout_uw] 8.0 0.01
} -result 1

test eff-capacitor {energy drawn from the input capacitor alone} -body {
    set start 2.10005e-3
    set stop 22.10005e-3
    set high [expr {0.6 - 0.1 * $start / 30e-3}]
    set low [expr {0.6 - 0.1 * $stop / 30e-3}]
    set expected [expr {100.0 * 8e-6 * ($stop - $start) / (0.5 * 4.7e-6 * ($high * $high - $low * $low))}]
    near [dict get [eff_case eff_capacitor.dat] eff_pct] $expected 0.05
} -result 1

test eff-regulation {the excursion inside the window counts, the one before it does not} -body {
    near [dict get [eff_case eff_known.dat] vin_err_mv] 12.0 0.01
} -result 1

test eff-settle-order {the worst LX settling is found in one order} -body {
    near [dict get [eff_case eff_known.dat] lx_settle_mv] 33.25 0.01
} -result 1

test eff-settle-reversed {and in the other} -body {
    near [dict get [eff_case eff_reversed.dat] lx_settle_mv] 33.25 0.01
} -result 1

test eff-rate {pulse rate of 1 kHz} -body {
    near [dict get [eff_case eff_known.dat] pulse_rate_khz] 1.0 1e-6
} -result 1

test eff-vout-ramp {pulse edges are found at half the final VOUT, not the first sample} -body {
    dict get [eff_case eff_vout_ramp.dat] pulses
} -result 30

test eff-points {seven time points in each pulse cycle of the window} -body {
    dict get [eff_case eff_known.dat] points_per_pulse
} -result 7.0

test points-empty {a window with no pulse gives no figure} -body {
    measure::points_per_pulse {0 1 2 3} 1 3 0
} -returnCodes error -match glob -result {no pulses*}

test points-reversed {a window that ends before it starts gives no figure} -body {
    measure::points_per_pulse {0 1 2 3} 3 1 2
} -returnCodes error -match glob -result {no pulses*}

test eff-single-pulses {no pulse starts as the hold-off ends} -body {
    dict get [eff_case eff_known.dat] pulse_group
} -result 1

test eff-group-early {a group of three early in the window} -body {
    dict get [eff_case eff_groups.dat] pulse_group
} -result 3

test eff-group-partial {a hold-off cut off below half the rail by the next pulse still chains} -body {
    dict get [eff_case eff_groups_partial.dat] pulse_group
} -result 3

test eff-group-late {and late in it} -body {
    dict get [eff_case eff_groups_reversed.dat] pulse_group
} -result 3

test eff-group-straddle {a group that begins before the window counts whole} -body {
    dict get [eff_case eff_groups_straddle.dat] pulse_group
} -result 4

test eff-no-hold {a table without the hold-off's node gives no figure} -body {
    eff_case eff_no_hold.dat
} -returnCodes error -match glob -result {*has no vector hold*}

test eff-few-pulses {a run with fewer than 23 pulses gives no figure} -body {
    eff_case eff_few_pulses.dat
} -returnCodes error -match glob -result {only 20 pulses fired*}

test eff-garbled {a garbled value fails the read} -body {
    eff_case eff_garbled.dat
} -returnCodes error -match glob -result {*holds 'nan' under iout*}

test eff-missing {a missing table fails the read} -body {
    eff_case no_such_table.dat
} -returnCodes error -match glob -result {no waveform table*}

test eff-missing-vector {a table without a needed vector fails} -body {
    eff::figures [measure::read_table [file join $::cases zcd_known.dat]]
} -returnCodes error -match glob -result {*has no vector vin*}

# ZCD
proc zcd_case {name} {
    zcd::figures [measure::read_table [file join $::cases $name]]
}

test zcd-known {7 % of the peak at the rectifier's turn-off, 30.5 ns after the ZCD} -body {
    set figures [zcd_case zcd_known.dat]
    list [near [dict get $figures il_off_pct] 7.0 0.01] [near [dict get $figures loop_delay_ns] 30.5 0.01]
} -result {1 1}

test zcd-turn-off {the same figures from a run that ends at the first turn-off} -body {
    set figures [zcd_case zcd_first_pulse.dat]
    list [near [dict get $figures il_off_pct] 7.0 0.01] [near [dict get $figures loop_delay_ns] 30.5 0.01] \
        [near [dict get $figures il_peak_ma] 20.0 1e-6]
} -result {1 1 1}

test zcd-first {the first pulse is measured, not a later one} -body {
    near [dict get [zcd_case zcd_unequal.dat] il_off_pct] 7.0 0.01
} -result 1

test zcd-first-reversed {and in the other order} -body {
    near [dict get [zcd_case zcd_unequal_reversed.dat] il_off_pct] 17.0 0.01
} -result 1

test zcd-points {six time points from the start of the pulse to the turn-off} -body {
    dict get [zcd_case zcd_first_pulse.dat] points_per_pulse
} -result 6.0

test zcd-cut {a run stopped before the turn-off fails} -body {
    zcd_case zcd_cut.dat
} -returnCodes error -result {the rectifier gate rose 0 times in pulse 1}

test zcd-no-pulse {a run without a pulse fails} -body {
    zcd_case zcd_no_pulse.dat
} -returnCodes error -result {0 pulses fired, pulse 1 is measured}

test zcd-garbled {a garbled value fails the read} -body {
    zcd_case zcd_garbled.dat
} -returnCodes error -match glob -result {*holds 'nan' under zc*}

test zcd-missing {a missing table fails the read} -body {
    zcd_case no_such_table.dat
} -returnCodes error -match glob -result {no waveform table*}

cleanupTests
