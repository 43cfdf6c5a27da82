# the routed sequencer's nets at the kit's nominal rules, for the simulated netlist
read_liberty $::env(WIRES_LIB)
read_db $::env(WIRES_ODB)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WIRES_RC_RULES)
write_spef $::env(WIRES_SPEF)
