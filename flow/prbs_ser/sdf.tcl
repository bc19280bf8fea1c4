# OpenSTA on the routed block with its parasitics, one corner's SDF
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design WE_PRBS_SER
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# The clear's IOPATH is written as 0 unless its arcs are enabled.
set sta_preset_clear_arcs_enabled 1
# Icarus takes the typical value and drops an empty one without a message.
write_sdf -include_typ -no_timestamp -no_version $::env(SDF)
