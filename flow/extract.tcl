# Parasitics of the routed logic at one RC corner

read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)

# Scale to the corner
adjust_rc -res_factor $::env(FLOW_RC_SCALE) -cc_factor $::env(FLOW_RC_SCALE) -gndc_factor $::env(FLOW_RC_SCALE)
write_spef $::env(FLOW_SPEF)
