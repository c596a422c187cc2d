namespace eval roles {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable devices {nmos {subckt role_nmos sign 1} pmos {subckt role_pmos sign -1}}
    variable step 0.001        ;# gate sweep, V
    variable unit_current 100e-9
    variable figures {ioff_pa_per_um ioff_channel_pa_per_um i030_na_per_um i015_na_per_um ion_ua_per_um
        i030_vds030_na_per_um}
    variable columns {corner device w_um l_um vds_v target_na vth_v ion_ua_per_um ioff_pa_per_um
        ioff_channel_pa_per_um i030_na_per_um i030_na_per_um2 i015_na_per_um i030_vds030_na_per_um}
}

source [file join $roles::root char config.tcl]
source [file join $roles::root char measure.tcl]

# DECK
# Source and body sit at 0 V for both polarities, so the PMOS sees negative
# drain and gate voltages and every current is read as a magnitude. The
# source current at Vgs = 0 is the channel part of Ioff, without the drain
# junction and the gate.
proc roles::deck {corner device width length} {
    variable root
    variable devices
    variable step
    if {![dict exists $devices $device]} {
        error "roles: no device '$device'"
    }
    set sign [dict get $devices $device sign]
    set vdd [dict get $corner vdd]
    set drain [expr {$sign * $vdd}]

    set title "device roles: $device W = $width um L = $length um at [dict get $corner name]"
    set deck [measure::header $title $corner [file join $root study device_roles devices.spice]]
    lappend deck \
        ".param drain_voltage=$drain gate_voltage=0" \
        "Vd d 0 {drain_voltage}" \
        "Vg g 0 {gate_voltage}" \
        "Vs s 0 0" \
        "Vb b 0 0" \
        "Xdut d g s b [dict get $devices $device subckt] w=${width}u l=${length}u" \
        .control \
        "set num_threads=1" \
        "dc Vg 0 $drain [expr {$sign * $step}]" \
        "wrdata curve.txt abs(i(Vd))"

    # Gates at 0.30 V and 0.15 V are the shifter's pull-downs at those VDDL.
    # The last point also drops the drain to 0.30 V, as the input inverter
    # sees it at VDDL = 0.30 V. Each point's bias is a parameter and takes
    # effect at the reset before its operating point, which starts from the
    # circuit as read and not from the analysis before it.
    set low [expr {$sign * 0.30}]
    foreach {gate drain_voltage figures} [list \
            0 $drain {ioff_pa_per_um Vd 1e12 ioff_channel_pa_per_um Vs 1e12} \
            $low $drain {i030_na_per_um Vd 1e9} \
            [expr {$sign * 0.15}] $drain {i015_na_per_um Vd 1e9} \
            $drain $drain {ion_ua_per_um Vd 1e6} \
            $low $low {i030_vds030_na_per_um Vd 1e9}] {
        lappend deck "alterparam gate_voltage = $gate" "alterparam drain_voltage = $drain_voltage" reset op
        foreach {figure source scale} $figures {
            lappend deck \
                "let $figure = abs(i($source)) / $width * $scale" \
                "print $figure"
        }
    }
    lappend deck .endc .end
    return $deck
}

# CURVE
# wrdata writes one row a gate step, |Vgs| and |Id|. Every row of the sweep
# must be there and be two numbers.
proc roles::read_curve {path vdd} {
    variable step
    if {![file isfile $path]} {
        error "roles: no curve $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    set expected [expr {round($vdd / $step) + 1}]
    if {[llength $lines] != $expected} {
        error "roles: $path has [llength $lines] rows, the sweep has $expected"
    }
    set curve {}
    set row 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2
                || ![measure::finite [lindex $words 0]]
                || ![measure::finite [lindex $words 1]]} {
            error "roles: $path:[expr {$row + 1}]: unparsed row '$line'"
        }
        lassign $words gate current
        if {abs(abs($gate) - $row * $step) > 1e-6 || $current < 0} {
            error "roles: $path:[expr {$row + 1}]: row off the sweep '$line'"
        }
        lappend curve [expr {abs($gate)}] $current
        incr row
    }
    return $curve
}

# THRESHOLD
# The first gate step at or above the target current, interpolated in log
# current from the step below (linearly when that step carries no current).
proc roles::threshold {curve target} {
    if {!($target > 0)} {
        error "roles: target current $target is not positive"
    }
    if {[llength $curve] < 4} {
        error "roles: the curve has fewer than two points"
    }
    lassign $curve first_gate first_current
    if {$first_current >= $target} {
        error "roles: |Id| is $first_current A at |Vgs| = $first_gate V, already above the target $target A"
    }

    set largest 0
    foreach {gate current} $curve {
        if {$current >= $target} {
            if {$previous_current > 0} {
                set fraction [expr {log($target / $previous_current) / log($current / $previous_current)}]
            } else {
                set fraction [expr {$target / $current}]
            }
            return [expr {$previous_gate + $fraction * ($gate - $previous_gate)}]
        }
        set largest [expr {max($largest, $current)}]
        set previous_gate $gate
        set previous_current $current
    }
    error "roles: |Id| never reaches the target $target A inside the sweep, the largest is $largest A"
}

# POINT
proc roles::point {folder corner device width length} {
    variable unit_current
    variable figures
    set job "$device W = $width um L = $length um at [dict get $corner name]"
    set values [measure::run_converged $job $folder [roles::deck $corner $device $width $length] $figures]

    set vdd [dict get $corner vdd]
    set target [expr {$unit_current * $width / $length}]
    set curve [roles::read_curve [file join $folder curve.txt] $vdd]
    dict set values vth_v [roles::threshold $curve $target]
    dict set values vds_v $vdd
    dict set values i030_na_per_um2 [expr {[dict get $values i030_na_per_um] / $length}]
    dict set values target_na [expr {$target * 1e9}]
    return $values
}

proc roles::row {corner device width length values} {
    variable columns
    set row [list [dict get $corner name] $device $width $length]
    foreach column [lrange $columns 4 end] {
        lappend row [format %.6g [dict get $values $column]]
    }
    return [join $row ,]
}

# TABLE
# Every point file holds exactly one row with a number in each figure column.
proc roles::table {path points} {
    variable columns
    set rows [list [join $columns ,]]
    foreach point $points {
        if {![file isfile $point]} {
            error "roles: no point $point"
        }
        set channel [open $point]
        set text [string trim [read $channel]]
        close $channel
        set fields [split $text ,]
        if {[string first \n $text] >= 0 || [llength $fields] != [llength $columns]} {
            error "roles: $point is not one row of [llength $columns] fields"
        }
        foreach field [lrange $fields 2 end] column [lrange $columns 2 end] {
            if {![measure::finite $field]} {
                error "roles: $point: $column is not a number: '$field'"
            }
        }
        lappend rows $text
    }
    set channel [open $path w]
    puts $channel [join $rows \n]
    close $channel
}

# COMMAND LINE
proc roles::main {arguments} {
    switch -- [lindex $arguments 0] {
        point {
            if {[llength $arguments] != 7} {
                error "usage: sweep.tcl point CONFIG CORNER DEVICE W_UM L_UM OUTPUT"
            }
            lassign $arguments -> config name device width length output
            set corner [config::corner $config $name]
            set folder [file dirname $output]
            set values [roles::point $folder $corner $device $width $length]
            set channel [open $output w]
            puts $channel [roles::row $corner $device $width $length $values]
            close $channel
        }
        table {
            if {[llength $arguments] < 3} {
                error "usage: sweep.tcl table OUTPUT POINT..."
            }
            roles::table [lindex $arguments 1] [lrange $arguments 2 end]
        }
        default {
            error "usage: sweep.tcl point|table ..."
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {roles::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
