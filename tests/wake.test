package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches wake.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc wake_case {name} {
    wake::figures [measure::read_table [file join $::cases $name]]
}

# SETTLING
test wake-settle-last {settling is the last entry into the band, and an undershoot counts} -body {
    near [dict get [wake_case wake_known.dat] settle_us] 614.286 0.01
} -result 1

test wake-settle-inside {a run that never leaves the band settles at its first sample} -body {
    wake::settle_time {0 1 2} {1.01 0.99 1.0} {1.0 1.0 1.0} 0.04
} -result 0

test wake-unsettled {a run that ends outside the band gives no settling time} -body {
    wake_case wake_unsettled.dat
} -returnCodes error -match glob -result {VIN ends the run 60.0 mV from the set point*}

# CURRENT
test wake-current-positive {the positive peak is the larger} -body {
    near [dict get [wake_case wake_known.dat] il_max_ma] 52.0 0.001
} -result 1

test wake-current-negative {the negative peak is the larger} -body {
    near [dict get [wake_case wake_reversed.dat] il_max_ma] 52.0 0.001
} -result 1

# PULSES ABOVE THE TIMEOUT LIMIT
test wake-above {each pulse is judged with its own on-time} -body {
    set figures [wake_case wake_known.dat]
    list [dict get $figures pulses] [dict get $figures pulses_above] \
        [near [dict get $figures ton_max_us] 2.0 1e-6]
} -result {4 2 1}

test wake-cut {a pulse cut off by the end of the run is counted with the longest on-time} -body {
    set figures [wake_case wake_cut.dat]
    list [dict get $figures pulses] [dict get $figures pulses_above]
} -result {5 2}

test wake-no-whole-pulse {a run whose only pulse never ends gives no on-time} -body {
    wake::figures [dict create time {0 1e-6 2e-6} vin {1.0 1.0 1.0} il {0 0 0} vout {2.0 2.0 2.0} \
        vref {1.0 1.0 1.0} gate {0 2.0 2.0} timeout_start {0 2.0 2.0} timeout_done {0 0 2.0}]
} -returnCodes error -match glob -result {no pulse ended*}

# TIMEOUT OF THE RUN
test wake-timeout {the timeout is the replica's own delay} -body {
    near [dict get [wake_case wake_known.dat] timeout_us] 5.0 1e-6
} -result 1

test wake-timeout-short {a timeout of half the length raises the limit's count} -body {
    set figures [wake_case wake_timeout_short.dat]
    list [near [dict get $figures timeout_us] 2.5 1e-6] [dict get $figures pulses_above]
} -result {1 3}

test wake-timeout-long {a timeout of twice the length clears every pulse} -body {
    dict get [wake_case wake_timeout_long.dat] pulses_above
} -result 0

test wake-timeout-stuck {a replica that never ends gives no figures} -body {
    wake_case wake_timeout_stuck.dat
} -returnCodes error -match glob -result {the timeout replica never ended*}

# INPUT
test wake-garbled {a garbled value fails the read} -body {
    wake_case wake_garbled.dat
} -returnCodes error -match glob -result {*holds '-nan' under il*}

test wake-missing {a missing table fails the read} -body {
    wake_case no_such_table.dat
} -returnCodes error -match glob -result {no waveform table*}

test wake-missing-vector {a table without the switch gate fails} -body {
    wake::figures [measure::read_table [file join $cases eff_known.dat]]
} -returnCodes error -match glob -result {*has no vector*}

# RUN COST
test wake-points {44 time points from the first pulse to the fourth: the 10 us grid and the edges} -body {
    near [dict get [wake_case wake_known.dat] points_per_pulse] [expr {44.0 / 3}] 1e-9
} -result 1

cleanupTests
