namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config [file join $root signoff peerrail.toml]
    variable transient {delay_rise_ns delay_fall_ns energy_fj}
    variable first {first_rise_ns first_fall_ns}
}

source [file join $bench::root char config.tcl]
source [file join $bench::root char measure.tcl]

# SWITCHES
proc bench::switch {lines name} {
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.csparam\\s+$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            if {$value ni {0 1}} {
                error "bench: switch $name is $value, not 0 or 1"
            }
            return $value
        }
    }
    error "bench: the deck sets no switch $name"
}

# The figures that a deck prints when its cell converts
proc bench::figures {lines} {
    variable transient
    variable first
    if {[bench::switch $lines search]} {
        return vddl_min_v
    }
    set figures [list converts {*}$first {*}$transient static_pw]
    if {[bench::switch $lines enable]} {
        lappend figures sleep_pw enable_pw
    }
    return $figures
}

# An override may only set a parameter that the deck or its cell defines, so
# that a misspelt name cannot leave the default in place unnoticed.
proc bench::overrides {pairs lines} {
    set overrides {}
    foreach pair $pairs {
        if {![regexp {^([A-Za-z]\w*)=([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[A-Za-z]*)$} $pair -> name value]} {
            error "bench: '$pair' is not name=number"
        }
        if {![llength [lsearch -all -nocase -regexp $lines "^\\s*\\.param\\s(.*\\s)?$name\\s*="]]} {
            error "bench: no parameter $name to override"
        }
        lappend overrides ".param $name=$value"
    }
    return $overrides
}

# A printed figure, or none where the deck did not print it
proc bench::figure {values name} {
    expr {[dict exists $values $name] ? [dict get $values $name] : "none"}
}

# The specification's bound on the lowest converting VDDL of ls_mdcvs_en_x1,
# which is also the VDDL of its power and delay rows
proc bench::vddl_bound {} {
    variable config
    variable root
    config::spec_bound $config mdcvs_x1_vddl_min max $root
}

# Three significant digits without an exponent, for tables; blank stays blank
proc bench::digits {value} {
    if {$value eq ""} {
        return ""
    }
    set magnitude [expr {$value == 0 ? 0 : int(floor(log10(abs($value))))}]
    return [format %.*f [expr {max(0, 2 - $magnitude)}] $value]
}

# RUN
# The corner's vdd and params and then the overrides follow the deck, since
# the last .param wins. Figures in optional may be absent, such as the delays
# at a point that does not convert or vddl_min_v of a cell that never does.
# spice holds a [spice] table, given ahead of the deck as signoff gives it.
proc bench::run {deck corner_name netlist folder {overrides {}} {optional {}} {config ""} {spice {}}} {
    variable root
    variable transient
    if {$config eq ""} {
        set config $bench::config
    }
    if {![file isfile $netlist]} {
        error "bench: no netlist $netlist"
    }
    set corner [config::corner $config $corner_name $root]
    set lines [measure::deck_lines $deck]
    set figures [bench::figures $lines]
    foreach figure $optional {
        if {$figure ni $figures} {
            error "bench: [file tail $deck] prints no figure $figure"
        }
    }

    # The netlist is read into the deck, so that a run folder keeps the cell it simulated.
    set body [measure::header "[file rootname [file tail $deck]] at $corner_name" $corner $netlist $spice]
    set include [lsearch -exact $body ".include [file normalize $netlist]"]
    if {$include < 0} {
        error "bench: the header does not include $netlist"
    }
    set body [lreplace $body $include $include {*}[measure::deck_lines $netlist 0]]
    lappend body {*}$lines ".param vdd=[dict get $corner vdd]"
    dict for {name value} [dict get $corner params] {
        lappend body ".param $name=$value"
    }
    lappend body {*}[bench::overrides $overrides $body] .end

    set required {}
    foreach figure $figures {
        if {$figure ni $optional} {
            lappend required $figure
        }
    }
    set printed [measure::run $folder $body $required $optional]

    # A condition on a vector that the plot lacks is false in ngspice, with
    # only a warning, so a deck that names one would count nothing.
    set log [measure::text [file join $folder run.log] "bench: no log in $folder"]
    if {[regexp -line {^Warning from checkvalid: (.*)$} $log -> warning]} {
        error "bench: $folder: $warning"
    }
    set values [dict create]
    foreach figure $figures {
        if {[dict exists $printed $figure]} {
            dict set values $figure [dict get $printed $figure]
        }
    }

    # A converting point has every transient figure and both first edges, and
    # no other point has a transient figure.
    if {[dict exists $values converts]} {
        set converts [dict get $values converts]
        if {$converts != 0 && $converts != 1} {
            error "bench: $folder: converts is $converts, not 0 or 1"
        }
        foreach figure $bench::first {
            if {$converts == 1 && ![dict exists $values $figure]} {
                error "bench: $folder: the cell converts but $figure is missing"
            }
        }
        foreach figure $transient {
            if {$converts == 1 && ![dict exists $values $figure]} {
                error "bench: $folder: the cell converts but $figure is missing"
            }
            if {$converts == 0 && [dict exists $values $figure]} {
                error "bench: $folder: the cell does not convert but $figure is given"
            }
        }
    }
    return $values
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/run.tcl ?-config PATH? ?-optional NAMES? DECK CORNER NETLIST FOLDER ?name=value ...?"
    set config ""
    set optional {}
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -config {set config $value}
            -optional {set optional $value}
            default {
                puts stderr $usage
                exit 2
            }
        }
    }
    if {[llength $argv] < 4} {
        puts stderr $usage
        exit 2
    }
    set overrides [lassign $argv deck corner netlist folder]
    if {[catch {bench::run $deck $corner $netlist $folder $overrides $optional $config} values]} {
        puts stderr $values
        exit 1
    }
    dict for {name value} $values {
        puts "$name = $value"
    }
}
