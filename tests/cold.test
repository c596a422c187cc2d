package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests cold]
file delete -force $scratch
file mkdir $scratch

source [file join $root study cold cold.tcl]

set corners {typ_1p20V_25C slow_1p08V_125C typ_1p20V_n40C sf_1p20V_n40C slow_1p08V_n40C}

# Result files of every job at every corner, with the lowest VDDL given per corner
proc results {folder vmins} {
    set paths {}
    foreach corner $::corners vmin $vmins {
        set vmin_result [dict create job vmin corner $corner]
        if {$vmin ne "none"} {
            dict set vmin_result vddl_min_v $vmin
        }
        set fall [dict create job fall corner $corner converts 1 first_rise_ns 3.1 first_fall_ns 88.2 \
            delay_rise_ns 2.8 delay_fall_ns 79.3 energy_fj 60 static_pw 900]
        set low [dict create job low corner $corner converts 0 first_rise_ns 677 static_pw 1900]
        foreach job {vmin fall low} result [list $vmin_result $fall $low] {
            set path [file join $folder $corner $job.txt]
            measure::write_result $path $result
            lappend paths $path
        }
    }
    return $paths
}

proc pending {name rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel "# SIGNOFF ROWS OF peerrail"
    foreach row $rows {
        puts $channel "brief:cold:ls_mdcvs_en_x1:$row   lowest converting VDDL above 0.30 V"
    }
    close $channel
    return $path
}

proc rows {name vmins} {
    cold::rows [cold::gather [results [file join $::scratch $name] $vmins]] $::corners
}

# BOUND
test cold-above-at-bound {a corner at the bound is not above it} -body {
    cold::above {corner c vddl_min_v 0.30}
} -result 0

test cold-above-just-past {a corner 10 mV past the bound is above it} -body {
    cold::above {corner c vddl_min_v 0.31}
} -result 1

test cold-above-none {a corner that never converts is above the bound} -body {
    cold::above {corner c vddl_min_v none}
} -result 1

# ROWS
test cold-rows {each corner gives one row in the study's order} -body {
    set rows [rows order {0.21 0.11 0.29 0.31 0.42}]
    lmap row $rows {dict get $row vddl_min_v}
} -result {0.21 0.11 0.29 0.31 0.42}

test cold-rows-no-conversion {a corner without a lowest VDDL reads none} -body {
    dict get [lindex [rows none {0.21 0.11 0.29 0.31 none}] 4] vddl_min_v
} -result none

test cold-rows-missing-job {a corner without one of its jobs fails} -body {
    set paths [results [file join $scratch missing] {0.21 0.11 0.29 0.31 0.42}]
    cold::rows [cold::gather [lsearch -all -inline -not $paths *sf_1p20V_n40C/low.txt]] $corners
} -returnCodes error -match glob -result {*no low result at sf_1p20V_n40C}

test cold-rows-twice {a job given twice fails} -body {
    set paths [results [file join $scratch twice] {0.21 0.11 0.29 0.31 0.42}]
    cold::gather [concat $paths [lindex $paths 0]]
} -returnCodes error -match glob -result {*given twice}

test cold-rows-other-corner {a result at a corner that is not a study corner fails} -body {
    set paths [results [file join $scratch other] {0.21 0.11 0.29 0.31 0.42}]
    set path [file join $scratch other nokit_corner.txt]
    measure::write_result $path {job vmin corner nokit_corner vddl_min_v 0.2}
    cold::rows [cold::gather [concat $paths $path]] $corners
} -returnCodes error -match glob -result {*nokit_corner is not a study corner}

test cold-rows-unknown-job {a result of an unknown job fails} -body {
    set path [file join $scratch unknown_job.txt]
    measure::write_result $path {job sweep corner typ_1p20V_25C vddl_min_v 0.2}
    cold::gather [list $path]
} -returnCodes error -match glob -result {*unknown job sweep}

test cold-rows-garbled {a lowest VDDL that is not a number fails} -body {
    rows garbled {0.21 0.11 0.2g 0.31 0.42}
} -returnCodes error -match glob -result {*vddl_min_v at typ_1p20V_n40C is not a number*}

test cold-rows-garbled-file {a result file that is not a result fails} -body {
    set paths [results [file join $scratch garbled_file] {0.21 0.11 0.29 0.31 0.42}]
    set channel [open [lindex $paths 0] w]
    puts $channel "job vmin corner"
    close $channel
    cold::gather $paths
} -returnCodes error -match glob -result {*is not a result}

test cold-rows-absent {a missing result file fails} -body {
    cold::gather [list [file join $scratch absent.txt]]
} -returnCodes error -match glob -result {*no result*}

# PENDING ROWS
test cold-pending-listed {every corner above the bound has its row} -body {
    cold::check_pending [rows listed {0.21 0.11 0.29 0.31 0.42}] \
        [pending listed.txt {sf_1p20V_n40C slow_1p08V_n40C}] ls_mdcvs_en_x1
} -result {}

test cold-pending-missing {a corner above the bound without a row fails} -body {
    cold::check_pending [rows unlisted {0.21 0.11 0.29 0.31 0.42}] \
        [pending unlisted.txt {slow_1p08V_n40C}] ls_mdcvs_en_x1
} -returnCodes error -match glob -result {*sf_1p20V_n40C converts only at 0.31 V and has no row*}

test cold-pending-stale {a row for a corner at the bound fails} -body {
    cold::check_pending [rows stale {0.21 0.11 0.30 0.31 0.42}] \
        [pending stale.txt {typ_1p20V_n40C sf_1p20V_n40C slow_1p08V_n40C}] ls_mdcvs_en_x1
} -returnCodes error -match glob -result {*typ_1p20V_n40C converts at 0.3 V yet has a row*}

test cold-pending-unknown {a row that names no study corner fails} -body {
    cold::check_pending [rows unknown {0.21 0.11 0.29 0.29 0.29}] \
        [pending unknown.txt {nokit_corner}] ls_mdcvs_en_x1
} -returnCodes error -match glob -result {*names no study corner}

test cold-pending-absent {a missing pending list fails} -body {
    cold::check_pending [rows absent {0.21 0.11 0.29 0.29 0.29}] [file join $scratch absent.txt] ls_mdcvs_en_x1
} -returnCodes error -match glob -result {*no pending list*}

# REPORT
test cold-report {the report marks the corners above the bound} -body {
    set path [file join $scratch report.rst]
    cold::write_report [rows report {0.21 0.11 0.29 0.31 none}] $path "test cell"
    set text [measure::text $path ""]
    list [string match ".. Generated by*" $text] [regexp -all {\(above\)} $text] [regexp -line {^slow_1p08V_n40C\s+none \(above\)\s} $text]
} -result {1 2 1}

test cold-report-starts {each row gives both first edges, and a missed one reads missed} -body {
    set path [file join $scratch report_starts.rst]
    cold::write_report [rows report_starts {0.21 0.11 0.29 0.31 none}] $path "test cell"
    regexp -line -inline {^typ_1p20V_25C\s.*$} [measure::text $path ""]
} -match regexp -result {^\{typ_1p20V_25C\s+0\.21\s+3\.10\s+88\.2\s+79\.3\s+677\s+missed\s+none\s+1900\}$}

test cold-pending-never {a corner that converts at no VDDL without a row says so} -body {
    cold::check_pending [rows never {0.21 0.11 0.29 0.29 none}] [pending never.txt {}] ls_mdcvs_en_x1
} -returnCodes error -match glob -result {*slow_1p08V_n40C converts at no VDDL up to 1.20 V and has no row*}

test cold-point-unknown-job {an unknown job fails} -body {
    cold::point sweep typ_1p20V_25C [file join $scratch absent.spice] [file join $scratch job] [file join $scratch job.txt]
} -returnCodes error -match glob -result {*no job sweep}

cleanupTests
