# GLOBAL CONNECTIONS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
global_connect

# VOLTAGE DOMAIN
# VDDL is a secondary supply; flow/vddl.tcl draws its wires after placement.
set_voltage_domain -name CORE -power VDD -ground VSS -secondary_power VDDL

# CORE GRID
# The kit platform's grid: ring, Metal1 rails on every row edge, and TopMetal1
# and TopMetal2 stripes at a 75.6 um pitch.
define_pdn_grid -name core -voltage_domains CORE -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid core -layers {TopMetal1 TopMetal2} -widths 5.0 -spacings 2.0 -core_offsets 4.5 -nets {VDD VSS}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 75.6 -offset 13.6 -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid core -layer TopMetal2 -width 2.2 -pitch 75.6 -offset 13.6 -extend_to_core_ring -nets {VDD VSS}
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}

pdngen
