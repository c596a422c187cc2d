namespace eval route_violations {}

# REPORT
# The router writes three lines a marker and nothing else, so an unknown line
# or a marker without its box means the file is not what we think it is.
proc route_violations::markers {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set markers {}
    set marker {}
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*violation type: (.+)$} $line -> type]} {
            if {[llength $marker]} {
                error "$path:$number: a marker starts before the last one has its box"
            }
            set marker [list type [string trim $type] sources {}]
        } elseif {[regexp {^\s*srcs:(.*)$} $line -> sources] && [llength $marker]} {
            dict set marker sources [string trim $sources]
        } elseif {[regexp {^\s*bbox = \(\s*([-0-9.]+),\s*([-0-9.]+)\s*\) - \(\s*([-0-9.]+),\s*([-0-9.]+)\s*\) on Layer (\S+)$} $line -> x1 y1 x2 y2 layer] && [llength $marker]} {
            dict set marker box [list $x1 $y1 $x2 $y2]
            dict set marker layer $layer
            lappend markers $marker
            set marker {}
        } else {
            error "$path:$number: unparsed line: [string trim $line]"
        }
    }
    if {[llength $marker]} {
        error "$path: the last marker has no box"
    }
    return $markers
}

# LOG
# The last count that the router printed, which the report must agree with
proc route_violations::logged {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} {
        error "$path holds no violation count of the detailed router"
    }
    return [lindex $counts end]
}

# VERDICT
proc route_violations::check {report log} {
    set markers [markers $report]
    set count [logged $log]
    foreach marker $markers {
        puts [format "%s on %s at (%s) between %s" [dict get $marker type] [dict get $marker layer] \
            [join [dict get $marker box] {, }] [dict get $marker sources]]
    }
    if {$count != [llength $markers]} {
        puts "route_violations: FAIL, the log counts $count violations and the report holds [llength $markers] markers"
        return 1
    }
    if {[llength $markers]} {
        puts "route_violations: FAIL, [llength $markers] marker[expr {[llength $markers] > 1 ? "s" : ""}]"
        return 1
    }
    puts "route_violations: PASS, 0 markers"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/route_violations.tcl REPORT LOG"
        exit 2
    }
    if {[catch {route_violations::check {*}$argv} status]} {
        puts "route_violations: FAIL, $status"
        exit 1
    }
    exit $status
}
