package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests shifter_benches]
file delete -force $scratch
file mkdir $scratch

set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set typical typ_1p20V_25C_vddl1p20
set slow slow_1p08V_125C_vddl1p20
set signoff_config [file join $root signoff peerrail.toml]

source [file join $root benches run.tcl]
source [file join $root benches wiring.tcl]
source [file join $root benches sweep.tcl]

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

proc near {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

proc deck {kind {cell mdcvs_x1}} {
    file join $::root benches ${kind}_$cell.sp
}

# STUB CELL
# Each run has a folder of its own, named by the test.
proc stub {name kind corner overrides {optional {}} {netlist shifter_stub.spice}} {
    set cell [expr {$netlist eq "shifter_stub_dcvs.spice" ? "dcvs_x1" : "mdcvs_x1"}]
    bench::run [deck $kind $cell] $corner [file join $::cases $netlist] [file join $::scratch $name] $overrides $optional
}

proc stub_log {name} {
    read_text [file join $::scratch $name run.log]
}

# SCHEMATIC CELL
# The schematic netlist is copied once, so that every run here simulates the same cell.
proc schematic {cell} {
    set copy [file join $::scratch $cell.spice]
    if {![file exists $copy]} {
        set here [pwd]
        cd $::root
        try {
            exec make build/netlist/$cell.spice 2>@1
        } finally {
            cd $here
        }
        file copy [file join $::root build netlist $cell.spice] $copy
    }
    return $copy
}

proc convert_run {name args} {
    if {![info exists ::convert_cache($name)]} {
        set ::convert_cache($name) [bench::run [deck convert] $::typical [schematic ls_mdcvs_en_x1] \
            [file join $::scratch $name] $args $bench::transient]
    }
    return $::convert_cache($name)
}

# SEPARATE DECKS
# These are written apart from benches/shifter.inc: their own sources, their
# own analyses and, for the delays, crossings found here in Tcl.
proc separate_run {name lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::kit libs.tech ngspice .spiceinit] $folder
    write_text [file join $folder deck.sp] [join [list "* $name" \
        ".lib [file join $::kit libs.tech ngspice models cornerMOSlv.lib] mos_tt" \
        ".include [schematic ls_mdcvs_en_x1]" \
        ".temp 25" \
        {*}$lines \
        .end] \n]\n
    set here [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp > run.log 2>@1
    } finally {
        cd $here
    }
    return $folder
}

# Supply power at A = 0 and A = VDDL by a DC sweep of A, with EN high and low, in pW
proc dc_powers {vddl} {
    set folder [separate_run dc_power [list \
        "xdut a en y vdd vddl 0 ls_mdcvs_en_x1" \
        "vvdd vdd 0 1.2" \
        "vvddl vddl 0 $vddl" \
        "ven en 0 1.2" \
        ".param a_level = 0" \
        "va a 0 {a_level}" \
        .control \
        "set num_threads=1" \
        "dc va 0 $vddl $vddl" \
        "let power = -(v(vdd) * i(vvdd) + v(vddl) * i(vvddl)) * 1e12" \
        "let on_low = power\[0\]" \
        "let on_high = power\[1\]" \
        "print on_low on_high" \
        "let enable = -v(en) * i(ven) * 1e12" \
        "let enable_low = enable\[0\]" \
        "let enable_high = enable\[1\]" \
        "print enable_low enable_high" \
        reset \
        "dc ven 1.2 0 -0.01" \
        "let power = -(v(vdd) * i(vvdd) + v(vddl) * i(vvddl)) * 1e12" \
        "let off_low = power\[length(power) - 1\]" \
        "print off_low" \
        "alterparam a_level = $vddl" \
        reset \
        "dc ven 1.2 0 -0.01" \
        "let power = -(v(vdd) * i(vvdd) + v(vddl) * i(vvddl)) * 1e12" \
        "let off_high = power\[length(power) - 1\]" \
        "print off_high" \
        .endc]]
    set log [read_text [file join $folder run.log]]
    foreach name {on_low on_high off_low off_high enable_low enable_high} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> power($name)]} {
            error "no $name in $folder/run.log"
        }
    }
    return [list [expr {($power(on_low) + $power(on_high)) / 2}] [expr {($power(off_low) + $power(off_high)) / 2}] \
        [expr {($power(enable_low) + $power(enable_high)) / 2}]]
}

# A starts high, so that its first edge falls. The delays are the mean over
# the last 10 periods of the time from each crossing of A at VDDL / 2 to the
# next crossing of Y at VDD / 2 the same way, in ns.
proc swapped_delays {vddl} {
    set folder [separate_run swapped [list \
        "xdut a en y vdd vddl 0 ls_mdcvs_en_x1" \
        "cy y 0 10f" \
        "vvdd vdd 0 1.2" \
        "vvddl vddl 0 $vddl" \
        "ven en 0 1.2" \
        "va a 0 pulse($vddl 0 1u 10n 10n 990n 2u)" \
        ".option reltol=1e-5" \
        .control \
        "set num_threads=1" \
        "tran 1n 41u" \
        "wrdata waves.txt v(a) v(y)" \
        .endc]]
    set times {}
    set inputs {}
    set outputs {}
    foreach line [split [string trim [read_text [file join $folder waves.txt]]] \n] {
        lassign $line time input - output
        lappend times $time
        lappend inputs $input
        lappend outputs $output
    }
    if {[llength $times] < 1000} {
        error "too few rows in $folder/waves.txt"
    }
    set input_edges [crossings $times $inputs [expr {$vddl / 2}]]
    set output_edges [crossings $times $outputs 0.6]
    set delays {rise {} fall {}}
    foreach {time direction} $input_edges {
        if {$time < 21e-6} {
            continue
        }
        foreach {later way} $output_edges {
            if {$later > $time && $way eq $direction} {
                dict lappend delays $direction [expr {($later - $time) * 1e9}]
                break
            }
        }
    }
    set means {}
    foreach direction {rise fall} {
        set values [dict get $delays $direction]
        if {[llength $values] != 10} {
            error "[llength $values] $direction delays in the last 10 periods"
        }
        lappend means [expr {[tcl::mathop::+ {*}$values] / 10.0}]
    }
    return $means
}

proc crossings {times values level} {
    set found {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [expr {[lindex $values $index-1] - $level}]
        set after [expr {[lindex $values $index] - $level}]
        if {($before < 0) != ($after < 0)} {
            set start [lindex $times $index-1]
            set time [expr {$start + ([lindex $times $index] - $start) * $before / ($before - $after)}]
            lappend found $time [expr {$after < 0 ? "fall" : "rise"}]
        }
    }
    return $found
}

# LOWEST CONVERTING VDDL
# The stub converts from the first grid point above its threshold.
foreach {threshold expected} {0.105 0.11 0.645 0.65 1.195 1.2} {
    test shifter-vmin-$threshold "a threshold of $threshold V gives $expected V" -body {
        set values [stub vmin_$threshold vmin $typical [list stub_threshold=$threshold]]
        list [format %.2f [dict get $values vddl_min_v]] [string match "*lower end*" [stub_log vmin_$threshold]]
    } -result [list [format %.2f $expected] 0]
}

test shifter-vmin-lower-end "a threshold below 0.10 V gives the grid's lower end, and says so" -body {
    set values [stub vmin_0.095 vmin $typical {stub_threshold=0.095}]
    list [format %.2f [dict get $values vddl_min_v]] [regexp -line {^The cell converts at 0.10 V, the lower end} [stub_log vmin_0.095]]
} -result {0.10 1}

test shifter-vmin-never "a threshold above 1.20 V prints no number, and a plain line" -body {
    set values [stub vmin_1.205 vmin $typical {stub_threshold=1.205} vddl_min_v]
    set log [stub_log vmin_1.205]
    list [dict size $values] [regexp -line {^vddl_min_v\s*=} $log] [regexp -line {^No VDDL on the grid .* converts} $log]
} -result {0 0 1}

test shifter-vmin-never-required "a missing vddl_min_v fails unless the caller allows it" -body {
    stub vmin_1.205_required vmin $typical {stub_threshold=1.205}
} -returnCodes error -match glob -result "*has no vddl_min_v"

# CONVERSION
# Just past each limit: the edge at VDDL against the threshold, the high and
# low levels of Y against 90% and 10% of VDD, and an edge within or past half
# a period.
test shifter-converts-threshold "VDDL just under and just over the stub's threshold" -body {
    lmap {name level} {threshold_under 0.10 threshold_over 0.11} {
        expr {int([dict get [stub $name convert $typical [list vddl=$level] [concat $bench::transient $bench::first]] converts])}
    }
} -result {0 1}

test shifter-converts-levels "Y just under and over 90% high, just over and under 10% low" -body {
    lmap {name pair} {high_short stub_high=0.88 high_full stub_high=0.92 low_short stub_low=0.12 low_full stub_low=0.08} {
        expr {int([dict get [stub $name convert $typical [list $pair] [concat $bench::transient $bench::first]] converts])}
    }
} -result {0 1 0 1}

test shifter-converts-late "an edge 990 ns late converts, 1010 ns late does not" -body {
    lmap delay {990n 1010n} {
        expr {int([dict get [stub late_$delay convert $typical [list stub_delay=$delay] [concat $bench::transient $bench::first] shifter_stub_late.spice] converts])}
    }
} -result {1 0}

test shifter-converts-no-delays "a point that does not convert prints no delay or energy, and needs leave to omit them" -body {
    set values [stub no_delays convert $typical {vddl=0.10} [concat $bench::transient $bench::first]]
    list [lsort [dict keys $values]] [catch {stub no_delays_required convert $typical {vddl=0.10}} message] \
        [string match "*has no first_rise_ns" $message]
} -result {{converts enable_pw sleep_pw static_pw} 1 1}

# STUB FIGURES
# The stub's supplies draw known currents, its edges are placed by the
# threshold on a 10 ns ramp, and it draws no energy but its static power.
foreach corner [list $typical $slow] vdd {1.2 1.08} {
    test shifter-stub-power-$corner "static, sleep and EN power are the stub's conductances at the corner's VDD" -body {
        set vddl 0.5
        set values [stub power_$corner convert $corner [list vddl=$vddl]]
        list \
            [near [dict get $values static_pw] [expr {($vdd ** 2 + 1.5 * $vddl ** 2) * 1e6}] 1e-6] \
            [near [dict get $values sleep_pw] [expr {1.5 * $vddl ** 2 * 1e6}] 1e-6] \
            [near [dict get $values enable_pw] [expr {$vdd ** 2 * 1e6}] 1e-6]
    } -result {1 1 1}
}

test shifter-stub-dcvs "the DCVS decks: static power without EN, no sleep power, and the search" -body {
    set vddl 0.5
    set values [stub dcvs_power convert $typical [list vddl=$vddl] {} shifter_stub_dcvs.spice]
    set search [stub dcvs_vmin vmin $typical {stub_threshold=0.105} {} shifter_stub_dcvs.spice]
    list [dict keys $values] \
        [near [dict get $values static_pw] [expr {(1.2 ** 2 + 1.5 * $vddl ** 2) * 1e6}] 1e-6] \
        [format %.2f [dict get $search vddl_min_v]]
} -result {{converts first_rise_ns first_fall_ns delay_rise_ns delay_fall_ns energy_fj static_pw} 1 0.11}

# An odd number of periods measures the last 3 of 7.
test shifter-stub-delays "a threshold at a quarter of VDDL puts the rise 2.5 ns before and the fall 2.5 ns after A's midpoint" -body {
    lmap periods {20 7} {
        set values [stub delays_$periods convert $typical [list stub_threshold=0.3 vddl=1.2 step=0.1n periods=$periods]]
        list \
            [expr {abs([dict get $values delay_rise_ns] + 2.5) < 0.02}] \
            [expr {abs([dict get $values delay_fall_ns] - 2.5) < 0.02}] \
            [expr {abs([dict get $values energy_fj]) < 0.01}]
    }
} -result {{1 1 1} {1 1 1}}

# SCHEMATIC CELL AT 1.2 V
# The load's share of the energy per transition is C VDD^2 / 2.
test shifter-energy-load "10 fF more load adds 10 fF times VDD squared over two per transition" -body {
    set light [dict get [convert_run load_10f cload=10f] energy_fj]
    set heavy [dict get [convert_run load_20f cload=20f] energy_fj]
    set share [expr {10e-15 * 1.2 ** 2 / 2 * 1e15}]
    list [expr {$light > $share}] [near [expr {$heavy - $light}] $share 0.03]
} -result {1 1}

test shifter-delay-swapped "delays agree with a run whose first edge falls, measured apart" -body {
    set values [convert_run load_10f cload=10f]
    lassign [swapped_delays 1.2] rise fall
    list [near [dict get $values delay_rise_ns] $rise 0.01] [near [dict get $values delay_fall_ns] $fall 0.01]
} -result {1 1}

test shifter-power-dc "static and EN power agree with a DC sweep of A, sleep power with a DC sweep of EN down from VDD" -body {
    set values [convert_run load_10f cload=10f]
    lassign [dc_powers 1.2] static sleep enable
    list [near [dict get $values static_pw] $static 0.01] [near [dict get $values sleep_pw] $sleep 0.01] \
        [near [dict get $values enable_pw] $enable 0.01]
} -result {1 1 1}

# DRIVER
proc driver {args} {
    set here [pwd]
    cd $::root
    try {
        set failed [catch {exec tclsh benches/run.tcl {*}$args 2>@1} output]
    } finally {
        cd $here
    }
    return [list $failed $output]
}

# ngspice is replaced by a script that prints a log from tests/cases.
proc fake_ngspice {log} {
    set folder [file join $::scratch fake_[file rootname [file tail $log]]]
    file mkdir $folder
    write_text [file join $folder ngspice] "#!/bin/sh\ncat '$log'\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

test shifter-driver-figures "the driver prints the figures in the deck's order" -body {
    lassign [driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver] vddl=0.5] failed output
    list $failed [regexp -all -inline -line {^\w+(?= = )} $output]
} -result {0 {converts first_rise_ns first_fall_ns delay_rise_ns delay_fall_ns energy_fj static_pw sleep_pw enable_pw}}

test shifter-driver-missing-netlist "a missing netlist fails" -body {
    driver [deck convert] $typical [file join $scratch none.spice] [file join $scratch driver_none]
} -match glob -result {1 {bench: no netlist *none.spice*}}

test shifter-driver-garbled-log "a garbled number in the log fails" -setup {
    set saved $env(PATH)
    set env(PATH) [fake_ngspice [file join $cases shifter_garbled_run.txt]]:$env(PATH)
} -body {
    driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver_garbled]
} -cleanup {
    set env(PATH) $saved
} -match glob -result {1 {*delay_rise_ns is not a number*}}

test shifter-driver-checkvalid "a log that names a vector missing from its plot fails, though every figure is there" -setup {
    set saved $env(PATH)
    set env(PATH) [fake_ngspice [file join $cases shifter_checkvalid_run.txt]]:$env(PATH)
} -body {
    driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver_checkvalid]
} -cleanup {
    set env(PATH) $saved
} -match glob -result {1 {*vector samples is not available*}}

test shifter-driver-twice "a figure printed twice fails" -setup {
    set saved $env(PATH)
    set env(PATH) [fake_ngspice [file join $cases shifter_twice_run.txt]]:$env(PATH)
} -body {
    driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver_twice]
} -cleanup {
    set env(PATH) $saved
} -match glob -result {1 {*prints converts 2 times*}}

test shifter-driver-nan "nan in place of a figure fails" -setup {
    set saved $env(PATH)
    set env(PATH) [fake_ngspice [file join $cases shifter_nan_run.txt]]:$env(PATH)
} -body {
    driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver_nan]
} -cleanup {
    set env(PATH) $saved
} -match glob -result {1 {*energy_fj is not a number: nan*}}

test shifter-driver-override "an override that is not name=number fails" -body {
    driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver_override] vddl=low
} -match glob -result {1 {bench: 'vddl=low' is not name=number*}}

test shifter-driver-misspelt "an override of a parameter that nothing defines fails" -body {
    driver [deck convert] $typical [file join $cases shifter_stub.spice] [file join $scratch driver_misspelt] vdl=0.3
} -match glob -result {1 {bench: no parameter vdl to override*}}

test shifter-driver-corner "a corner that the configuration lacks fails" -body {
    driver [deck convert] nokit_corner [file join $cases shifter_stub.spice] [file join $scratch driver_corner]
} -match glob -result {1 {config: * has no corner nokit_corner*}}

# WIRING
proc device {text name} {
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return [lrange $line 1 4]
        }
    }
    error "no $name"
}

test shifter-wiring-series "the series variant puts each trim between VDD and its pull-up's source" -body {
    set parallel [read_text [schematic ls_mdcvs_en_x1]]
    set series [wiring::series $parallel]
    list \
        [lrange [device $parallel XMp7] 0 2] [lrange [device $parallel XMp1] 0 2] \
        [lrange [device $series XMp7] 0 2] [lrange [device $series XMp1] 0 2] \
        [lrange [device $series XMp8] 0 2] [lrange [device $series XMp2] 0 2] \
        [expr {[device $series XMn1] eq [device $parallel XMn1]}]
} -result {{nC VDD VDD} {nC nD VDD} {header_mp7 VDD VDD} {nC nD header_mp7} {header_mp8 VDD VDD} {nD nC header_mp8} 1}

test shifter-wiring-missing "a netlist without Mp8 fails" -body {
    wiring::series [regsub -line {^XMp8 .*$} [read_text [schematic ls_mdcvs_en_x1]] ""]
} -returnCodes error -result "wiring: the netlist has no XMp8"

test shifter-wiring-other-node "a trim on another node than its pull-up's drain fails" -body {
    wiring::series [regsub -line {^XMp7 nC } [read_text [schematic ls_mdcvs_en_x1]] "XMp7 nD "]
} -returnCodes error -result "wiring: XMp7 trims nD, but the drain of XMp1 is nC"

# SWEEP REPORT
proc sweep_tree {name {replace {}}} {
    set tree [file join $::scratch $name]
    file delete -force $tree
    file copy [file join $::cases shifter_sweep] $tree
    foreach {point source} $replace {
        file copy -force [file join $::cases $source] [file join $tree $point figures.txt]
    }
    return [lsort [glob [file join $tree * * * figures.txt]]]
}

# The body rows of a list-table, each a list of its entries
proc sweep_rows {text title} {
    set lines [split $text \n]
    set start [lsearch -exact $lines ".. list-table:: $title"]
    if {$start < 0} {
        error "no table $title"
    }
    set rows {}
    foreach line [lrange $lines $start+1 end] {
        if {[regexp {^   \* - ?(.*)$} $line -> entry]} {
            lappend rows [list $entry]
        } elseif {[regexp {^     - ?(.*)$} $line -> entry]} {
            lset rows end [list {*}[lindex $rows end] $entry]
        } elseif {$line eq "" && [llength $rows]} {
            break
        }
    }
    return [lrange $rows 1 end]
}

test shifter-sweep-report "a point that does not convert reads no and blank, never a number" -body {
    set out [file join $scratch sweep.rst]
    sweep::report $signoff_config $out [sweep_tree sweep]
    set text [read_text $out]
    list \
        [string match ".. Generated by benches/sweep.tcl *schematic-level*" [lindex [split $text \n] 0]] \
        [sweep_rows $text "Lowest converting VDDL (V), from the vmin benches"] \
        [sweep_rows $text Conversion] \
        [sweep_rows $text "Rise delay, A to Y (ns)"] \
        [sweep_rows $text "Static power, EN high (pW)"] \
        [sweep_rows $text "Sleep power, EN low (pW)"]
} -result {1 {{ls_mdcvs_en_x1 0.28} {ls_dcvs_x1 0.65}} {{0.30 yes no} {1.20 yes yes}} {{0.30 54.0 {}} {1.20 1.57 1.92}} {{0.30 6351 {}} {1.20 231 133}} {{0.30 234} {1.20 61.6}}}

test shifter-sweep-off-no-sleep "a point that does not convert may give no sleep power, which reads blank" -body {
    set out [file join $scratch sweep_off_no_sleep.rst]
    sweep::report $signoff_config $out \
        [sweep_tree sweep_off_no_sleep {ls_mdcvs_en_x1/typ_1p20V_25C_vddl1p20/0.30 shifter_sweep_off_no_sleep.txt}]
    sweep_rows [read_text $out] "Sleep power, EN low (pW)"
} -result {{0.30 {}} {1.20 61.6}}

proc sweep_notes {name replace} {
    set out [file join $::scratch $name.rst]
    sweep::report $::signoff_config $out [sweep_tree $name $replace]
    set text [read_text $out]
    list [sweep_rows $text "Lowest converting VDDL (V), from the vmin benches"] \
        [regexp -all -inline {Note that \S+ at \S+ [a-z ]+ at \S+ V} [string map {\n " "} $text]]
}

test shifter-sweep-never "a search that finds nothing reads none, and a converting point contradicts it" -body {
    sweep_notes sweep_never {ls_dcvs_x1/typ_1p20V_25C_vddl1p20/vmin shifter_sweep_never.txt}
} -result {{{ls_mdcvs_en_x1 0.28} {ls_dcvs_x1 {none up to 1.20}}} {{Note that ls_dcvs_x1 at typ_1p20V_25C_vddl1p20 converts at 1.20 V}}}

test shifter-sweep-monotonic "a search result at a converting point agrees, one 10 mV above it or at a failing point does not" -body {
    list \
        [lindex [sweep_notes sweep_0p30 {ls_mdcvs_en_x1/typ_1p20V_25C_vddl1p20/vmin shifter_sweep_vmin_0p30.txt}] 1] \
        [lindex [sweep_notes sweep_0p31 {ls_mdcvs_en_x1/typ_1p20V_25C_vddl1p20/vmin shifter_sweep_vmin_0p31.txt}] 1] \
        [lindex [sweep_notes sweep_dcvs_0p30 {ls_dcvs_x1/typ_1p20V_25C_vddl1p20/vmin shifter_sweep_vmin_0p30.txt}] 1]
} -result {{} {{Note that ls_mdcvs_en_x1 at typ_1p20V_25C_vddl1p20 converts at 0.30 V}} {{Note that ls_dcvs_x1 at typ_1p20V_25C_vddl1p20 does not convert at 0.30 V}}}

foreach {name replace message} {
    missing {} "*ls_dcvs_x1 at typ_1p20V_25C_vddl1p20 has no point at 0.30 V"
    garbled {ls_dcvs_x1/typ_1p20V_25C_vddl1p20/1.20 shifter_sweep_garbled.txt} "*delay_rise_ns is not a number*"
    nan {ls_dcvs_x1/typ_1p20V_25C_vddl1p20/1.20 shifter_sweep_nan.txt} "*delay_rise_ns is not a number: nan"
    no_energy {ls_dcvs_x1/typ_1p20V_25C_vddl1p20/1.20 shifter_sweep_no_energy.txt} "*has no energy_fj"
    no_sleep {ls_mdcvs_en_x1/typ_1p20V_25C_vddl1p20/0.30 shifter_sweep_no_sleep.txt} \
        "sweep: ls_mdcvs_en_x1 at typ_1p20V_25C_vddl1p20 converts at 0.30 V but gives no sleep_pw"
} {
    test shifter-sweep-$name "a $name point fails the report" -body {
        set paths [sweep_tree sweep_$name $replace]
        if {$name eq "missing"} {
            set paths [lsearch -all -inline -not $paths *ls_dcvs_x1/*/0.30/*]
        }
        sweep::report $signoff_config [file join $scratch sweep_$name.rst] $paths
    } -returnCodes error -match glob -result $message
}

cleanupTests
