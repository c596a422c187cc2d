namespace eval measure {
    variable sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# KIT
proc measure::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "measure: PDK_ROOT is not set"
    }
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    foreach file {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib} {
        if {![file isfile [file join $kit $file]]} {
            error "measure: the kit has no $file"
        }
    }
    return $kit
}

# A file's text, or the error message when there is no such file
proc measure::text {path message} {
    if {![file isfile $path]} {
        error $message
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A number, never NaN or Inf, which string is double lets through
proc measure::finite {text} {
    expr {[string is double -strict $text] && ![catch {expr {abs($text) < 1e300}} small] && $small}
}

# RESULTS
# A result is a dict, one key and value a line, written whole or not at all.
proc measure::write_result {path result} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    dict for {key value} $result {
        puts $channel [list $key $value]
    }
    close $channel
    file rename -force $path.part $path
}

proc measure::read_result {path} {
    set text [measure::text $path "measure: no result $path"]
    if {[catch {dict size $text}]} {
        error "measure: $path is not a result"
    }
    return $text
}

# NETLIST
proc measure::ports {netlist cell} {
    set text [regsub -all {\n\+} [measure::text $netlist "measure: no extracted netlist $netlist"] " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lmap port [lrange $words 2 end] {
                if {[string first = $port] >= 0} break
                set port
            }]
        }
    }
    error "measure: $netlist has no subcircuit $cell"
}

# Every port of a physical cell is a supply, with VSS as the reference.
proc measure::supplies {corner ports} {
    set supplies [dict create]
    foreach port $ports {
        switch -- $port {
            VDD {dict set supplies VDD [dict get $corner vdd]}
            VDDL {
                if {![dict exists $corner params vddl]} {
                    error "measure: corner [dict get $corner name] has no vddl"
                }
                dict set supplies VDDL [dict get $corner params vddl]
            }
            VSS {dict set supplies VSS 0}
            default {
                error "measure: port $port is not a supply that the characteriser drives"
            }
        }
    }
    foreach port {VDD VSS} {
        if {![dict exists $supplies $port]} {
            error "measure: the cell has no $port port"
        }
    }
    return $supplies
}

# DECKS
# spice holds the keys of the configuration's [spice] table, which every
# characterisation deck takes as signoff's own decks do.
proc measure::header {title corner netlist {spice {}}} {
    variable sections
    set process [dict get $corner process]
    if {![dict exists $sections $process]} {
        error "measure: no model section for process '$process'"
    }
    set models [file join [measure::kit] libs.tech/ngspice/models/cornerMOSlv.lib]

    set lines [list "* $title" \
        ".lib $models [dict get $sections $process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]"]
    dict for {name value} [dict get $corner params] {
        lappend lines ".param $name=$value"
    }
    dict for {key value} $spice {
        switch -- $key {
            options {
                lappend lines ".option $value"
            }
            include {
                foreach path $value {
                    lappend lines ".include [file normalize $path]"
                }
            }
            default {
                error "measure: the characteriser cannot take \[spice\] $key"
            }
        }
    }
    return $lines
}

# A deck file as lines for a composed deck: its title and .end taken out, and
# every .include of a project file read in, with $ROOT as the project's root.
proc measure::deck_lines {path {title 1}} {
    variable root
    set text [string map [list {${ROOT}} $root {$ROOT} $root] [measure::text $path "measure: no deck $path"]]

    set lines [split $text \n]
    if {$title} {
        set lines [lrange $lines 1 end]
    }
    set kept {}
    foreach line $lines {
        if {[string tolower [string trim $line]] eq ".end"} {
            continue
        }
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line -> name]} {
            set included [file normalize [file join [file dirname $path] $name]]
            if {[string first $root/ $included] == 0 && [file isfile $included]} {
                lappend kept {*}[measure::deck_lines $included 0]
                continue
            }
        }
        lappend kept $line
    }
    return $kept
}

# A run folder holds one deck, the kit's .spiceinit and the log. Any error
# line, a non-zero exit or a figure that is missing, printed twice or not a
# number fails it. A figure listed as optional may be missing.
proc measure::run {folder deck figures {optional {}}} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join [measure::kit] libs.tech/ngspice/.spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $deck \n]
    close $channel

    set ::env(PDK) ihp-sg13g2
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set failed [catch {exec ngspice -b deck.sp >& run.log}]
    } finally {
        cd $here
    }

    set channel [open $log]
    set output [read $channel]
    close $channel
    set errors [regexp -all -nocase -line -inline {^\s*error\M.*$} $output]
    if {$failed || [llength $errors]} {
        set reason [expr {[llength $errors] ? [string trim [lindex $errors 0]] : "ngspice exited with an error"}]
        error "measure: ngspice failed in $folder: $reason"
    }

    set values [dict create]
    foreach figure [concat $figures $optional] {
        set found [regexp -all -line "^$figure = (\\S+)\$" $output]
        if {$found > 1} {
            error "measure: $log prints $figure $found times"
        }
        if {!$found && $figure in $optional} {
            continue
        }
        if {![regexp -line "^$figure = (\\S+)\$" $output -> value]} {
            error "measure: $log has no $figure"
        }
        if {![measure::finite $value]} {
            error "measure: $log: $figure is not a number: $value"
        }
        dict set values $figure $value
    }
    return $values
}

# CONVERGENCE
# The notes that ngspice writes when every DC method has failed and it takes
# the end of a short UIC transient as the operating point instead. That state
# is no DC solution, and ngspice keeps it for the next analysis until a reset.
proc measure::fallback {log} {
    set text [measure::text $log "measure: no log $log"]
    set found {}
    foreach note {"source stepping failed" "Transient op started"} {
        if {[string match -nocase "*$note*" $text]} {
            lappend found $note
        }
    }
    return $found
}

# measure::run for the characteriser and the studies, which also fails the
# job when an operating point or DC sweep of the run fell back.
proc measure::run_converged {job folder deck figures {optional {}}} {
    set values [measure::run $folder $deck $figures $optional]
    set log [file join $folder run.log]
    set found [measure::fallback $log]
    if {[llength $found]} {
        error "measure: $job: an operating point or DC sweep did not converge and ngspice fell back to its transient op ([join $found {, }]) in $log"
    }
    return $values
}

# LEAKAGE
# Power drawn from VDD at an operating point, in W.
proc measure::leakage {folder corner netlist cell {spice {}}} {
    set ports [measure::ports $netlist $cell]
    set supplies [measure::supplies $corner $ports]

    set deck [measure::header "leakage of $cell at [dict get $corner name]" $corner $netlist $spice]
    dict for {port voltage} $supplies {
        lappend deck "V$port $port 0 $voltage"
    }
    lappend deck "Xcell [join $ports] $cell" \
        .control \
        "set num_threads=1" \
        op \
        "let leakage_vdd_w = -v(VDD)*i(VVDD)" \
        "print leakage_vdd_w" \
        .endc \
        .end
    set job "$cell leakage at [dict get $corner name]"
    return [dict get [measure::run_converged $job $folder $deck leakage_vdd_w] leakage_vdd_w]
}
