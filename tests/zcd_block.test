package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches zcd_block.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc block_case {name} {
    zcd_block::figures [measure::read_table [file join $::cases $name]]
}

# DECISION EDGE
test block-decision-last {the last rise counts when ZC chatters before it settles} -body {
    zcd_block::decision {0 1 2 3 4 5 6} {0 2 0 2 2 2 2} 1.0 0 6
} -result 2.5

test block-decision-none {a window in which ZC never rises gives no decision} -body {
    zcd_block::decision {0 1 2 3} {0 0 0 0} 1.0 0 3
} -returnCodes error -match glob -result {ZC did not rise*}

test block-decision-high {ZC high from the start of the window is not a decision} -body {
    zcd_block::decision {0 1 2 3} {2 2 2 2} 1.0 0.5 3
} -returnCodes error -match glob -result {ZC did not rise*}

# KNOWN ANSWER
test block-trip {4.0 mV trip on the slow ramp} -body {
    near [dict get [block_case zcd_block_known.dat] trip_mv] 4.0 0.01
} -result 1

test block-delay {30 ns from the fast ramp's crossing of the trip to the rise of ZC} -body {
    near [dict get [block_case zcd_block_known.dat] delay_ns] 30.0 0.1
} -result 1

test block-level {1.96 mV across the input when ZC rises on the fast ramp} -body {
    near [dict get [block_case zcd_block_known.dat] v_zc_mv] 1.96 0.01
} -result 1

test block-recovery {the recovery pulse after FULL is skipped on both ramps} -body {
    set figures [block_case zcd_block_recovery.dat]
    list [near [dict get $figures trip_mv] 4.0 0.01] [near [dict get $figures delay_ns] 30.0 0.1]
} -result {1 1}

# TURN-OFF
test block-turn-off {-1.0 mA of a 20 mA peak when the rectifier's gate rises} -body {
    near [dict get [block_case zcd_block_known.dat] il_off_pct] -5.0 0.01
} -result 1

test block-peak {20 mA peak of the pulse} -body {
    near [dict get [block_case zcd_block_known.dat] il_peak_ma] 20.0 0.001
} -result 1

test block-loop {5 ns from the rise of ZC to the rise of the rectifier's gate} -body {
    near [dict get [block_case zcd_block_known.dat] loop_delay_ns] 5.0 0.01
} -result 1

test block-late {a turn-off 50 ns later reads -20 %} -body {
    near [dict get [block_case zcd_block_late.dat] il_off_pct] -20.0 0.01
} -result 1

test block-early {a turn-off 150 ns earlier reads +40 %} -body {
    near [dict get [block_case zcd_block_early.dat] il_off_pct] 40.0 0.01
} -result 1

test block-unfired {a rectifier that turns off before ZC rises gives no figure} -body {
    block_case zcd_block_unfired.dat
} -returnCodes error -match glob -result {the ZCD did not fire before the rectifier turned off}

test block-two-pulses {a run in which the pulse fired twice gives no figure} -body {
    block_case zcd_block_two_pulses.dat
} -returnCodes error -match glob -result {the pulse started 2 times*}

test block-rectifier-idle {a rectifier gate that never falls gives no figure} -body {
    zcd_block::turn_off {0 1 2 3} {0 1 0 0} {0 2 2 2} {2 2 2 2} {0 0 2 2} 1.0
} -returnCodes error -match glob -result {the rectifier did not turn on*}

test block-rectifier-stuck {a rectifier gate that never rises again gives no figure} -body {
    zcd_block::turn_off {0 1 2 3} {0 1 0 0} {0 2 2 2} {2 2 0 0} {0 0 2 2} 1.0
} -returnCodes error -match glob -result {the rectifier did not turn off*}

test block-no-current {a pulse with no inductor current gives no figure} -body {
    zcd_block::turn_off {0 1 2 3 4 5} {0 0 0 0 0 0} {0 2 2 2 2 2} {2 2 0 0 2 2} {0 0 0 2 2 2} 1.0
} -returnCodes error -match glob -result {no inductor current*}

# NO FIGURE
test block-undecided {a fast ramp with only the recovery pulse gives no figure} -body {
    block_case zcd_block_undecided.dat
} -returnCodes error -match glob -result {ZC fell at 1.591e-06 s after its last rise*}

test block-one-window {a run in which FULL rose once gives no figure} -body {
    zcd_block::figures [dict create time {0 1 2 3} diff {0 0 0 0} output {0 0 2 2} gate {0 2 2 2} supply {2 2 2 2}]
} -returnCodes error -match glob -result {FULL rose 1 times*}

test block-garbled {a garbled value fails the read} -body {
    block_case zcd_block_garbled.dat
} -returnCodes error -match glob -result {*holds 'nan' under gate*}

test block-garbled-current {a garbled inductor current fails the read} -body {
    block_case zcd_block_garbled_current.dat
} -returnCodes error -match glob -result {*holds 'inf' under il*}

test block-no-pulse-vectors {a table without the pulse through the power stage fails} -body {
    set columns [measure::read_table [file join $cases zcd_block_known.dat]]
    zcd_block::figures [dict remove $columns il]
} -returnCodes error -match glob -result {*has no vector il*}

test block-missing {a missing table fails the read} -body {
    block_case no_such_table.dat
} -returnCodes error -match glob -result {no waveform table*}

test block-missing-vector {a table from another bench fails} -body {
    zcd_block::figures [measure::read_table [file join $cases zcd_known.dat]]
} -returnCodes error -match glob -result {*has no vector diff*}

cleanupTests
