# SPEF readback in OpenSTA

read_liberty $readback(kit_liberty)
read_verilog $readback(netlist)
link_design $readback(top)
read_spef $readback(spef)
puts "suvira_done"
