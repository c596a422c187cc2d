package require tcltest 2.5

namespace eval ::rails_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] rails-test-[pid]]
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

    # A copy of a cell GDS with test bugs applied by tests/cases/template_edit.py
    proc edited {cell name args} {
        variable root
        variable work
        set target [file join $work $name.gds]
        lassign [python [file join $root tests cases template_edit.py] [built $cell] $target {*}$args] code output
        if {$code} {
            error "template_edit.py: $output"
        }
        return $target
    }

    # Shapes and label of a VDDL pin on Metal2 from x1 to x2 and y1 to y2
    proc vddl_pin {x1 y1 x2 y2} {
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        return [list "box 10/0 $x1 $y1 $x2 $y2" "box 10/2 $x1 $y1 $x2 $y2" "text 10/25 VDDL $x $y"]
    }

    proc check {args} {
        variable root
        return [python [file join $root checks rails.py] {*}$args]
    }

    # Exit status and the report lines that match a pattern
    proc lines {pattern result} {
        lassign $result code output
        return [list $code {*}[lsearch -all -inline [split $output \n] $pattern]]
    }

    # BUILT CELLS
    test rails-1.1 {both built cells pass, with VDDL not applicable} -body {
        lines {*VDDL *} [check [built fill2h_1] [built decap2h_8]]
    } -result {0 {fill2h_1    VDDL                        not applicable, the cell has no VDDL net} {decap2h_8   VDDL                        not applicable, the cell has no VDDL net}}

    # decap2h_8 carries four VSS stubs 0.26 um wide in each half, 0.88, 1.86,
    # 1.20 and 1.86 um long, so 2 x 0.26 x 5.80 = 3.016 um2 lie off the rails.
    test rails-1.2 {VSS Metal1 stubs off the rails pass} -body {
        lines {*VSS Metal1*} [check [built decap2h_8]]
    } -result {0 {decap2h_8   VSS Metal1                  3.016 um2 off the rail bands}}

    test rails-1.3 {a VSS stub added to the filler passes} -body {
        lines {*VSS Metal1*} [check [edited fill2h_1 vss_stub "box 8/0 0.14 0.22 0.40 1.10"]]
    } -result {0 {fill2h_1    VSS Metal1                  0.229 um2 off the rail bands}}

    # VDDL ON THE RAILS
    test rails-2.1 {a VDDL-labelled Metal1 shape on the middle rail fails} -body {
        lines {*VDD band*} [check [edited decap2h_8 vddl_middle "box 8/0 1.00 3.60 1.30 3.96" "text 8/25 VDDL 1.15 3.78"]]
    } -result {1 {decap2h_8   VDD band 3.560..4.000       Metal1 of VDD/VDDL} {*: Metal1 of VDD/VDDL inside the VDD band 3.560..4.000}} -match glob

    test rails-2.2 {a VDDL pin on its track passes} -body {
        lines {*VDDL*} [check [edited decap2h_8 vddl_track {*}[vddl_pin 0.38 0.84 0.58 2.94]]]
    } -result {0 {decap2h_8   VDDL shapes                 clear of the rail bands} {decap2h_8   VDDL pin                    Metal2 0.380..0.580 x 0.840..2.940 on its track}}

    test rails-2.3 {VDDL Metal2 1 nm clear of the VSS band passes} -body {
        lindex [check [edited decap2h_8 vddl_clear {*}[vddl_pin 0.38 0.84 0.58 2.94] "box 10/0 0.38 0.221 0.58 0.84"]] 0
    } -result 0

    test rails-2.4 {VDDL Metal2 touching the VSS band fails} -body {
        lines {*VDDL*} [check [edited decap2h_8 vddl_touch {*}[vddl_pin 0.38 0.84 0.58 2.94] "box 10/0 0.38 0.22 0.58 0.84"]]
    } -match glob -result {1 {*VDDL shapes*1 touch a rail band} {*VDDL pin*on its track} {*: 1 VDDL shapes touch a rail band}}

    # VDDL PIN
    test rails-3.1 {a VDDL pin 5 nm off its track fails} -body {
        lines {*VDDL pin*} [check [edited decap2h_8 vddl_5nm {*}[vddl_pin 0.385 0.84 0.585 2.94]]]
    } -match glob -result {1 {*Metal2 0.385..0.585 x 0.840..2.940 off its track} *}

    test rails-3.2 {a VDDL pin on the next track fails} -body {
        lines {*VDDL pin*} [check [edited decap2h_8 vddl_next {*}[vddl_pin 0.86 0.84 1.06 2.94]]]
    } -match glob -result {1 {*Metal2 0.860..1.060 x 0.840..2.940 off its track} {*is not the Metal2 segment at x 0.480, y 0.840..2.940}}

    test rails-3.3 {a VDDL pin 10 nm too high fails} -body {
        lines {*VDDL pin*} [check [edited decap2h_8 vddl_high {*}[vddl_pin 0.38 0.84 0.58 2.95]]]
    } -match glob -result {1 {*Metal2 0.380..0.580 x 0.840..2.950 off its track} *}

    test rails-3.4 {a VDDL pin 10 nm too low fails} -body {
        lines {*VDDL pin*} [check [edited decap2h_8 vddl_low {*}[vddl_pin 0.38 0.83 0.58 2.94]]]
    } -match glob -result {1 {*Metal2 0.380..0.580 x 0.830..2.940 off its track} *}

    test rails-3.5 {a VDDL pin on Metal1 fails} -body {
        lines {*VDDL pin*} [check [edited fill2h_1 vddl_metal1 "box 8/0 0.14 0.84 0.34 2.94" "box 8/2 0.14 0.84 0.34 2.94" "text 8/25 VDDL 0.24 1.89"]]
    } -match glob -result {1 {*Metal1 0.140..0.340 x 0.840..2.940 off its track} *}

    # SHIFTERS
    test rails-5.1 {a shifter with VDDL Metal1 stubs inside the cell passes} -body {
        lines {*VDDL*} [check [built ls_dcvs_x1]]
    } -result {0 {ls_dcvs_x1  VDDL shapes                 clear of the rail bands} {ls_dcvs_x1  VDDL pin                    Metal2 0.380..0.580 x 0.840..2.940 on its track}}

    # The stub from the pin's Via1 to the island runs at y 2.64 to 2.80 um.
    test rails-5.2 {a VDDL Metal1 stub raised into the VDD band fails} -body {
        lines {*.gds: *} [check [edited ls_dcvs_x1 stub_up "box 8/0 1.00 2.64 1.16 3.60"]]
    } -match glob -result {1 {*: one net carries the labels VDD, VDDL} {*: Metal1 of VDD/VDDL inside the VDD band 3.560..4.000} {*: 1 VDDL shapes touch a rail band} *}

    test rails-5.3 {the VDDL pin run down into the VSS band on Metal2 fails} -body {
        lines {*VDDL shapes*} [check [edited ls_dcvs_x1 pin_down "box 10/0 0.38 0.20 0.58 0.84"]]
    } -match glob -result {1 {*VDDL shapes*1 touch a rail band} {*: 1 VDDL shapes touch a rail band}}

    # TAP
    test rails-6.1 {the tap with its strap pads on Metal2 and Metal3 passes} -body {
        lines {*VDDL*} [check [built vddl_tap2h]]
    } -result {0 {vddl_tap2h  VDDL shapes                 clear of the rail bands} {vddl_tap2h  VDDL pin                    Metal2 0.380..0.580 x 0.840..2.940 on its track}}

    # The Metal3 pad reaches VDDL only through the Via2 array.
    test rails-6.2 {the tap's Metal3 pad run down onto the VSS band fails} -body {
        lines {*VDDL shapes*} [check [edited vddl_tap2h metal3_down "box 30/0 0.15 0.22 5.61 1.26"]]
    } -match glob -result {1 {*VDDL shapes*1 touch a rail band} {*: 1 VDDL shapes touch a rail band}}

    # LABELS AND INPUTS
    test rails-4.1 {a label on no shape fails} -body {
        lines {*label*} [check [edited fill2h_1 floating "text 8/25 VDDL 0.30 1.00"]]
    } -match glob -result {1 {*label VDDL at 0.300, 1.000 on 8/25 lies on no Metal1 shape}}

    test rails-4.2 {a missing GDS fails} -body {
        variable work
        lines {*} [check [built fill2h_1] [file join $work absent.gds]]
    } -match glob -result {1 * {*absent.gds: no such file} {rails: FAIL, 1 violation}}

    test rails-4.3 {a truncated GDS fails} -body {
        variable work
        set in [open [built decap2h_8] rb]
        set data [read $in]
        close $in
        set out [open [file join $work truncated.gds] wb]
        puts -nonewline $out [string range $data 0 [expr {[string length $data] / 2}]]
        close $out
        lines {*truncated.gds*} [check [file join $work truncated.gds]]
    } -match glob -result {1 {*truncated.gds: cannot read: Unexpected end-of-file*}}

    test rails-4.4 {no GDS given fails} -body {
        check
    } -result {1 {rails: FAIL, no cell GDS given}}

    file delete -force $work
    cleanupTests
}
namespace delete ::rails_test
