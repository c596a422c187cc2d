set root [file dirname [file dirname [file normalize [info script]]]]
set out $::env(BLOCK_DIR)
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
source [file join $root flow vddl.tcl]
source [file join $root flow fill.tcl]
source [file join $root flow bank.tcl]

set design $::env(BLOCK_DESIGN)
set die {0 0 97.92 105.84}
set core {20.16 22.68 77.76 83.16}
set kit_fillers {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}
set_thread_count 2

# LIBRARIES
read_lef [file join $kit lef sg13g2_tech.lef]
read_lef [file join $kit lef sg13g2_stdcell.lef]
read_lef [file join $root lef site.lef]
foreach cell $::env(BLOCK_CELLS) {
    read_lef [file join $root lef $cell.lef]
}
read_liberty [file join $kit lib sg13g2_stdcell_typ_1p20V_25C.lib]

# NETLIST
read_verilog [file join $root flow $design.v]
link_design $design
read_sdc [file join $root flow $design.sdc]
source [file join $platform setRC.tcl]

# CELL LIST
# The list also sets the GDS that is merged under the DEF, so a listed cell
# that the block never holds is refused here rather than streamed unused.
set held [lsort -unique [lmap inst [[ord::get_db_block] getInsts] {[$inst getMaster] getName}]]
set unused [bank::unused $::env(BLOCK_CELLS) $held [list $vddl::tap $fill::decap $fill::filler]]
if {[llength $unused]} {
    error "block: BLOCK_CELLS lists [join $unused {, }], which $design does not hold and the flow does not place"
}

# FLOORPLAN
initialize_floorplan -site CoreSite -additional_sites CoreSite2h -die_area $die -core_area $core
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# POWER GRID
source [file join $root flow pdn.tcl]

# TAPS
# The taps follow the grid, because their column is the widest gap between its
# TopMetal1 stripes.
set tap_x [vddl::place_taps]
global_connect
puts "block: taps at x = [format %.2f [ord::dbu_to_microns $tap_x]] um"

# PLACEMENT
# Pins are placed against a first placement without them, as the kit's flow does.
global_placement -density 0.6 -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
check_placement -verbose

# CLOCK TREE
clock_tree_synthesis -buf_list {sg13g2_buf_2 sg13g2_buf_4} -root_buf sg13g2_buf_4
set_propagated_clock [all_clocks]
detailed_placement
check_placement -verbose

# VDDL
# It runs after the last legalisation, because only then are the rows and
# pins of the VDDL cells final (design review R4).
puts "block: VDDL strapped in [vddl::connect] double rows"

# DECAPS AND DOUBLE-ROW FILLERS
# Decaps go in before routing, because decaps added after it can break M1.b
# against routed Metal1.
puts "block: [fill::double_rows] double-row decaps and fillers"
global_connect
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
set_global_routing_layer_adjustment Metal2-Metal5 0.05
global_route
detailed_route -output_drc [file join $out route_drc.rpt] -or_seed 1 -verbose 1

# KIT FILLERS
filler_placement $kit_fillers
global_connect
check_placement -verbose

# OUTPUT
write_db [file join $out $design.odb]
write_def [file join $out $design.def]
write_verilog [file join $out $design.v]
