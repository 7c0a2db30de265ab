# Wire-load synthesis

yosys -import

foreach name {DESIGN_TOP DESIGN_VERILOG LIBERTY NETLIST_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "synth.tcl: $name is not set"
        exit 1
    }
}
set top $::env(DESIGN_TOP)
set liberty $::env(LIBERTY)

# Keep probe, power-domain, diode and tie cells out of mapping
# conb_1 is placed by hilomap alone, one for each constant bit.
set dont_use {}
foreach pattern {*probe* *lpflow* *diode* *conb*} {
    lappend dont_use -dont_use $pattern
}

# Read the cells as black boxes, so that check knows their pin directions
read_liberty -lib $liberty

# Read and elaborate
read_verilog $::env(DESIGN_VERILOG)
synth -flatten -top $top

# Map to the kit's cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie constants and buffer feedthroughs
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(NETLIST_OUT)
