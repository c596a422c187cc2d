source [file join [file dirname [info script]] template.tcl]

template::begin fill2h_1 1
template::frame
template::finish fill2h_1 "CORE SPACER"
quit -noprompt
