package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# The pulse stop on a stand-in whose P rises every 10 us from 5 us on. Runs from the project's
# root and returns the exit status, the figures and the pulse stop's own lines.
proc pulse_run {stop_pulse tstop abort_at {edit {}}} {
    set channel [open [file join $::cases pulse_known.spice] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set deck [join [linsert $lines 1 ".param stop_pulse=$stop_pulse tstop=$tstop abort_at=$abort_at"] "\n"]
    set deck [string map $edit $deck]
    set path [file join [::tcltest::temporaryDirectory] pulse_[pid].sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $::root
    set status [catch {exec timeout 60 ngspice -b $path 2>@1} output]
    cd $here
    file delete $path
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures [regexp -all -inline -line {^pulse stop: .*$} $output]]
}

# STOPS
test stop-third {the run ends where the third pulse starts} -body {
    lassign [pulse_run 3 100u 0] status figures
    list $status [dict get $figures pulses_run] \
        [expr {[dict get $figures last_time] > 25.0e-6 && [dict get $figures last_time] < 25.2e-6}]
} -result {0 3 1}

test stop-at-tstop {stop_pulse 0 runs to tstop and counts every pulse} -body {
    lassign [pulse_run 0 42u 0] status figures
    list $status [dict get $figures pulses_run] [expr {abs([dict get $figures last_time] - 42e-6) < 1e-9}]
} -result {0 4 1}

# LOOSE WINDOWS
test windows-per-pulse {three windows a pulse, and the start window of the last} -body {
    lassign [pulse_run 3 100u 0] status figures
    list $status [dict get $figures loose_windows]
} -result {0 7}

test windows-without-zc {a pulse that the timeout ends opens no ZC window} -body {
    lassign [pulse_run 3 100u 0 {"Vzc zc 0 pulse(0 2 7.5u 1n 1n 0.05u 10u)" "Vzc zc 0 0"}] \
        status figures
    list $status [dict get $figures pulses_run] [dict get $figures loose_windows]
} -result {0 3 5}

test windows-held {no window opens while BGOOD is low, and the pulses still count} -body {
    lassign [pulse_run 3 100u 0 {"Vbgood bgood 0 2" "Vbgood bgood 0 0"}] status figures
    list $status [dict get $figures pulses_run] [dict get $figures loose_windows]
} -result {0 3 0}

# FAILURES
test short-run {a run that reaches tstop first fails with its count} -body {
    lassign [pulse_run 5 30u 0] status figures said
    list $status $said
} -result {1 {{pulse stop: the run reached tstop after 3 of 5 pulses}}}

test abort {a run that aborts fails with its time and count} -body {
    lassign [pulse_run 3 100u 22u] status figures said
    list $status [dict exists $figures pulses_run] $said
} -result {1 0 {{pulse stop: the run ended at 2.2E-05 s after 2 pulses}}}

test no-pulse-node {a deck without P fails} -body {
    lassign [pulse_run 3 100u 0 {"Vp p 0" "Vp q 0" "Rout p out" "Rout q out"}] status figures said
    list $status [dict exists $figures pulses_run]
} -result {1 0}

test no-set-node {a deck without the sequencer's SET fails} -body {
    lassign [pulse_run 3 100u 0 {"Vset set 0 pulse(0 2 4.995u" "Vset other 0 pulse(0 2 4.995u"}] \
        status figures
    list $status [dict exists $figures pulses_run]
} -result {1 0}

cleanupTests
