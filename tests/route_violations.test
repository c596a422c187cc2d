package require tcltest 2.5

namespace eval ::route_violations_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]

    # HELPERS
    # Exit status and last line of one run of the check on two cases
    proc check {report log} {
        variable root
        variable cases
        set status [catch {
            exec [info nameofexecutable] [file join $root checks route_violations.tcl] \
                [file join $cases route_violations_$report] [file join $cases route_violations_$log] 2>@1
        } output options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                error $output
            }
        }
        set lines [split [string trim [regsub {\n?child process exited abnormally$} $output {}]] \n]
        return [list $code [lindex $lines end] [llength $lines]]
    }

    # ZERO MARKERS
    test route-1.1 {an empty report whose log ends at zero passes} -body {
        check none.rpt none_log.txt
    } -result {0 {route_violations: PASS, 0 markers} 1}

    # JUST PAST THE LIMIT
    test route-2.1 {one marker fails and is listed} -body {
        check one.rpt one_log.txt
    } -result {1 {route_violations: FAIL, 1 marker} 2}

    test route-2.2 {two markers fail and both are listed} -body {
        check two.rpt two_log.txt
    } -result {1 {route_violations: FAIL, 2 markers} 3}

    # REPORT AND LOG DISAGREE
    test route-3.1 {a marker in the report against a log that ends at zero fails} -body {
        check one.rpt none_log.txt
    } -result {1 {route_violations: FAIL, the log counts 0 violations and the report holds 1 markers} 2}

    test route-3.2 {an empty report against a log that ends at one fails} -body {
        check none.rpt one_log.txt
    } -result {1 {route_violations: FAIL, the log counts 1 violations and the report holds 0 markers} 1}

    # MISSING OR GARBLED INPUT
    test route-4.1 {a missing report fails} -body {
        lrange [check absent.rpt none_log.txt] 0 0
    } -result 1

    test route-4.2 {a missing log fails} -body {
        lrange [check none.rpt absent_log.txt] 0 0
    } -result 1

    test route-4.3 {a box line cut short fails as unparsed} -body {
        lassign [check garbled.rpt one_log.txt] code line
        list $code [string match "*route_violations_garbled.rpt:3: unparsed line:*" $line]
    } -result {1 1}

    test route-4.4 {a marker without its box fails} -body {
        lassign [check truncated.rpt one_log.txt] code line
        list $code [string match "*the last marker has no box" $line]
    } -result {1 1}

    test route-4.5 {a log without the router's count fails} -body {
        lassign [check none.rpt cut_log.txt] code line
        list $code [string match "*holds no violation count of the detailed router" $line]
    } -result {1 1}

    cleanupTests
}
namespace delete ::route_violations_test
