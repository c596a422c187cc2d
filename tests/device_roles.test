package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests device_roles]
file delete -force $scratch
file mkdir $scratch

source [file join $root study device_roles sweep.tcl]

set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set config [file join $root signoff peerrail.toml]
set typ [config::corner $config typ_1p20V_25C_vddl1p20 $root]
set slow [config::corner $config slow_1p08V_125C_vddl1p20 $root]

proc roles_near {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

# STUDY POINTS
# Each point runs once, as the sweep runs it, and is kept with its curve.
proc roles_point {corner device length} {
    set name [dict get $corner name]_${device}_l$length
    if {![info exists ::roles_cache($name)]} {
        set folder [file join $::scratch $name]
        set values [roles::point $folder $corner $device 1.0 $length]
        set curve [roles::read_curve [file join $folder curve.txt] [dict get $corner vdd]]
        set ::roles_cache($name) [list $values $curve]
    }
    return $::roles_cache($name)
}

proc roles_figure {corner device length figure} {
    dict get [lindex [roles_point $corner $device $length] 0] $figure
}

proc roles_curve {corner device length} {
    lindex [roles_point $corner $device $length] 1
}

proc roles_largest {curve} {
    set largest 0
    foreach {gate current} $curve {
        set largest [expr {max($largest, $current)}]
    }
    return $largest
}

# SEPARATE OPERATING POINT
# The kit device without the study's wrapper, biased by a deck of its own,
# with currents in A.
proc roles_op {corner device length gate {drain ""}} {
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set drain_voltage [expr {$drain eq "" ? [dict get $corner vdd] : $drain}]
    set folder [file join $::scratch op_[incr ::roles_ops]]
    file mkdir $folder
    file copy -force [file join $::kit libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder op.sp] w]
    puts $channel [join [list \
        "separate operating point" \
        ".lib [file join $::kit libs.tech ngspice models cornerMOSlv.lib] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vd d 0 [expr {$sign * $drain_voltage}]" \
        "vg g 0 [format %.9g [expr {$sign * $gate}]]" \
        "vs s 0 0" \
        "vb b 0 0" \
        "xm d g s b sg13_lv_$device w=1u l=${length}u" \
        .control \
        "set num_threads=1" \
        op \
        "let drain_a = abs(i(vd))" \
        "let source_a = abs(i(vs))" \
        "print drain_a source_a" \
        .endc \
        .end] \n]
    close $channel

    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b op.sp 2>@1]
    } finally {
        cd $here
    }
    set currents [dict create]
    foreach name {drain_a source_a} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value] || ![measure::finite $value]} {
            error "no $name in the separate operating point"
        }
        dict set currents $name $value
    }
    return $currents
}

# A copy of the study's sources with a planted bug, run as the sweep runs a point.
proc roles_patched {patch} {
    set tree [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $tree
    foreach path {char/config.tcl char/measure.tcl study/device_roles/sweep.tcl study/device_roles/devices.spice} {
        file mkdir [file join $tree [file dirname $path]]
        file copy [file join $::root $path] [file join $tree $path]
    }
    exec patch -s -p1 -d $tree -i $patch

    set here [pwd]
    cd $::root
    try {
        set failed [catch {exec tclsh [file join $tree study device_roles sweep.tcl] point \
            signoff/peerrail.toml typ_1p20V_25C_vddl1p20 nmos 1.0 0.13 \
            [file join $tree run point.txt] 2>@1} output]
    } finally {
        cd $here
    }
    if {!$failed} {
        return "recorded a point"
    }
    return [regsub {\nchild process exited abnormally$} $output ""]
}

# THRESHOLD AGAINST AN OPERATING POINT
# At the extracted Vth the separate operating point must carry 100 nA times
# W/L within 1%, about a 0.3 mV error in Vth, so a factor of 2 in the
# current or a swapped W and L shows.
foreach {index corner device length} {
    1 typ nmos 0.13
    2 slow nmos 0.35
    3 slow pmos 0.13
    4 typ pmos 0.5
} {
    test roles-vth-$index "Vth of $device L = $length at $corner gives the target current" -body {
        set corner [set ::$corner]
        set vth [roles_figure $corner $device $length vth_v]
        set drain [dict get [roles_op $corner $device $length $vth] drain_a]
        set target [expr {100e-9 / $length}]
        list [roles_near $drain $target 0.01] [format %.3g [expr {$drain / $target}]]
    } -match glob -result {1 *}
}

# ON, OFF AND LOW-GATE CURRENTS AGAINST OPERATING POINTS
foreach {index corner device length} {
    1 typ nmos 0.13
    2 slow pmos 0.5
} {
    test roles-currents-$index "currents of $device L = $length at $corner against separate operating points" -body {
        set corner [set ::$corner]
        set vdd [dict get $corner vdd]
        set off [roles_op $corner $device $length 0]
        set expected [list \
            ion_ua_per_um [expr {[dict get [roles_op $corner $device $length $vdd] drain_a] * 1e6}] \
            ioff_pa_per_um [expr {[dict get $off drain_a] * 1e12}] \
            ioff_channel_pa_per_um [expr {[dict get $off source_a] * 1e12}] \
            i030_na_per_um [expr {[dict get [roles_op $corner $device $length 0.30] drain_a] * 1e9}] \
            i015_na_per_um [expr {[dict get [roles_op $corner $device $length 0.15] drain_a] * 1e9}] \
            i030_vds030_na_per_um [expr {[dict get [roles_op $corner $device $length 0.30 0.30] drain_a] * 1e9}]]
        set misses {}
        foreach {figure value} $expected {
            set measured [roles_figure $corner $device $length $figure]
            if {![roles_near $measured $value 1e-3]} {
                lappend misses $figure $measured $value
            }
        }
        set misses
    } -result {}
}

test roles-currents-3 {the current per gate area is the current per um over L} -body {
    expr {[roles_figure $::slow pmos 0.5 i030_na_per_um2] / [roles_figure $::slow pmos 0.5 i030_na_per_um]}
} -result 2.0

# TARGET CURRENT AT THE ENDS OF THE SWEEP
test roles-target-1 {a target just above the largest current of the sweep fails} -body {
    set curve [roles_curve $::typ nmos 0.13]
    roles::threshold $curve [expr {[roles_largest $curve] * 1.001}]
} -returnCodes error -match glob -result {*never reaches the target*}

test roles-target-2 {a target just below the largest current lies in the last step} -body {
    set curve [roles_curve $::typ nmos 0.13]
    set vth [roles::threshold $curve [expr {[roles_largest $curve] * 0.999}]]
    expr {$vth > 1.199 && $vth <= 1.2}
} -result 1

test roles-target-3 {a target just below the current at Vgs = 0 fails} -body {
    set curve [roles_curve $::slow pmos 0.13]
    roles::threshold $curve [expr {[lindex $curve 1] * 0.999}]
} -returnCodes error -match glob -result {*already above the target*}

test roles-target-4 {a target just above the current at Vgs = 0 lies in the first step} -body {
    set curve [roles_curve $::slow pmos 0.13]
    set vth [roles::threshold $curve [expr {[lindex $curve 1] * 1.001}]]
    expr {$vth > 0 && $vth < 0.001}
} -result 1

test roles-target-5 {a target that is not positive fails} -body {
    roles::threshold [roles::read_curve [file join $::cases device_roles_curve.txt] 0.005] 0
} -returnCodes error -match glob -result {*not positive*}

# CURVE FILES
# The case doubles its current every 1 mV, so 1e-10 A lies log2(1.25) steps above 3 mV.
test roles-curve-1 {log interpolation against a hand calculation} -body {
    set curve [roles::read_curve [file join $::cases device_roles_curve.txt] 0.005]
    set vth [roles::threshold $curve 1e-10]
    expr {abs($vth - (0.003 + 0.001 * log(1.25) / log(2))) < 1e-12}
} -result 1

test roles-curve-2 {a garbled row fails} -body {
    roles::read_curve [file join $::cases device_roles_curve_garbled.txt] 0.005
} -returnCodes error -match glob -result {*:4: unparsed row*}

test roles-curve-3 {a nan row fails} -body {
    roles::read_curve [file join $::cases device_roles_curve_nan.txt] 0.005
} -returnCodes error -match glob -result {*:4: unparsed row*}

test roles-curve-4 {a curve cut short fails} -body {
    roles::read_curve [file join $::cases device_roles_curve_truncated.txt] 0.005
} -returnCodes error -match glob -result {*has 5 rows, the sweep has 6}

test roles-curve-5 {a row off the gate steps fails} -body {
    roles::read_curve [file join $::cases device_roles_curve_skipped.txt] 0.005
} -returnCodes error -match glob -result {*:4: row off the sweep*}

test roles-curve-6 {a missing curve fails} -body {
    roles::read_curve [file join $::scratch nothing curve.txt] 0.005
} -returnCodes error -match glob -result {roles: no curve *}

test roles-curve-7 {a step of no current below the target is interpolated linearly} -body {
    roles::threshold [roles::read_curve [file join $::cases device_roles_curve_zero.txt] 0.002] 1e-11
} -result 0.0005

# PLANTED BUGS IN A COPY
test roles-patched-1 {a run that writes no curve fails} -body {
    roles_patched [file join $::cases device_roles_no_curve.patch]
} -match glob -result {roles: no curve *curve.txt}

test roles-patched-2 {a run that prints nan fails} -body {
    roles_patched [file join $::cases device_roles_nan_figure.patch]
} -match glob -result {measure: *: ioff_pa_per_um is not a number: nan}

# TABLE
test roles-table-1 {a point file becomes a row under the header} -body {
    set table [file join $::scratch table.csv]
    roles::table $table [list [file join $::cases device_roles_point.txt]]
    set channel [open $table]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex [split [lindex $lines 0] ,] 6] [lindex [split [lindex $lines 1] ,] 6]
} -result {2 vth_v 0.37923}

test roles-table-2 {a garbled point file fails} -body {
    roles::table [file join $::scratch table.csv] [list \
        [file join $::cases device_roles_point.txt] [file join $::cases device_roles_point_garbled.txt]]
} -returnCodes error -match glob -result {*ioff_pa_per_um is not a number: 'ngspice'}

test roles-table-3 {a missing point file fails} -body {
    roles::table [file join $::scratch table.csv] [list [file join $::scratch nothing point.txt]]
} -returnCodes error -match glob -result {roles: no point *}

# RESET RULE
source [file join $root tests reset_rule.tcl]

test roles-deck-reset {every operating point after the gate sweep follows a reset, with no alter} -body {
    concat [reset_faults [roles::deck $::typ nmos 1.0 0.13]] [reset_faults [roles::deck $::slow pmos 4.0 0.5]]
} -result {}

test roles-device-1 {a device the study does not know fails} -body {
    roles::deck $::typ nokit 1.0 0.13
} -returnCodes error -result {roles: no device 'nokit'}

cleanupTests
