package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout merge.tcl]
set cases [file join $root tests cases]

proc merged {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    merge::netlist $text
}

proc device {text name} {
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> text
    merge::value $text
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}

# NUMBERS
test value-suffixes {SPICE suffixes, milli against mega} -body {
    list [merge::value 0.25m] [merge::value 2meg] [merge::value 38p] [merge::value 1e-6]
} -result {0.00025 2000000.0 3.8e-11 1e-6}

# MERGING
test merge-count {three fingers in either orientation become one device} -body {
    set line [device [merged merge_fingers.spice] X0]
    list [lrange $line 1 5] [parameter $line ng] [near [parameter $line w] 500e-6]
} -result {{A G VSS VSS sg13_hv_nmos} 3.0 1}

test merge-sides {each side's area and perimeter follow its net, not the finger's order} -body {
    set line [device [merged merge_fingers.spice] X0]
    list [near [parameter $line ad] 70e-12] [near [parameter $line as] 52e-12] \
        [near [parameter $line pd] 520.38e-6] [near [parameter $line ps] 340.38e-6]
} -result {1 1 1 1}

test merge-length {a finger of another length stays apart} -body {
    set text [merged merge_fingers.spice]
    list [device $text X1] [parameter [device $text X2] ng] [near [parameter [device $text X2] l] 0.9e-6]
} -result {{} 1.0 1}

test merge-shorted {a shorted dummy keeps its total area once} -body {
    set line [device [merged merge_fingers.spice] X4]
    list [near [parameter $line w] 20e-6] [near [parameter $line ad] 5e-12] [near [parameter $line as] 5e-12]
} -result {1 1 1}

test merge-keeps-rest {resistors and every capacitance pass unchanged} -body {
    set text [merged merge_fingers.spice]
    list [device $text X6] [device $text C0] [device $text C1]
} -result {{X6 A B VSS rppd l=4u w=4u b=0} {C0 A VSS 1.5e-15} {C1 A B 2.5e-16}}

# BAD INPUT
test garbled-width {a finger without a width fails} -body {
    merged merge_garbled.spice
} -returnCodes error -match glob -result {no w in:*}

test garbled-number {a size that is no number fails} -body {
    merged merge_bad_number.spice
} -returnCodes error -match glob -result {not a number: 38q}

test missing-subcircuit {text without a subcircuit fails} -body {
    merge::netlist "X0 A G VSS VSS sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.45u"
} -returnCodes error -result {expected one .subckt, found 0}

test missing-file {the command fails on a file that is not there} -body {
    exec tclsh [file join $::root layout merge.tcl] [file join $::cases nothing.spice] /dev/null
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
