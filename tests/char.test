package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

source [file join $root char config.tcl]
source [file join $root char liberty.tcl]

proc in_root {script} {
    set here [pwd]
    cd $::root
    try {
        uplevel 1 $script
    } finally {
        cd $here
    }
}

# A script's own message, without the note that exec adds on a non-zero exit.
proc run_tcl {script args} {
    in_root {
        if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
            return -code error [regsub {\nchild process exited abnormally$} $output ""]
        }
    }
    return $output
}

proc run_char {args} {
    run_tcl char/char.tcl {*}$args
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

# SPICE number with n or u suffix
proc spice_number {text} {
    regexp {^([0-9.eE+-]+)([a-z]*)$} [string tolower $text] -> number suffix
    return [expr {$number * [dict get {"" 1 n 1e-9 u 1e-6} $suffix]}]
}

proc gate_area_um2 {text cell} {
    set start [string first ".subckt $cell " $text]
    set end [string first .ends $text $start]
    if {$start < 0 || $end < 0} {
        error "no subcircuit $cell"
    }
    set area 0
    foreach line [split [string range $text $start $end] \n] {
        if {[regexp {\mw=(\S+)\s+l=(\S+)} $line -> width length]} {
            set area [expr {$area + [spice_number $width] * [spice_number $length] * 1e12}]
        }
    }
    return $area
}

# CORNER READER
test char-corners-1 {the locked corners of the project's configuration} -body {
    in_root {
        lmap corner [config::corners signoff/peerrail.toml] {
            dict with corner {list $name $process $vdd $temp $params}
        }
    }
} -result {{typ_1p20V_25C_vddl1p20 tt 1.2 25 {vddl 1.2}} {slow_1p08V_125C_vddl1p20 ss 1.08 125 {vddl 1.2}}}

test char-corners-2 {a later table adds lib to an included corner} -body {
    set corners [config::corners [file join $cases char_corners_merged.toml] $root]
    list [llength $corners] [dict get [lindex $corners 1] name] [dict get [lindex $corners 1] lib] \
        [dict get [lindex $corners 1] vdd] [dict exists [lindex $corners 0] lib]
} -result {2 slow build/lib/slow.lib 1.08 0}

test char-corners-3 {a second vdd for a corner is refused} -body {
    config::corners [file join $cases char_corners_conflict.toml] $root
} -returnCodes error -result {config: corner typ: vdd is set twice with different values}

test char-corners-4 {a garbled number fails with its line} -body {
    config::corners [file join $cases char_corners_garbled.toml]
} -returnCodes error -match glob -result {config: *char_corners_garbled.toml:5: unreadable value '1.2.0'}

test char-corners-5 {a file that ends inside an array fails} -body {
    config::corners [file join $cases char_corners_truncated.toml]
} -returnCodes error -match glob -result {config: *char_corners_truncated.toml:7: unclosed array}

test char-corners-6 {a missing file fails} -body {
    config::corners [file join $cases char_corners_absent.toml]
} -returnCodes error -match glob -result {config: cannot read *char_corners_absent.toml}

test char-corners-7 {a corner without vdd fails} -body {
    config::corners [file join $cases char_corners_novdd.toml]
} -returnCodes error -result {config: corner typ has no vdd}

test char-corners-8 {a quoted vdd fails} -body {
    config::corners [file join $cases char_corners_quoted.toml]
} -returnCodes error -result {config: corner typ: vdd is not a number}

test char-corners-9 {an unknown corner name fails} -body {
    config::corner [file join $cases char_corners_base.toml] fast
} -returnCodes error -match glob -result {config: *char_corners_base.toml has no corner fast}

# LIBERTY WRITER
test char-liberty-1 {a table with increasing indices} -body {
    join [liberty::table cell_rise delay_2x2 {0.01 0.1} {0.001 0.01} {{0.02 0.03} {0.04 0.05}}] \n
} -result "cell_rise (delay_2x2) \{
  index_1 (\"0.01, 0.1\");
  index_2 (\"0.001, 0.01\");
  values (\"0.02, 0.03\", \\
    \"0.04, 0.05\");
\}"

test char-liberty-2 {an index with two equal entries is refused} -body {
    liberty::table cell_rise delay_2x2 {0.01 0.01} {0.001 0.01} {{0.02 0.03} {0.04 0.05}}
} -returnCodes error -result {liberty: cell_rise index_1: index not strictly increasing at 0.01}

test char-liberty-3 {a decreasing index is refused} -body {
    liberty::table cell_rise delay_2x2 {0.01 0.1} {0.01 0.001} {{0.02 0.03} {0.04 0.05}}
} -returnCodes error -result {liberty: cell_rise index_2: index not strictly increasing at 0.001}

test char-liberty-4 {a non-numeric table value is refused} -body {
    liberty::table cell_rise delay_2x2 {0.01 0.1} {0.001 0.01} {{0.02 0.03} {0.04 nan}}
} -returnCodes error -result {liberty: cell_rise values: not a number: nan}

test char-liberty-5 {a row with a value missing is refused} -body {
    liberty::table cell_rise delay_2x2 {0.01 0.1} {0.001 0.01} {{0.02 0.03} {0.04}}
} -returnCodes error -result {liberty: cell_rise: value missing, a row has 1 values for 2 index_2 values}

test char-liberty-6 {a missing leakage is refused} -body {
    liberty::cell {name decap2h_8 area 29.0304 leakage "" attributes {} pg_pins {}}
} -returnCodes error -result {liberty: decap2h_8 leakage: value missing}

test char-liberty-7 {a non-numeric area is refused} -body {
    liberty::cell {name decap2h_8 area 29.03um2 leakage 1 attributes {} pg_pins {}}
} -returnCodes error -result {liberty: decap2h_8 area: not a number: 29.03um2}

# LEAKAGE
# The second deck sweeps VDD and reads the current into the VSS source, not
# the power from VDD at an operating point as the characteriser does.
proc sweep_leakage_pw {folder section temp vdd} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file mkdir $folder
    file copy -force [file join $kit libs.tech/ngspice/.spiceinit] $folder
    write_text [file join $folder sweep.sp] [join [list \
        "* decap2h_8 supply sweep" \
        ".lib [file join $kit libs.tech/ngspice/models/cornerMOSlv.lib] $section" \
        ".include [file join $::root build extracted decap2h_8.spice]" \
        ".temp $temp" \
        "Vsupply top 0 0" \
        "Vground bottom 0 0" \
        "Xdecap top bottom decap2h_8" \
        ".dc Vsupply 0 $vdd 0.02" \
        ".meas dc ground_a find i(Vground) at=$vdd" \
        ".control" \
        "set num_threads=1" \
        "run" \
        ".endc" \
        ".end"] \n]\n
    set here [pwd]
    cd $folder
    try {
        set ::env(PDK) ihp-sg13g2
        exec ngspice -b sweep.sp >& sweep.log
    } finally {
        cd $here
    }
    if {![regexp -line {^ground_a\s*=\s*(\S+)} [read_text [file join $folder sweep.log]] -> ground_a]} {
        error "no ground_a in [file join $folder sweep.log]"
    }
    return [expr {$vdd * $ground_a * 1e12}]
}

# The hand estimate scales the kit decap's leakage by gate area. Our NMOS and
# PMOS areas are each about 3.3 times the kit's, so the split of tunnelling
# current between the two hardly matters.
proc estimate_leakage_pw {kit_library} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    set library [read_text [file join $kit libs.ref/sg13g2_stdcell/lib $kit_library]]
    regexp {cell \(sg13g2_decap_8\) \{[^\}]*?cell_leakage_power : ([0-9.]+);} $library -> kit_pw
    set kit_area [gate_area_um2 [read_text [file join $kit libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]] sg13g2_decap_8]
    set our_area [gate_area_um2 [read_text [file join $::root build extracted decap2h_8.spice]] decap2h_8]
    return [expr {$kit_pw * $our_area / $kit_area}]
}

set number 0
foreach {corner section temp vdd kit_library} {
    typ_1p20V_25C_vddl1p20   mos_tt 25  1.2  sg13g2_stdcell_typ_1p20V_25C.lib
    slow_1p08V_125C_vddl1p20 mos_ss 125 1.08 sg13g2_stdcell_slow_1p08V_125C.lib
} {
    test char-leakage-[incr number] "decap2h_8 at $corner against a DC sweep and the kit's decap" -body {
        set output [file join $scratch leakage $corner peerrail.lib]
        run_char -work [file join $scratch leakage $corner runs] \
            signoff/peerrail.toml $corner $output decap2h_8
        set cell [liberty::find_cell [liberty::load $output] decap2h_8 $output]
        foreach entry [lindex $cell 3] {
            if {[lrange $entry 0 1] eq {simple cell_leakage_power}} {
                set leakage_pw [lindex $entry 2]
            }
        }
        set sweep_pw [sweep_leakage_pw [file join $scratch leakage $corner sweep] $section $temp $vdd]
        set estimate_pw [estimate_leakage_pw $kit_library]
        list [expr {abs($leakage_pw / $sweep_pw - 1) < 0.02}] \
            [expr {$leakage_pw > $estimate_pw / 1.5 && $leakage_pw < $estimate_pw * 1.5}]
    } -result {1 1}
}

test char-leakage-3 {a missing extracted netlist fails the characteriser} -body {
    file mkdir [file join $scratch empty]
    run_char -netlists [file join $scratch empty] -work [file join $scratch missing] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 [file join $scratch missing.lib] decap2h_8
} -returnCodes error -match glob -result {measure: no extracted netlist *decap2h_8.spice}

test char-leakage-4 {a failing ngspice run fails the characteriser and writes no Liberty} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    set netlist [read_text [file join $root build extracted decap2h_8.spice]]
    write_text [file join $folder decap2h_8.spice] \
        "* Deliberate test bug: the NMOS model name is misspelt\n[string map {sg13_lv_nmos sg13_lv_nmoz} $netlist]"
    set output [file join $scratch garbled.lib]
    set failed [catch {
        run_char -netlists $folder -work [file join $scratch garbled runs] \
            signoff/peerrail.toml typ_1p20V_25C_vddl1p20 $output decap2h_8
    } message]
    list $failed [string match {*measure: ngspice failed in *unknown subckt*} $message] [file exists $output]
} -result {1 1 0}

# TAP
# Name and value of each simple attribute of a Liberty group
proc simple_attributes {body} {
    set found {}
    foreach entry $body {
        if {[lindex $entry 0] eq "simple"} {
            lappend found [lindex $entry 1] [lindex $entry 2]
        }
    }
    return $found
}

test char-tap-1 {vddl_tap2h is a tap cell with VDDL as a power pin} -body {
    set output [file join $scratch tap peerrail.lib]
    run_char -work [file join $scratch tap runs] signoff/peerrail.toml typ_1p20V_25C_vddl1p20 $output vddl_tap2h
    set body [lindex [liberty::find_cell [liberty::load $output] vddl_tap2h $output] 3]
    set attributes [simple_attributes $body]
    list [lmap name {dont_touch dont_use is_tap_cell} {dict get $attributes $name}] \
        [lmap pin [liberty::groups $body pg_pin] {
            list [lindex $pin 2 0] [dict get [simple_attributes [lindex $pin 3]] pg_type]
        }]
} -result {{true true true} {{VDD primary_power} {VDDL primary_power} {VSS primary_ground}}}

test char-tap-2 {a corner without vddl fails for a cell with a VDDL port} -body {
    run_char -work [file join $scratch novddl runs] tests/cases/char_corners_novddl.toml typ \
        [file join $scratch novddl.lib] vddl_tap2h
} -returnCodes error -result {measure: corner typ has no vddl}

# VERILOG
test char-verilog-1 {an empty module with power ports under USE_POWER_PINS} -body {
    set output [file join $scratch decap2h_8.v]
    run_tcl char/verilog.tcl tests/cases/char_verilog.lib decap2h_8 $output
    read_text $output
} -result {// Written by char/verilog.tcl from tests/cases/char_verilog.lib
`timescale 1ns/10ps
`celldefine
module decap2h_8 (
`ifdef USE_POWER_PINS
    inout VDD,
    inout VSS
`endif
);
endmodule
`endcelldefine
}

test char-verilog-2 {a garbled Liberty file fails} -body {
    run_tcl char/verilog.tcl tests/cases/char_verilog_garbled.lib decap2h_8 [file join $scratch garbled.v]
} -returnCodes error -result "liberty: tests/cases/char_verilog_garbled.lib: expected '\}', found ''"

test char-verilog-3 {a cell missing from the Liberty file fails} -body {
    run_tcl char/verilog.tcl tests/cases/char_verilog.lib fill2h_1 [file join $scratch fill2h_1.v]
} -returnCodes error -result {liberty: tests/cases/char_verilog.lib has no cell fill2h_1}

cleanupTests
