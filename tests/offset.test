package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# The offset bench with the comparator replaced by an ideal one of known offset and hysteresis.
# Runs from the project's root, where .spiceinit loads the kit's models. Returns the figures, or
# an error if ngspice exits non-zero.
proc offset_run {offset hysteresis} {
    set channel [open [file join $::root benches vcomp_offset.sp] r]
    set deck [read $channel]
    close $channel
    set stand_in [file join $::cases vcomp_known.spice]
    set deck [string map [list ".include ip/vcomp.spice" \
        ".param known_offset=$offset known_hysteresis=$hysteresis\n.include $stand_in"] $deck]
    set path [file join [::tcltest::temporaryDirectory] offset_[pid].sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set here [pwd]
    cd $::root
    set failed [catch {exec ngspice -b $path 2>@1} output]
    cd $here
    file delete $path
    if {$failed} {
        error "ngspice failed: [lindex [split $output \n] end]"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test offset-known {+3 mV of offset and 2 mV of hysteresis read back} -body {
    set figures [offset_run 3m 2m]
    list [near [dict get $figures offset_mv] 3.0 0.1] [near [dict get $figures hysteresis_mv] 2.0 0.1]
} -result {1 1}

test offset-negative {an offset below VREF keeps its sign} -body {
    near [dict get [offset_run -3m 2m] offset_mv] -3.0 0.1
} -result 1

test offset-no-trip {a comparator that never trips inside the window gives no figure} -body {
    offset_run 50m 2m
} -returnCodes error -match glob -result {ngspice failed*}

cleanupTests
