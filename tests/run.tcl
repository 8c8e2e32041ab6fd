# Runs the project's own tests and closes with a line of counts.
# A test named in tests/misses is a known miss: it is reported, and does not fail the run.

set here [file dirname [file normalize [info script]]]
set misses {}
set listing [file join $here misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\S+)\s+\S} $line -> name]} {
            lappend misses $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
foreach path [lsort [glob -directory $here *.test]] {
    if {[catch {exec tclsh $path 2>@1} output]} {
        puts $output
        puts "[file tail $path] did not finish"
        incr failed
        continue
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "no result line from [file tail $path]"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $skip
    foreach {line name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$name in $misses} {
            puts "known miss: $name"
            incr missed
        } else {
            incr failed
        }
    }
}
puts "$missed known misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
