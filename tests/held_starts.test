package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests held_starts]
file delete -force $scratch
file mkdir $scratch

set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set typical typ_1p20V_25C_vddl1p20
set cold slow_1p08V_n40C
set study_corners [file join $root study corners.toml]
set optional {delay_rise_ns delay_fall_ns energy_fj first_rise_ns first_fall_ns}

# The second sizing's point as drawn at 04bbb9f, from the schematic with the
# layout's capacitance, kept here because the sizing study rewrites its own copy
set second_sizing [file join $cases ls_mdcvs_en_x1_second_sizing.spice]

source [file join $root benches run.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# DECKS
# A deck is the convert or vmin bench with its own copy of shifter.inc, which
# a planted patch may change, and the enable switch as given.
proc deck {name kind {patch ""} {enable 1}} {
    set folder [file join $::scratch decks $name]
    file mkdir $folder
    file copy -force [file join $::root benches shifter.inc] $folder
    if {$patch ne ""} {
        exec patch -s -p0 -d $folder < [file join $::cases $patch.patch]
    }
    set text [read_text [file join $::root benches ${kind}_mdcvs_x1.sp]]
    set text [regsub -line {^\.csparam enable = 1$} $text ".csparam enable = $enable"]
    write_text [file join $folder ${kind}_mdcvs_x1.sp] $text
    return [file join $folder ${kind}_mdcvs_x1.sp]
}

proc run {name deck corner netlist overrides {optional ""} {config ""}} {
    if {$optional eq ""} {
        set optional $::optional
    }
    bench::run $deck $corner $netlist [file join $::scratch runs $name] $overrides $optional $config
}

proc run_log {name} {
    read_text [file join $::scratch runs $name run.log]
}

proc stub {name kind overrides {patch ""} {optional ""}} {
    run $name [deck $name $kind $patch] $::typical [file join $::cases shifter_stub_held.spice] \
        [list vddl=0.30 {*}$overrides] $optional
}

# I(VDD) at t = 0 of the run from A held at level, as the deck prints it
proc start_current {log level} {
    if {![regexp -line "^A held at $level times VDDL: A = \\S+ V, Y = \\S+ V and I\\(VDD\\) = (\\S+) A at t = 0\$" $log -> current]} {
        error "no start of the run from A held at $level"
    }
    return $current
}

# Supply current from VDD at a fresh operating point, in a deck written apart
# from benches/shifter.inc, at a corner of the study corners
proc fresh_current {name netlist corner vddl a} {
    set folder [file join $::scratch fresh $name]
    file mkdir $folder
    file copy -force [file join $::kit libs.tech ngspice .spiceinit] $folder
    set values [config::corner $::study_corners $corner $::root]
    set section mos_[dict get $values process]
    set vdd [dict get $values vdd]
    set temp [dict get $values temp]
    write_text [file join $folder deck.sp] [join [list "* $name" \
        ".lib [file join $::kit libs.tech ngspice models cornerMOSlv.lib] $section" \
        ".include $netlist" \
        ".temp $temp" \
        "xdut a en y vdd vddl 0 ls_mdcvs_en_x1" \
        "cy y 0 10f" \
        "vvdd vdd 0 $vdd" \
        "vvddl vddl 0 $vddl" \
        "ven en 0 $vdd" \
        "va a 0 $a" \
        ".option method=gear reltol=1e-5 chgtol=1e-16" \
        .control \
        "set num_threads=1" \
        op \
        "let fresh_current = i(vvdd)" \
        "print fresh_current" \
        .endc \
        .end] \n]\n
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }
    if {![regexp -line {^fresh_current = (\S+)$} [read_text [file join $folder run.log]] -> current]} {
        error "no fresh_current in $folder/run.log"
    }
    return $current
}

proc near {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

# STAND-IN THAT REMEMBERS THE HELD LEVEL
test held-both "a cell without memory converts from both starts, each first edge at A's midpoint" -body {
    set values [stub both convert {stub_memory=0}]
    list [expr {int([dict get $values converts])}] \
        [expr {abs([dict get $values first_rise_ns]) < 0.1}] [expr {abs([dict get $values first_fall_ns]) < 0.1}]
} -result {1 1 1}

test held-high-misses "converting from A held low but missing from A held high reads converts = 0" -body {
    set values [stub high_misses convert {stub_memory=1}]
    list [expr {int([dict get $values converts])}] [dict exists $values first_rise_ns] [dict exists $values first_fall_ns] \
        [dict exists $values delay_fall_ns] [regexp -line {^The run from A held at 1 times VDDL misses} [run_log high_misses]]
} -result {0 1 0 0 1}

test held-low-misses "converting from A held high but missing from A held low reads converts = 0" -body {
    set values [stub low_misses convert {stub_memory=-1}]
    list [expr {int([dict get $values converts])}] [dict exists $values first_rise_ns] [dict exists $values first_fall_ns] \
        [regexp -line {^The run from A held at 0 times VDDL misses} [run_log low_misses]]
} -result {0 0 1 1}

test held-search-short-first "the search finds no VDDL where the held-high run misses, and never runs the long one there" -body {
    set values [stub search_misses vmin {stub_memory=1} "" vddl_min_v]
    set log [run_log search_misses]
    list [dict exists $values vddl_min_v] [regexp -all -line {^A held at 1 times VDDL} $log] \
        [regexp -all -line {^A held at 0 times VDDL} $log] [regexp -line {^No VDDL on the grid} $log]
} -result {0 1 0 1}

test held-search-both "a cell without memory converts at the grid's lower end" -body {
    set values [stub search_both vmin {stub_memory=0} "" vddl_min_v]
    format %.2f [dict get $values vddl_min_v]
} -result 0.10

test held-search-low-misses "the search also refuses a VDDL where only the long run misses" -body {
    set values [stub search_low_misses vmin {stub_memory=-1} "" vddl_min_v]
    dict exists $values vddl_min_v
} -result 0

# ONE START
# The sizing search bisects each held start alone with only_start.
test held-only-high "a search from A held high alone finds no VDDL where that start misses, and runs no other start" -body {
    set values [stub only_high vmin {stub_memory=1 only_start=1} "" vddl_min_v]
    set log [run_log only_high]
    list [dict exists $values vddl_min_v] [regexp -all -line {^A held at 1 times VDDL} $log] \
        [regexp -all -line {^A held at 0 times VDDL} $log]
} -result {0 1 0}

test held-only-low "a search from A held low alone converts where only the other start misses" -body {
    set values [stub only_low vmin {stub_memory=1 only_start=0} "" vddl_min_v]
    set log [run_log only_low]
    list [format %.2f [dict get $values vddl_min_v]] [regexp -all -line {^A held at 1 times VDDL} $log] \
        [expr {[regexp -all -line {^A held at 0 times VDDL} $log] > 0}]
} -result {0.10 0 1}

test held-only-outside-search "only_start in a deck that is no search fails" -body {
    stub only_convert convert {stub_memory=0 only_start=1}
} -returnCodes error -match glob -result {*error: only_start is set in a deck that is no search*}

# START LEVELS
test held-start-void "runs without a reset start A at the wrong level, which voids the run" -body {
    stub runs_no_reset convert {stub_memory=0} shifter_runs_no_reset
} -returnCodes error -match glob -result {*error: a run did not start from its held level*}

test held-start-printed "each run prints A, Y and I(VDD) at t = 0" -body {
    stub printed convert {stub_memory=0}
    set log [run_log printed]
    list [regexp -line {^A held at 1 times VDDL: A = 0.3 V, Y = 1.2 V and I\(VDD\) = \S+ A at t = 0$} $log] \
        [regexp -line {^A held at 0 times VDDL: A = 0 V, Y = \S+ V and I\(VDD\) = \S+ A at t = 0$} $log]
} -result {1 1}

# OPERATING POINT WITNESSES
# The bound is 1e-3 of the operating point's current, and 1 mV on Y.
foreach {name skew low given} {
    sweep_inside 0.9e-3 0 1
    sweep_outside 1.1e-3 0 0
    sweep_below -1.1e-3 0 0
    sweep_y_inside 0 0.75e-3 1
    sweep_y_outside 0 0.917e-3 0
} {
    test held-witness-$name "an EN sweep whose start is off its operating point by $skew in current and $low of VDD on Y" -body {
        set values [stub $name convert [list stub_memory=0 stub_sweep_skew=$skew stub_sweep_low=$low] \
            shifter_sweep_offset [concat $::optional sleep_pw]]
        list [dict exists $values sleep_pw] [dict exists $values static_pw] \
            [regexp -line {does not start at the operating point} [run_log $name]]
    } -result [list $given 1 [expr {!$given}]]
}

foreach {name skew given} {run_inside 0.9e-3 1 run_outside 1.1e-3 0 run_below -1.1e-3 0} {
    test held-witness-$name "runs whose t = 0 point is off the static operating point by $skew" -body {
        set values [stub $name convert [list stub_memory=0 stub_run_skew=$skew] \
            shifter_run_offset [concat $::optional static_pw]]
        list [dict exists $values static_pw] [dict exists $values sleep_pw] \
            [regexp -line {^The operating points of the static power differ} [run_log $name]]
    } -result [list $given 1 [expr {!$given}]]
}

# LATCH THROUGH THE EN SWEEP
# The stand-in's latch nodes keep their order unless stub_drift carries nC
# past nD, by 0.12012 V at 0.7001 and by 0.11988 V at 0.6999, and stub_step_c
# or stub_step_d moves one node in a single step of the sweep. The bound is
# 10% of VDD, 0.12 V at 1.2 V.
foreach {name overrides given} {
    latch_kept {} 1
    latch_drift_inside {stub_drift=0.6999} 1
    latch_drift_outside {stub_drift=0.7001} 0
    latch_step_c_inside {stub_step_c=0.1199} 1
    latch_step_c_outside {stub_step_c=0.1201} 0
    latch_step_d_inside {stub_step_d=0.1199} 1
    latch_step_d_outside {stub_step_d=0.1201} 0
} {
    test held-$name "sleep power and the latch check with the stand-in's latch set by {$overrides}" -body {
        set values [run $name [deck $name convert] $::typical [file join $::cases shifter_stub.spice] \
            [list vddl=0.30 {*}$overrides] [concat $::optional sleep_pw]]
        list [dict exists $values sleep_pw] [regexp -all -line {so it did not keep the latch state\.$} [run_log $name]]
    } -result [list $given [expr {$given ? 0 : 2}]]
}

test held-latch-missing "a cell without the latch nodes fails the run" -body {
    set netlist [file join $scratch no_latch.spice]
    write_text $netlist [regsub -all -line {^b(nc|nd) .*$} [read_text [file join $cases shifter_stub.spice]] ""]
    run latch_missing [deck latch_missing convert] $typical $netlist {vddl=0.30} [concat $::optional sleep_pw]
} -returnCodes error -match glob -result {measure: ngspice failed in *latch_missing: Error: *}

# The extracted cell at tt 25 C and VDDL = 0.24 V, where EN swept down in 24
# steps lands both latches in the other state at the last point
proc extracted_sleep {name patch} {
    set values [run $name [deck $name convert $patch] $::typical [file join $::root build extracted ls_mdcvs_en_x1.spice] \
        {vddl=0.24 periods=2} [concat $::optional sleep_pw]]
    list [dict exists $values sleep_pw] [regexp -all -line {so it did not keep the latch state\.$} [run_log $name]]
}

test held-latch-extracted "the extracted cell keeps its latch through the EN sweep at 0.24 V" -body {
    extracted_sleep latch_extracted ""
} -result {1 0}

test held-latch-coarse "EN swept in 24 steps flips the extracted cell's latch at 0.24 V, and the sleep power is withheld" -body {
    extracted_sleep latch_coarse shifter_sweep_coarse
} -result {0 2}

# SECOND SIZING FROM HELD STARTS
# Design review W2. The first fall after A held high misses the half period at 0.21 V.
test held-second-sizing-0p21 "the second sizing's point does not convert at 0.21 V at tt 25 C from A held high" -body {
    set values [run second_0p21 [file join $root benches convert_mdcvs_x1.sp] $typical $second_sizing {vddl=0.21}]
    set log [run_log second_0p21]
    list [expr {int([dict get $values converts])}] [dict exists $values first_rise_ns] [dict exists $values first_fall_ns] \
        [regexp -line {^A held at 1 times VDDL: A = 0.21 V, Y = 1.2 V} $log] \
        [regexp -line {^The run from A held at 1 times VDDL misses} $log]
} -result {0 1 0 1 1}

# FAILING SWEEP BEFORE THE RUNS
# Design review V2. At ss 1.08 V -40 C and 0.30 V both EN sweeps need ngspice's
# transient op, yet each run starts from its own fresh operating point. Both
# sweeps also move a latch node by more than 10% of VDD in one step there, so
# the sleep power is withheld.
proc cold_sweeps {} {
    if {![info exists ::cold_sweeps]} {
        set ::cold_sweeps [run cold_sweeps [deck cold_sweeps convert] $::cold $::second_sizing {vddl=0.30} \
            [concat $::optional sleep_pw] $::study_corners]
    }
    return $::cold_sweeps
}

test held-failing-sweep "runs after failing EN sweeps equal those of the same deck without the sweeps" -body {
    set with [cold_sweeps]
    set without [run cold_no_sweeps [deck cold_no_sweeps convert "" 0] $cold $second_sizing {vddl=0.30} "" $study_corners]
    set log [run_log cold_sweeps]
    list [regexp -all -line {^Note: Transient op started} $log] \
        [near [dict get $with first_rise_ns] [dict get $without first_rise_ns] 1e-4] \
        [near [start_current $log 1] [start_current [run_log cold_no_sweeps] 1] 1e-4] \
        [near [start_current $log 0] [start_current [run_log cold_no_sweeps] 0] 1e-4] \
        [regexp -all -line {so it did not keep the latch state\.$} $log] [dict exists $with sleep_pw]
} -result {2 1 1 1 2 0}

test held-failing-sweep-no-reset "without a reset the run after the sweeps starts elsewhere, and static_pw is withheld" -body {
    cold_sweeps
    set values [run cold_no_reset [deck cold_no_reset convert shifter_no_reset] $cold $second_sizing {vddl=0.30} \
        [concat $::optional static_pw sleep_pw] $study_corners]
    set log [run_log cold_no_reset]
    list [dict exists $values static_pw] [near [start_current $log 1] [start_current [run_log cold_sweeps] 1] 0.1] \
        [regexp -line {^The operating points of the static power differ} $log]
} -result {0 0 1}

test held-independent-starts "each start's operating point is that of a fresh deck, whatever ran before it" -body {
    cold_sweeps
    set log [run_log cold_sweeps]
    list [near [start_current $log 0] [fresh_current low $second_sizing $cold 0.30 0] 1e-3] \
        [near [start_current $log 1] [fresh_current high $second_sizing $cold 0.30 0.30] 1e-3]
} -result {1 1}

cleanupTests
