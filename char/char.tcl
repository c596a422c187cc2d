set here [file dirname [file normalize [info script]]]
source [file join $here config.tcl]
source [file join $here measure.tcl]
source [file join $here liberty.tcl]
source [file join $here cells.tcl]
source [file join $here shifter.tcl]

set usage "usage: tclsh char/char.tcl measure ?-netlists DIR? ?-work DIR? CONFIG CORNER CELL JOB OUTPUT
       tclsh char/char.tcl library ?-netlists DIR? ?-lef DIR? ?-work DIR? CONFIG CORNER OUTPUT CELL..."

# PHYSICAL CELLS
set physical {
    fill2h_*   is_filler_cell
    decap2h_*  is_decap_cell
    vddl_tap2h is_tap_cell
}
set pg_types {VDD primary_power VDDL primary_power VSS primary_ground}

proc lef_area {path cell} {
    if {![file isfile $path]} {
        error "char: no LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set start [string first "MACRO $cell\n" $text]
    set end [string first "END $cell\n" $text $start]
    if {$start < 0 || $end < 0
        || ![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] -> width height]
        || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "char: $path has no SIZE for $cell"
    }
    return [expr {$width * $height}]
}

proc physical_attributes {cell} {
    foreach {pattern attribute} $::physical {
        if {[string match $pattern $cell]} {
            return [list dont_touch true dont_use true $attribute true]
        }
    }
    error "char: $cell is neither a physical cell nor a shifter"
}

proc pg_pins {ports} {
    set pins {}
    foreach port $ports {
        if {[dict exists $::pg_types $port]} {
            lappend pins $port [dict get $::pg_types $port]
        }
    }
    return $pins
}

# JOBS
# A shifter's job is one of its arcs, named by the related input, or its
# DC states. Each runs one ngspice deck in a folder of its own.
proc jobs {cell} {
    concat [dict keys [dict get [cells::shifter $cell] arcs]] states
}

proc measure_job {options config cornerName cell job output} {
    set corner [config::corner $config $cornerName]
    set spice [config::table $config spice]
    set models [config::table $config models]
    if {[dict exists $models waveform]} {
        error "char: the configuration sets models.waveform, and the characteriser drives straight ramps only"
    }
    if {$job ni [jobs $cell]} {
        error "char: $cell has no job $job"
    }
    set netlist [file join [dict get $options -netlists] $cell.spice]
    set folder [file join [dict get $options -work] $cornerName $cell $job]
    if {$job eq "states"} {
        set result [shifter::leakage $folder $corner $netlist $cell $spice]
    } else {
        set result [shifter::arc $folder $corner $netlist $cell $job $spice]
    }
    measure::write_result $output $result
}

# SHIFTER RECORDS
# Figures are in SI units and the library's units are ns, pF and pJ.
proc scaled {rows factor} {
    lmap row $rows {lmap value $row {expr {$value * $factor}}}
}

proc shifter_record {options cornerName cell ports} {
    set description [cells::shifter $cell]
    set folder [file join [dict get $options -work] $cornerName $cell]
    set slews [lmap slew $cells::slews {expr {$slew * 1e9}}]
    set loads [lmap load $cells::loads {expr {$load * 1e12}}]

    set states [dict get [measure::read_result [file join $folder states.txt]] states]
    set leakage {}
    set total 0.0
    dict for {when powers} $states {
        set pw [dict map {pin power} $powers {expr {$power * 1e12}}]
        dict set leakage $when $pw
        set total [expr {$total + [tcl::mathop::+ {*}[dict values $pw]]}]
    }

    set arcs [dict create]
    foreach pin [dict keys [dict get $description arcs]] {
        set result [measure::read_result [file join $folder $pin.txt]]
        if {[dict get $result slews] ne $cells::slews || [dict get $result loads] ne $cells::loads} {
            error "char: [file join $folder $pin.txt] was measured on another grid"
        }
        dict set arcs $pin $result
    }

    set pins {}
    dict for {pin supply} [dict get $description inputs] {
        set result [dict get $arcs $pin]
        set rise_edge [shifter::input_edge [dict get $result sense] rise]
        set fall_edge [shifter::input_edge [dict get $result sense] fall]
        set rise [expr {[lindex [dict get $result $rise_edge capacitance] 0 0] * 1e12}]
        set fall [expr {[lindex [dict get $result $fall_edge capacitance] 0 0] * 1e12}]
        set attributes [list direction input \
            capacitance [liberty::number [expr {($rise + $fall) / 2}] "$cell $pin capacitance"] \
            rise_capacitance [liberty::number $rise "$cell $pin rise capacitance"] \
            fall_capacitance [liberty::number $fall "$cell $pin fall capacitance"] \
            max_transition [lindex $slews end] \
            related_power_pin $supply \
            related_ground_pin VSS \
            input_signal_level $supply]
        if {$pin eq [dict get $description data]} {
            lappend attributes level_shifter_data_pin true
        }
        if {[dict exists $description enable] && $pin eq [dict get $description enable]} {
            lappend attributes level_shifter_enable_pin true
        }
        lappend pins [dict create name $pin attributes $attributes]
    }

    set timing {}
    set power {}
    dict for {pin result} $arcs {
        set arc [dict create related $pin sense [dict get $result sense] template delay_template]
        foreach {group edge field} {
            cell_rise rise delay rise_transition rise transition
            cell_fall fall delay fall_transition fall transition
        } {
            dict set arc $group [list $slews $loads [scaled [dict get $result $edge $field] 1e9]]
        }
        lappend timing $arc
        foreach {pg_pin field} {VDD internal_vdd VDDL internal_vddl} {
            if {$pg_pin ni $ports} {
                continue
            }
            set entry [dict create related $pin pg_pin $pg_pin template energy_template]
            foreach edge {rise fall} {
                dict set entry ${edge}_power [list $slews $loads [scaled [dict get $result $edge $field] 1e12]]
            }
            lappend power $entry
        }
    }
    set function [dict get $description function]
    set down [join [concat [lmap {pin type} [pg_pins $ports] {
        expr {$type eq "primary_power" ? "!$pin" : $pin}
    }]] " + "]
    lappend pins [dict create name $shifter::output \
        attributes [list direction output \
            function "\"$function\"" \
            max_capacitance [lindex $loads end] \
            related_power_pin VDD \
            related_ground_pin VSS \
            power_down_function "\"$down\""] \
        timing $timing power $power]

    return [dict create \
        leakage [expr {$total / [dict size $leakage]}] \
        states $leakage \
        attributes [list dont_touch true dont_use true is_level_shifter true level_shifter_type LH] \
        ranges [list input [cells::input_range $cell] output $cells::output_range] \
        main_rail VDD \
        pins $pins]
}

# LIBRARY
proc characterise {options config cornerName output cells} {
    set corner [config::corner $config $cornerName]
    set spice [config::table $config spice]

    set records {}
    set templates {}
    foreach cell $cells {
        set netlist [file join [dict get $options -netlists] $cell.spice]
        set ports [measure::ports $netlist $cell]
        set record [dict create \
            name $cell \
            area [lef_area [file join [dict get $options -lef] $cell.lef] $cell] \
            pg_pins [pg_pins $ports]]
        if {[cells::is_shifter $cell]} {
            set record [dict merge $record [shifter_record $options $cornerName $cell $ports]]
            set slews [lmap slew $cells::slews {expr {$slew * 1e9}}]
            set loads [lmap load $cells::loads {expr {$load * 1e12}}]
            set templates [list \
                [list lu_table_template delay_template $slews $loads] \
                [list power_lut_template energy_template $slews $loads]]
        } else {
            set folder [file join [dict get $options -work] $cornerName $cell leakage]
            set leakage [expr {[measure::leakage $folder $corner $netlist $cell $spice] * 1e12}]
            dict set record leakage $leakage
            dict set record attributes [physical_attributes $cell]
        }
        lappend records $record
        puts "$cell $cornerName leakage [liberty::number [dict get $record leakage] $cell] pW"
    }

    # The library is written whole or not at all.
    set text [liberty::library [file rootname [file tail $output]] $corner $records \
        "char/char.tcl from $config, corner $cornerName" $templates]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
}

# COMMAND LINE
set argv [lassign $argv command]
if {$command ni {measure library}} {
    puts stderr $usage
    exit 2
}
set options [dict create -netlists build/extracted -lef build/lef -work build/char]
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr $usage
        exit 2
    }
    dict set options $option $value
}

if {$command eq "measure"} {
    if {[llength $argv] != 5} {
        puts stderr $usage
        exit 2
    }
    set failed [catch {measure_job $options {*}$argv} message]
} else {
    if {[llength $argv] < 4} {
        puts stderr $usage
        exit 2
    }
    set cells [lassign $argv config cornerName output]
    set failed [catch {characterise $options $config $cornerName $output $cells} message]
}
if {$failed} {
    puts stderr $message
    exit 1
}
