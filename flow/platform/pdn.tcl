# global connections
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Metal1 rails on every row, Metal4 and Metal5 stripes over the core
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.84} -spacing {1.6} -pitch {19.2} -offset {4.8}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.84} -spacing {1.6} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
