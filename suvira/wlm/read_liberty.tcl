# Wire-load readback in OpenSTA

# Read the kit's library, the written one and the design
read_liberty $readback(kit_liberty)
read_liberty $readback(liberty)
read_verilog $readback(netlist)
link_design $readback(top)

# Select the written group
set_wire_load_model -name $readback(group) -library $readback(library)
set_wire_load_mode top

# Print each net's wire capacitance in farads
set scene [sta::cmd_scene]
foreach name $readback(nets) {
  set net [sta::find_net $name]
  if {$net eq "NULL"} {
    puts "suvira_missing $name"
    continue
  }
  set max [format %.17g [$net wire_capacitance $scene max]]
  set min [format %.17g [$net wire_capacitance $scene min]]
  puts "suvira_net $max $min $name"
}
puts "suvira_done"
