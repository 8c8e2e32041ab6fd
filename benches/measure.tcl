# WAVEFORM MEASUREMENTS
# Reads the tables that the benches write with wrdata (wr_singlescale, wr_vecnames) and computes the
# figures from the simulator's own time points.

namespace eval measure {}

# table with one header line of vector names, then rows of numbers
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no waveform table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {
        error "waveform table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "row $row of $path has [llength $values] values, not $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "row $row of $path holds '$value' under $name"
            }
            dict lappend columns $name $value
        }
        incr row
    }
    set time [dict get $columns [lindex $names 0]]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "time runs backwards in $path at $t"
        }
        set previous $t
    }
    return $columns
}

proc measure::column {columns name} {
    if {![dict exists $columns $name]} {
        error "waveform table has no vector $name (it has [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# sets a variable in the caller for each named vector
proc measure::take {columns args} {
    foreach name $args {
        upvar 1 $name vector
        set vector [measure::column $columns $name]
    }
}

# times at which v crosses level, rising or falling, linearly interpolated
proc measure::crossings {time values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

proc measure::value_at {time values at} {
    if {$at < [lindex $time 0] || $at > [lindex $time end]} {
        error "time $at lies outside the waveform"
    }
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$t1 >= $at} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $values end]
}

# trapezoidal integral from start to stop
proc measure::integral {time values start stop} {
    if {$stop <= $start} {
        error "integral from $start to $stop is empty"
    }
    set first [measure::value_at $time $values $start]
    set last [measure::value_at $time $values $stop]
    set sum 0.0
    set tp $start
    set vp $first
    foreach t $time v $values {
        if {$t <= $start} continue
        if {$t >= $stop} break
        set sum [expr {$sum + 0.5 * ($v + $vp) * ($t - $tp)}]
        set tp $t
        set vp $v
    }
    return [expr {$sum + 0.5 * ($last + $vp) * ($stop - $tp)}]
}

proc measure::product {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x * $y}]
    }
    return $result
}

proc measure::sum {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x + $y}]
    }
    return $result
}

# largest |a - b| between start and stop, end points included
proc measure::max_distance {time a b start stop} {
    set worst [expr {abs([measure::value_at $time $a $start] - [measure::value_at $time $b $start])}]
    set end [expr {abs([measure::value_at $time $a $stop] - [measure::value_at $time $b $stop])}]
    if {$end > $worst} {
        set worst $end
    }
    foreach t $time x $a y $b {
        if {$t < $start} continue
        if {$t > $stop} break
        set distance [expr {abs($x - $y)}]
        if {$distance > $worst} {
            set worst $distance
        }
    }
    return $worst
}

# largest value between start and stop
proc measure::peak {time values start stop} {
    set best -Inf
    foreach t $time v $values {
        if {$t < $start} continue
        if {$t > $stop} break
        if {$v > $best} {
            set best $v
        }
    }
    if {$best == -Inf} {
        error "no time point between $start and $stop"
    }
    return $best
}

# simulator time points from start up to stop, per pulse between them
proc measure::points_per_pulse {time start stop pulses} {
    if {$pulses < 1 || $stop <= $start} {
        error "no pulses between $start and $stop"
    }
    set count 0
    foreach t $time {
        if {$t < $start} continue
        if {$t >= $stop} break
        incr count
    }
    return [expr {double($count) / $pulses}]
}

proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# reads the table named on the command line, else TABLE in $SIGNOFF_DIR or here, and prints figures
proc measure::main {argv table figures} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $table]
    } else {
        set path $table
    }
    dict for {name value} [$figures [measure::read_table $path]] {
        measure::print $name $value
    }
}
