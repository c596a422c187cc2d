# The lines of a deck's control section that break the reset rule: an
# analysis that follows another with no reset between them, and any alter,
# which the next reset would undo.
proc reset_faults {lines} {
    set faults {}
    set inside 0
    set analyses 0
    set reset 0
    foreach line $lines {
        set command [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        switch -- $command {
            .control {set inside 1}
            .endc {set inside 0}
            reset {set reset 1}
            alter {
                if {$inside} {
                    lappend faults $line
                }
            }
            op - dc - ac - tran - noise - tf {
                if {$inside} {
                    if {$analyses && !$reset} {
                        lappend faults $line
                    }
                    incr analyses
                    set reset 0
                }
            }
        }
    }
    return $faults
}
