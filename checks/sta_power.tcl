namespace eval sta_power {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname $script]]
    variable kit_liberty sg13g2_stdcell_typ_1p20V_25C.lib
    variable top sta_power
    variable period 10000           ;# ns, longer than the slowest shifter edge
    variable slew 1                 ;# ns
    variable load 0.01              ;# pF
}

# OPENSTA
proc sta_power::stop {message} {
    puts "sta_power: $message"
    exit 1
}

proc sta_power::check {} {
    variable top
    variable period
    variable slew
    variable load
    foreach name {LIBERTY KIT NETLIST WORK} {
        set $name $::env(STA_POWER_$name)
    }

    if {[catch {read_liberty $KIT} message]} {
        stop "read_liberty $KIT: $message"
    }
    set before [lmap library [get_libs *] {get_name $library}]
    if {[catch {read_liberty $LIBERTY} message]} {
        stop "read_liberty: $message"
    }
    set added [lmap library [get_libs *] {
        set name [get_name $library]
        if {$name in $before} continue
        set name
    }]
    if {[llength $added] != 1} {
        stop "read_liberty added [llength $added] libraries, not one"
    }
    set library [lindex $added 0]

    if {[catch {read_verilog $NETLIST; link_design $top} message]} {
        stop "link $NETLIST: $message"
    }
    foreach instance [get_cells *] {
        set cell [get_property $instance ref_name]
        if {![llength [get_lib_cells -quiet $library/$cell]]} {
            stop "instance [get_full_name $instance]: cell $cell is not in $library"
        }
    }

    # Activity
    create_clock -name virtual -period $period
    set_input_delay 0 -clock virtual [all_inputs]
    set_output_delay 0 -clock virtual [all_outputs]
    set_power_activity -input -activity 0.1 -duty 0.5

    # Slew and load sit on grid points of the tables, so that no delay or
    # energy is extrapolated below their first entries.
    set_input_transition $slew [all_inputs]
    set_load $load [all_outputs]

    # Reports
    if {[catch {report_checks > [file join $WORK checks.rpt]} message]} {
        stop "report_checks: $message"
    }
    if {[catch {report_power > [file join $WORK power.rpt]} message]} {
        stop "report_power: $message"
    }
}

# NETLIST
# One instance of every cell of the Liberty file, each signal pin on its own port
proc sta_power::netlist {liberty path {expected {}}} {
    variable top
    set body [liberty::load $liberty]
    set libraries [liberty::groups $body library]
    if {[llength $libraries] != 1} {
        error "$liberty holds [llength $libraries] libraries, not one"
    }
    set cells [liberty::groups [lindex $libraries 0 3] cell]
    if {![llength $cells]} {
        error "$liberty holds no cell"
    }
    set names [lmap cell $cells {lindex $cell 2 0}]
    foreach name $expected {
        if {$name ni $names} {
            error "$liberty holds no cell $name"
        }
    }

    set ports {}
    set declarations {}
    set instances {}
    foreach cell $cells {
        set cell_name [lindex $cell 2 0]
        set connections {}
        foreach pin [liberty::groups [lindex $cell 3] pin] {
            set pin_name [lindex $pin 2 0]
            set direction ""
            foreach entry [lindex $pin 3] {
                if {[lrange $entry 0 1] eq {simple direction}} {
                    set direction [lindex $entry 2]
                }
            }
            if {$direction ni {input output inout}} {
                error "$liberty: $cell_name pin $pin_name has direction '$direction'"
            }
            set net ${cell_name}_$pin_name
            lappend ports $net
            lappend declarations "  $direction $net;"
            lappend connections ".$pin_name\($net\)"
        }
        lappend instances "  $cell_name u_$cell_name ([join $connections {, }]);"
    }

    set channel [open $path w]
    puts $channel "// Written by checks/sta_power.tcl from $liberty"
    puts $channel "module $top ([join $ports {, }]);"
    puts $channel [join [concat $declarations $instances] \n]
    puts $channel endmodule
    close $channel
}

# RESULTS
proc sta_power::read_text {path} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# OpenSTA writes a Critical message into the open report and exits 1, so
# the reports are searched as well as the log.
proc sta_power::messages {work} {
    set found {}
    foreach {name prefix} {sta.log "" checks.rpt "report_checks: " power.rpt "report_power: "} {
        foreach line [split [read_text [file join $work $name]] \n] {
            if {[regexp {^(sta_power:|Error|Critical)} $line]} {
                lappend found $prefix[regsub {^sta_power: } $line ""]
            }
        }
    }
    return $found
}

proc sta_power::last_lines {path count} {
    set lines [split [string trim [read_text $path]] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] { / }]
}

# Total power in W, from the Total line of report_power
proc sta_power::sections {work} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*$number\\s+slack \\((MET|VIOLATED)\\)" [read_text [file join $work checks.rpt]]]} {
        error "report_checks has no slack line"
    }
    if {![regexp -line "^Total\\s+$number\\s+$number\\s+$number\\s+($number)\\s" [read_text [file join $work power.rpt]] -> total]} {
        error "report_power has no Total line"
    }
    if {$total <= 0} {
        error "report_power gives a total of $total W"
    }
    return $total
}

# DRIVER
proc sta_power::run {liberty kit netlist work {expected {}}} {
    variable top
    variable script
    if {![file isfile $liberty] || ![file readable $liberty]} {
        error "cannot read $liberty"
    }
    file delete -force $work
    file mkdir $work
    if {$netlist eq ""} {
        set netlist [file join $work $top.v]
        netlist $liberty $netlist $expected
    } elseif {![file isfile $netlist]} {
        error "cannot read $netlist"
    }

    set log [file join $work sta.log]
    set environment [list STA_POWER_LIBERTY=[file normalize $liberty] STA_POWER_KIT=$kit \
        STA_POWER_NETLIST=[file normalize $netlist] STA_POWER_WORK=[file normalize $work]]
    if {[catch {exec env {*}$environment sta -no_init -no_splash -exit $script >& $log} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDKILLED {
                error "OpenSTA crashed with [lindex $code 2], last output: [last_lines $log 2]"
            }
            CHILDSTATUS {
                set found [messages $work]
                if {![llength $found]} {
                    set found [list "OpenSTA exited with [lindex $code 2], last output: [last_lines $log 2]"]
                }
                error [join $found { / }]
            }
            default {
                error "cannot run OpenSTA: $message"
            }
        }
    }
    return [sections $work]
}

proc sta_power::main {arguments} {
    variable root
    variable kit_liberty
    set options [dict create -work [file join $root build checks sta_power] -report "" -netlist "" -cells ""]
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {![dict exists $options $option] || $value eq ""} {
            error "usage: tclsh checks/sta_power.tcl ?-work folder? ?-report file? ?-netlist file? ?-cells names? liberty..."
        }
        dict set options $option $value
    }
    if {![llength $arguments]} {
        error "usage: tclsh checks/sta_power.tcl ?-work folder? ?-report file? ?-netlist file? ?-cells names? liberty..."
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $kit_liberty]
    if {![file isfile $kit]} {
        error "cannot read $kit"
    }

    set lines {}
    set failed 0
    foreach liberty $arguments {
        set work [file join [dict get $options -work] [file rootname [file tail $liberty]]]
        if {[catch {run $liberty $kit [dict get $options -netlist] $work [dict get $options -cells]} result]} {
            lappend lines "$liberty: FAIL $result"
            incr failed
        } else {
            lappend lines "$liberty: PASS, total power $result W"
        }
    }
    if {$failed} {
        lappend lines "sta_power: FAIL $failed of [llength $arguments] Liberty sets"
    } else {
        lappend lines "sta_power: PASS [llength $arguments] Liberty sets"
    }

    puts [join $lines \n]
    set report [dict get $options -report]
    if {$report ne ""} {
        file mkdir [file dirname $report]
        set channel [open $report w]
        puts $channel "# Written by checks/sta_power.tcl"
        puts $channel [join $lines \n]
        close $channel
    }
    return [expr {$failed > 0}]
}

# Under OpenSTA this file is the check, and under tclsh its driver. OpenSTA
# takes no arguments after its script, so the driver passes them in the
# environment.
if {[namespace exists ::sta]} {
    sta_power::check
} else {
    source [file join $sta_power::root char liberty.tcl]
    if {[file normalize $argv0] eq $sta_power::script} {
        if {[catch {sta_power::main $argv} status]} {
            puts stderr "sta_power: FAIL $status"
            exit 1
        }
        exit $status
    }
}
