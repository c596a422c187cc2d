package require tcltest 2.5

namespace eval ::template_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] template-test-[pid]]
    variable note [file join $root doc template_kit.rst]
    file delete -force $work
    file mkdir $work

    # HELPERS
    # Exit status and output of one KLayout Python run
    proc python {args} {
        set status [catch {exec $::env(PYTHON_EXE) {*}$args 2>@1} output options]
        if {!$status} {
            return [list 0 $output]
        }
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
        return [list $code [regsub {\n?child process exited abnormally$} $output {}]]
    }

    proc built {cell} {
        variable root
        set path [file join $root build gds $cell.gds]
        if {![file exists $path]} {
            error "$path is missing, the layouts are built first"
        }
        return $path
    }

    proc kit {} {
        return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    }

    # A copy of a GDS with test bugs applied by tests/cases/template_edit.py
    proc edited {source name args} {
        variable root
        variable work
        set target [file join $work $name.gds]
        lassign [python [file join $root tests cases template_edit.py] $source $target {*}$args] code output
        if {$code} {
            error "template_edit.py: $output"
        }
        return $target
    }

    proc truncated {source name} {
        variable work
        set target [file join $work $name.gds]
        set in [open $source rb]
        set data [read $in]
        close $in
        set out [open $target wb]
        puts -nonewline $out [string range $data 0 [expr {[string length $data] / 2}]]
        close $out
        return $target
    }

    proc measure {gds} {
        variable root
        variable work
        return [python [file join $root checks template_measure.py] $gds [file join $work note.rst]]
    }

    # Exit status and last line of the template check
    proc check {args} {
        variable root
        variable note
        lassign [python [file join $root checks template.py] --note $note {*}$args] code output
        return [list $code [lindex [split $output \n] end]]
    }

    proc noted {name lines} {
        variable work
        set path [file join $work $name.rst]
        set stream [open $path w]
        puts -nonewline $stream [join $lines \n]
        close $stream
        return $path
    }

    proc note_lines {} {
        variable note
        set stream [open $note]
        set lines [split [read $stream] \n]
        close $stream
        return $lines
    }

    # KIT MEASUREMENT
    test measure-1.1 {the committed note is what the script writes from the kit} -body {
        variable work
        lassign [measure [kit]] code output
        set stream [open [file join $work note.rst]]
        set fresh [read $stream]
        close $stream
        list $code [expr {$fresh eq [join [note_lines] \n]}]
    } -result {0 1}

    test measure-1.2 {CoreSite2h rows carry the kit values flipped about the middle rail} -body {
        set rows {}
        foreach line [note_lines] {
            lappend rows [regsub -all { {2,}} [string trim $line] |]
        }
        set missing {}
        foreach row {
            {boundary|189/4|0.000|7.560|0.000|W = n x 0.480}
            {VSS rail|8/0|-0.220|0.220|0.000|W}
            {VSS rail|8/0|7.340|7.780|0.000|W}
            {VDD rail|8/0|3.560|4.000|0.000|W}
            {substrate tie|1/0 & 14/0|-0.150|0.150|0.000|W}
            {substrate tie|1/0 & 14/0|7.410|7.710|0.000|W}
            {NWell tie|1/0 - 14/0|3.630|3.930|0.000|W}
            {NWell|31/0|1.750|5.810|-0.240|W + 0.240}
            {pSD tie band|14/0|-0.180|0.180|-0.070|W + 0.070}
            {pSD tie band|14/0|7.380|7.740|-0.070|W + 0.070}
            {pSD PMOS band|14/0|1.760|3.600|-0.070|W + 0.070}
            {pSD PMOS band|14/0|3.960|5.800|-0.070|W + 0.070}
        } {
            if {$row ni $rows} {
                lappend missing $row
            }
        }
        set missing
    } -result {}

    test measure-1.3 {the first kit cell 1 nm off the others fails} -body {
        lassign [measure [edited [kit] kit_inv "cell sg13g2_inv_1" "move 31/0 0.5 3 bottom 1"]] code output
        list $code [string match "*NWell differs among kit cells*sg13g2_inv_1 1.751..4.170*" $output]
    } -result {1 1}

    test measure-1.4 {a later kit cell 10 nm off the others fails} -body {
        lassign [measure [edited [kit] kit_decap "cell sg13g2_decap_8" "move 31/0 0.5 3 bottom 10"]] code output
        list $code [string match "*NWell differs among kit cells*sg13g2_decap_8 1.760..4.170*" $output]
    } -result {1 1}

    test measure-1.5 {one edge of a kit cell off the other fails} -body {
        lassign [measure [edited [kit] kit_edge "cell sg13g2_inv_1" "move 31/0 0.5 3 right 10"]] code output
        list $code [string match "*sg13g2_inv_1: NWell differs between edges*" $output]
    } -result {1 1}

    test measure-1.6 {a kit rail short of the cell edge fails} -body {
        lassign [measure [edited [kit] kit_rail "cell sg13g2_fill_1" "move 8/0 0.2 0 right -5"]] code output
        list $code [string match "*sg13g2_fill_1: VSS rail*right edge*" $output]
    } -result {1 1}

    test measure-1.7 {a kit cell without pSD fails} -body {
        lassign [measure [edited [kit] kit_psd "cell sg13g2_fill_1" "drop 14/0"]] code output
        list $code [string match "*sg13g2_fill_1: substrate tie*met 0 times*" $output]
    } -result {1 1}

    test measure-1.8 {a missing kit cell fails} -body {
        lassign [measure [edited [kit] kit_cell "cell sg13g2_fill_1" "rename sg13g2_fill_9"]] code output
        list $code [string match "*no cell sg13g2_fill_1*" $output]
    } -result {1 1}

    test measure-1.9 {a missing kit GDS fails} -body {
        variable work
        lassign [measure [file join $work nokit.gds]] code output
        list $code [string match "*no such file*" $output]
    } -result {1 1}

    test measure-1.10 {a truncated kit GDS fails} -body {
        lassign [measure [truncated [kit] kit_truncated]] code output
        list $code [string match "*cannot read*" $output]
    } -result {1 1}

    # CELLS AGAINST THE NOTE
    test template-2.1 {both built cells match the note} -body {
        check [built fill2h_1] [built decap2h_8]
    } -result {0 {template: PASS, 2 GDS checked against the CoreSite2h table}}

    test template-2.2 {a rail 5 nm short of the right edge fails} -body {
        check [edited [built fill2h_1] rail_short "move 8/0 0.2 0 right -5"]
    } -result {1 {template: FAIL, 2 mismatched features, 0 unreadable GDS, no deviation measurable}}

    test template-2.3 {a rail 5 nm thin fails} -body {
        check [edited [built decap2h_8] rail_thin "move 8/0 1 0 top -5"]
    } -match glob -result {1 {*largest measured deviation 5 nm (decap2h_8 VSS rail -0.220..0.220*}}

    test template-2.4 {an NWell edge 10 nm out fails} -body {
        check [edited [built decap2h_8] nwell_out "move 31/0 1 3 right 10"]
    } -match glob -result {1 {*1 mismatched feature,*largest measured deviation 10 nm (decap2h_8 NWell 1.750..5.810 / 0.240 right)}}

    test template-2.5 {an NWell edge 1 nm low fails} -body {
        check [edited [built fill2h_1] nwell_low "move 31/0 0.2 3 bottom -1"]
    } -match glob -result {1 {*largest measured deviation 1 nm (fill2h_1 NWell*}}

    test template-2.6 {a boundary 10 nm off the site grid fails} -body {
        check [edited [built fill2h_1] boundary "move 189/4 0.2 3 right 10"]
    } -match glob -result {1 {template: FAIL, *}}

    test template-2.7 {the larger deviation is reported, larger one in the first cell} -body {
        check [edited [built fill2h_1] first_nwell "move 31/0 0.2 3 right 10"] \
            [edited [built decap2h_8] second_rail "move 8/0 1 0 top -5"]
    } -match glob -result {1 {*largest measured deviation 10 nm (fill2h_1 NWell*}}

    test template-2.8 {the larger deviation is reported, larger one in the second cell} -body {
        check [edited [built fill2h_1] first_rail "move 8/0 0.2 0 top -5"] \
            [edited [built decap2h_8] second_nwell "move 31/0 1 3 right 10"]
    } -match glob -result {1 {*largest measured deviation 10 nm (decap2h_8 NWell*}}

    test template-2.9 {the larger deviation is reported, larger one on the earlier feature} -body {
        check [edited [built fill2h_1] rail_then "move 8/0 0.2 0 top -10" "move 31/0 0.2 3 right 5"]
    } -match glob -result {1 {*largest measured deviation 10 nm (fill2h_1 VSS rail*}}

    test template-2.10 {the larger deviation is reported, larger one on the later feature} -body {
        check [edited [built fill2h_1] nwell_then "move 8/0 0.2 0 top -5" "move 31/0 0.2 3 right 10"]
    } -match glob -result {1 {*largest measured deviation 10 nm (fill2h_1 NWell*}}

    test template-2.11 {a pSD piece at the edge beyond the template fails} -body {
        check [edited [built fill2h_1] psd_extra "box 14/0 -0.07 0.80 0.30 1.20"]
    } -match glob -result {1 {template: FAIL, *}}

    test template-2.12 {a missing GDS fails} -body {
        variable work
        check [built fill2h_1] [file join $work absent.gds]
    } -result {1 {template: FAIL, 0 mismatched features, 1 unreadable GDS, no deviation measurable}}

    test template-2.13 {a truncated GDS fails} -body {
        check [truncated [built decap2h_8] decap_truncated]
    } -result {1 {template: FAIL, 0 mismatched features, 1 unreadable GDS, no deviation measurable}}

    test template-2.14 {no GDS given fails} -body {
        check
    } -result {1 {template: FAIL, no cell GDS given}}

    # THE NOTE ITSELF
    test template-3.1 {a note without its CoreSite2h table fails} -body {
        set lines {}
        set skip 0
        foreach line [note_lines] {
            if {[string match "feature*y from*" $line]} {
                set lines [lrange $lines 0 end-1]
                set skip 1
            }
            if {!$skip} {
                lappend lines $line
            }
        }
        variable note [noted no_table $lines]
        check [built fill2h_1]
    } -cleanup {
        variable note [file join $root doc template_kit.rst]
    } -match glob -result {1 {template: FAIL, *expected one CoreSite2h table, found 0}}

    test template-3.2 {a garbled number in the table fails} -body {
        variable note [noted garbled [lmap line [note_lines] {string map {5.810 5.8l0} $line}]]
        check [built fill2h_1]
    } -cleanup {
        variable note [file join $root doc template_kit.rst]
    } -match glob -result {1 {template: FAIL, note: y to '5.8l0' is not a number in um}}

    test template-3.3 {a table without the NWell row fails} -body {
        variable note [noted no_nwell [lsearch -all -inline -not [note_lines] {NWell  *31/0*}]]
        check [built fill2h_1]
    } -cleanup {
        variable note [file join $root doc template_kit.rst]
    } -result {1 {template: FAIL, note: the CoreSite2h table lacks NWell}}

    test template-3.4 {a missing note fails} -body {
        variable work
        variable note [file join $work absent.rst]
        check [built fill2h_1]
    } -cleanup {
        variable note [file join $root doc template_kit.rst]
    } -match glob -result {1 {template: FAIL, *no such note}}

    file delete -force $work
    cleanupTests
}
namespace delete ::template_test
