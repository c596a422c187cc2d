set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow vddl.tcl]

# LIBRARIES
read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
read_lef [file join $root lef site.lef]
foreach cell {ls_mdcvs_en_x1 vddl_tap2h} {
    read_lef [file join $root lef $cell.lef]
}

# BLOCK
# Two double rows, R0 below MX, and one instance a line of VDDL_CASE:
# master, orientation, row and first site.
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip vddl_case]
set site NULL
foreach lib [$db getLibs] {
    if {[set site [$lib findSite CoreSite2h]] ne "NULL"} {
        break
    }
}
set width [$site getWidth]
set height [$site getHeight]
set sites 80
$block setDieArea [odb::new_Rect 0 0 [expr {$sites * $width}] [expr {2 * $height + 4000}]]
odb::dbRow_create $block ROW_0 $site 0 0 R0 HORIZONTAL $sites $width
odb::dbRow_create $block ROW_1 $site 0 $height MX HORIZONTAL $sites $width

set net [odb::dbNet_create $block VDDL]
foreach line [split [string trim $::env(VDDL_CASE)] \n] {
    lassign $line master orient row first
    set inst [odb::dbInst_create $block [$db findMaster $master] [format "%s_%s_%s" $master $row $first]]
    $inst setOrient $orient
    $inst setLocation [expr {$first * $width}] [expr {round($row * $height)}]
    $inst setPlacementStatus PLACED
    [$inst findITerm VDDL] connect $net
}

# STRAPS
puts "rows [vddl::connect]"
foreach wire [$net getSWires] {
    foreach box [$wire getWires] {
        if {![$box isVia] && [[$box getTechLayer] getName] eq "Metal3"} {
            puts [format "strap %.3f" [expr {([$box yMin] + [$box yMax]) / 2000.0}]]
        }
    }
}
