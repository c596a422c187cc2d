set here [file dirname [file normalize [info script]]]
source [file join $here config.tcl]
source [file join $here measure.tcl]
source [file join $here liberty.tcl]

set usage "usage: tclsh char/char.tcl ?-netlists DIR? ?-lef DIR? ?-work DIR? CONFIG CORNER OUTPUT CELL..."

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
    error "char: $cell is not a physical cell, and only physical cells are characterised"
}

proc pg_pins {ports} {
    set pins {}
    foreach port $ports {
        if {![dict exists $::pg_types $port]} {
            error "char: port $port has no pg_pin type"
        }
        lappend pins $port [dict get $::pg_types $port]
    }
    return $pins
}

proc characterise {options config cornerName output cells} {
    set corner [config::corner $config $cornerName]

    set records {}
    foreach cell $cells {
        set netlist [file join [dict get $options -netlists] $cell.spice]
        set folder [file join [dict get $options -work] $cell $cornerName]
        set attributes [physical_attributes $cell]
        set ports [measure::ports $netlist $cell]
        set leakage [measure::leakage $folder $corner $netlist $cell]
        lappend records [dict create \
            name $cell \
            area [lef_area [file join [dict get $options -lef] $cell.lef] $cell] \
            leakage [expr {$leakage * 1e12}] \
            attributes $attributes \
            pg_pins [pg_pins $ports]]
        puts "$cell $cornerName leakage [liberty::number [expr {$leakage * 1e12}] $cell] pW"
    }

    # The library is written whole or not at all.
    set text [liberty::library [file rootname [file tail $output]] $corner $records \
        "char/char.tcl from $config, corner $cornerName"]
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.part $output
}

# COMMAND LINE
set options [dict create -netlists build/extracted -lef build/lef -work build/char]
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    if {![dict exists $options $option] || $value eq ""} {
        puts stderr $usage
        exit 2
    }
    dict set options $option $value
}
if {[llength $argv] < 4} {
    puts stderr $usage
    exit 2
}
set cells [lassign $argv config cornerName output]

if {[catch {characterise $options $config $cornerName $output $cells} message]} {
    puts stderr $message
    exit 1
}
