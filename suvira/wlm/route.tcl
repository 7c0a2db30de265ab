# Wire-load place and route

foreach name {DESIGN_NAME TECH_LEF CELL_LEF LIBERTY NETLIST SDC TRACKS_INFO UTILISATION} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "route.tcl: $name is not set"
        exit 1
    }
}
set design $::env(DESIGN_NAME)
set tap_master sky130_fd_sc_hd__tapvpwrvgnd_1
set core_space 2.0

proc step {text} {
    puts "route.tcl: $::design: $text"
}

# Read the kit and the design
step "reading the kit and the netlist"
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $design
read_sdc $::env(SDC)

# Keep the cells that synthesis left out away from the resizer too
set_dont_use {*probe* *lpflow* *diode* *conb*}

# Make the floorplan, from a die area when one is given
step "floorplan"
if {[info exists ::env(DIE_AREA)] && $::env(DIE_AREA) ne ""} {
    lassign $::env(DIE_AREA) x0 y0 x1 y1
    set core [list [expr {$x0 + $core_space}] [expr {$y0 + $core_space}] \
                  [expr {$x1 - $core_space}] [expr {$y1 - $core_space}]]
    initialize_floorplan -die_area $::env(DIE_AREA) -core_area $core -site unithd
} else {
    set percent [expr {100.0 * $::env(UTILISATION)}]
    initialize_floorplan -utilization $percent -core_space $core_space -site unithd
}

# Make the routing tracks from the kit's tracks.info
set tracks [dict create]
set handle [open $::env(TRACKS_INFO)]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] == 0} {
        continue
    }
    lassign $line layer axis offset pitch
    dict set tracks $layer $axis [list $offset $pitch]
}
close $handle
dict for {layer axes} $tracks {
    lassign [dict get $axes X] x_offset x_pitch
    lassign [dict get $axes Y] y_offset y_pitch
    make_tracks $layer -x_offset $x_offset -x_pitch $x_pitch -y_offset $y_offset -y_pitch $y_pitch
}

# Place taps and pins
tapcell -distance 14 -tapcell_master $tap_master
place_pins -hor_layers met1 -ver_layers met2

# Place the cells
# The target density is raised above the default of 0.7 for a design
# floorplanned tighter than that, which global placement can't spread to.
step "placement"
set cell_area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set core [[ord::get_db_block] getCoreArea]
set utilisation [expr {$cell_area / ([$core dx] * double([$core dy]))}]
global_placement -density [expr {min(1.0, max(0.7, $utilisation + 0.05))}]

# Repair slew, capacitance and fanout to the Liberty's limits
# Wires are estimated with the technology LEF's R and C of met1.
step "repair"
set_wire_rc -layer met1
estimate_parasitics -placement
repair_design
detailed_placement
check_placement

# Route globally on met1 and met2
# Overflow stops the run, because the lengths of a congested route are not
# the lengths a clean route would have.
step "global route"
set_routing_layers -signal met1-met2 -clock met1-met2
if {[catch {global_route -verbose} message]} {
    if {[string match *GRT-0116* $message]} {
        puts "route.tcl: $design: global routing overflows on met1-met2 ($message)"
        exit 2
    }
    error $message
}

# Print the router's own totals per layer
# Only the per-layer table (GRT-0278) of this report is read. Its per-net
# figures count every gcell a net touches and are never used as lengths.
report_wire_length -global_route -summary

# Write the nets, with fanout and clock flag
step "writing outputs"
set block [ord::get_db_block]
set clock_nets {}
foreach net [sta::find_all_clk_nets] {
    lappend clock_nets [$net getName]
}
set cells 0
set taps 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getName] eq $tap_master} {
        incr taps
    } else {
        incr cells
    }
}
set handle [open $design.nets w]
puts $handle "design $design"
puts $handle "units [$block getDbUnitsPerMicron]"
puts $handle "cells $cells"
puts $handle "taps $taps"
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set fanout 0
    foreach iterm [$net getITerms] {
        if {[$iterm getIoType] eq "INPUT"} {
            incr fanout
        }
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] eq "OUTPUT"} {
            incr fanout
        }
    }
    set clock [expr {[$net getName] in $clock_nets}]
    puts $handle "net [$net getName] $fanout $clock"
}
close $handle

# Write the routes, the repaired netlist without the tap cells, and the database
write_global_route_segments $design.segments
write_verilog -remove_cells $tap_master $design.routed.v
write_db $design.odb
step "done, $cells cells and $taps taps"
