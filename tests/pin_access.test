package require tcltest 2.5

namespace eval ::pin_access_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pin-access-test-[pid]]
    file delete -force $work
    file mkdir $work

    # HELPERS
    proc case {name} {
        variable cases
        return [file join $cases pin_access_$name.lef]
    }

    proc built {cell} {
        variable root
        set path [file join $root build lef $cell.lef]
        if {![file exists $path]} {
            error "$path is missing, the layouts are built first"
        }
        return $path
    }

    # Exit status and report lines of one run of a check script
    proc run {script args} {
        variable work
        set report [file join $work pin_access.rpt]
        file delete $report
        set status [catch {
            exec env PIN_ACCESS_LEFS=$args PIN_ACCESS_REPORT=$report \
                openroad -no_init -no_splash -exit $script 2>@1
        } output options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                error $output
            }
        }
        if {![file exists $report]} {
            return [list $code [lindex [split [string trim $output] \n] end]]
        }
        set channel [open $report]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        return [list $code {*}$lines]
    }

    proc check {args} {
        variable root
        return [run [file join $root checks pin_access.tcl] {*}$args]
    }

    # A copy of the check with a test bug from tests/cases applied
    proc patched {name} {
        variable root
        variable work
        variable cases
        set tree [file join $work $name]
        file mkdir [file join $tree checks] [file join $tree lef]
        file copy -force [file join $root checks pin_access.tcl] [file join $tree checks]
        file copy -force [file join $root lef site.lef] [file join $tree lef]
        exec patch -s -p1 -d $tree -i [file join $cases pin_access_$name.patch]
        return [file join $tree checks pin_access.tcl]
    }

    # Exit status and the report lines that match a pattern
    proc lines {pattern result} {
        return [list [lindex $result 0] {*}[lsearch -all -inline [lrange $result 1 end] $pattern]]
    }

    proc verdict {result} {
        return [list [lindex $result 0] [lindex $result end]]
    }

    # Counted points of one pin in one orientation, in um
    proc counted {result cell pin orient} {
        foreach text [lrange $result 1 end] {
            set words [regexp -all -inline {\S+} $text]
            if {[lrange $words 0 2] eq [list $cell $pin $orient]} {
                set points [lrange $words 5 end]
                set end [lsearch $points (no]
                if {$end >= 0} {
                    set points [lrange $points 0 $end-1]
                }
                return [list [lindex $words 4] [lsort $points]]
            }
        }
        error "no report line for $cell $pin $orient"
    }

    # OWN COUNT
    # A second count from the LEF text alone, in nm. A grid point inside the
    # pin's Metal1 counts when some single-cut Via1 of the tech LEF lands
    # there with its Metal1, cut and Metal2 spaced from every shape of another
    # net or of OBS, and a Metal2 exit wire runs one Metal3 pitch up or down.
    proc nm {value} {
        return [expr {round($value * 1000)}]
    }

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc tech_rules {path} {
        set rules {vias {}}
        set layer ""
        set via ""
        foreach raw [split [read_text $path] \n] {
            set words [regexp -all -inline {\S+} [regsub {#.*} $raw {}]]
            switch -- [lindex $words 0] {
                LAYER {
                    set layer [lindex $words 1]
                }
                Via - VIA {
                    set via [lindex $words 1]
                    set shapes {}
                }
                SPACING {
                    if {$via eq "" && $layer eq "Via1" && ![dict exists $rules Via1]} {
                        dict set rules Via1 [nm [lindex $words 1]]
                    }
                }
                WIDTH {
                    if {$via eq "" && $layer in {Metal1 Metal2} && ![dict exists $rules $layer]
                            && [llength $words] >= 4} {
                        dict set rules $layer [nm [lindex $words 2]]
                    }
                }
                RECT {
                    if {$via ne ""} {
                        lappend shapes $layer [lmap value [lrange $words 1 4] {nm $value}]
                    }
                }
                END {
                    if {$via ne "" && [lindex $words 1] eq $via} {
                        if {[string match Via1_* $via] && [llength [lsearch -all $shapes Via1]] == 1} {
                            dict lappend rules vias [dict create {*}$shapes]
                        }
                        set via ""
                    } elseif {$via eq ""} {
                        set layer ""
                    }
                }
            }
        }
        return $rules
    }

    # Shapes of one macro: {PIN name LAYER rect ...} and {OBS - LAYER rect ...}
    proc macro_shapes {path cell} {
        set shapes {}
        set inside 0
        set owner ""
        set layer ""
        foreach raw [split [read_text $path] \n] {
            set words [regexp -all -inline {\S+} [regsub {#.*} $raw {}]]
            set key [lindex $words 0]
            if {$key eq "MACRO"} {
                set inside [expr {[lindex $words 1] eq $cell}]
                continue
            }
            if {!$inside} {
                continue
            }
            switch -- $key {
                SIZE {
                    set size [list [nm [lindex $words 1]] [nm [lindex $words 3]]]
                }
                PIN {
                    set owner [lindex $words 1]
                }
                OBS {
                    set owner -
                }
                LAYER {
                    set layer [lindex $words 1]
                }
                RECT {
                    lappend shapes [list $owner $layer [lmap value [lrange $words 1 4] {nm $value}]]
                }
                POLYGON {
                    error "$path: the own count reads rectangles only"
                }
                END {
                    if {[lindex $words 1] eq $cell} {
                        return [list $size $shapes]
                    }
                }
            }
        }
        error "$path has no macro $cell"
    }

    proc clear {a b space} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set dx [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
        set dy [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
        return [expr {($dx > 0 || $dy > 0) && $dx * $dx + $dy * $dy >= $space * $space}]
    }

    proc shift {rect x y} {
        lassign $rect x1 y1 x2 y2
        return [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }

    proc all_clear {rect others space} {
        foreach other $others {
            if {![clear $rect $other $space]} {
                return 0
            }
        }
        return 1
    }

    proc own_count {path cell pin} {
        set rules [tech_rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]]
        lassign [macro_shapes $path $cell] size shapes
        lassign $size width height
        set own {}
        set others {Metal1 {} Via1 {} Metal2 {}}
        foreach shape $shapes {
            lassign $shape owner layer rect
            if {$owner eq $pin && $layer eq "Metal1"} {
                lappend own $rect
            } elseif {$owner ne $pin && [dict exists $others $layer]} {
                dict lappend others $layer $rect
            }
        }

        set points {}
        for {set x 0} {$x <= $width} {incr x 480} {
            for {set y 0} {$y <= $height} {incr y 420} {
                set inside 0
                foreach rect $own {
                    lassign $rect x1 y1 x2 y2
                    if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                        set inside 1
                    }
                }
                if {!$inside} {
                    continue
                }
                set landed 0
                foreach via [dict get $rules vias] {
                    if {[all_clear [shift [dict get $via Metal1] $x $y] [dict get $others Metal1] [dict get $rules Metal1]]
                            && [all_clear [shift [dict get $via Via1] $x $y] [dict get $others Via1] [dict get $rules Via1]]
                            && [all_clear [shift [dict get $via Metal2] $x $y] [dict get $others Metal2] [dict get $rules Metal2]]} {
                        set landed 1
                        break
                    }
                }
                set up [list [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 520}]]
                set down [list [expr {$x - 100}] [expr {$y - 520}] [expr {$x + 100}] [expr {$y + 100}]]
                if {$landed && ([all_clear $up [dict get $others Metal2] [dict get $rules Metal2]]
                        || [all_clear $down [dict get $others Metal2] [dict get $rules Metal2]])} {
                    lappend points [format %.2f,%.2f [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
                }
            }
        }
        return [list [llength $points] [lsort $points]]
    }

    # Both counts of one pin of a built cell
    proc agrees {cell pin {lef {}}} {
        if {$lef eq {}} {
            set lef [built $cell]
        }
        set own [own_count $lef $cell $pin]
        set found [counted [check $lef] $cell $pin R0]
        expr {$own eq $found ? "agree on [lindex $own 0]" : "own $own, check $found"}
    }

    # COUNTS
    test pin_access-1.1 {a pin with exactly two points passes} -body {
        verdict [check [case two]]
    } -result {0 {pin_access: PASS 1 cells, 2 signal pins, least count 2 at pa_two A R0}}

    test pin_access-1.2 {the least count is found with the lower pin last} -body {
        verdict [check [case turned]]
    } -result {0 {pin_access: PASS 1 cells, 2 signal pins, least count 2 at pa_turned Y R0}}

    test pin_access-1.3 {a pin with one point fails} -body {
        lines {pa_one*A*} [check [case one]]
    } -result {1 {pa_one           A      R0           1     1  0.48,2.52} {pa_one           A      MX           1     1  0.48,2.52}}

    test pin_access-1.4 {a pin with only off-grid points fails} -body {
        verdict [check [case none]]
    } -result {1 {pin_access: FAIL 1 cells, 2 signal pins, below 2: pa_none A R0 has 0, pa_none A MX has 0}}

    # The router stops with an error when a pin has no access point at all
    test pin_access-1.5 {a pin without USE and without any access point fails} -body {
        verdict [check [case unreachable]]
    } -result {1 {pin_access: FAIL pin_access in R0: [ERROR DRT-0073] No access point for pa_unreachable/A (pa_unreachable).}}

    test pin_access-1.6 {a Metal2 obstruction over one of two landings fails} -body {
        verdict [check [case blocked]]
    } -result {1 {pin_access: FAIL 1 cells, 2 signal pins, below 2: pa_blocked A R0 has 1, pa_blocked A MX has 1}}

    test pin_access-1.7 {a clean via with no vertical Metal2 exit does not count} -body {
        lines {pa_exit*A*R0*} [check [case exit]]
    } -result {1 {pa_exit          A      R0           2     1  0.48,2.52 (no Metal2 exit: 0.96,2.52)}}

    test pin_access-1.8 {a short pin fails after a good cell} -body {
        verdict [check [case two] [case one]]
    } -result {1 {pin_access: FAIL 2 cells, 4 signal pins, below 2: pa_one A R0 has 1, pa_one A MX has 1}}

    test pin_access-1.9 {a short pin fails before a good cell} -body {
        verdict [check [case one] [case two]]
    } -result {1 {pin_access: FAIL 2 cells, 4 signal pins, below 2: pa_one A R0 has 1, pa_one A MX has 1}}

    test pin_access-1.10 {cells without signal pins pass and say so} -body {
        lines {*} [check [built fill2h_1] [built decap2h_8]]
    } -match glob -result {0 {# Written by checks/pin_access.tcl} * {fill2h_1 * no signal pin} {decap2h_8 * no signal pin} {pin_access: PASS 2 cells, 0 signal pins}}

    # INPUTS
    test pin_access-2.1 {a missing LEF fails} -body {
        variable work
        verdict [check [case two] [file join $work absent.lef]]
    } -match glob -result {1 {pin_access: FAIL */absent.lef is missing or unreadable}}

    test pin_access-2.2 {a garbled LEF fails} -body {
        verdict [check [case garbled]]
    } -match glob -result {1 {pin_access: FAIL read_lef */pin_access_garbled.lef: * on token zz. *ODB-0292*}}

    test pin_access-2.3 {a truncated LEF fails} -body {
        verdict [check [case truncated]]
    } -match glob -result {1 {pin_access: FAIL */pin_access_truncated.lef: MACRO pa_two has no END}}

    test pin_access-2.4 {a LEF without a macro fails} -body {
        variable root
        verdict [check [file join $root lef site.lef]]
    } -match glob -result {1 {pin_access: FAIL */lef/site.lef holds no MACRO}}

    test pin_access-2.5 {no LEF given fails} -body {
        verdict [check]
    } -result {1 {pin_access: FAIL PIN_ACCESS_LEFS is not set}}

    test pin_access-2.6 {one cell in two LEFs fails} -body {
        verdict [check [case two] [case two]]
    } -result {1 {pin_access: FAIL pa_two is defined in more than one LEF}}

    # OWN COUNT AGAINST THE CHECK
    # pa_cross has seven grid points inside its pin. The VDDL Metal2 pin takes
    # the three at x = 0.48 um and a Via1 obstruction the one at x = 1.92 um.
    test pin_access-3.1 {the own count of the fixture is three} -body {
        own_count [case cross] pa_cross A
    } -result {3 {0.96,2.52 1.44,2.52 2.40,2.52}}

    test pin_access-3.2 {the check finds the own count's points in both orientations} -body {
        set result [check [case cross]]
        list [counted $result pa_cross A R0] [counted $result pa_cross A MX]
    } -result [lrepeat 2 [own_count [case cross] pa_cross A]]

    test pin_access-3.3 {the own count agrees on every fixture pin} -body {
        set differences {}
        foreach {name cell pin} {two pa_two A two pa_two Y one pa_one A none pa_none A blocked pa_blocked A exit pa_exit A} {
            set own [own_count [case $name] $cell $pin]
            set found [counted [check [case $name]] $cell $pin R0]
            if {$own ne $found} {
                lappend differences "$cell $pin: own $own, check $found"
            }
        }
        set differences
    } -result {}

    test pin_access-3.4 {a check that counts half a pitch off disagrees with the own count} -body {
        set found [counted [run [patched half_pitch] [case cross]] pa_cross A R0]
        expr {$found eq [own_count [case cross] pa_cross A] ? "agree" : "check $found"}
    } -result {check 0 {}}

    # With the tracks off, the router still finds the grid points as
    # half-track points, so only the read-back of the tracks shows this bug.
    test pin_access-3.5 {tracks off the pin grid fail} -body {
        verdict [run [patched track_offset] [case two]]
    } -result {1 {pin_access: FAIL Metal1 Y tracks start at 210 with step 420 dbu}}

    test pin_access-3.6 {the own count agrees on pin A of the built DCVS shifter} -body {
        agrees ls_dcvs_x1 A
    } -match glob -result {agree on *}

    test pin_access-3.7 {the own count agrees on pin A of the built MDCVS shifter} -body {
        agrees ls_mdcvs_en_x1 A
    } -result {agree on 2}

    test pin_access-3.8 {the own count agrees on pin EN of the built MDCVS shifter} -body {
        agrees ls_mdcvs_en_x1 EN
    } -result {agree on 2}

    # Listed miss in signoff/pending (brief:miss:pin_access_en): on the LEF of
    # the cell before its redraw, the router reports no access point at
    # (15.36, 1.68), which the own count finds on the 0.16 um EN wire, and
    # reports it when the long EN track is cut short in a copy of the LEF. The
    # case states the disagreement as it stands.
    test pin_access-3.9 {listed miss: the own count finds one point more than the router on EN of the earlier MDCVS shifter} -body {
        agrees ls_mdcvs_en_x1 EN [case en_wire]
    } -result {own 4 {15.36,1.68 15.36,2.10 2.40,1.68 2.40,2.10}, check 3 {15.36,2.10 2.40,1.68 2.40,2.10}}

    file delete -force $work
    cleanupTests
}
namespace delete ::pin_access_test
