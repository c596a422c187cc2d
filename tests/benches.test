package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests benches]
file delete -force $scratch
file mkdir $scratch

set env(PDK) ihp-sg13g2
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set kit_spice [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set kit_lef [file join $kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# CORNERS
# The slow corner's models thicken the oxide by 4%.
set corners {
    typ_1p20V_25C_vddl1p20 {process tt temp 25 tox 1.00}
    slow_1p08V_125C_vddl1p20 {process ss temp 125 tox 1.04}
}

proc in_root {script} {
    set here [pwd]
    cd $::root
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}

proc within {value low high} {
    expr {$value >= $low && $value <= $high}
}

proc spice_number {text} {
    if {![regexp {^([-+0-9.eE]+)(meg|[fpnumkgt]?)[a-z]*$} [string tolower $text] -> number suffix]} {
        error "not a SPICE number: $text"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $suffix]
    return [expr {$number * $scale}]
}

# "name = number" lines
proc figures_of {text} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# SIGNOFF SIM
# Each bench runs once, at both corners, and its figures are kept by corner.
proc bench_figures {bench} {
    if {![info exists ::bench_cache($bench)]} {
        in_root {
            set output [exec signoff sim signoff/peerrail.toml $bench 2>@1]
        }
        set figures [dict create]
        foreach {-> corner list} [regexp -all -inline -line "^$bench (\\S+): (.*)\$" $output] {
            foreach pair [split $list ,] {
                lassign [split [string trim $pair] =] name value
                dict set figures $corner $name $value
            }
        }
        set ::bench_cache($bench) $figures
    }
    return $::bench_cache($bench)
}

proc figure {bench corner name} {
    dict get [bench_figures $bench] $corner $name
}

# HAND CALCULATIONS
# Gate area times oxide capacitance (toxo of the kit's PSP cards), plus any
# capacitor of the netlist, in fF.
proc hand_cap_ff {path cell tox_scale} {
    set tox_nm {sg13_lv_nmos 2.2404 sg13_lv_pmos 1.9704}
    set text [read_text $path]
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $cell in $path"
    }
    set total 0.0
    set gates 0
    foreach line [split [string range $text $start $end] \n] {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sg13_lv_[np]mos$}]
        if {[string match {[Xx]*} [lindex $words 0]] && $model ne ""} {
            foreach word $words {
                if {[regexp {^(w|l)=(\S+)$} $word -> key value]} {
                    set size($key) [expr {[spice_number $value] * 1e6}]
                }
            }
            set cox [expr {3.9 * 8.8541878e-12 / ([dict get $tox_nm $model] * $tox_scale * 1e-9) * 1e3}]
            set total [expr {$total + $cox * $size(w) * $size(l)}]
            incr gates
        } elseif {[string match {[Cc]*} [lindex $words 0]]} {
            set total [expr {$total + [spice_number [lindex $words 3]] * 1e15}]
        }
    }
    if {$gates == 0} {
        error "no gate in $cell"
    }
    return $total
}

# The VDD Metal1 rail of the template, with the Magic tech's Metal1 area,
# fringe and sidewall coefficients; its ends abut the next cell.
proc hand_fill_cap_af {} {
    set width 0.48
    set rail 0.44
    set spacing [expr {3.78 - 2 * 0.22}]
    set area [expr {35.015 * $width * $rail}]
    set fringe [expr {39.585 * 2 * $width}]
    set sidewall [expr {2 * 28.735 / ($spacing - 0.057) * $width}]
    return [expr {$area + $fringe + $sidewall}]
}

# The drawn VDDL metal of vddl_tap2h with the Magic tech's area and fringe
# coefficients. The Metal3 pad lies on the Metal2 pad of the same net, so only
# its edges count, and the VDD rail crosses the 0.86 um wide island.
proc hand_tap_vddl_cap_af {} {
    set metal2 [expr {18.180 * (5.46 * 0.84 + 0.20 * 1.26) + 34.798 * (2 * (5.46 + 0.84) + 2 * 1.26)}]
    set metal3 [expr {31.352 * 2 * (5.46 + 0.84)}]
    set metal1 [expr {35.015 * 0.24 * 1.42 + 39.585 * 2 * (0.24 + 1.42)}]
    set rail [expr {35.015 * 0.86 * 0.44 + 39.585 * 2 * 0.86}]
    return [expr {$metal2 + $metal3 + $metal1 + $rail}]
}

# Capacitors of an extracted subcircuit in aF, keyed by their sorted node pair
proc extracted_caps_af {path cell} {
    set text [read_text $path]
    set start [string first ".subckt $cell " $text]
    set end [string first ".ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $cell in $path"
    }
    set caps [dict create]
    foreach line [split [string range $text $start $end] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match {[Cc]*} [lindex $words 0]]} {
            set pair [lsort [lrange $words 1 2]]
            set value [expr {[spice_number [lindex $words 3]] * 1e18}]
            if {[dict exists $caps $pair]} {
                set value [expr {$value + [dict get $caps $pair]}]
            }
            dict set caps $pair $value
        }
    }
    return $caps
}

# Saturation current scaling of an ngspice level 1 diode with tlev = 2, whose
# gap follows 1.16 - 7.02e-4 T^2 / (T + 1108).
proc diode_scale {celsius emission xti} {
    set k 8.617333262e-5
    set nominal 300.15
    set kelvin [expr {$celsius + 273.15}]
    set gap_nominal [expr {1.16 - 7.02e-4 * $nominal ** 2 / ($nominal + 1108.0)}]
    set gap [expr {1.16 - 7.02e-4 * $kelvin ** 2 / ($kelvin + 1108.0)}]
    return [expr {($kelvin / $nominal) ** ($xti / $emission)
        * exp(($gap_nominal / ($k * $nominal) - $gap / ($k * $kelvin)) / $emission)}]
}

# ddnwpsub at xd = 0: dsub_mod on the area (is 4.052e-18 A/um2, n 1.01) and
# dsubedge0_mod on the perimeter (is 4.052e-18 with n 1.01 and jsw 17.26e-18
# with ns 1, A/um), xti 2.112, in fA
proc hand_well_fa {area perimeter celsius} {
    set bottom [expr {4.052e-18 * $area * [diode_scale $celsius 1.01 2.112]}]
    set edge [expr {(4.052e-18 * [diode_scale $celsius 1.01 2.112]
        + 17.26e-18 * [diode_scale $celsius 1.0 2.112]) * $perimeter}]
    return [list [expr {$bottom * 1e15}] [expr {$edge * 1e15}]]
}

proc lef_area_um2 {path macro} {
    set text [read_text $path]
    if {![regexp "MACRO $macro\\M.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "no size of $macro in $path"
    }
    return [expr {$width * $height}]
}

# SEPARATE OPERATING POINT
# The decap as extracted and the kit's decap as its SPICE netlist, at 1.2 V.
proc op_leakage_pa {corner} {
    set process [dict get $::corners $corner process]
    set temp [dict get $::corners $corner temp]
    set folder [file join $::scratch op_$corner]
    file mkdir $folder
    set init {}
    foreach library [lsort [glob [file join $::kit libs.tech ngspice osdi *.osdi]]] {
        append init "osdi '$library'\n"
    }
    write_text [file join $folder .spiceinit] $init
    write_text [file join $folder op.sp] [join [list \
        "decap leakage" \
        ".lib [file join $::kit libs.tech ngspice models cornerMOSlv.lib] mos_$process" \
        ".include [file join $::root build extracted decap2h_8.spice]" \
        ".include $::kit_spice" \
        ".temp $temp" \
        "xdecap decap 0 decap2h_8" \
        "xkit kit 0 sg13g2_decap_8" \
        "vdecap decap 0 1.2" \
        "vkit kit 0 1.2" \
        ".control" \
        "op" \
        "let decap_pa = -i(vdecap) * 1e12" \
        "let kit_pa = -i(vkit) * 1e12" \
        "print decap_pa kit_pa" \
        ".endc" \
        ".end"] \n]\n
    set here [pwd]
    cd $folder
    try {
        set output [exec ngspice -b op.sp 2>@1]
    } finally {
        cd $here
    }
    set figures [figures_of $output]
    if {![dict exists $figures decap_pa] || ![dict exists $figures kit_pa]} {
        error "no leakage from ngspice:\n$output"
    }
    return $figures
}

# WELL LEAKAGE SCRIPT
proc well_leakage {args} {
    in_root {
        if {[catch {exec $::python benches/well_leakage.py {*}$args 2>@1} output]} {
            return -code error [regsub {\nchild process exited abnormally$} $output ""]
        }
    }
    return [figures_of $output]
}

# fill2h_1 with its NWell replaced by the given boxes (um)
proc fill_layout {path boxes} {
    set script [file join $::scratch layout.py]
    write_text $script [join [list \
        "import sys" \
        "import klayout.db as db" \
        "layout = db.Layout()" \
        "layout.read(sys.argv\[1\])" \
        "top = layout.cell('fill2h_1')" \
        "nwell = layout.layer(31, 0)" \
        "top.shapes(nwell).clear()" \
        "for box in sys.argv\[3:\]:" \
        "    left, bottom, right, top_edge = (float(value) for value in box.split(','))" \
        "    top.shapes(nwell).insert(db.DBox(left, bottom, right, top_edge))" \
        "layout.write(sys.argv\[2\])"] \n]\n
    exec $::python $script [file join $::root build gds fill2h_1.gds] $path {*}$boxes
    return $path
}

# RESET RULE
source [file join $root tests reset_rule.tcl]

test benches-dc-reset "the DC benches run every analysis after the first from a reset, with no alter" -body {
    set faults {}
    foreach bench {dc_decap dc_fill dc_tap} {
        lappend faults {*}[reset_faults [split [read_text [file join $root benches $bench.sp]] \n]]
    }
    set faults
} -result {}

# DECAP CAPACITANCE
foreach corner [dict keys $corners] {
    test benches-decap-step-ac-$corner "step and AC capacitance agree within 2%" -body {
        list \
            [near [figure dc_decap $corner decap_cap_ff] [figure dc_decap $corner decap_cap_ac_ff] 0.02] \
            [near [figure dc_decap $corner kit_cap_ff] [figure dc_decap $corner kit_cap_ac_ff] 0.02]
    } -result {1 1}

    # Inversion capacitance lies some 25% below the oxide's, from poly depletion
    # and the depth of the inversion charge, so a factor of 2 either way falls outside.
    test benches-decap-hand-$corner "capacitance is 0.6 to 1.0 of gate area times Cox" -body {
        set tox [dict get $corners $corner tox]
        set decap [hand_cap_ff [file join $root build extracted decap2h_8.spice] decap2h_8 $tox]
        set kit_cell [hand_cap_ff $kit_spice sg13g2_decap_8 $tox]
        set result {}
        foreach name {decap_cap_ff decap_cap_ac_ff} {
            lappend result [within [expr {[figure dc_decap $corner $name] / $decap}] 0.6 1.0]
        }
        foreach name {kit_cap_ff kit_cap_ac_ff} {
            lappend result [within [expr {[figure dc_decap $corner $name] / $kit_cell}] 0.6 1.0]
        }
        return $result
    } -result {1 1 1 1}

    test benches-decap-ratios-$corner "ratios follow from the raw figures and the LEF areas" -body {
        set decap_area [lef_area_um2 [file join $root lef decap2h_8.lef] decap2h_8]
        set kit_area [lef_area_um2 $kit_lef sg13g2_decap_8]
        set decap_cap [figure dc_decap $corner decap_cap_ff]
        set kit_cap [figure dc_decap $corner kit_cap_ff]
        set per_area [expr {($decap_cap / $decap_area) / ($kit_cap / $kit_area)}]
        set per_cap [expr {([figure dc_decap $corner decap_leak_pa] / $decap_cap)
            / ([figure dc_decap $corner kit_leak_pa] / $kit_cap)}]
        list \
            [near [figure dc_decap $corner decap_area_um2] $decap_area 1e-4] \
            [near [figure dc_decap $corner kit_area_um2] $kit_area 1e-4] \
            [near [figure dc_decap $corner cap_per_area_ratio] $per_area 1e-3] \
            [near [figure dc_decap $corner leak_per_cap_ratio] $per_cap 1e-3]
    } -result {1 1 1 1}

    # The kit's decap is its SPICE netlist here and signoff's extraction in the
    # bench, which differ in junction areas only.
    test benches-decap-leak-op-$corner "leakage at 1.2 V agrees with a separate operating point" -body {
        set op [op_leakage_pa $corner]
        list \
            [near [figure dc_decap $corner decap_leak_pa] [dict get $op decap_pa] 0.01] \
            [near [figure dc_decap $corner kit_leak_pa] [dict get $op kit_pa] 0.05]
    } -result {1 1}
}

# FILL CAPACITANCE
foreach corner [dict keys $corners] {
    test benches-fill-hand-$corner "rail capacitance within 10% of the drawn Metal1's" -body {
        near [figure dc_fill $corner fill_cap_af] [hand_fill_cap_af] 0.10
    } -result 1
}

# TAP CAPACITANCE
foreach corner [dict keys $corners] {
    test benches-tap-hand-$corner "VDDL capacitance within 10% of the drawn VDDL metal's" -body {
        near [figure dc_tap $corner tap_vddl_cap_af] [hand_tap_vddl_cap_af] 0.10
    } -result 1

    test benches-tap-netlist-$corner "the four figures follow the extracted capacitors" -body {
        set caps [extracted_caps_af [file join $root build extracted vddl_tap2h.spice] vddl_tap2h]
        set coupling [dict get $caps {VDD VDDL}]
        list \
            [near [figure dc_tap $corner tap_vddl_cap_af] [expr {[dict get $caps {VDDL VSS}] + $coupling}] 1e-3] \
            [near [figure dc_tap $corner tap_vddl_vdd_cap_af] $coupling 1e-3] \
            [near [figure dc_tap $corner tap_vddl_vss_cap_af] [dict get $caps {VDDL VSS}] 1e-3] \
            [near [figure dc_tap $corner tap_vdd_vss_cap_af] [dict get $caps {VDD VSS}] 1e-3]
    } -result {1 1 1 1}
}

# WELL LEAKAGE
test benches-well-geometry "NWell of fill2h_1 is the template's, 0.96 by 4.06 um" -body {
    set figures [well_leakage fill2h_1 --run [file join $scratch well]]
    list \
        [dict get $figures nwell_regions] \
        [near [dict get $figures nwell_area_um2] [expr {0.96 * 4.06}] 1e-6] \
        [near [dict get $figures nwell_perimeter_um] [expr {2 * (0.96 + 4.06)}] 1e-6] \
        [dict get $figures extracted_diodes]
} -result {1 1 1 0}

test benches-well-hand "leakage at 25 C and 125 C within 5% of the hand calculation" -body {
    set figures [well_leakage fill2h_1 --run [file join $scratch well]]
    set result {}
    foreach celsius {25 125} {
        lassign [hand_well_fa [dict get $figures nwell_area_um2] [dict get $figures nwell_perimeter_um] $celsius] bottom edge
        lappend result \
            [near [dict get $figures well_area_leak_${celsius}c_fa] $bottom 0.05] \
            [near [dict get $figures well_perimeter_leak_${celsius}c_fa] $edge 0.05] \
            [near [dict get $figures well_leak_${celsius}c_fa] [expr {$bottom + $edge}] 0.05]
    }
    return $result
} -result {1 1 1 1 1 1}

test benches-well-two-regions "two NWell regions of unequal size add up, in both orders" -body {
    set result {}
    foreach order {{-0.24,1.75,0.72,2.75 -0.24,4.0,0.72,5.81} {-0.24,4.0,0.72,5.81 -0.24,1.75,0.72,2.75}} {
        set layout [fill_layout [file join $scratch two_regions.gds] $order]
        set figures [well_leakage fill2h_1 --gds $layout --run [file join $scratch two_regions]]
        set area [expr {0.96 * 1.0 + 0.96 * 1.81}]
        set perimeter [expr {2 * (0.96 + 1.0) + 2 * (0.96 + 1.81)}]
        lassign [hand_well_fa $area $perimeter 125] bottom edge
        lappend result \
            [dict get $figures nwell_regions] \
            [near [dict get $figures nwell_area_um2] $area 1e-6] \
            [near [dict get $figures well_leak_125c_fa] [expr {$bottom + $edge}] 0.05]
    }
    return $result
} -result {2 1 1 2 1 1}

test benches-well-missing-layout "a missing layout fails" -body {
    well_leakage fill2h_1 --gds [file join $scratch none.gds] --run [file join $scratch well]
} -returnCodes error -match glob -result "*no layout*"

test benches-well-garbled-layout "a garbled layout fails" -body {
    well_leakage fill2h_1 --gds [file join $cases bench_garbled_layout.txt] --run [file join $scratch well]
} -returnCodes error -match glob -result "*cannot read*"

test benches-well-no-nwell "a layout with no NWell fails" -body {
    set layout [fill_layout [file join $scratch no_nwell.gds] {}]
    well_leakage fill2h_1 --gds $layout --run [file join $scratch well]
} -returnCodes error -match glob -result "*draws no NWell*"

test benches-well-missing-netlist "a missing extracted netlist fails" -body {
    well_leakage fill2h_1 --netlist [file join $scratch none.spice] --run [file join $scratch well]
} -returnCodes error -match glob -result "*no extracted netlist*"

test benches-well-garbled-netlist "a netlist cut short fails" -body {
    well_leakage fill2h_1 --netlist [file join $cases bench_fill_truncated.spice] --run [file join $scratch well]
} -returnCodes error -match glob -result "*no complete subcircuit*"

test benches-well-one-diode "a netlist that already holds one junction fails" -body {
    well_leakage fill2h_1 --netlist [file join $cases bench_fill_diode.spice] --run [file join $scratch well]
} -returnCodes error -match glob -result "*already models 1 junction*"

test benches-well-no-models "a kit folder without diode models fails" -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch nokit]
    file mkdir $env(PDK_ROOT)
} -body {
    well_leakage fill2h_1 --run [file join $scratch well]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*no diode models*"

test benches-well-garbled-models "diode models that ngspice cannot read fail" -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch garbled_models]
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file mkdir $models
    write_text [file join $models cornerDIO.lib] ".LIB dio_tt\n.model ddnwpsub garbled (is=\n.ENDL dio_tt\n"
} -body {
    well_leakage fill2h_1 --run [file join $scratch well]
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*ngspice failed*"

cleanupTests
