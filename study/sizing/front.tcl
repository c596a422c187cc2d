namespace eval front {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script [file normalize [info script]]
    variable ci_corners {typ_1p20V_25C slow_1p08V_125C}
}

source [file join $front::root study sizing search.tcl]
source [file join $front::root study cold cold.tcl]

# SEARCH LOG
# Each visited point once, under the key of its first row. The round-0 row of
# a start names the start in its variable column, and a point may begin more
# than one start.
proc front::read_log {path} {
    set visited [dict create]
    set keys [dict create]
    foreach row [sizing::read_log $path] {
        set point [dict get $row point]
        if {[dict exists $keys $point]} {
            set key [dict get $keys $point]
        } else {
            set key [dict get $row candidate]
            dict set keys $point $key
            dict set visited $key [dict create point $point result [dict get $row result] \
                score [sizing::score [dict get $row result]] starts {}]
        }
        if {[dict get $row round] == 0} {
            dict set visited $key starts [concat [dict get $visited $key starts] [list [dict get $row variable]]]
        }
    }
    return $visited
}

# The key of the named start's point
proc front::start_key {visited name} {
    dict for {key entry} $visited {
        if {$name in [dict get $entry starts]} {
            return $key
        }
    }
    error "front: the search log has no start $name"
}

# CALIBRATION
# The gap at each corner is the extracted cell's lowest VDDL from the
# benches less the screen's on the candidate netlist of the second sizing's
# point. A corner where neither converts adds no gap, and one where only one
# of them converts cannot be calibrated. A negative gap gives no room, so the
# margin is never below zero.
proc front::calibration {second cold_rows} {
    set gaps [dict create]
    foreach row $cold_rows {
        set corner [dict get $row corner]
        set extracted [dict get $row vddl_min_v]
        set screened [sizing::corner_vmin $second $corner]
        if {$extracted eq "none" && $screened eq "none"} {
            dict set gaps $corner [list none none none]
        } elseif {$extracted eq "none" || $screened eq "none"} {
            error "front: at $corner only one of the screen and the extracted cell converts, so no gap can be taken"
        } else {
            dict set gaps $corner [list $screened $extracted [expr {$extracted - $screened}]]
        }
    }
    foreach corner $sizing::corners {
        if {![dict exists $gaps $corner]} {
            error "front: the calibration has no $corner"
        }
    }
    set margin 0
    set counted 0
    dict for {corner entry} $gaps {
        if {[lindex $entry 2] ne "none"} {
            set margin [expr {max($margin, [lindex $entry 2])}]
            incr counted
        }
    }
    if {!$counted} {
        error "front: no corner converts on both the screen and the extracted cell, so there is no margin"
    }
    return [list [format %.2f $margin] $gaps]
}

# TRANSITION OF Y
# The 20% to 80% times of the second rise and fall of Y at 10 fF, with A
# toggling at 500 kHz from VSS to VDDL in 10 ns edges.
proc front::transition {netlist corner_name vddl folder} {
    set corner [config::corner $sizing::corners_file $corner_name $front::root]
    set vdd [dict get $corner vdd]
    set deck [measure::header "transition of Y at $corner_name, VDDL = $vddl V" $corner $netlist]
    lappend deck ".param vddl=$vddl" \
        "xdut a en y vdd vddl 0 ls_mdcvs_en_x1" \
        "cload y 0 10f" \
        "vvdd vdd 0 $vdd" \
        "vvddl vddl 0 {vddl}" \
        "ven en 0 $vdd" \
        "va a 0 pulse(0 {vddl} 1u 10n 10n 990n 2u)" \
        ".option reltol=1e-5" \
        .control \
        "set num_threads=1" \
        "tran 0.05n 5u" \
        "let low = 0.2 * v(vdd)\[0\]" \
        "let high = 0.8 * v(vdd)\[0\]" \
        "meas tran rise_low when v(y)=\$&low rise=2" \
        "meas tran rise_high when v(y)=\$&high rise=2" \
        "meas tran fall_high when v(y)=\$&high fall=2" \
        "meas tran fall_low when v(y)=\$&low fall=2" \
        "let transition_rise_ns = (rise_high - rise_low) * 1e9" \
        "let transition_fall_ns = (fall_low - fall_high) * 1e9" \
        "print transition_rise_ns transition_fall_ns" \
        .endc \
        .end
    set values [measure::run $folder $deck {transition_rise_ns transition_fall_ns}]
    foreach name {transition_rise_ns transition_fall_ns} {
        if {[dict get $values $name] <= 0} {
            error "front: $name in $folder is not positive: [dict get $values $name]"
        }
    }
    return $values
}

# SHORTED DIODES
# A copy of a candidate netlist with Mp5 and Mp6 shorted source to drain by
# zero-volt sources, which keeps all 17 devices, as the fault short_diode does
# in the layout.
proc front::short_diodes {netlist path} {
    set text [measure::text $netlist "front: no netlist $netlist"]
    foreach {device drain source} {Mp5 nA nC Mp6 nB nD} {
        if {![regexp -line "^X$device $drain $drain $source VDD " $text]} {
            error "front: $netlist has no diode X$device from $source to $drain"
        }
    }
    if {[regexp -all -nocase -line {^\.ends\M} $text] != 1} {
        error "front: $netlist does not hold exactly one subcircuit"
    }
    regsub -nocase -line {^\.ends\M} $text "Vshort5 nA nC 0\nVshort6 nB nD 0\n.ends" text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The lowest VDDL of the shorted copy from each held start alone at each CI
# corner, with the screen of the search
proc front::diodes {netlist folder periods} {
    set vmin [file join $front::root benches vmin_mdcvs_x1.sp]
    set shorted [file join $folder shorted.spice]
    file mkdir $folder
    front::short_diodes $netlist $shorted
    set found [dict create]
    foreach corner $front::ci_corners {
        dict for {start level} $sizing::held {
            set values [bench::run $vmin $corner $shorted [file join $folder ${corner}_$start] \
                [list periods=$periods only_start=$level {*}$sizing::screen] vddl_min_v [sizing::check_corners]]
            dict set found $corner $start [bench::figure $values vddl_min_v]
        }
    }
    return $found
}

# WRITING
proc front::write_calibration {path margin gaps run} {
    set lines [list ".. Generated by study/sizing/front.tcl from the search log and make study-cold" ""]
    set body {}
    dict for {corner entry} $gaps {
        lassign $entry screened extracted gap
        if {$gap eq "none"} {
            lappend body [list $corner none none "no gap"]
        } else {
            lappend body [list $corner [format %.2f $screened] [format %.2f $extracted] [format %+.2f $gap]]
        }
    }
    lappend lines {*}[cold::table {corner "screen, second sizing's point (V)" "benches, extracted cell (V)" "gap (V)"} $body] ""
    lappend lines "The screen is the search of make study-sizing ($run), and the benches are make study-cold. The margin is $margin V, so the rule looks for a worst corner at or below [format %.2f [expr {$sizing::bound_v - $margin}]] V."
    front::write_lines $path $lines
}

proc front::write_front {path visited front chosen second transitions run} {
    set lines [list ".. Generated by study/sizing/front.tcl from the search log and its own transition runs" ""]
    set body {}
    foreach key $front {
        lappend body [front::row $key [dict get $visited $key] $second $chosen [dict get $transitions $key]]
    }
    lappend lines {*}[cold::table {point "worst VDDL (V)" "worst at" "first fall at 1.2 V (ns)" "energy at 0.30 V (fJ)" \
        "static at 0.30 V (pW)" "Y rise, fall at 1.2 V (ns)" "Y rise, fall at 0.30 V (ns)" "sizes moved from the second sizing's"} $body] ""
    lappend lines "VDDL, the first fall, the energy and static power come from the screen of make study-sizing ($run), and the transitions of Y from make sizing-front."
    front::write_lines $path $lines
}

proc front::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc front::row {key entry second chosen transitions} {
    set result [dict get $entry result]
    lassign [dict get $entry score] missing worst fall energy
    set at {}
    foreach corner $sizing::corners {
        if {abs([sizing::corner_vmin $result $corner] - $worst) < 0.005} {
            lappend at [front::short $corner]
        }
    }
    set static 0
    dict for {corner value} [dict get $result static_pw] {
        set static [expr {max($static, $value)}]
    }
    set moved {}
    dict for {variable value} [dict get $entry point] {
        if {$value != [dict get $second $variable]} {
            lappend moved "$variable $value"
        }
    }
    set edges {}
    foreach vddl {1.20 0.30} {
        if {[dict exists $transitions $vddl]} {
            set values [dict get $transitions $vddl]
            lappend edges "[bench::digits [dict get $values transition_rise_ns]], [bench::digits [dict get $values transition_fall_ns]]"
        } else {
            lappend edges none
        }
    }
    set name [expr {$key eq $chosen ? "$key (chosen)" : $key}]
    list $name [format %.2f $worst] [join $at ", "] [bench::digits $fall] \
        [expr {$energy eq "none" ? "none" : [bench::digits $energy]}] [bench::digits $static] {*}$edges \
        [expr {[llength $moved] ? [join $moved ", "] : "none"}]
}

proc front::write_diodes {path visited diodes chosen run} {
    set lines [list ".. Generated by study/sizing/front.tcl from the search log and its own runs of the shorted copies" ""]
    set body {}
    dict for {key found} $diodes {
        set result [dict get $visited $key result]
        set row [list [expr {$key eq $chosen ? "$key (chosen)" : $key}]]
        foreach corner $front::ci_corners {
            set cell {}
            set copy {}
            foreach start [dict keys $sizing::held] {
                lappend cell [front::volts [dict get $result vddl_min_v $corner $start]]
                lappend copy [front::volts [dict get $found $corner $start]]
            }
            lappend row [join $cell " / "] [join $copy " / "]
        }
        lappend body $row
    }
    set header [list point]
    foreach corner $front::ci_corners {
        lappend header "cell at [front::short $corner] (V)" "Mp5, Mp6 shorted at [front::short $corner] (V)"
    }
    lappend lines {*}[cold::table $header $body] ""
    lappend lines "Each figure is the lowest converting VDDL from A held low / from A held high, each start alone, with the screen of make study-sizing ($run). The cell's figures come from its search log, the shorted copies' from make sizing-front."
    front::write_lines $path $lines
}

proc front::volts {value} {
    if {$value eq "none"} {
        return none
    }
    format %.2f $value
}

proc front::short {corner} {
    regexp {^(\w+?)_(\dp\d+)V_(n?\d+)C$} $corner -> process vdd temp
    set process [dict get {typ tt slow ss sf sf} $process]
    return "$process [string map {n -} $temp] C"
}

# PLOT
# Two panels against the worst-corner VDDL: the first fall at 1.2 V on a log
# scale, and the energy at 0.30 V. Grey dots are visited points that convert
# at every corner, black the front.
proc front::write_svg {path visited front chosen margin run} {
    set width 940
    set height 390
    set panel 380
    set top 30
    set plot_height 270
    set feasible [dict filter $visited script {key entry} {sizing::complete [dict get $entry score]}]
    set vmins {}
    set falls {}
    set energies {}
    dict for {key entry} $feasible {
        lassign [dict get $entry score] missing vmin fall energy
        lappend vmins $vmin
        lappend falls $fall
        if {$energy ne "none"} {
            lappend energies $energy
        }
    }
    set x_low [expr {min(floor([tcl::mathfunc::min {*}$vmins] * 20) / 20.0, $sizing::bound_v - $margin - 0.05)}]
    set x_high [expr {max(ceil([tcl::mathfunc::max {*}$vmins] * 20) / 20.0, $sizing::bound_v + 0.05)}]
    set fall_low [expr {floor(log10([tcl::mathfunc::min {*}$falls]))}]
    set fall_high [expr {ceil(log10([tcl::mathfunc::max {*}$falls]))}]
    set energy_high [expr {ceil([tcl::mathfunc::max {*}$energies 1] / 50.0) * 50}]

    set svg [list "<!-- Generated by study/sizing/front.tcl from the search log -->" \
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"DejaVu Sans, sans-serif\" font-size=\"12\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>"]
    foreach index {0 1} {
        set left [expr {70 + $index * ($panel + 70)}]
        set x_map [list $left $panel $x_low $x_high]
        if {$index == 0} {
            set y_map [list $top $plot_height $fall_low $fall_high 1]
            set label "first fall after A held high at 1.2 V, tt 25 C (ns)"
        } else {
            set y_map [list $top $plot_height 0 $energy_high 0]
            set label "energy at 0.30 V, tt 25 C (fJ)"
        }
        lappend svg "<rect x=\"$left\" y=\"$top\" width=\"$panel\" height=\"$plot_height\" fill=\"none\" stroke=\"black\"/>"
        for {set x $x_low} {$x <= $x_high + 1e-9} {set x [expr {$x + 0.05}]} {
            set px [front::x $x_map $x]
            lappend svg "<line x1=\"$px\" y1=\"[expr {$top + $plot_height}]\" x2=\"$px\" y2=\"[expr {$top + $plot_height + 5}]\" stroke=\"black\"/>"
            lappend svg "<text x=\"$px\" y=\"[expr {$top + $plot_height + 18}]\" text-anchor=\"middle\">[format %.2f $x]</text>"
        }
        foreach y [front::y_ticks $y_map] {
            set py [front::y $y_map $y]
            lappend svg "<line x1=\"[expr {$left - 5}]\" y1=\"$py\" x2=\"$left\" y2=\"$py\" stroke=\"black\"/>"
            lappend svg "<text x=\"[expr {$left - 8}]\" y=\"[expr {$py + 4}]\" text-anchor=\"end\">[front::tick $y]</text>"
        }
        foreach limit [list $sizing::bound_v [expr {$sizing::bound_v - $margin}]] dash {"6,3" "2,3"} {
            set px [front::x $x_map $limit]
            lappend svg "<line x1=\"$px\" y1=\"$top\" x2=\"$px\" y2=\"[expr {$top + $plot_height}]\" stroke=\"black\" stroke-dasharray=\"$dash\"/>"
        }
        lappend svg "<text x=\"[expr {$left + $panel / 2}]\" y=\"[expr {$top + $plot_height + 38}]\" text-anchor=\"middle\">worst-corner lowest converting VDDL (V)</text>"
        lappend svg "<text x=\"[expr {$left + 4}]\" y=\"[expr {$top - 10}]\">$label</text>"

        dict for {key entry} $feasible {
            lassign [dict get $entry score] missing vmin fall energy
            set value [expr {$index == 0 ? $fall : $energy}]
            if {$value eq "none"} {
                continue
            }
            set px [front::x $x_map $vmin]
            set py [front::y $y_map $value]
            if {$key eq $chosen} {
                set style "r=\"6\" fill=\"red\""
            } elseif {$key in $front} {
                set style "r=\"3.5\" fill=\"black\""
            } else {
                set style "r=\"2.5\" fill=\"#999999\""
            }
            lappend svg "<circle cx=\"$px\" cy=\"$py\" $style/>"
        }
    }
    lappend svg "<text x=\"70\" y=\"[expr {$height - 12}]\" font-size=\"11\">make study-sizing, $run. grey: visited, black: front, red: chosen, dashed: 0.30 V and 0.30 V less the margin</text>" "</svg>"
    set channel [open $path w]
    puts $channel [join $svg \n]
    close $channel
}

proc front::x {map value} {
    lassign $map left width low high
    format %.1f [expr {$left + ($value - $low) / ($high - $low) * $width}]
}

proc front::y {map value} {
    lassign $map top height low high logarithmic
    if {$logarithmic} {
        set value [expr {log10($value)}]
    }
    format %.1f [expr {$top + $height - ($value - $low) / ($high - $low) * $height}]
}

proc front::y_ticks {map} {
    lassign $map top height low high logarithmic
    set ticks {}
    if {$logarithmic} {
        for {set decade $low} {$decade < $high} {set decade [expr {$decade + 1}]} {
            foreach step {1 2 5} {
                lappend ticks [expr {$step * 10 ** $decade}]
            }
        }
        lappend ticks [expr {10 ** $high}]
    } else {
        for {set y $low} {$y <= $high} {set y [expr {$y + 50}]} {
            lappend ticks $y
        }
    }
    return $ticks
}

proc front::tick {value} {
    expr {$value == int($value) ? int($value) : $value}
}

# REPORT
# The transitions of Y run for every point on the front, at 0.30 V only where
# the screen converted there. The shorted copies run for the chosen point and
# its neighbours on the front.
proc front::report {log cold_results template periods calibration_rst front_rst diodes_rst svg chosen_netlist} {
    set visited [front::read_log $log]
    set folder [file dirname $log]
    set run [join [split [string trim [measure::text [file join $folder commit.txt] "front: no commit.txt beside $log"]] \n] " and "]
    set second_key [front::start_key $visited second]
    set second [dict get $visited $second_key point]
    set cold_rows [cold::rows [cold::gather $cold_results] $sizing::corners]
    lassign [front::calibration [dict get $visited $second_key result] $cold_rows] margin gaps

    set scores [dict create]
    dict for {key entry} $visited {
        dict set scores $key [dict get $entry score]
    }
    set chosen [sizing::choose $scores $margin]
    set front [sizing::front $scores]
    if {$chosen ni $front} {
        set entries [lmap key [concat $front [list $chosen]] {list $key {*}[lrange [dict get $scores $key] 1 2]}]
        set front [lmap entry [lsort -real -index 1 [lsort -real -index 2 $entries]] {lindex $entry 0}]
    }

    set capacitors [sizing::read_capacitance $sizing::capacitance_file]
    set work [file join $folder front]
    file delete -force $work
    set transitions [dict create]
    foreach key $front {
        set netlist [file join $work $key cell.spice]
        sizing::write_netlist $template [dict get $visited $key point] $netlist $capacitors
        dict set transitions $key 1.20 [front::transition $netlist $sizing::typical 1.20 [file join $work $key y_1p20]]
        if {[dict get $visited $key result energy_fj] ne "none"} {
            dict set transitions $key 0.30 [front::transition $netlist $sizing::typical 0.30 [file join $work $key y_0p30]]
        }
    }
    set index [lsearch -exact $front $chosen]
    set diodes [dict create]
    foreach key [lrange $front [expr {max(0, $index - 1)}] [expr {$index + 1}]] {
        dict set diodes $key [front::diodes [file join $work $key cell.spice] [file join $work $key shorted] $periods]
    }

    front::write_calibration $calibration_rst $margin $gaps $run
    front::write_front $front_rst $visited $front $chosen $second $transitions $run
    front::write_diodes $diodes_rst $visited $diodes $chosen $run
    front::write_svg $svg $visited $front $chosen $margin $run

    set text [measure::text [file join $work $chosen cell.spice] ""]
    set channel [open $chosen_netlist w]
    puts $channel "* Generated by study/sizing/front.tcl: point $chosen of the sizing search, with the layout capacitance"
    puts -nonewline $channel [regsub {^\*\*[^\n]*\n} $text ""]
    close $channel
    return [list $chosen $margin]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq $front::script} {
    set usage "usage: tclsh study/sizing/front.tcl LOG TEMPLATE PERIODS CALIBRATION_RST FRONT_RST DIODES_RST SVG CHOSEN COLD_RESULT..."
    set cold_results [lassign $argv log template periods calibration_rst front_rst diodes_rst svg chosen]
    if {![llength $cold_results]} {
        puts stderr $usage
        exit 2
    }
    if {[catch {front::report $log $cold_results $template $periods $calibration_rst $front_rst $diodes_rst $svg $chosen} found]} {
        puts stderr $found
        exit 1
    }
    puts "chosen [lindex $found 0], margin [lindex $found 1] V"
}
