package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches startup.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc startup_case {name} {
    startup::figures [measure::read_table [file join $::cases $name]]
}

# KNOWN ANSWER
test startup-settle {the bias enters its 10 % band for good at 75 us, after the undershoot} -body {
    near [dict get [startup_case startup_known.dat] t_start_us] 75.0 0.001
} -result 1

test startup-overshoot {an overshoot as the last excursion is left through the upper edge} -body {
    near [dict get [startup_case startup_overshoot.dat] t_start_us] 76.667 0.001
} -result 1

test startup-currents {20 nA in the load and 130 nA in the rest of the supply} -body {
    set figures [startup_case startup_known.dat]
    list [near [dict get $figures i_bias_na] 20.0 0.001] [near [dict get $figures i_total_na] 130.0 0.001]
} -result {1 1}

test startup-good {BGOOD passes half the rail at 90.0005 us} -body {
    near [dict get [startup_case startup_known.dat] t_good_us] 90.0005 0.0001
} -result 1

test startup-early-level {BGOOD's early level is read up to 10 us before settling} -body {
    near [dict get [startup_case startup_known.dat] bgood_early_mv] 40.0 0.001
} -result 1

test startup-window-edge {a final current near the window's edge settles when it enters the window} -body {
    startup::settle_time {0 1 2 3} {0 5e-9 10.5e-9 10.5e-9} 10e-9 50e-9 0.1
} -result 1.9090909090909092

test startup-inside {a current inside the band from the first sample settles there} -body {
    startup::settle_time {0 1 2} {20e-9 21e-9 20e-9} 10e-9 50e-9 0.1
} -result 0

# NO FIGURE
test startup-never {a bias left at 2 fA gives no figure} -body {
    startup_case startup_never.dat
} -returnCodes error -result {the bias never started: its current ends the run at 2e-06 nA and never reached the 10 to 50 nA window}

test startup-low {a bias that settles at 5 nA after its kick gives no figure} -body {
    startup_case startup_low.dat
} -returnCodes error -match glob -result {the bias settled low: its current ends the run at 5 nA, below*}

test startup-high {a bias that settles at 70 nA gives no figure} -body {
    startup_case startup_high.dat
} -returnCodes error -match glob -result {the bias settled high: its current ends the run at 70 nA, above*}

test startup-early {BGOOD rising during the undershoot gives no figure} -body {
    startup_case startup_early.dat
} -returnCodes error -result {BGOOD rose at 60.0 us, before the bias settled at 75.0 us}

test startup-good-never {a BGOOD that never rises gives no figure} -body {
    startup::good_time {0 1 2 3} {0 0.1 0.1 0.1} {0 1 1.5 1.5} 1.5
} -returnCodes error -match glob -result {BGOOD never rose*}

test startup-good-falls {a BGOOD that falls after rising gives no figure} -body {
    startup::good_time {0 1e-6 2e-6 3e-6 4e-6} {0 0 1.5 0 0} {0 1.5 1.5 1.5 1.5} 0.5e-6
} -returnCodes error -match glob -result {BGOOD fell at 2.5 us after rising at 1.5 us}

test startup-good-rail {a BGOOD that follows the rail from the start gives no figure} -body {
    startup::good_time {0 1 2 3} {0 0.5 1.0 1.5} {0 0.5 1.0 1.5} 1.5
} -returnCodes error -match glob -result {BGOOD is high at the start of the ramp*}

test startup-garbled {a garbled value fails the read} -body {
    startup_case startup_garbled.dat
} -returnCodes error -match glob -result {*holds '-nan' under bias*}

test startup-missing {a missing table fails the read} -body {
    startup_case no_such_table.dat
} -returnCodes error -match glob -result {no waveform table*}

test startup-missing-vector {a table from another bench fails} -body {
    startup_case wake_known.dat
} -returnCodes error -match glob -result {*has no vector supply*}

# COMMAND LINE
# A rejected run prints its reason and no figure, so the row fails for want of one. A table that
# can't be read stops the bench.
test startup-rejected-code {a judged failure carries its own error code, a read failure does not} -body {
    catch {startup_case startup_low.dat} message judged
    catch {startup_case startup_garbled.dat} message unread
    list [dict get $judged -errorcode] [dict get $unread -errorcode]
} -result {{STARTUP REJECTED} NONE}

test startup-command-rejected {the command prints the reason in place of the figures and exits 0} -body {
    exec tclsh [file join $root benches startup.tcl] [file join $cases startup_early.dat]
} -result {BGOOD rose at 60.0 us, before the bias settled at 75.0 us}

test startup-command-known {the command prints the five figures of the known run} -body {
    set output [exec tclsh [file join $root benches startup.tcl] [file join $cases startup_known.dat]]
    regexp -all -inline -line {^\w+ = } $output
} -result {{t_start_us = } {i_bias_na = } {i_total_na = } {t_good_us = } {bgood_early_mv = }}

test startup-command-missing {the command exits 1 on a missing table} -body {
    exec tclsh [file join $root benches startup.tcl] [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {no waveform table*}

cleanupTests
