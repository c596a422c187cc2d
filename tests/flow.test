package require tcltest 2.5

namespace eval ::flow_test {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    namespace eval :: [list source [file join $root flow vddl.tcl]]
    namespace eval :: [list source [file join $root flow fill.tcl]]
    namespace eval :: [list source [file join $root flow bank.tcl]]
    variable work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] flow-test-[pid]]
    file delete -force $work
    file mkdir $work

    # HELPERS
    # Exit status and output lines of the VDDL pass on a block of two double
    # rows, one instance a line: master, orientation, row, first site
    proc strapped {placements} {
        variable root
        set status [catch {
            exec env VDDL_CASE=$placements openroad -no_init -no_splash -exit \
                [file join $root tests cases vddl_block.tcl] 2>@1
        } output options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                error $output
            }
        }
        set lines [lsearch -all -inline -regexp [split $output \n] {^(rows|strap|Error)}]
        return [list $code {*}$lines]
    }

    # Exit status and first error line of the block flow on a netlist of
    # flow/ and a cell list
    proc block {design cells} {
        variable root
        variable work
        set status [catch {
            exec env BLOCK_DIR=$work BLOCK_DESIGN=$design BLOCK_CELLS=$cells \
                openroad -no_init -no_splash -exit [file join $root flow block.tcl] 2>@1
        } output options]
        set code 0
        if {$status} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                error $output
            }
        }
        return [list $code [lindex [lsearch -all -inline -regexp [split $output \n] {^(Error|\[ERROR)}] 0]]
    }

    # STRAP POSITION
    test vddl-1.1 {the strap of an R0 double row lies 1.68 um above its bottom} -body {
        vddl::strap_y 18900 R0 1000
    } -result 20580

    test vddl-1.2 {the strap of an MX double row lies 5.88 um above its bottom} -body {
        vddl::strap_y 26460 MX 1000
    } -result 32340

    test vddl-1.3 {a row in another orientation has no strap} -body {
        vddl::strap_y 0 R180 1000
    } -returnCodes error -result {vddl: a double row in orientation R180 has no strap position}

    # VIA2 LANDING
    test vddl-2.1 {a pin that reaches exactly 0.145 um past the strap on both sides takes the Via2} -body {
        vddl::landing 1680 {{380 1535 580 1825}} 1000
    } -result {380 1535 580 1825}

    test vddl-2.2 {a pin 1 nm short below the Via2 landing misses} -body {
        vddl::landing 1680 {{380 1536 580 2940}} 1000
    } -result {}

    test vddl-2.3 {a pin 1 nm short above the Via2 landing misses} -body {
        vddl::landing 1680 {{380 840 580 1824}} 1000
    } -result {}

    test vddl-2.4 {the box that the strap crosses is found after one that it misses} -body {
        vddl::landing 1680 {{380 3000 580 4000} {380 840 580 2940}} 1000
    } -result {380 840 580 2940}

    test vddl-2.5 {the pin of a cell flipped in an MX row lands 5.88 um above the row} -body {
        set box [vddl::place_box {380 840 580 2940} MX 0 7560 16320 7560]
        list $box [vddl::landing [vddl::strap_y 7560 MX 1000] [list $box] 1000]
    } -result {{380 12180 580 14280} {380 12180 580 14280}}

    test vddl-2.6 {the pin of an unflipped cell in an MX row misses its strap} -body {
        set box [vddl::place_box {380 840 580 2940} R0 0 7560 16320 7560]
        vddl::landing [vddl::strap_y 7560 MX 1000] [list $box] 1000
    } -result {}

    # TAP COLUMN
    test vddl-4.1 {the widest gap between stripes given in either order} -body {
        list [vddl::widest_gap {{32660 34860} {57860 60060}} 20160 77760] [vddl::widest_gap {{57860 60060} {32660 34860}} 20160 77760]
    } -result {46360 46360}

    test vddl-4.2 {a gap at the core's edge wins when it is widest} -body {
        vddl::widest_gap {{30000 32000} {40000 42000}} 0 50000
    } -result 15000

    test vddl-4.3 {a core covered by stripes has no gap} -body {
        vddl::widest_gap {{-1000 30000} {29000 51000}} 0 50000
    } -returnCodes error -result {vddl: no gap between the stripes from 0 to 50000}

    # THE VDDL PASS IN OPENROAD
    test vddl-3.1 {straps at 1.68 um in the R0 row and 5.88 um above the MX row} -body {
        strapped "vddl_tap2h R0 0 2\nls_mdcvs_en_x1 R0 0 20\nvddl_tap2h MX 1 2\nls_mdcvs_en_x1 MX 1 30"
    } -result {0 {rows 2} {strap 13.440} {strap 1.680}}

    test vddl-3.2 {a shifter flipped in an R0 row misses the strap and stops the pass} -body {
        lassign [strapped "vddl_tap2h R0 0 2\nls_mdcvs_en_x1 MX 0 20"] code line
        list $code [string match "*VDDL pin of ls_mdcvs_en_x1_0_20 (ls_mdcvs_en_x1, MX) misses the strap at y = 1.680 um in ROW_0 (R0)" $line]
    } -result {1 1}

    test vddl-3.3 {an unflipped shifter in an MX row misses the strap and stops the pass} -body {
        lassign [strapped "vddl_tap2h MX 1 2\nls_mdcvs_en_x1 R0 1 20"] code line
        list $code [string match "*VDDL pin of ls_mdcvs_en_x1_1_20 (ls_mdcvs_en_x1, R0) misses the strap at y = 13.440 um in ROW_1 (MX)" $line]
    } -result {1 1}

    test vddl-3.4 {a row with shifters and no tap stops the pass} -body {
        lassign [strapped "vddl_tap2h R0 0 2\nls_mdcvs_en_x1 MX 1 20"] code line
        list $code [string match "*ROW_1 holds VDDL cells but no vddl_tap2h*" $line]
    } -result {1 1}

    test vddl-3.5 {a shifter half a row off its double row stops the pass} -body {
        lassign [strapped "vddl_tap2h R0 0 2\nls_mdcvs_en_x1 R0 0.5 20"] code line
        list $code [string match "*ls_mdcvs_en_x1_0.5_20 (ls_mdcvs_en_x1) stands in no double row" $line]
    } -result {1 1}

    test vddl-3.6 {a block without VDDL cells stops the pass} -body {
        lassign [strapped ""] code line
        list $code [string match "*no cell has a VDDL pin" $line]
    } -result {1 1}

    # DOUBLE-ROW FILL
    test fill-1.1 {free spans around busy spans given in either order} -body {
        list [fill::free_spans {{960 1440} {2880 3360}} 0 4800 480] [fill::free_spans {{2880 3360} {960 1440}} 0 4800 480]
    } -result {{{0 960} {1440 2880} {3360 4800}} {{0 960} {1440 2880} {3360 4800}}}

    test fill-1.2 {a busy span off the site grid takes the partly covered sites} -body {
        fill::free_spans {{1000 1400}} 0 2400 480
    } -result {{0 960} {1440 2400}}

    test fill-1.3 {overlapping busy spans and spans past the row's ends} -body {
        fill::free_spans {{-480 480} {1440 2880} {1920 2400} {4320 5280}} 0 4800 480
    } -result {{480 1440} {2880 4320}}

    test fill-1.4 {a fully busy row has no free span} -body {
        fill::free_spans {{0 4800}} 0 4800 480
    } -result {}

    test fill-2.1 {eight sites take one decap, seven take fillers only} -body {
        list [fill::pieces 8 8] [fill::pieces 7 8]
    } -result {decap2h_8 {fill2h_1 fill2h_1 fill2h_1 fill2h_1 fill2h_1 fill2h_1 fill2h_1}}

    test fill-2.2 {nineteen sites take two decaps and three fillers} -body {
        fill::pieces 19 8
    } -result {decap2h_8 decap2h_8 fill2h_1 fill2h_1 fill2h_1}

    test fill-2.3 {a negative span is refused} -body {
        fill::pieces -1 8
    } -returnCodes error -result {fill: cannot fill -1 sites with 8-site decaps}

    # CELL LIST OF A BANK
    test bank-1.1 {every cell of the low-VDDL list is held or placed} -body {
        bank::unused {fill2h_1 decap2h_8 vddl_tap2h ls_mdcvs_en_x1} {ls_mdcvs_en_x1 sg13g2_dfrbpq_1} {vddl_tap2h decap2h_8 fill2h_1}
    } -result {}

    test bank-1.2 {ls_dcvs_x1 left in the low-VDDL list is unused} -body {
        bank::unused {fill2h_1 decap2h_8 vddl_tap2h ls_mdcvs_en_x1 ls_dcvs_x1} {ls_mdcvs_en_x1 sg13g2_dfrbpq_1} {vddl_tap2h decap2h_8 fill2h_1}
    } -result ls_dcvs_x1

    test bank-1.3 {two unused cells come in the list's order, given either way} -body {
        list [bank::unused {ls_dcvs_x1 fill2h_1 nocell} {} fill2h_1] [bank::unused {nocell fill2h_1 ls_dcvs_x1} {} fill2h_1]
    } -result {{ls_dcvs_x1 nocell} {nocell ls_dcvs_x1}}

    test bank-1.4 {a flow-placed cell missing from the list is no unused cell} -body {
        bank::unused {ls_mdcvs_en_x1} {ls_mdcvs_en_x1} {vddl_tap2h decap2h_8 fill2h_1}
    } -result {}

    # THE FLOW ON A WRONG LIST
    test bank-2.1 {the low-VDDL bank stops on a list that still holds ls_dcvs_x1} -body {
        lassign [block shifter_bank_vmin "fill2h_1 decap2h_8 vddl_tap2h ls_mdcvs_en_x1 ls_dcvs_x1"] code line
        list $code [string match "*BLOCK_CELLS lists ls_dcvs_x1, which shifter_bank_vmin does not hold and the flow does not place" $line]
    } -result {1 1}

    test bank-2.2 {a list without the bank's shifter stops at the link} -body {
        lassign [block shifter_bank_vmin "fill2h_1 decap2h_8 vddl_tap2h"] code line
        list $code [string match "*ORD-2013*ls_mdcvs_en_x1 not found*" $line]
    } -result {1 1}

    test bank-2.3 {a netlist that flow/ does not hold stops the flow} -body {
        lassign [block nodesign "fill2h_1 decap2h_8 vddl_tap2h ls_mdcvs_en_x1"] code line
        list $code [string match "*cannot read file*nodesign.v*" $line]
    } -result {1 1}

    test bank-2.4 {a listed cell without LEF stops the flow} -body {
        lassign [block shifter_bank_vmin "fill2h_1 decap2h_8 vddl_tap2h ls_mdcvs_en_x1 nocell"] code line
        list $code [string match "*nocell.lef does not exist*" $line]
    } -result {1 1}

    file delete -force $work
    cleanupTests
}
namespace delete ::flow_test
