# Global-route parasitic estimate

# Read the routed design, the kit's library and the constraints
read_db $estimate(odb)
read_liberty $estimate(kit_liberty)
read_sdc $estimate(sdc)

# Set the layer RC
# The RC file is sourced after the kit's library, because the platform's
# setRC.tcl gives its values in the session's units, which read_liberty sets
# to the library's pF and kohm.
source $estimate(layer_rc)

# Estimate from the global route in the database
# write_spef belongs to OpenRCX and has nothing to write here, so the
# estimate writes its own SPEF.
estimate_parasitics -global_routing -spef_file $estimate(spef)

# Print each net's wire and pin capacitance in farads
set scene [sta::cmd_scene]
foreach net [get_nets *] {
  set wire [format %.17g [$net wire_capacitance $scene max]]
  set pin [format %.17g [$net pin_capacitance $scene max]]
  puts "suvira_net $wire $pin [get_full_name $net]"
}
puts "suvira_done"
