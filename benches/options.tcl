namespace eval options {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable config signoff/bugsip.toml

    # REFERENCE SET
    # The tight options used before the solver was loosened. The XSPICE pulse counter of that
    # fixture forced trtol 1 on the whole circuit, so the reference sets it outright.
    variable reference_options {
        fixture.spice {.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 cshunt=1e-16 klu trtol=1}
        oneshot.sp {.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 rshunt=1e13}
        vcomp.sp {.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17}
    }
    # The reference runs at the tight options throughout, so its loose windows are tight too.
    variable reference_parameters {
        fixture.spice {
            tight_reltol {.csparam tight_reltol=1e-4 tight_trtol=1}
            loose_reltol {.csparam loose_reltol=1e-4 loose_trtol=1}
        }
    }
    variable reference_steps {
        eff_10u 1u
        func_8u 1u
        eff_1m 0.2u
        func_100u 0.5u
        zcd 50n
        wake_short 0.5u
    }

    # TOLERANCES
    # abs is in the figure's own unit, rel a share of the reference value
    variable tolerances {
        eff_pct {abs 0.1}
        vin_err_mv {abs 0.5}
        pulse_rate_khz {rel 0.01}
        il_off_pct {abs 0.5}
        loop_delay_ns {abs 2}
        ton_us {rel 0.01}
        il_max_ma {abs 0.5}
        delay_rise_us_* {abs 0.3}
        delay_fall_us_* {abs 0.3}
    }

    # SIMULATIONS
    # The efficiency benches run at VOUT 2.0 V at every corner, so one run per corner gives both
    # the efficiency and the regulation figures. The zcd nominal run needs its own call, because a
    # call with samples runs only the samples of the zcd row.
    variable calls {
        {name eff group eff benches {eff_10u eff_1m} corners {typ slow fast}
         arguments {--at vdd=2.0 --samples 0} converter 1
         figures {eff_10u {eff_pct vin_err_mv pulse_rate_khz} eff_1m {eff_pct vin_err_mv pulse_rate_khz}}}
        {name zcd group zcd benches zcd corners typ arguments {--samples 0} converter 1
         figures {zcd {il_off_pct loop_delay_ns}}}
        {name zcd_samples group zcd benches zcd corners typ arguments {} samples 1 converter 1
         figures {zcd {il_off_pct loop_delay_ns}}}
        {name wake_short group wake benches wake_short corners slow arguments {--samples 0} converter 1
         figures {wake_short il_max_ma}}
        {name blocks group blocks benches {oneshot vcomp} corners {typ slow fast}
         arguments {--samples 0} converter 0
         figures {oneshot ton_us vcomp {delay_rise_us_* delay_fall_us_*}}}
    }
    variable void_marks {^\s*error\M|timestep too small|simulation\(s\) aborted}
}

# COMPARISON
proc options::tolerance {tolerances figure} {
    dict for {pattern tolerance} $tolerances {
        if {[string match $pattern $figure]} {
            lassign $tolerance kind amount
            if {$kind ni {abs rel} || ![string is double -strict $amount] || $amount <= 0} {
                error "tolerance '$tolerance' of $figure is neither abs nor rel with a positive amount"
            }
            return $tolerance
        }
    }
    error "no tolerance for $figure"
}

# Keys are {bench where figure}. A key found in one set only gives a MISSING row.
proc options::compare {reference adopted tolerances} {
    set keys [dict keys $reference]
    foreach key [dict keys $adopted] {
        if {![dict exists $reference $key]} {
            lappend keys $key
        }
    }
    set rows {}
    foreach key $keys {
        set tolerance [options::tolerance $tolerances [lindex $key end]]
        lassign $tolerance kind amount
        set row [dict create key $key tolerance $tolerance reference {} adopted {} difference {}]
        foreach side {reference adopted} {
            set values [set $side]
            if {![dict exists $values $key]} continue
            set value [dict get $values $key]
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "the $side value of [join $key] is '$value'"
            }
            dict set row $side $value
        }
        set before [dict get $row reference]
        set after [dict get $row adopted]
        if {$before eq {} || $after eq {}} {
            dict set row verdict MISSING
            lappend rows $row
            continue
        }
        if {$kind eq "rel"} {
            if {$before == 0} {
                error "[join $key] has a relative tolerance and a reference of 0"
            }
            set difference [expr {($after - $before) / abs($before)}]
        } else {
            set difference [expr {$after - $before}]
        }
        dict set row difference $difference

        # A difference of exactly the tolerance counts as within, whatever the rounding.
        if {abs($difference) <= $amount * (1 + 1e-9)} {
            dict set row verdict within
        } else {
            dict set row verdict OUTSIDE
        }
        lappend rows $row
    }
    return $rows
}

proc options::counts {rows} {
    set counts [dict create within 0 OUTSIDE 0 MISSING 0]
    foreach row $rows {
        dict incr counts [dict get $row verdict]
    }
    return $counts
}

# lowest and highest sample of a figure, ties to the lower sample number
proc options::extremes {values} {
    if {[dict size $values] < 2} {
        error "[dict size $values] samples, at least 2 are needed to pick the extremes"
    }
    set numbers [lsort -integer [dict keys $values]]
    set low [lindex $numbers 0]
    set high $low
    foreach number $numbers {
        set value [dict get $values $number]
        if {$value < [dict get $values $low]} {
            set low $number
        }
        if {$value > [dict get $values $high]} {
            set high $number
        }
    }
    return [list $low $high]
}

# LOGS
# Figures are the "name = number" lines of the deck's and the post script's logs. Every pattern
# must match at least one figure, and a figure printed twice must agree with itself.
proc options::read_figures {paths patterns} {
    set found [dict create]
    foreach path $paths {
        if {![file readable $path]} {
            error "no log at $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text "\n"] {
            if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} continue
            set wanted 0
            foreach pattern $patterns {
                if {[string match $pattern $name]} {
                    set wanted 1
                    break
                }
            }
            if {!$wanted} continue
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path gives '$value' for $name"
            }
            if {[dict exists $found $name] && [dict get $found $name] != $value} {
                error "$path gives $name twice, [dict get $found $name] and $value"
            }
            dict set found $name [expr {double($value)}]
        }
    }
    foreach pattern $patterns {
        if {[llength [dict keys $found $pattern]] == 0} {
            error "no figure $pattern in [join $paths {, }]"
        }
    }
    return $found
}

# time points and transient CPU seconds of a converter run, empty where the log has none
proc options::run_time {path} {
    set points {}
    set seconds {}
    if {[file readable $path]} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        regexp -line {^time_points\s*=\s*(\d+)} $text -> points
        regexp -line {^Transient analysis time\s*=\s*([0-9.eE+-]+)} $text -> seconds
    }
    return [list $points $seconds]
}

proc options::void_mark {path} {
    variable void_marks
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {[regexp -nocase -- $void_marks $line]} {
            return [string trim $line]
        }
    }
    return {}
}

# "typ", "typ_vdd_2.0" and "typ_sample_7" as signoff prints them: typ, typ vdd=2.0, typ sample 7
proc options::where {folder corners} {
    foreach corner [lsort -decreasing $corners] {
        if {$folder eq $corner} {
            return $corner
        }
        if {[string first ${corner}_ $folder] == 0} {
            set rest [string range $folder [string length ${corner}_] end]
            if {[regexp {^sample_(\d+)$} $rest -> number]} {
                return "$corner sample $number"
            }
            if {[regexp {^([A-Za-z]\w*?)_([^_]+)$} $rest -> name value]} {
                return "$corner $name=$value"
            }
            return "$corner [string map {_ { }} $rest]"
        }
    }
    return {}
}

# lines of signoff's output that name a run without figures: a stop, a time-out, an empty log
proc options::stopped_runs {log benches} {
    set stopped {}
    if {![file readable $log]} {
        return $stopped
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {![regexp {^(\S+) (.+?): (.*)$} $line -> bench where rest]} continue
        if {$bench ni $benches || [regexp {^[A-Za-z_]\w*=\S} $rest]} continue
        lappend stopped [list $bench $where $rest]
    }
    return $stopped
}

# figures, problems and run times of one call in one set
proc options::collect {call folder corners samples} {
    set benches [dict get $call benches]
    set figures [dict create]
    set problems {}
    set times [dict create]

    set stopped {}
    foreach entry [options::stopped_runs $folder.log $benches] {
        lassign $entry bench where message
        lappend problems "$bench $where: $message"
        lappend stopped [list $bench $where]
    }

    foreach bench $benches {
        set patterns [dict get $call figures $bench]
        set runs [dict create]
        foreach run [glob -nocomplain -types d -directory [file join $folder spec $bench] *] {
            set where [options::where [file tail $run] $corners]
            if {$where ne {}} {
                dict set runs $where $run
            }
        }

        # expected runs
        foreach corner $corners {
            if {[dict exists $call samples]} {
                for {set number 1} {$number <= $samples} {incr number} {
                    if {![dict exists $runs "$corner sample $number"]} {
                        lappend problems "$bench $corner sample $number: no run"
                    }
                }
            } elseif {[llength [dict keys $runs $corner*]] == 0} {
                lappend problems "$bench $corner: no run"
            }
        }

        foreach where [lsort -dictionary [dict keys $runs]] {
            set run [dict get $runs $where]
            set log [file join $run run.log]
            if {[dict get $call converter]} {
                dict set times [list $bench $where] [options::run_time $log]
            }
            if {[list $bench $where] in $stopped} continue
            if {![file readable $log]} {
                lappend problems "$bench $where: no run.log"
                continue
            }
            set mark [options::void_mark $log]
            if {$mark ne {}} {
                lappend problems "$bench $where: $mark"
                continue
            }
            set logs [list $log]
            if {[file exists [file join $run post.log]]} {
                lappend logs [file join $run post.log]
            }
            if {[catch {options::read_figures $logs $patterns} values]} {
                lappend problems "$bench $where: $values"
                continue
            }
            dict for {name value} $values {
                dict set figures [list $bench $where $name] $value
            }
        }
    }
    return [dict create figures $figures problems $problems times $times]
}

# DECKS
proc options::is_option {line} {
    regexp -nocase {^\s*\.opt(ions?)?(\s|$)} $line
}

# first name that a .csparam line sets, or nothing
proc options::parameter_name {line} {
    if {[regexp -nocase {^\s*\.csparam\s+([A-Za-z_]\w*)\s*=} $line -> name]} {
        return $name
    }
    return {}
}

proc options::is_tran {line} {
    regexp -nocase {^\s*\.tran(\s|$)} $line
}

# fourth field of .tran: a literal step (0.5u, 2e-7) or a parameter ({tmax})
proc options::max_step {line} {
    set fields [regexp -all -inline {\S+} $line]
    set count [llength $fields]
    if {$count == 6 && [string tolower [lindex $fields end]] eq "uic"} {
        incr count -1
    }
    if {$count != 5} {
        error "'$line' is not .tran TSTEP TSTOP TSTART TMAX \[uic\]"
    }
    set step [lindex $fields 4]
    if {[regexp -nocase {^[0-9]*\.?[0-9]+(e[-+]?[0-9]+)?(meg|[fpnumkgt])?s?$} $step]} {
        return $step
    }
    if {[regexp {^\{\s*([A-Za-z_]\w*)\s*\}$} $step]} {
        return $step
    }
    error "the maximum step '$step' in '$line' is neither a number nor a lone parameter"
}

proc options::set_max_step {line step} {
    options::max_step $line
    set fields [regexp -all -inline {\S+} $line]
    return [join [lreplace $fields 4 4 $step] " "]
}

# value of a parameter from the .param lines of some texts, the last one found
proc options::param_value {name texts} {
    set value {}
    foreach text $texts {
        foreach line [split $text "\n"] {
            if {![regexp -nocase {^\s*\.param\s} $line]} continue
            regexp "(?:^|\\s)${name}\\s*=\\s*(\\S+)" $line -> value
        }
    }
    return $value
}

proc options::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc options::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copies a deck and the benches/ files it includes, pointing the includes at the copies.
# A file with a reference line gets exactly that line in place of its own .option line, and any
# other .option line is left out of the copy.
proc options::copy_deck {source target_folder include_folder step notes_name copied_name} {
    variable reference_options
    variable reference_parameters
    upvar 1 $notes_name notes $copied_name copied
    set tail [file tail $source]
    if {$tail in $copied} return
    lappend copied $tail

    set lines [split [options::read_text $source] "\n"]
    set result {}
    set options_found 0
    set trans_found 0
    set parameters_found {}
    set previous {}
    foreach line $lines {
        if {[regexp {^\s*\+} $line] && ([options::is_option $previous] || [options::is_tran $previous])} {
            error "$source continues '$previous' on the next line"
        }
        set previous $line
        if {[regexp -nocase {^(\s*\.include\s+)(["']?)benches/([^\s"']+)\2\s*$} $line -> head quote name]} {
            options::copy_deck [file join benches $name] $target_folder $include_folder {} notes copied
            lappend result "$head$quote$include_folder/$name$quote"
            continue
        }
        if {[options::is_option $line]} {
            incr options_found
            if {[dict exists $reference_options $tail]} {
                lappend result [dict get $reference_options $tail]
            } else {
                lappend notes "the reference copy of $source leaves out '[string trim $line]'"
            }
            continue
        }
        set name [options::parameter_name $line]
        if {$name ne {} && [dict exists $reference_parameters $tail $name]} {
            lappend parameters_found $name
            lappend result [dict get $reference_parameters $tail $name]
            continue
        }
        if {[options::is_tran $line] && $step ne {}} {
            incr trans_found
            lappend result [options::set_max_step $line $step]
            continue
        }
        lappend result $line
    }
    if {[dict exists $reference_options $tail] && $options_found != 1} {
        error "$source has $options_found .option lines, the reference replaces exactly one"
    }
    if {[dict exists $reference_parameters $tail]} {
        foreach name [dict keys [dict get $reference_parameters $tail]] {
            if {[llength [lsearch -all -exact $parameters_found $name]] != 1} {
                error "$source sets $name [llength [lsearch -all -exact $parameters_found $name]] times, the reference replaces exactly one line"
            }
        }
    }
    if {$step ne {} && $trans_found != 1} {
        error "$source has $trans_found .tran lines, the reference rewrites exactly one"
    }
    options::write_text [file join $target_folder $tail] [join $result "\n"]
}

# CONFIGURATION
# blocks of a TOML file, each a header line and the lines up to the next header
proc options::toml_blocks {text} {
    set blocks {}
    set block {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[} $line] && [llength $block] > 0} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    lappend blocks $block
    return $blocks
}

proc options::block_header {block} {
    if {[regexp {^\s*(\[\[?[^\]]+\]\]?)} [lindex $block 0] -> header]} {
        return $header
    }
    return {}
}

proc options::block_value {block key} {
    foreach line $block {
        if {[regexp "^\\s*${key}\\s*=\\s*\"(\[^\"\]*)\"" $line -> value]} {
            return $value
        }
    }
    return {}
}

proc options::bench_decks {text} {
    set decks [dict create]
    foreach block [options::toml_blocks $text] {
        if {[options::block_header $block] eq {[[bench]]}} {
            dict set decks [options::block_value $block name] [options::block_value $block deck]
        }
    }
    return $decks
}

# A copy of the project's configuration with some decks moved. The vcomp bench is added where the
# configuration has none, and the reference drops the [spice] options that apply to every run.
proc options::write_config {text target moved drop_options notes_name} {
    upvar 1 $notes_name notes
    set result {}
    set has_vcomp 0
    foreach block [options::toml_blocks $text] {
        set header [options::block_header $block]
        set name [options::block_value $block name]
        if {$header eq {[[bench]]} && $name eq "vcomp"} {
            set has_vcomp 1
        }
        foreach line $block {
            if {$header eq {[[bench]]} && [dict exists $moved $name]
                && [regexp {^(\s*deck\s*=\s*)"} $line -> head]} {
                set line "$head\"[dict get $moved $name]\""
            }
            if {$drop_options && $header eq {[spice]} && [regexp {^\s*options\s*=} $line]} {
                lappend notes "the reference configuration leaves out \[spice\] '[string trim $line]'"
                continue
            }
            lappend result $line
        }
    }
    set text [string trimright [join $result "\n"]]
    if {!$has_vcomp} {
        set deck benches/vcomp.sp
        if {[dict exists $moved vcomp]} {
            set deck [dict get $moved vcomp]
        }
        append text "\n\n\[\[bench\]\]\nname = \"vcomp\"\ndeck = \"$deck\"\n"
    }
    options::write_text $target $text
}

proc options::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Builds both configurations and returns the lines that describe the two sets.
proc options::prepare {out} {
    variable config
    variable reference_options
    variable reference_steps
    set notes {}
    set text [options::read_text $config]
    set decks [options::bench_decks $text]
    if {![dict exists $decks vcomp]} {
        dict set decks vcomp benches/vcomp.sp
    }

    set target [file join $out reference benches]
    file delete -force $target
    file mkdir $target
    set include_folder [options::relative $target]
    set copied {}
    set moved [dict create]
    set steps {}
    foreach bench [concat [dict keys $reference_steps] oneshot vcomp] {
        if {![dict exists $decks $bench] || [dict get $decks $bench] eq {}} {
            error "$config has no deck for $bench"
        }
        set deck [dict get $decks $bench]
        set step {}
        if {[dict exists $reference_steps $bench]} {
            set step [dict get $reference_steps $bench]
            set deck_text [options::read_text $deck]
            set trans [lsearch -all -inline -regexp [split $deck_text "\n"] {(?i)^\s*\.tran(\s|$)}]
            if {[llength $trans] != 1} {
                error "$deck has [llength $trans] .tran lines"
            }
            set adopted [options::max_step [lindex $trans 0]]
            if {[regexp {^\{\s*(\w+)\s*\}$} $adopted -> name]} {
                set value [options::param_value $name [list [options::read_text benches/fixture.spice] $deck_text]]
                if {$value eq {}} {
                    set value "not set in the deck"
                }
                set adopted "$adopted = $value"
            }
            lappend steps [format "  %-12s %-10s %s" $bench $step $adopted]
        }
        options::copy_deck $deck $target $include_folder $step notes copied
        dict set moved $bench $include_folder/[file tail $deck]
    }
    if {"fixture.spice" ni $copied} {
        error "no converter deck includes benches/fixture.spice"
    }

    options::write_config $text [file join $out reference bugsip.toml] $moved 1 notes
    options::write_config $text [file join $out adopted bugsip.toml] {} 0 notes

    set fixture [lsearch -all -inline -regexp [split [options::read_text benches/fixture.spice] "\n"] {(?i)^\s*\.opt}]
    set lines [list "reference: [dict get $reference_options fixture.spice]" \
                   "adopted:   [join $fixture { / }]" \
                   "" [format "  %-12s %-10s %s" "max step" reference adopted] {*}$steps]
    foreach note $notes {
        lappend lines "note: $note"
    }
    return $lines
}

# SIMULATION
proc options::simulate {config call set out jobs corners samples} {
    set folder [file join $out $set [dict get $call name]]
    set arguments [dict get $call arguments]
    if {[dict exists $call samples]} {
        lappend arguments --samples $samples
    }
    set command [list signoff sim $config {*}[dict get $call benches] --corner [join $corners ,] \
                     {*}$arguments -j $jobs --out $folder]
    puts "$set: $command"
    file mkdir [file dirname $folder]

    # A missed row also makes signoff exit non-zero, so only the runs' figures decide.
    if {[catch {exec {*}$command >& $folder.log} message details]} {
        set code [dict get $details -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            puts "$set: signoff sim exited with [lindex $code 2], see $folder.log"
        } else {
            puts "$set: $message"
        }
    }
}

# REPORT
proc options::format_row {row} {
    lassign [dict get $row key] bench where figure
    lassign [dict get $row tolerance] kind amount
    set values {}
    foreach side {reference adopted} {
        set value [dict get $row $side]
        lappend values [expr {$value eq {} ? "-" : [format %.6g $value]}]
    }
    set difference [dict get $row difference]
    if {$difference eq {}} {
        set difference -
    } elseif {$kind eq "rel"} {
        set difference [format "%+.3f %%" [expr {100.0 * $difference}]]
    } else {
        set difference [format %+.4g $difference]
    }
    if {$kind eq "rel"} {
        set tolerance [format "%g %%" [expr {100.0 * $amount}]]
    } else {
        set tolerance [format %g $amount]
    }
    format "%-10s %-15s %-18s %12s %12s %11s %9s  %s" $bench $where $figure {*}$values \
        $difference $tolerance [dict get $row verdict]
}

proc options::usage {} {
    puts stderr "usage: tclsh benches/options.tcl \[-j JOBS\] \[--out DIR\] \[--only eff,zcd,wake,blocks\]\
                 \[--corner NAMES\] \[--samples N\] \[--report\]"
    exit 2
}

proc options::main {argv} {
    variable root
    variable calls
    variable tolerances
    cd $root

    set jobs 2
    set out build/options
    set only {}
    set corner_filter {}
    set samples 30
    set simulate 1
    while {[llength $argv] > 0} {
        set argv [lassign $argv flag]
        switch -- $flag {
            -j { set argv [lassign $argv jobs] }
            --out { set argv [lassign $argv out] }
            --only { set argv [lassign $argv only]; set only [split $only ,] }
            --corner { set argv [lassign $argv corner_filter]; set corner_filter [split $corner_filter ,] }
            --samples { set argv [lassign $argv samples] }
            --report { set simulate 0 }
            default { options::usage }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || ![string is integer -strict $samples]
        || ($samples != 0 && $samples < 2)} {
        options::usage
    }
    set out [options::relative $out]

    # both sets
    set description [options::prepare $out]
    set configs [dict create reference [file join $out reference bugsip.toml] \
                     adopted [file join $out adopted bugsip.toml]]

    # runs, the two sets of a call back to back
    set planned {}
    foreach call $calls {
        if {[llength $only] > 0 && [dict get $call group] ni $only} continue
        if {[dict exists $call samples] && $samples == 0} continue
        set corners [dict get $call corners]
        if {[llength $corner_filter] > 0} {
            set corners [lmap corner $corners {
                if {$corner ni $corner_filter} continue
                set corner
            }]
        }
        if {[llength $corners] == 0} continue
        lappend planned $call $corners
        if {$simulate} {
            foreach set {reference adopted} {
                options::simulate [dict get $configs $set] $call $set $out $jobs $corners $samples
            }
        }
    }
    if {[llength $planned] == 0} {
        puts stderr "nothing to run"
        exit 1
    }

    # figures of both sets
    set problems {}
    set figures [dict create reference {} adopted {}]
    set times [dict create]
    foreach {call corners} $planned {
        foreach set {reference adopted} {
            set found [options::collect $call [file join $out $set [dict get $call name]] $corners $samples]
            foreach problem [dict get $found problems] {
                lappend problems "$set [dict get $call name] $problem"
            }
            set figures_of_call [dict get $found figures]
            if {[dict exists $call samples]} {
                dict set samples_found $set $figures_of_call
            } else {
                dict set figures $set [dict merge [dict get $figures $set] $figures_of_call]
            }
            dict for {run time} [dict get $found times] {
                dict set times $run $set $time
            }
        }
    }

    # extreme zcd samples of the reference, taken from both sets
    set picked {}
    if {[info exists samples_found]} {
        set offsets [dict create]
        dict for {key value} [dict get $samples_found reference] {
            lassign $key bench where figure
            if {$figure eq "il_off_pct" && [regexp {sample (\d+)$} $where -> number]} {
                dict set offsets $number $value
            }
        }
        if {[catch {options::extremes $offsets} picked]} {
            lappend problems "reference zcd_samples: $picked"
            set picked {}
        }
        foreach set {reference adopted} {
            dict for {key value} [dict get $samples_found $set] {
                if {[regexp {sample (\d+)$} [lindex $key 1] -> number] && $number in $picked} {
                    dict set figures $set $key $value
                }
            }
        }
    }

    set rows [options::compare [dict get $figures reference] [dict get $figures adopted] $tolerances]
    set counts [options::counts $rows]

    # table
    set lines [list "Solver options in $out" {*}$description ""]
    if {[llength $picked] > 0} {
        lappend lines "zcd samples with the lowest and highest il_off_pct in the reference: [join $picked { and }]" ""
    }
    lappend lines [format "%-10s %-15s %-18s %12s %12s %11s %9s  %s" bench where figure \
                       reference adopted difference tolerance verdict]
    foreach row $rows {
        lappend lines [options::format_row $row]
    }
    lappend lines "[dict get $counts within] within, [dict get $counts OUTSIDE] OUTSIDE,\
                   [dict get $counts MISSING] missing"

    # run times
    if {[dict size $times] > 0} {
        lappend lines "" [format "%-10s %-15s %14s %10s %14s %10s" bench where \
                              "ref points" "ref CPU s" "adopt points" "adopt CPU s"]
        foreach run [lsort -dictionary [dict keys $times]] {
            set cells {}
            foreach set {reference adopted} {
                set time {{} {}}
                if {[dict exists $times $run $set]} {
                    set time [dict get $times $run $set]
                }
                foreach value $time {
                    lappend cells [expr {$value eq {} ? "-" : $value}]
                }
            }
            lappend lines [format "%-10s %-15s %14s %10s %14s %10s" {*}$run {*}$cells]
        }
    }

    if {[llength $problems] > 0} {
        lappend lines "" "runs that gave no figures:"
        foreach problem $problems {
            lappend lines "  $problem"
        }
    }

    set report [join $lines "\n"]
    puts "\n$report"
    options::write_text [file join $out report.txt] "$report\n"
    exit [expr {[llength $problems] > 0 || [dict get $counts MISSING] > 0}]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    options::main $argv
}
