package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches options.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# one figure through the comparison, as {verdict difference}
proc judge {figure before after} {
    set key [list eff_10u typ $figure]
    set rows [options::compare [dict create $key $before] [dict create $key $after] $::options::tolerances]
    set row [lindex $rows 0]
    list [dict get $row verdict] [dict get $row difference]
}

proc judged {figure before after difference} {
    lassign [judge $figure $before $after] verdict found
    list $verdict [near $found $difference 1e-9]
}

# ABSOLUTE TOLERANCE
test abs-inside {0.09 points above the reference is within 0.1} -body {
    judged eff_pct 87.70 87.79 0.09
} -result {within 1}

test abs-outside {0.11 points above is outside} -body {
    judged eff_pct 87.70 87.81 0.11
} -result {OUTSIDE 1}

test abs-inside-below {0.09 points below keeps its sign} -body {
    judged eff_pct 87.70 87.61 -0.09
} -result {within 1}

test abs-outside-below {0.11 points below is outside} -body {
    judged eff_pct 87.70 87.59 -0.11
} -result {OUTSIDE 1}

test abs-pattern {a delay of the vcomp bench takes the 0.3 us of its pattern} -body {
    list [lindex [judge delay_fall_us_cm07 4.73 5.02] 0] [lindex [judge delay_fall_us_cm07 4.73 5.04] 0]
} -result {within OUTSIDE}

# RELATIVE TOLERANCE
# Against the adopted value, 1.0101 would come out at 0.9999 % and pass.
test rel-inside {0.99 % above the reference is within 1 %} -body {
    judged pulse_rate_khz 1.0 1.0099 0.0099
} -result {within 1}

test rel-outside {1.01 % above is outside} -body {
    judged pulse_rate_khz 1.0 1.0101 0.0101
} -result {OUTSIDE 1}

test rel-outside-below {1.01 % below is outside} -body {
    judged ton_us 0.98 [expr {0.98 * (1 - 0.0101)}] -0.0101
} -result {OUTSIDE 1}

test rel-inside-below {0.99 % below is within} -body {
    judged ton_us 0.98 [expr {0.98 * (1 - 0.0099)}] -0.0099
} -result {within 1}

test rel-zero {a relative tolerance on a reference of 0 fails} -body {
    judge pulse_rate_khz 0.0 0.1
} -returnCodes error -match glob -result {*reference of 0*}

# MISSING AND UNKNOWN FIGURES
test compare-missing {a figure of one set only is MISSING and counted} -body {
    set reference [dict create {eff_1m slow eff_pct} 94.6 {eff_1m slow vin_err_mv} 9.7]
    set adopted [dict create {eff_1m slow eff_pct} 94.62]
    set rows [options::compare $reference $adopted $::options::tolerances]
    list [lmap row $rows {dict get $row verdict}] [options::counts $rows]
} -result {{within MISSING} {within 1 OUTSIDE 0 MISSING 1}}

test compare-extra {a figure that only the adopted set has is MISSING too} -body {
    set rows [options::compare {} [dict create {zcd typ il_off_pct} 0.16] $::options::tolerances]
    dict get [lindex $rows 0] verdict
} -result MISSING

test compare-garbled {a value that is not a number fails} -body {
    options::compare [dict create {zcd typ il_off_pct} 0.16] [dict create {zcd typ il_off_pct} nan] \
        $::options::tolerances
} -returnCodes error -match glob -result {*adopted value of zcd typ il_off_pct is 'nan'}

test compare-no-tolerance {a figure without a tolerance fails} -body {
    options::compare [dict create {eff_10u typ pout_uw} 8.1] [dict create {eff_10u typ pout_uw} 8.1] \
        $::options::tolerances
} -returnCodes error -result {no tolerance for pout_uw}

# EXTREME SAMPLES
test extremes-forward {lowest and highest il_off_pct} -body {
    options::extremes {1 -3.0 2 5.0 3 -11.7 4 10.8 5 0.1}
} -result {3 4}

test extremes-backward {the same samples with the dictionary in the other order} -body {
    options::extremes {5 0.1 4 10.8 3 -11.7 2 5.0 1 -3.0}
} -result {3 4}

test extremes-ties-forward {a tie goes to the lower sample number} -body {
    options::extremes {1 2.0 2 -1.0 3 -1.0 4 2.0}
} -result {2 1}

test extremes-ties-backward {and does so in the other order} -body {
    options::extremes {4 2.0 3 -1.0 2 -1.0 1 2.0}
} -result {2 1}

test extremes-one {one sample gives no extremes} -body {
    options::extremes {7 1.0}
} -returnCodes error -match glob -result {1 samples*}

# LOGS
test read-known {figures of a post log, the unwanted ones left out} -body {
    options::read_figures [list [file join $cases options_post.txt]] {eff_pct vin_err_mv pulse_rate_khz}
} -result {eff_pct 87.7123 vin_err_mv 4.91 pulse_rate_khz 1.2345}

test read-missing {a log without a figure fails} -body {
    options::read_figures [list [file join $cases options_post_missing.txt]] {eff_pct vin_err_mv pulse_rate_khz}
} -returnCodes error -match glob -result {no figure pulse_rate_khz in *options_post_missing.txt}

test read-garbled {a garbled value fails} -body {
    options::read_figures [list [file join $cases options_post_garbled.txt]] {eff_pct vin_err_mv pulse_rate_khz}
} -returnCodes error -match glob -result {*gives '87.7.12' for eff_pct}

test read-no-log {a run without its log fails} -body {
    options::read_figures [list [file join $cases no_such.log]] eff_pct
} -returnCodes error -match glob -result {no log at *}

test read-patterns {every delay of the comparator, each pattern matched} -body {
    lsort [dict keys [options::read_figures [list [file join $cases options_vcomp.txt]] \
        {delay_rise_us_* delay_fall_us_*}]]
} -result {delay_fall_us_cm05 delay_fall_us_cm07 delay_rise_us_cm05 delay_rise_us_cm07}

test read-twice {a figure printed twice with two values fails} -body {
    options::read_figures [list [file join $cases options_vcomp.txt]] trise
} -returnCodes error -match glob -result {*gives trise twice*}

test run-time {time points and transient CPU time of a converter run} -body {
    options::run_time [file join $cases options_run.txt]
} -result {190675 1043.21}

test void-run {a run that stopped is found in its log} -body {
    list [options::void_mark [file join $cases options_void.txt]] \
        [options::void_mark [file join $cases options_run.txt]]
} -match glob -result {{doAnalyses: TRAN:  Timestep too small*} {}}

test stopped-runs {runs that signoff reports without figures} -body {
    lmap entry [options::stopped_runs [file join $cases options_signoff.txt] {eff_10u eff_1m}] {
        lrange $entry 0 1
    }
} -result {{eff_10u {slow vdd=2.0}} {eff_1m {fast vdd=2.0}}}

test where {run folders named as signoff prints them} -body {
    lmap folder {typ typ_vdd_2.0 typ_sample_17 slow_vdd_1.5 ss_hot_low other} {
        options::where $folder {typ slow ss_hot_low}
    }
} -result {typ {typ vdd=2.0} {typ sample 17} {slow vdd=1.5} ss_hot_low {}}

# LOOSE WINDOWS
test parameter-name {the first name a .csparam line sets} -body {
    lmap line {
        {.csparam loose_reltol=1e-3 loose_trtol=7}
        {  .CSPARAM window_start = 15n}
        {.param loose_reltol=1e-3}
        {* .csparam loose_reltol=1e-3}
        {.csparam}
    } {options::parameter_name $line}
} -result {loose_reltol window_start {} {} {}}

test reference-windows {the reference copy of the fixture keeps its windows tight} -body {
    set source [file join [::tcltest::temporaryDirectory] fixture.spice]
    set channel [open $source w]
    puts $channel ".option method=gear reltol=1e-4 trtol=3"
    puts $channel ".csparam tight_reltol=1e-4 tight_trtol=3"
    puts $channel ".csparam loose_reltol=1e-3 loose_trtol=7"
    puts $channel ".csparam window_start=15n"
    close $channel
    set target [file join [::tcltest::temporaryDirectory] reference]
    set notes {}
    set copied {}
    options::copy_deck $source $target benches {} notes copied
    set channel [open [file join $target fixture.spice] r]
    set text [read $channel]
    close $channel
    file delete -force $source $target
    lrange [split $text "\n"] 1 3
} -result {{.csparam tight_reltol=1e-4 tight_trtol=1} {.csparam loose_reltol=1e-4 loose_trtol=1} {.csparam window_start=15n}}

test reference-windows-missing {a fixture without its loose line fails} -body {
    set source [file join [::tcltest::temporaryDirectory] fixture.spice]
    set channel [open $source w]
    puts $channel ".option method=gear reltol=1e-4 trtol=3"
    puts $channel ".csparam tight_reltol=1e-4 tight_trtol=3"
    close $channel
    set notes {}
    set copied {}
    set status [catch {options::copy_deck $source [file join [::tcltest::temporaryDirectory] reference] \
        benches {} notes copied} message]
    file delete -force $source [file join [::tcltest::temporaryDirectory] reference]
    list $status [string match {*sets loose_reltol 0 times*} $message]
} -result {1 1}

# MAXIMUM STEP
test step-literal {a literal maximum step} -body {
    options::max_step {.tran 1n {tstop} 0 0.5u uic}
} -result 0.5u

test step-parameter {a parameter as maximum step} -body {
    options::max_step {.tran 1n {tstop} 0 {tmax} uic}
} -result {{tmax}}

test step-rewrite {the reference step in place of a parameter} -body {
    options::set_max_step {.tran 1n {tstop} 0 {tmax} uic} 50n
} -result {.tran 1n {tstop} 0 50n uic}

test step-expression {an expression as maximum step fails} -body {
    options::max_step {.tran 1n {tstop} 0 {2*tmax} uic}
} -returnCodes error -match glob -result {*neither a number nor a lone parameter}

test step-missing {a .tran without a maximum step fails} -body {
    options::max_step {.tran 1n {tstop} uic}
} -returnCodes error -match glob -result {*is not .tran TSTEP TSTOP TSTART TMAX*}

cleanupTests
