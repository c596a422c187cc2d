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

proc run_char {command args} {
    run_tcl char/char.tcl $command {*}$args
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

test char-corners-vars-1 {a parameter taken from [vars] is its number} -body {
    dict get [config::corner [file join $cases char_corners_vars.toml] typ $root] params
} -result {vddl 0.22}

test char-corners-vars-2 {a parameter that names no [vars] entry fails} -body {
    config::corners [file join $cases char_corners_vars_missing.toml] $root
} -returnCodes error -result {config: corner typ: param vddl: no [vars] entry vddl_lowest}

test char-corners-vars-3 {a [vars] entry that is no number fails} -body {
    config::corners [file join $cases char_corners_vars_garbled.toml] $root
} -returnCodes error -result {config: corner typ: param vddl: [vars] vddl_min is not a number: 0.2x}

test char-corners-vars-4 {a quoted number that names no entry fails} -body {
    config::corners [file join $cases char_corners_vars_string.toml] $root
} -returnCodes error -result {config: corner typ: param vddl is not a number}

test char-corners-vars-5 {the low-VDDL corners and the input range of ls_mdcvs_en_x1 read one entry} -setup {
    source [file join $root char cells.tcl]
} -body {
    set vddl [dict get [config::table [file join $root signoff peerrail_vmin.toml] vars $root] vddl_min]
    set corners [config::corners [file join $root signoff peerrail_vmin.toml] $root]
    list [lsort -unique [lmap corner $corners {expr {[dict get $corner params vddl] == $vddl}}]] \
        [expr {[lindex [cells::input_range ls_mdcvs_en_x1] 0] == $vddl}] [cells::input_range ls_dcvs_x1]
} -result {1 1 {0.66 1.2}}

test char-corners-9 {an unknown corner name fails} -body {
    config::corner [file join $cases char_corners_base.toml] fast
} -returnCodes error -match glob -result {config: *char_corners_base.toml has no corner fast}

test config-spec-row {a specification row is read with its plain values} -body {
    config::spec_row [file join $cases config_spec.toml] lowest $root
} -result {name lowest figure vmin.vddl_min_v max 0.3 at {vddl 0.3}}

test config-spec-included {a bound comes from the locked file that the configuration includes} -body {
    config::spec_bound signoff/peerrail.toml mdcvs_x1_vddl_min max $root
} -result 0.3

test config-spec-corners-kept {reading rows leaves the corners of the included file} -body {
    lmap corner [config::corners [file join $cases config_spec.toml] $root] {dict get $corner name}
} -result {typ slow}

test config-spec-missing {a row that is not there fails} -body {
    config::spec_row [file join $cases config_spec.toml] highest $root
} -returnCodes error -match glob -result {*0 rows named highest, not one}

test config-spec-twice {a row named twice fails} -body {
    config::spec_row [file join $cases config_spec.toml] twice $root
} -returnCodes error -match glob -result {*2 rows named twice, not one}

test config-spec-garbled {a bound that is not a number fails} -body {
    config::spec_bound [file join $cases config_spec.toml] garbled max $root
} -returnCodes error -match glob -result {*no max that is a number}

test config-spec-no-key {a row without the bound fails} -body {
    config::spec_bound [file join $cases config_spec.toml] lowest min $root
} -returnCodes error -match glob -result {*no min that is a number}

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
        run_char library -work [file join $scratch leakage $corner runs] \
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
    run_char library -netlists [file join $scratch empty] -work [file join $scratch missing] \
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
        run_char library -netlists $folder -work [file join $scratch garbled runs] \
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
    run_char library -work [file join $scratch tap runs] signoff/peerrail.toml typ_1p20V_25C_vddl1p20 $output vddl_tap2h
    set body [lindex [liberty::find_cell [liberty::load $output] vddl_tap2h $output] 3]
    set attributes [simple_attributes $body]
    list [lmap name {dont_touch dont_use is_tap_cell} {dict get $attributes $name}] \
        [lmap pin [liberty::groups $body pg_pin] {
            list [lindex $pin 2 0] [dict get [simple_attributes [lindex $pin 3]] pg_type]
        }]
} -result {{true true true} {{VDD primary_power} {VDDL primary_power} {VSS primary_ground}}}

test char-tap-2 {a corner without vddl fails for a cell with a VDDL port} -body {
    run_char library -work [file join $scratch novddl runs] tests/cases/char_corners_novddl.toml typ \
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

test char-verilog-4 {a shifter gets its function and specify delays at 6 ns and 10 fF} -body {
    set output [file join $scratch ls_test_x1.v]
    run_tcl char/verilog.tcl tests/cases/char_verilog.lib ls_test_x1 $output
    read_text $output
} -result {// Written by char/verilog.tcl from tests/cases/char_verilog.lib
`timescale 1ns/10ps
`celldefine
module ls_test_x1 (
    input A,
    input EN,
    output Y
`ifdef USE_POWER_PINS
    ,
    inout VDD,
    inout VSS
`endif
);
    assign Y = A | ~EN;
    specify
        (A => Y) = (4.250, 40.500);
        (EN => Y) = (0.800, 0.400);
    endspecify
endmodule
`endcelldefine
}

# Each case changes one part of the committed test Liberty.
proc verilog_case {name from to} {
    set path [file join $::scratch $name.lib]
    write_text $path [string map [list $from $to] [read_text [file join $::cases char_verilog.lib]]]
    run_tcl char/verilog.tcl $path ls_test_x1 [file join $::scratch $name.v]
}

test char-verilog-5 {a table without the 10 fF entry fails} -body {
    verilog_case noload {index_2 ("0.005, 0.01");} {index_2 ("0.005, 0.02");}
} -returnCodes error -match glob -result {verilog: ls_test_x1 cell_rise from A has no entry at slew 6 and load 0.01}

test char-verilog-6 {a negative delay at the specify point is written as zero, the other edge as it is} -body {
    verilog_case negative {"30, 40.5"} {"30, -0.5"}
    string trim [lindex [regexp -inline -line {^\s*\(A => Y\) = .*$} [read_text [file join $::scratch negative.v]]] 0]
} -result {(A => Y) = (4.250, 0.000);}

test char-verilog-7 {a function with Liberty's AND by juxtaposition is refused} -body {
    verilog_case juxtaposed {"A | !EN"} {"A EN"}
} -returnCodes error -result {verilog: ls_test_x1 Y: cannot read the function "A EN"}

test char-verilog-8 {a function with unbalanced parentheses is refused} -body {
    verilog_case unbalanced {"A | !EN"} {"(A | !EN"}
} -returnCodes error -result {verilog: ls_test_x1 Y: unbalanced parentheses in "(A | !EN"}

test char-verilog-9 {an output without a function fails} -body {
    verilog_case nofunction {function : "A | !EN";} {}
} -returnCodes error -result {verilog: ls_test_x1 output Y has no function}

test char-verilog-10 {an arc without a cell_fall table fails} -body {
    verilog_case nofall {cell_fall (delay_template) {
          index_1 ("1, 6");
          index_2 ("0.005, 0.01");
          values ("10, 20", "30, 40.5");
        }} {}
} -returnCodes error -result {verilog: ls_test_x1 Y from A has no cell_fall table}

# SPICE OPTIONS
test char-spice-1 {both configurations give the same [spice] options, Gear's method among them} -body {
    in_root {
        set full [config::table signoff/peerrail.toml spice]
        set low [config::table signoff/peerrail_vmin.toml spice]
    }
    list [expr {$full eq $low}] [regexp {(^|\s)method=gear(\s|$)} [dict get $full options]]
} -result {1 1}

test char-spice-2 {a [spice] key set in two files is refused} -body {
    config::table [file join $cases char_spice_twice.toml] spice $root
} -returnCodes error -result {config: [spice] options is set in two files}

test char-spice-3 {a configuration without [spice] gives no options} -body {
    config::table [file join $cases char_corners_base.toml] spice $root
} -result {}

# SHIFTER MEASUREMENT
source [file join $root char measure.tcl]
source [file join $root char cells.tcl]
source [file join $root char shifter.tcl]

test char-shifter-1 {the DC states of ls_mdcvs_en_x1 and the levels that the function gives} -body {
    lmap state [shifter::states ls_mdcvs_en_x1] {
        list [shifter::when $state] [shifter::expected ls_mdcvs_en_x1 $state]
    }
} -result {{{A & EN} 1} {{A & !EN} 1} {{!A & EN} 0} {{!A & !EN} 1}}

test char-shifter-2 {the input edge of each output edge follows the sense} -body {
    lmap {sense edge} {positive_unate rise positive_unate fall negative_unate rise negative_unate fall} {
        shifter::input_edge $sense $edge
    }
} -result {rise fall fall rise}

test char-shifter-3 {a ramp lasts its slew over the 20% to 80% span} -body {
    format %.6g [shifter::ramp 6e-9]
} -result 1e-08

test char-shifter-4 {an unknown cell is refused} -body {
    cells::shifter ls_nokit_x1
} -returnCodes error -result {cells: ls_nokit_x1 is not a shifter that the characteriser knows}

test char-shifter-5 {[spice] init lines are refused, not passed over} -body {
    set corner [config::corner [file join $cases char_spice_init.toml] typ $root]
    measure::header title $corner [file join $root build extracted ls_dcvs_x1.spice] \
        [config::table [file join $cases char_spice_init.toml] spice $root]
} -returnCodes error -result {measure: the characteriser cannot take [spice] init}

# A stand-in netlist for a cell, ls_dcvs_x1 unless named, in a folder of its own
proc stub_folder {name {cell ls_dcvs_x1}} {
    set folder [file join $::scratch stubs $name]
    file mkdir $folder
    file copy -force [file join $::cases $name.spice] [file join $folder $cell.spice]
    return $folder
}

proc measure_stub {name {cell ls_dcvs_x1} {job A}} {
    set output [file join $::scratch stubs $name.txt]
    run_char measure -netlists [stub_folder $name $cell] -work [file join $::scratch stubs runs $name] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 $cell $job $output
    read_text $output
}

# The largest error of an arc's delays and slews against R C ln 2 and R C ln 4
proc rc_worst {result resistance} {
    set worst 0
    foreach edge {rise fall} {
        foreach kind {delay transition} factor [list [expr {log(2)}] [expr {log(4)}]] {
            foreach row [dict get $result $edge $kind] {
                foreach value $row load [dict get $result loads] {
                    set expected [expr {$resistance * $load * $factor}]
                    set worst [expr {max($worst, abs($value / $expected - 1))}]
                }
            }
        }
    }
    return $worst
}

# The stand-in switches at the middle of the input edge into R C, so every
# delay is R C ln 2 and every slew R C ln 4.
test char-shifter-6 {delays and slews of an RC stand-in against R C ln 2 and R C ln 4} -body {
    expr {[rc_worst [measure_stub char_stub_rc] 50e3] < 0.03}
} -result 1

test char-shifter-7 {at 60 kohm Y is still 1.5% short of VDD when the 20 ns window ends} -body {
    measure_stub char_stub_rc_slow
} -returnCodes error -result {shifter: ls_dcvs_x1 A trial 5 (rise, slew 0.1e-9, load 80e-15): Y ends at 1.181728e+00 V, so the window is too short}

test char-shifter-8 {Y that crosses 50% three times in one edge fails} -body {
    measure_stub char_stub_glitch
} -returnCodes error -result {shifter: ls_dcvs_x1 A trial 0 (rise, slew 0.1e-9, load 2e-15): Y crosses 50% more than once}

test char-shifter-9 {Y that starts 1.1% of VDD off its rail fails} -body {
    measure_stub char_stub_offset
} -returnCodes error -result {shifter: ls_dcvs_x1 A trial 0 (rise, slew 0.1e-9, load 2e-15): Y starts at 1.320000e-02 V, not at 0 V}

test char-shifter-10 {a DC state whose Y sits 11% of VDD off its level fails} -body {
    set output [file join $::scratch stubs low.txt]
    run_char measure -netlists [stub_folder char_stub_low] -work [file join $::scratch stubs runs low] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_dcvs_x1 states $output
} -returnCodes error -result {shifter: ls_dcvs_x1 in state !A holds Y at 1.320000e-01 V, not at 0 V}

test char-shifter-11 {the DC states of the RC stand-in pass} -body {
    set output [file join $::scratch stubs rc_states.txt]
    run_char measure -netlists [stub_folder char_stub_rc] -work [file join $::scratch stubs runs rc_states] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_dcvs_x1 states $output
    dict keys [dict get [read_text $output] states]
} -result {A !A}

test char-shifter-12 {a missing extracted netlist fails the job} -body {
    file mkdir [file join $scratch empty]
    run_char measure -netlists [file join $scratch empty] -work [file join $scratch missing] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_dcvs_x1 A [file join $scratch missing.txt]
} -returnCodes error -match glob -result {measure: no extracted netlist *ls_dcvs_x1.spice}

test char-shifter-13 {a failing ngspice run fails the job and writes no result} -body {
    set folder [file join $scratch garbled_shifter]
    file mkdir $folder
    write_text [file join $folder ls_dcvs_x1.spice] \
        "* Deliberate test bug: the NMOS model name is misspelt\n[string map {sg13_lv_nmos sg13_lv_nmoz} \
        [read_text [file join $root build extracted ls_dcvs_x1.spice]]]"
    set output [file join $scratch garbled_shifter.txt]
    set failed [catch {
        run_char measure -netlists $folder -work [file join $scratch garbled_shifter runs] \
            signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_dcvs_x1 states $output
    } message]
    list $failed [string match {*measure: ngspice failed in *} $message] [file exists $output]
} -result {1 1 0}

test char-shifter-14 {an input waveform in the configuration is refused} -body {
    run_char measure -work [file join $scratch waveform] tests/cases/char_corners_merged.toml typ \
        ls_dcvs_x1 A [file join $scratch waveform.txt]
} -returnCodes error -result {char: the configuration sets models.waveform, and the characteriser drives straight ramps only}

test char-shifter-15 {a job that the cell does not have is refused} -body {
    run_char measure -work [file join $scratch nojob] signoff/peerrail.toml typ_1p20V_25C_vddl1p20 \
        ls_dcvs_x1 EN [file join $scratch nojob.txt]
} -returnCodes error -result {char: ls_dcvs_x1 has no job EN}

test char-shifter-16 {a library whose shifter result is missing fails} -body {
    file mkdir [file join $scratch noresult]
    run_char library -work [file join $scratch noresult] signoff/peerrail.toml typ_1p20V_25C_vddl1p20 \
        [file join $scratch noresult.lib] ls_dcvs_x1
} -returnCodes error -match glob -result {measure: no result *noresult/typ_1p20V_25C_vddl1p20/ls_dcvs_x1/states.txt}

# LATCH IN SLEEP
# The latch check takes nD - nC with the enable high and at the end of the
# sweep, and the largest move of either node in one step. Its bound is 10%
# of VDD, 0.12 V at 1.2 V.
set kept_state {A 1 EN 0}

test char-latch-1 {a latch that keeps its order either way passes} -body {
    list [shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 0.9 0.2 0.01] \
        [shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 -0.9 -0.2 0.01]
} -result {{} {}}

test char-latch-2 {a latch that turns from nD above nC to 0.1201 V below fails} -body {
    shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 0.9 -0.1201 0.01
} -returnCodes error -result {shifter: ls_mdcvs_en_x1 in state A & !EN ends the enable sweep with its latch nodes -0.1201 V apart, against 0.9 V with the enable high, so the latch took the other state}

test char-latch-3 {a latch that turns from nD below nC to 0.1201 V above fails} -body {
    shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 -0.9 0.1201 0.01
} -returnCodes error -match glob -result {*latch nodes 0.1201 V apart, against -0.9 V*}

test char-latch-4 {a latch that leans 0.1199 V the other way passes} -body {
    list [shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 0.9 -0.1199 0.01] \
        [shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 -0.9 0.1199 0.01]
} -result {{} {}}

test char-latch-5 {a step of 0.1201 V at 1.2 V fails and one of 0.1199 V passes} -body {
    list [catch {shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 0.9 0.8 0.1201} message] $message \
        [shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 0.9 0.8 0.1199]
} -result {1 {shifter: ls_mdcvs_en_x1 in state A & !EN moves a latch node by 0.1201 V in one step of the enable sweep, more than 0.12 V, so the sweep left the latch state} {}}

test char-latch-6 {a latch figure that is no number fails} -body {
    shifter::latch_kept ls_mdcvs_en_x1 $kept_state 1.2 0.9 nan 0.01
} -returnCodes error -result {shifter: ls_mdcvs_en_x1 in state A & !EN: the latch figure 'nan' is not a number}

test char-latch-7 {a cell with an enable and no latch nodes is refused} -body {
    set saved $cells::shifters
    dict unset cells::shifters ls_mdcvs_en_x1 latch
    try {
        shifter::latch_lines ls_mdcvs_en_x1 state_1
    } finally {
        set cells::shifters $saved
    }
} -returnCodes error -result {shifter: ls_mdcvs_en_x1 has an enable but names no latch nodes}

# A states job on the latch stand-in with its parameters set in a copy
proc latch_states {name parameters} {
    set folder [file join $::scratch latch $name]
    file mkdir $folder
    set text [read_text [file join $::cases char_stub_latch.spice]]
    foreach {parameter value} $parameters {
        set text [regsub -line "^\\.param $parameter = .*\$" $text ".param $parameter = $value"]
    }
    write_text [file join $folder ls_mdcvs_en_x1.spice] $text
    set output [file join $folder states.txt]
    run_char measure -netlists $folder -work [file join $folder runs] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_mdcvs_en_x1 states $output
    dict keys [dict get [read_text $output] states]
}

test char-latch-8 {the stand-in's states pass with its latch kept} -body {
    latch_states kept {}
} -result {{A & EN} {A & !EN} {!A & EN} {!A & !EN}}

# A drift of 0.7001 of VDD leaves nD 0.12012 V below nC at 1.2 V, and one of
# 0.6999 leaves it 0.11988 V below.
test char-latch-9 {a latch that drifts 0.12012 V past its other node fails the job and one 0.11988 V past passes} -body {
    list [catch {latch_states drift_outside {stub_drift 0.7001}} message] \
        [string match {*in state A & !EN ends the enable sweep with its latch nodes -1.2012*e-01 V apart*} $message] \
        [llength [latch_states drift_inside {stub_drift 0.6999}]]
} -result {1 1 4}

foreach {number node parameter} {10 nC stub_step_c 11 nD stub_step_d} {
    test char-latch-$number "a step of 0.1201 V in $node fails the job and one of 0.1199 V passes" -body {
        list [catch {latch_states ${parameter}_outside [list $parameter 0.1201]} message] \
            [string match {*moves a latch node by 1.201*e-01 V in one step*} $message] \
            [llength [latch_states ${parameter}_inside [list $parameter 0.1199]]]
    } -result {1 1 4}
}

test char-latch-12 {a netlist without the latch nodes fails the job} -body {
    file mkdir [file join $scratch latch none]
    file copy -force [file join $cases char_stub_enable.spice] [file join $scratch latch none ls_mdcvs_en_x1.spice]
    run_char measure -netlists [file join $scratch latch none] -work [file join $scratch latch none runs] \
        signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_mdcvs_en_x1 states [file join $scratch latch none states.txt]
} -returnCodes error -match glob -result {measure: ngspice failed in *latch/none/runs/*: Error: *}

# RESET RULE
source [file join $root tests reset_rule.tcl]

test char-reset-1 {an analysis after another with no reset between them breaks the rule} -body {
    reset_faults {.control op {dc vEN 1.2 0 -0.05} .endc}
} -result {{dc vEN 1.2 0 -0.05}}

test char-reset-2 {an alter, which the next reset would undo, breaks the rule} -body {
    reset_faults {.control {alter cload = 5e-15} reset {tran 1n 10n} .endc}
} -result {{alter cload = 5e-15}}

test char-reset-3 {every arc and states deck of the shifters keeps the rule} -body {
    set config [file join $root signoff peerrail.toml]
    set corner [config::corner $config typ_1p20V_25C_vddl1p20 $root]
    set spice [config::table $config spice $root]
    set faults {}
    foreach {cell case} {ls_mdcvs_en_x1 char_stub_enable ls_dcvs_x1 char_stub_rc} {
        set netlist [file join $cases $case.spice]
        foreach pin [dict keys [dict get [cells::shifter $cell] arcs]] {
            lappend faults {*}[reset_faults [shifter::arc_deck $corner $netlist $cell $pin $spice]]
        }
        lappend faults {*}[reset_faults [shifter::states_deck $corner $netlist $cell $spice]]
    }
    set faults
} -result {}

# FALLBACK TO THE TRANSIENT OP
# These lines are those of ngspice-45 on the extracted ls_mdcvs_en_x1 at ss
# 1.08 V -40 C and VDDL = 0.30 V, where every DC method failed on an EN sweep.
set fallback_log " Reference value :  1.08000e+00\rNote: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"

proc fallback_in {name text} {
    set path [file join $::scratch logs $name.log]
    file mkdir [file dirname $path]
    write_text $path $text
    measure::fallback $path
}

test char-fallback-1 {a log whose DC methods all failed shows both notes} -body {
    fallback_in every $fallback_log
} -result {{source stepping failed} {Transient op started}}

test char-fallback-2 {gmin stepping that completes is a DC solution} -body {
    fallback_in gmin "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
} -result {}

test char-fallback-3 {source stepping that completes after gmin stepping failed is a DC solution} -body {
    fallback_in source [join {
        "Warning: Dynamic gmin stepping failed" "Note: Starting true gmin stepping"
        "Warning: True gmin stepping failed" "Note: Starting source stepping"
        "Note: Source stepping completed"} \n]
} -result {}

test char-fallback-4 {failed source stepping alone is found} -body {
    fallback_in stepping "Note: Starting source stepping\nWarning: source stepping failed\n"
} -result {{source stepping failed}}

test char-fallback-5 {the transient op alone, after a carriage return, is found} -body {
    fallback_in transient " Reference value :  0.00000e+00\rNote: Transient op started\n"
} -result {{Transient op started}}

test char-fallback-6 {a missing log fails} -body {
    measure::fallback [file join $scratch logs absent.log]
} -returnCodes error -match glob -result {measure: no log *absent.log}

# The stand-in's floating node has no DC solution, and the committed
# characteriser recorded its states and arcs without a word.
test char-fallback-7 {DC states that fell back fail the job and write no result} -body {
    set output [file join $scratch stubs floating_states.txt]
    set failed [catch {
        run_char measure -netlists [stub_folder char_stub_floating] -work [file join $scratch stubs runs floating] \
            signoff/peerrail.toml typ_1p20V_25C_vddl1p20 ls_dcvs_x1 states $output
    } message]
    list $failed $message [file exists $output]
} -match glob -result {1 {measure: ls_dcvs_x1 states at typ_1p20V_25C_vddl1p20: an operating point or DC sweep did not converge and ngspice fell back to its transient op (source stepping failed, Transient op started) in *floating/typ_1p20V_25C_vddl1p20/ls_dcvs_x1/states/run.log} 0}

test char-fallback-8 {an arc whose trials start from the transient op fails the job} -body {
    measure_stub char_stub_floating
} -returnCodes error -match glob -result {measure: ls_dcvs_x1 A at typ_1p20V_25C_vddl1p20: an operating point or DC sweep did not converge and ngspice fell back to its transient op (*) in *ls_dcvs_x1/A/run.log}

test char-fallback-9 {a physical cell's leakage that fell back fails the library and writes no Liberty} -body {
    set output [file join $scratch floating_decap.lib]
    set failed [catch {
        run_char library -netlists [stub_folder char_stub_decap_floating decap2h_8] \
            -work [file join $scratch stubs runs floating_decap] \
            signoff/peerrail.toml typ_1p20V_25C_vddl1p20 $output decap2h_8
    } message]
    list $failed [string match {measure: decap2h_8 leakage at typ_1p20V_25C_vddl1p20: * fell back to its transient op *} $message] \
        [file exists $output]
} -result {1 1 0}

test char-fallback-10 {the extracted ls_mdcvs_en_x1 at ss 1.08 V -40 C and VDDL = 0.30 V fails its states job} -body {
    run_char measure -work [file join $scratch cold] tests/cases/char_corners_cold.toml cold \
        ls_mdcvs_en_x1 states [file join $scratch cold.txt]
} -returnCodes error -match glob -result {measure: ls_mdcvs_en_x1 states at cold: * fell back to its transient op *}

# VALUES AFTER A RESET
# Arc tables of an ls_dcvs_x1 stand-in at a 1 ns slew and the given loads,
# from the characteriser in tree. It runs in an interpreter of its own, so
# that the grid of this one stays as it is.
proc stub_tables {tree name loads} {
    set config [file join $::root signoff peerrail.toml]
    set corner [config::corner $config typ_1p20V_25C_vddl1p20 $::root]
    set spice [config::table $config spice $::root]
    set child [interp create]
    try {
        foreach file {config measure liberty cells shifter} {
            $child eval [list source [file join $tree char $file.tcl]]
        }
        $child eval [list set cells::slews {1e-9}]
        $child eval [list set cells::loads $loads]
        return [$child eval [list shifter::arc [file join $::scratch tables $name] $corner \
            [file join $::cases char_stub_rc.spice] ls_dcvs_x1 A $spice]]
    } finally {
        interp delete $child
    }
}

# The tables whose entries for two loads in one deck are not those of two
# decks of one load each, within 1e-9
proc joined_apart {tree name} {
    set joined [stub_tables $tree ${name}_joined {5e-15 40e-15}]
    set light [stub_tables $tree ${name}_light {5e-15}]
    set heavy [stub_tables $tree ${name}_heavy {40e-15}]
    set differ {}
    foreach edge {rise fall} {
        foreach kind {delay transition} {
            set both [lindex [dict get $joined $edge $kind] 0]
            set apart [list [lindex [dict get $light $edge $kind] 0 0] [lindex [dict get $heavy $edge $kind] 0 0]]
            foreach value $both alone $apart {
                if {abs($value / $alone - 1) > 1e-9} {
                    lappend differ "$edge $kind"
                    break
                }
            }
        }
    }
    return $differ
}

# A copy of the characteriser with a planted bug
proc patched_char {patch} {
    set tree [file join $::scratch [file rootname [file tail $patch]]]
    file delete -force $tree
    file mkdir [file join $tree char]
    foreach path [glob [file join $::root char *.tcl]] {
        file copy $path [file join $tree char]
    }
    exec patch -s -p1 -d $tree -i $patch
    return $tree
}

test char-values-1 {two loads in one deck give the entries of two decks of one load each} -body {
    joined_apart $root product
} -result {}

test char-values-2 {a load set by alter before the reset is lost in every table} -body {
    joined_apart [patched_char [file join $cases char_alter_load.patch]] alter_load
} -result {{rise delay} {rise transition} {fall delay} {fall transition}}

# EN is set once before the first trial and must stay high through every reset.
test char-values-3 {the A arc of an ls_mdcvs_en_x1 stand-in against R C ln 2 and R C ln 4} -body {
    expr {[rc_worst [measure_stub char_stub_enable ls_mdcvs_en_x1] 50e3] < 0.03}
} -result 1

test char-values-4 {a side input set by alter before the resets leaves Y high and fails the job} -body {
    set tree [patched_char [file join $cases char_alter_side.patch]]
    in_root {
        catch {exec tclsh [file join $tree char char.tcl] measure -netlists [stub_folder char_stub_enable ls_mdcvs_en_x1] \
            -work [file join $scratch alter_side runs] signoff/peerrail.toml typ_1p20V_25C_vddl1p20 \
            ls_mdcvs_en_x1 A [file join $scratch alter_side A.txt] 2>@1} message
    }
    regsub {\nchild process exited abnormally$} $message ""
} -match glob -result {measure: ngspice failed in *alter_side/runs/*/A: Error: measure  trial_0_cross  when(WHEN) : out of interval}

# The extracted cell at tt 25 C and the lowest VDDL, where the last point of
# a sweep in 24 steps lands in the other latch state
test char-latch-13 {an enable sweep in 24 steps fails the states job of the extracted cell at the lowest VDDL} -body {
    set tree [patched_char [file join $cases char_sweep_coarse.patch]]
    in_root {
        catch {exec tclsh [file join $tree char char.tcl] measure -work [file join $scratch latch coarse] \
            signoff/peerrail_vmin.toml typ_1p20V_25C_vddlmin ls_mdcvs_en_x1 states \
            [file join $scratch latch coarse states.txt] 2>@1} message
    }
    regsub {\nchild process exited abnormally$} $message ""
} -match glob -result {shifter: ls_mdcvs_en_x1 in state A & !EN ends the enable sweep with its latch nodes -2.54*e-01 V apart, against 1.01*e+00 V with the enable high, so the latch took the other state}

# LIBERTY OF THE SHIFTERS
proc liberty_cell {path cell} {
    lindex [liberty::find_cell [liberty::load $path] $cell $path] 3
}

proc group_with {body type key value} {
    foreach group [liberty::groups $body $type] {
        if {[dict exists [simple_attributes [lindex $group 3]] $key]
            && [dict get [simple_attributes [lindex $group 3]] $key] eq $value} {
            return [lindex $group 3]
        }
    }
    error "no $type with $key $value"
}

# An entry of a delay table, by index positions
proc table_entry {body kind row column} {
    foreach entry [lindex [liberty::groups $body $kind] 0 3] {
        if {[lindex $entry 1] eq "values"} {
            return [lindex [split [string map {" " ""} [lindex $entry 2 $row]] ,] $column]
        }
    }
    error "no values in $kind"
}

test char-liberty-8 {the shifters carry the level-shifter attributes} -body {
    set path [file join $root build lib peerrail_typ_1p20V_25C_vddl1p20.lib]
    set body [liberty_cell $path ls_mdcvs_en_x1]
    set attributes [simple_attributes $body]
    set pins [lmap pin {A EN} {simple_attributes [lindex [group_with $body pin direction input] 0]}]
    list [dict get $attributes is_level_shifter] [dict get $attributes level_shifter_type] \
        [dict get [simple_attributes [lindex [liberty::groups $body pg_pin] 0 3]] std_cell_main_rail] \
        [lmap pin [liberty::groups $body pin] {
            set found [simple_attributes [lindex $pin 3]]
            list [lindex $pin 2 0] [dict get $found related_power_pin] \
                [expr {[dict exists $found input_signal_level] ? [dict get $found input_signal_level] : "-"}] \
                [dict exists $found level_shifter_data_pin] [dict exists $found level_shifter_enable_pin]
        }]
} -result {true LH true {{A VDDL VDDL 1 0} {EN VDD VDD 0 1} {Y VDD - 0 0}}}

test char-liberty-9 {a template whose index falls is refused} -body {
    set corner [config::corner signoff/peerrail.toml typ_1p20V_25C_vddl1p20 $root]
    liberty::library test $corner {} test [list {lu_table_template delay_template {1 0.5} {0.01 0.02}}]
} -returnCodes error -result {liberty: delay_template index_1: index not strictly increasing at 0.5}

test char-liberty-10 {an arc without a fall_transition table is refused} -body {
    liberty::pin ls_test_x1 [dict create name Y attributes {direction output} timing [list [dict create \
        related A sense positive_unate template delay_template \
        cell_rise {{1 2} {0.01 0.02} {{1 2} {3 4}}} rise_transition {{1 2} {0.01 0.02} {{1 2} {3 4}}} \
        cell_fall {{1 2} {0.01 0.02} {{1 2} {3 4}}}]]]
} -returnCodes error -result {liberty: ls_test_x1 Y from A has no fall_transition}

# SECOND DECKS
# These decks are written apart from the characteriser: PULSE sources, dot
# statements instead of a control loop, two instances in one run, and the
# simulator's own integration with a fixed 0.1 ns step limit.
proc second_deck {folder lines figures} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    file mkdir $folder
    file copy -force [file join $kit libs.tech/ngspice/.spiceinit] $folder
    write_text [file join $folder second.sp] [join [concat [list \
        "* second deck" \
        ".lib [file join $kit libs.tech/ngspice/models/cornerMOSlv.lib] mos_tt" \
        ".include [file join $::root build extracted ls_mdcvs_en_x1.spice]" \
        ".temp 25"] $lines [list .end]] \n]\n
    set here [pwd]
    cd $folder
    try {
        set ::env(PDK) ihp-sg13g2
        exec ngspice -b second.sp >& second.log
    } finally {
        cd $here
    }
    set log [read_text [file join $folder second.log]]
    lmap figure $figures {
        if {![regexp -line "^$figure\\s*=\\s*(\\S+)" $log -> value]} {
            error "no $figure in [file join $folder second.log]"
        }
        set value
    }
}

# Slew index 1 (1 ns) and load index 2 (10 fF) of the A to Y tables at tt 1.2 V
test char-second-1 {A to Y delays of ls_mdcvs_en_x1 against a second deck} -body {
    set ramp [expr {1e-9 / 0.6}]
    lassign [second_deck [file join $scratch second delay] [list \
        "vdd vdd 0 1.2" "vddl vddl 0 1.2" "ven en 0 1.2" \
        "vrising a1 0 pulse(0 1.2 10n $ramp $ramp 10u 20u)" \
        "vfalling a2 0 pulse(1.2 0 10n $ramp $ramp 10u 20u)" \
        "x1 a1 en y1 vdd vddl 0 ls_mdcvs_en_x1" "c1 y1 0 10f" \
        "x2 a2 en y2 vdd vddl 0 ls_mdcvs_en_x1" "c2 y2 0 10f" \
        ".tran 0.1n 1u 0 0.1n" \
        ".meas tran rise_delay trig v(a1) val=0.6 rise=1 targ v(y1) val=0.6 rise=1" \
        ".meas tran fall_delay trig v(a2) val=0.6 fall=1 targ v(y2) val=0.6 fall=1"] {rise_delay fall_delay}] rise fall
    set body [group_with [group_with [liberty_cell [file join $root build lib peerrail_typ_1p20V_25C_vddl1p20.lib] \
        ls_mdcvs_en_x1] pin direction output] timing related_pin A]
    set table_rise [expr {[table_entry $body cell_rise 1 2] * 1e-9}]
    set table_fall [expr {[table_entry $body cell_fall 1 2] * 1e-9}]
    list [expr {abs($table_rise / $rise - 1) < 0.02}] [expr {abs($table_fall / $fall - 1) < 0.02}]
} -result {1 1}

test char-second-2 {leakage of ls_mdcvs_en_x1 with A low and EN high against an operating point} -body {
    lassign [second_deck [file join $scratch second leakage] [list \
        "vdd vdd 0 1.2" "vddl vddl 0 1.2" "ven en 0 1.2" "va a 0 0" \
        "x1 a en y vdd vddl 0 ls_mdcvs_en_x1" \
        ".control" "op" "let from_vdd = -v(vdd) * i(vdd)" "let from_vddl = -v(vddl) * i(vddl)" \
        "print from_vdd from_vddl" ".endc"] {from_vdd from_vddl}] vdd_w vddl_w
    set body [liberty_cell [file join $root build lib peerrail_typ_1p20V_25C_vddl1p20.lib] ls_mdcvs_en_x1]
    set stated {}
    foreach group [liberty::groups $body leakage_power] {
        set found [simple_attributes [lindex $group 3]]
        if {[dict get $found when] eq "!A & EN"} {
            dict set stated [dict get $found related_pg_pin] [expr {[dict get $found value] * 1e-12}]
        }
    }
    list [expr {abs([dict get $stated VDD] / $vdd_w - 1) < 0.01}] [expr {abs([dict get $stated VDDL] / $vddl_w - 1) < 0.01}]
} -result {1 1}

# EN falls in 10 ns on two cells on supplies of their own, one with A held
# high and one with A held low, and the run goes on for 100 ms, by when the
# supply currents have settled. Each latch must keep the order of its nodes,
# and each EN-low leakage of the Liberty must be within 5% of the run's.
test char-second-3 {EN-low leakage of ls_mdcvs_en_x1 at tt 25 C and the lowest VDDL against a transient} -body {
    set vddl [config::var [config::table [file join $root signoff peerrail_vmin.toml] vars $root] vddl_min "the test"]
    set lines [list ".option method=gear" "ven en 0 pwl(0 1.2 10n 1.2 20n 0)"]
    set control [list .control "set num_threads=1" "tran 1n 100m 0 1m" "let last = length(time) - 1"]
    set figures {}
    foreach side {high low} level [list $vddl 0] {
        lappend lines "va_$side a_$side 0 $level" "vdd_$side vdd_$side 0 1.2" "vddl_$side vddl_$side 0 $vddl" \
            "x_$side a_$side en y_$side vdd_$side vddl_$side 0 ls_mdcvs_en_x1" "c_$side y_$side 0 10f"
        lappend control \
            "let from_vdd_$side = (-v(vdd_$side) * i(vdd_$side))\[last\]" \
            "let from_vddl_$side = (-v(vddl_$side) * i(vddl_$side))\[last\]" \
            "let before_$side = v(x_$side.nd)\[0\] - v(x_$side.nc)\[0\]" \
            "let after_$side = v(x_$side.nd)\[last\] - v(x_$side.nc)\[last\]"
        lappend figures from_vdd_$side from_vddl_$side before_$side after_$side
    }
    lappend control "print [join $figures]" .endc
    set run {}
    foreach figure $figures value [second_deck [file join $scratch second sleep] [concat $lines $control] $figures] {
        dict set run $figure $value
    }

    set body [liberty_cell [file join $root build lib peerrail_typ_1p20V_25C_vddlmin.lib] ls_mdcvs_en_x1]
    set stated {}
    foreach group [liberty::groups $body leakage_power] {
        set found [simple_attributes [lindex $group 3]]
        dict set stated [dict get $found when] [dict get $found related_pg_pin] [expr {[dict get $found value] * 1e-12}]
    }
    set result {}
    foreach side {high low} when {{A & !EN} {!A & !EN}} {
        lappend result [expr {[dict get $run before_$side] * [dict get $run after_$side] > 0}]
        foreach supply {VDD VDDL} {
            set settled [dict get $run from_[string tolower $supply]_$side]
            lappend result [expr {abs([dict get $stated $when $supply] / $settled - 1) < 0.05}]
        }
    }
    return $result
} -result {1 1 1 1 1 1}

cleanupTests
