# OpenRCX on the routed block, one corner's rules
read_db $::env(BLOCK)/6_final.odb
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
