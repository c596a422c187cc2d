namespace eval config {
    variable required {name string process string vdd number temp number}
}

# CORNERS
# Tables merge by name across included files, so a later table may add keys
# such as lib but may not change a key that an earlier one set.
proc config::corners {path {root .}} {
    set vars [config::table $path vars $root]
    set merged [dict create]
    foreach table [config::corner_tables $path $root] {
        if {![dict exists $table name]} {
            error "config: $path: a corner table has no name"
        }
        set name [lindex [dict get $table name] 1]
        foreach {key typed} $table {
            if {[dict exists $merged $name $key] && [dict get $merged $name $key] ne $typed} {
                error "config: corner $name: $key is set twice with different values"
            }
            dict set merged $name $key $typed
        }
    }

    set corners {}
    dict for {name typed} $merged {
        lappend corners [config::check_corner $name $typed $vars]
    }
    return $corners
}

proc config::corner {path name {root .}} {
    foreach corner [config::corners $path $root] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "config: $path has no corner $name"
}

proc config::check_corner {name typed {vars {}}} {
    variable required
    foreach {key kind} $required {
        if {![dict exists $typed $key]} {
            error "config: corner $name has no $key"
        }
        if {[lindex [dict get $typed $key] 0] ne $kind} {
            error "config: corner $name: $key is not a $kind"
        }
    }

    set corner [dict create]
    dict for {key value} $typed {
        dict set corner $key [config::plain $value]
    }

    set params [dict create]
    if {[dict exists $typed params]} {
        lassign [dict get $typed params] kind pairs
        if {$kind ne "table"} {
            error "config: corner $name: params is not a table"
        }
        foreach {param value} $pairs {
            lassign $value kind text
            if {$kind eq "string" && [regexp {^\$([A-Za-z_]\w*)$} $text -> var]} {
                set text [config::var $vars $var "corner $name: param $param"]
            } elseif {$kind ne "number"} {
                error "config: corner $name: param $param is not a number"
            }
            dict set params $param $text
        }
    }
    dict set corner params $params
    return $corner
}

proc config::plain {typed} {
    lassign $typed kind value
    switch -- $kind {
        array {
            return [lmap item $value {config::plain $item}]
        }
        table {
            set result [dict create]
            foreach {key item} $value {
                dict set result $key [config::plain $item]
            }
            return $result
        }
        default {
            return $value
        }
    }
}

# FILE SCAN
# Only the top level, [[corner]] tables and the single tables named in wanted
# are parsed. Lines of other tables are passed over, since signoff itself
# reads and validates them. The result holds the corner tables and, for each
# wanted table, its key and value pairs, each list with included files first.
proc config::corner_tables {path root} {
    return [dict get [config::sections $path $root {}] corners]
}

proc config::sections {path root wanted {arrays {}}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "config: cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set tables {}
    set collected [dict create]
    set singles [dict create]
    set includes {}
    set section ""
    set current {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {[regexp {^\s*\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            config::close_array $section $current $arrays tables collected
            set section $name
            set current {}
            continue
        }
        if {[regexp {^\s*\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            config::close_array $section $current $arrays tables collected
            set section [expr {$name in $wanted ? "table $name" : "$name.table"}]
            continue
        }
        if {$section ni [concat {"" corner} $arrays] && ![string match "table *" $section]} {
            continue
        }

        if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=(.*)$} $line -> key text]} {
            error "config: $path:$number: unparsed line"
        }
        while 1 {
            if {![catch {config::value $text 0} result options]} {
                break
            }
            if {[dict get $options -errorcode] eq {CONFIG INCOMPLETE} && $index + 1 < [llength $lines]} {
                incr index
                append text \n [lindex $lines $index]
                continue
            }
            error "config: $path:$number: $result"
        }
        lassign $result typed next
        set next [config::skip $text $next 0]
        if {$next < [string length $text]} {
            error "config: $path:$number: unexpected text after the value of $key"
        }

        if {$section in [concat corner $arrays]} {
            if {[dict exists $current $key]} {
                error "config: $path:$number: $key twice in one $section table"
            }
            dict set current $key $typed
        } elseif {$section ne ""} {
            set table [lindex $section 1]
            if {[dict exists $singles $table] && [dict exists [dict get $singles $table] $key]} {
                error "config: $path:$number: $key twice in \[$table\]"
            }
            dict set singles $table $key $typed
        } elseif {$key eq "include"} {
            set includes [expr {[lindex $typed 0] eq "string" ? [list [lindex $typed 1]] : [config::plain $typed]}]
        }
    }
    config::close_array $section $current $arrays tables collected

    set corners {}
    set found [dict create]
    set arrays_found [dict create]
    foreach file $includes {
        set included [config::sections [file join $root $file] $root $wanted $arrays]
        lappend corners {*}[dict get $included corners]
        dict for {table lists} [dict get $included tables] {
            dict lappend found $table {*}$lists
        }
        dict for {array entries} [dict get $included arrays] {
            dict lappend arrays_found $array {*}$entries
        }
    }
    dict for {table pairs} $singles {
        dict lappend found $table $pairs
    }
    dict for {array entries} $collected {
        dict lappend arrays_found $array {*}$entries
    }
    return [dict create corners [concat $corners $tables] tables $found arrays $arrays_found]
}

proc config::close_array {section current arrays tables_name collected_name} {
    upvar 1 $tables_name tables $collected_name collected
    if {$section eq "corner"} {
        lappend tables $current
    } elseif {$section in $arrays} {
        dict lappend collected $section $current
    }
}

# VARIABLES
# signoff puts an entry of [vars] in place of "$NAME" in a string. A
# parameter taken from one must still be a number.
proc config::var {vars name where} {
    if {![dict exists $vars $name]} {
        error "config: $where: no \[vars\] entry $name"
    }
    set value [dict get $vars $name]
    if {![string is double -strict $value]} {
        error "config: $where: \[vars\] $name is not a number: $value"
    }
    return $value
}

# SPECIFICATION ROWS
# One [[spec]] table by its name, with plain values, from the configuration
# and the files that it includes.
proc config::spec_row {path name {root .}} {
    set found {}
    set scanned [config::sections $path $root {} spec]
    if {[dict exists $scanned arrays spec]} {
        foreach typed [dict get $scanned arrays spec] {
            if {[dict exists $typed name] && [lindex [dict get $typed name] 1] eq $name} {
                lappend found [config::plain [list table $typed]]
            }
        }
    }
    if {[llength $found] != 1} {
        error "config: $path has [llength $found] rows named $name, not one"
    }
    return [lindex $found 0]
}

# A bound of a specification row, which must be a number
proc config::spec_bound {path name key {root .}} {
    set row [config::spec_row $path $name $root]
    if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
        error "config: the row $name of $path has no $key that is a number"
    }
    return [dict get $row $key]
}

# A single table such as [spice], with its keys from every included file. A
# key that two files both set is refused, as signoff refuses it.
proc config::table {path name {root .}} {
    set merged [dict create]
    set scanned [config::sections $path $root [list $name]]
    if {[dict exists $scanned tables $name]} {
        foreach pairs [dict get $scanned tables $name] {
            dict for {key typed} $pairs {
                if {[dict exists $merged $key]} {
                    error "config: \[$name\] $key is set in two files"
                }
                dict set merged $key [config::plain $typed]
            }
        }
    }
    return $merged
}

# VALUES
# A value comes back as {kind value}: string, number, boolean, array or table.
proc config::value {text index} {
    set index [config::skip $text $index 0]
    set char [string index $text $index]
    switch -- $char {
        "" {
            error "value missing"
        }
        "\"" - "'" {
            set end [string first $char $text [expr {$index + 1}]]
            set newline [string first \n $text [expr {$index + 1}]]
            if {$end < 0 || ($newline >= 0 && $newline < $end)} {
                error "unterminated string"
            }
            set value [string range $text [expr {$index + 1}] [expr {$end - 1}]]
            if {$char eq "\"" && [string first \\ $value] >= 0} {
                error "escaped string"
            }
            return [list [list string $value] [expr {$end + 1}]]
        }
        "\[" {
            return [config::sequence $text [expr {$index + 1}] "\]" array]
        }
        "\{" {
            return [config::sequence $text [expr {$index + 1}] "\}" table]
        }
    }

    set rest [string range $text $index end]
    if {[regexp {^(true|false)(?![A-Za-z0-9_.])} $rest word]} {
        return [list [list boolean $word] [expr {$index + [string length $word]}]]
    }
    if {[regexp {^[+-]?[0-9][0-9_]*(\.[0-9][0-9_]*)?([eE][+-]?[0-9]+)?(?![A-Za-z0-9_.:-])} $rest word]} {
        set value [string map {_ ""} $word]
        if {[string is entier -strict $value]} {
            return [list [list number [scan $value %lld]] [expr {$index + [string length $word]}]]
        }
        if {[string is double -strict $value]} {
            return [list [list number [expr {double($value)}]] [expr {$index + [string length $word]}]]
        }
    }
    error "unreadable value '[lindex [split $rest] 0]'"
}

# Arrays may run over several lines, inline tables stay on one.
proc config::sequence {text index close kind} {
    set items {}
    while 1 {
        set index [config::skip $text $index [expr {$kind eq "array"}]]
        set char [string index $text $index]
        if {$char eq ""} {
            config::unclosed $kind
        }
        if {$char eq $close} {
            return [list [list $kind $items] [expr {$index + 1}]]
        }

        if {$kind eq "table"} {
            set rest [string range $text $index end]
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} $rest match key]} {
                error "unreadable inline table"
            }
            lassign [config::value $text [expr {$index + [string length $match]}]] typed index
            lappend items $key $typed
        } else {
            lassign [config::value $text $index] typed index
            lappend items $typed
        }

        set index [config::skip $text $index [expr {$kind eq "array"}]]
        set char [string index $text $index]
        if {$char eq ","} {
            incr index
        } elseif {$char ne $close} {
            if {$char eq ""} {
                config::unclosed $kind
            }
            error "expected ',' or '$close' in $kind"
        }
    }
}

proc config::unclosed {kind} {
    if {$kind eq "array"} {
        return -code error -errorcode {CONFIG INCOMPLETE} "unclosed array"
    }
    error "unclosed inline table"
}

proc config::skip {text index newlines} {
    set pattern [expr {$newlines ? {\A(\s|#[^\n]*)*} : {\A([ \t]|#[^\n]*)*}}]
    regexp -start $index $pattern $text match
    return [expr {$index + [string length $match]}]
}
