# Layer RC readback in OpenROAD

read_lef $readback(tech_lef)

# Set the session to fF, as a user's own script might
set_cmd_units -capacitance fF
foreach unit {capacitance resistance distance} {
  puts "suvira_unit before $unit [format %.17g [sta::unit_scale $unit]]"
}

source $readback(layer_rc)

# Print the session's units after the file
foreach unit {capacitance resistance distance} {
  puts "suvira_unit after $unit [format %.17g [sta::unit_scale $unit]]"
}

# Print each layer's RC in ohm/m and F/m
set tech [ord::get_db_tech]
set scene [sta::cmd_scene]
foreach name $readback(layers) {
  set layer [$tech findLayer $name]
  if {$layer eq "NULL"} {
    puts "suvira_missing $name"
    continue
  }
  set resistance [format %.17g [est::layer_resistance $layer $scene]]
  set capacitance [format %.17g [est::layer_capacitance $layer $scene]]
  puts "suvira_layer $resistance $capacitance $name"
}
puts "suvira_done"
