# Merges the parallel fingers of Magic's extracted netlist into one device each.
# tclsh layout/merge.tcl build/extracted/CELL.spice build/merged/CELL.spice

namespace eval merge {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable sums {w ng}
    variable sides {ad pd as ps}
}

proc merge::value {text} {
    variable scale
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

proc merge::is_mos {words} {
    expr {[llength $words] > 5 && [regexp {^sg13_(hv|lv)_[np]mos$} [lindex $words 5]]}
}

# One finger as a dict: name, drain, gate, source, bulk, model and its parameters
proc merge::finger {line} {
    set words [regexp -all -inline {\S+} $line]
    lassign $words name drain gate source bulk model
    set parameters {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key text]} {
            error "unreadable parameter '$word' in: $line"
        }
        dict set parameters $key $text
    }
    foreach key {w l ad pd as ps} {
        if {![dict exists $parameters $key]} {
            error "no $key in: $line"
        }
    }
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk \
                model $model parameters $parameters]
}

# Fingers in parallel share gate, bulk, model, every parameter but the sizes, and the pair of
# source and drain nets in either order.
# The kit's PSP cards add their fixed gate resistance (rgo, 35 ohm NMOS and 15 ohm PMOS) once for
# each instance, so a merged switch has the schematic's gate resistance where Magic's fingers had
# it in parallel. This moved the extracted dead times by up to 0.44 ns at the fast corner.
proc merge::key {finger} {
    variable sums
    variable sides
    set rest [dict remove [dict get $finger parameters] {*}$sums {*}$sides]
    set ends [lsort [list [dict get $finger drain] [dict get $finger source]]]
    list [dict get $finger model] [dict get $finger gate] [dict get $finger bulk] $ends \
        [lsort -stride 2 $rest]
}

proc merge::number {value unit} {
    set scaled [expr {$value / [dict get {u 1e-6 p 1e-12} $unit]}]
    return "[format %.8g $scaled]$unit"
}

proc merge::device {fingers} {
    set first [lindex $fingers 0]
    set drain [dict get $first drain]
    set source [dict get $first source]
    set width 0.0
    set count 0
    set area [dict create $drain 0.0 $source 0.0]
    set perimeter [dict create $drain 0.0 $source 0.0]
    foreach finger $fingers {
        set parameters [dict get $finger parameters]
        set width [expr {$width + [value [dict get $parameters w]]}]
        if {[dict exists $parameters ng]} {
            incr count [dict get $parameters ng]
        } else {
            incr count
        }
        foreach {net areakey perimeterkey} [list [dict get $finger drain] ad pd \
                                                [dict get $finger source] as ps] {
            dict set area $net [expr {[dict get $area $net] + [value [dict get $parameters $areakey]]}]
            dict set perimeter $net [expr {[dict get $perimeter $net] + [value [dict get $parameters $perimeterkey]]}]
        }
    }

    # a shorted device has its drain and source on one net, which then holds both sides
    set shared [expr {$drain eq $source ? 0.5 : 1.0}]
    set parameters [dict get $first parameters]
    set words [list [dict get $first name] $drain [dict get $first gate] $source [dict get $first bulk] \
                   [dict get $first model] w=[number $width u] l=[dict get $parameters l] ng=$count \
                   ad=[number [expr {$shared * [dict get $area $drain]}] p] \
                   pd=[number [expr {$shared * [dict get $perimeter $drain]}] u] \
                   as=[number [expr {$shared * [dict get $area $source]}] p] \
                   ps=[number [expr {$shared * [dict get $perimeter $source]}] u]]
    variable sums
    variable sides
    dict for {key text} [dict remove $parameters l {*}$sums {*}$sides] {
        lappend words $key=$text
    }
    join $words " "
}

# Netlist text in, text out. Lines that are no MOS device keep their place; each merged device
# takes the place of its first finger.
proc merge::netlist {text} {
    set lines [split [regsub -all {\n\+\s*} $text " "] "\n"]
    set groups [dict create]
    set order {}
    set subcircuits 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase ".subckt" [lindex $words 0]]} {
            incr subcircuits
        }
        if {[is_mos $words]} {
            set finger [finger $line]
            set key [key $finger]
            if {![dict exists $groups $key]} {
                lappend order [list device $key]
            }
            dict lappend groups $key $finger
        } else {
            lappend order [list line $line]
        }
    }
    if {$subcircuits != 1} {
        error "expected one .subckt, found $subcircuits"
    }
    if {[dict size $groups] == 0} {
        error "no MOS device found"
    }

    set out {}
    foreach entry $order {
        lassign $entry kind content
        if {$kind eq "device"} {
            lappend out [device [dict get $groups $content]]
        } elseif {[string match "* extracted by Magic*" $content]} {
            lappend out "$content; generated by layout/merge.tcl, parallel fingers merged"
        } else {
            lappend out $content
        }
    }
    join $out "\n"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge.tcl EXTRACTED MERGED"
        exit 2
    }
    lassign $argv source target
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set merged [merge::netlist $text]
    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel $merged
    close $channel
}
