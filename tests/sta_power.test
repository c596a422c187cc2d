package require tcltest 2.5

namespace eval ::sta_power_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $root build tests sta_power]
    file delete -force $scratch
    file mkdir $scratch

    uplevel #0 [list source [file join $root checks sta_power.tcl]]

    # HELPERS
    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }

    # Exit status and output lines of one run of the check
    proc check {args} {
        variable root
        variable scratch
        set status [catch {
            exec tclsh [file join $root checks sta_power.tcl] -work [file join $scratch work] {*}$args 2>@1
        } output options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                error $output
            }
            set output [regsub {\nchild process exited abnormally$} $output ""]
        }
        return [list $code {*}[split [string trim $output] \n]]
    }

    # A two-cell library from the Liberty writer, with 2 by 2 tables
    proc writer_library {path} {
        set corner {name typ_test vdd 1.2 temp 25 params {vddl 0.19}}
        set slews {0.1 1}
        set loads {0.002 0.01}
        set delay [list $slews $loads {{0.05 0.08} {0.07 0.1}}]
        set energy [list $slews $loads {{0.002 0.003} {0.0025 0.0035}}]
        set filler {name fill_test_1 area 3.6288 leakage 0 attributes {is_filler_cell true}
            pg_pins {VDD primary_power VSS primary_ground}}
        set output_pin [dict create name Y \
            attributes {direction output function {"A"} related_power_pin VDD related_ground_pin VSS} \
            timing [list [dict create related A sense positive_unate template delay_template \
                cell_rise $delay rise_transition $delay cell_fall $delay fall_transition $delay]] \
            power [list [dict create related A pg_pin VDD template energy_template \
                rise_power $energy fall_power $energy]]]
        set shifter [dict create name ls_test_x1 area 7.2576 leakage 150 \
            attributes {is_level_shifter true level_shifter_type LH} \
            pg_pins {VDD primary_power VDDL primary_power VSS primary_ground} main_rail VDD \
            pins [list {name A attributes {direction input capacitance 0.002 related_power_pin VDDL
                related_ground_pin VSS}} $output_pin]]
        set templates [list [list lu_table_template delay_template $slews $loads] \
            [list power_lut_template energy_template $slews $loads]]
        write_text $path [liberty::library test_typ $corner [list $filler $shifter] \
            tests/sta_power.test $templates]
        return $path
    }

    variable good [writer_library [file join $scratch writer test_typ.lib]]

    # A copy of the writer's library with one change
    proc edited {name from to} {
        variable good
        variable scratch
        set text [read_text $good]
        if {[string first $from $text] < 0} {
            error "the writer's library has no '$from'"
        }
        set path [file join $scratch edited $name.lib]
        write_text $path [string map [list $from $to] $text]
        return $path
    }

    variable power_template "power_lut_template (energy_template) \{\n    variable_1 : input_transition_time;"

    # WRITER
    test sta-power-writer-1 {delay templates keep input_net_transition, power templates take input_transition_time} -body {
        set templates {}
        foreach entry [liberty::groups [liberty::load $good] library] {
            foreach kind {lu_table_template power_lut_template} {
                foreach group [liberty::groups [lindex $entry 3] $kind] {
                    foreach attribute [lindex $group 3] {
                        if {[lrange $attribute 0 1] eq {simple variable_1}} {
                            lappend templates [lindex $group 2 0] [lindex $attribute 2]
                        }
                    }
                }
            }
        }
        set templates
    } -result {delay_template input_net_transition energy_template input_transition_time}

    # OPENSTA
    test sta-power-1 {the writer's library links, and report_checks and report_power run} -body {
        check $good
    } -match glob -result {0 {*test_typ.lib: PASS, total power * W} {sta_power: PASS 1 Liberty sets}}

    test sta-power-2 {a power template on input_net_transition fails with unsupported table axes} -body {
        check [edited net_transition $power_template \
            [string map {input_transition_time input_net_transition} $power_template]]
    } -match glob -result {1 {*net_transition.lib: FAIL report_power: Critical 226: *unsupported table axes} {sta_power: FAIL 1 of 1 Liberty sets}}

    test sta-power-3 {a template without its colon fails in the netlist writer} -body {
        check [edited garbled_generated "variable_1 : input_transition_time;" "variable_1 input_transition_time;"]
    } -match glob -result {1 {*garbled_generated.lib: FAIL liberty: *unexpected 'input_transition_time' after variable_1} {sta_power: FAIL 1 of 1 Liberty sets}}

    test sta-power-4 {a template without its colon fails in OpenSTA when the netlist is given} -body {
        check $good
        set netlist [file join $scratch given.v]
        file copy -force [file join $scratch work test_typ sta_power.v] $netlist
        check -netlist $netlist \
            [edited garbled_given "variable_1 : input_transition_time;" "variable_1 input_transition_time;"]
    } -match glob -result {1 {*garbled_given.lib: FAIL read_liberty: Error: * syntax error} {sta_power: FAIL 1 of 1 Liberty sets}}

    test sta-power-5 {an axis that OpenSTA does not know fails, although OpenSTA crashes on it} -body {
        check [edited slew_time input_transition_time input_slew_time]
    } -match glob -result {1 {*slew_time.lib: FAIL OpenSTA crashed with SIGSEGV*input_slew_time not supported*} {sta_power: FAIL 1 of 1 Liberty sets}}

    test sta-power-6 {a netlist cell missing from the Liberty fails} -body {
        check $good
        set netlist [file join $scratch full.v]
        file copy -force [file join $scratch work test_typ sta_power.v] $netlist
        set text [read_text $good]
        set start [string first "  cell (fill_test_1) \{" $text]
        set end [string first "  cell (ls_test_x1) \{" $text]
        set path [file join $scratch edited no_filler.lib]
        write_text $path [string replace $text $start [expr {$end - 1}]]
        check -netlist $netlist $path
    } -match glob -result {1 {*no_filler.lib: FAIL instance u_fill_test_1: cell fill_test_1 is not in test_typ} {sta_power: FAIL 1 of 1 Liberty sets}}

    test sta-power-7 {a missing Liberty fails, and the other sets are still checked} -body {
        check [file join $scratch absent.lib] $good
    } -match glob -result {1 {*absent.lib: FAIL cannot read *absent.lib} {*test_typ.lib: PASS*} {sta_power: FAIL 1 of 2 Liberty sets}}

    test sta-power-8 {a kit without the typical Liberty fails} -body {
        set kit [file join $scratch nokit]
        file mkdir $kit
        set saved $::env(PDK_ROOT)
        set ::env(PDK_ROOT) $kit
        try {
            check $good
        } finally {
            set ::env(PDK_ROOT) $saved
        }
    } -match glob -result {1 {sta_power: FAIL cannot read *nokit/ihp-sg13g2/*/sg13g2_stdcell_typ_1p20V_25C.lib}}

    test sta-power-9 {the committed sets pass} -body {
        set result [check {*}[lsort [glob [file join $root lib *.lib]]]]
        list [lindex $result 0] [lindex $result end]
    } -result {0 {sta_power: PASS 4 Liberty sets}}

    test sta-power-10 {a set that lacks a cell that -cells names fails} -body {
        check -cells {fill_test_1 ls_test_x1 ls_test_x2} $good
    } -match glob -result {1 {*test_typ.lib: FAIL *holds no cell ls_test_x2} {sta_power: FAIL 1 of 1 Liberty sets}}

    test sta-power-11 {a set that holds every cell that -cells names passes} -body {
        lindex [check -cells {ls_test_x1 fill_test_1} $good] 0
    } -result 0

    # REPORT SECTIONS
    variable checks_report "Startpoint: A (input port clocked by virtual)\n        9891.20   slack (MET)\n"
    variable power_report [join {
        "Group                  Internal  Switching    Leakage      Total"
        "Combinational          9.41e-10   0.00e+00   2.44e-09   3.38e-09  59.5%"
        "Total                  9.41e-10   0.00e+00   4.73e-09   5.68e-09 100.0%"
    } \n]\n

    proc sections {name checks power} {
        variable scratch
        set folder [file join $scratch sections $name]
        file mkdir $folder
        if {$checks ne ""} {
            write_text [file join $folder checks.rpt] $checks
        }
        if {$power ne ""} {
            write_text [file join $folder power.rpt] $power
        }
        sta_power::sections $folder
    }

    test sta-power-sections-1 {the total comes from the Total line} -body {
        sections good $checks_report $power_report
    } -result 5.68e-09

    test sta-power-sections-2 {a power report without its Total line fails} -body {
        sections no_total $checks_report [join [lrange [split $power_report \n] 0 1] \n]
    } -returnCodes error -result {report_power has no Total line}

    test sta-power-sections-3 {a total of zero fails} -body {
        sections zero $checks_report [string map {5.68e-09 0.00e+00} $power_report]
    } -returnCodes error -result {report_power gives a total of 0.00e+00 W}

    test sta-power-sections-4 {a timing report without a slack line fails} -body {
        sections no_slack "Startpoint: A (input port clocked by virtual)\n" $power_report
    } -returnCodes error -result {report_checks has no slack line}

    test sta-power-sections-5 {a missing power report fails} -body {
        sections no_power $checks_report ""
    } -returnCodes error -result {report_power has no Total line}

    cleanupTests
}
namespace delete ::sta_power_test
