set kit $::env(PDK_ROOT)/ihp-sg13g2

# A test deck names its own design, netlist, output folder and utilization.
proc setting {name default} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    return $default
}
set design [setting FLOW_DESIGN fothar_accumulator4]
set output [setting FLOW_OUTPUT build/block]
set netlist [setting FLOW_NETLIST $output/$design.v]
set utilization [setting FLOW_UTILIZATION 50]

# INPUTS
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
# The kit defines CoreSite only beside its own cells, none of which is used.
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
read_lef build/lef/fothar.lef
read_verilog $netlist
link_design $design

# FLOORPLAN
# MCML cells are long and wide pins sit low in them, so half the core is
# left free for the pairs' wires.
initialize_floorplan -site CoreSite -utilization $utilization -aspect_ratio 1 -core_space 6
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28

# POWER GRID
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {TopMetal1}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer TopMetal1 -width 2.2 -pitch 30 -offset 8 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
pdngen

# PINS
# Each pair's two pins are kept side by side, so that its wires leave the
# block together.
foreach port [get_ports *_N] {
    set name [get_name $port]
    set_io_pin_constraint -group -order -pin_names [list [string range $name 0 end-2] $name]
}
place_pins -hor_layers Metal3 -ver_layers Metal4 -min_distance 0.96

# PLACEMENT
# No buffer, resizing or clock tree is run: a CMOS buffer on one wire of a
# pair would break it.
set_routing_layers -signal Metal2-Metal5
global_placement -density 0.6
detailed_placement
filler_placement fothar_fill_1
check_placement

# ROUTING
global_route
set start [clock milliseconds]
detailed_route -output_drc $output/route_drc.rpt -verbose 1
puts [format "detailed_route: %.1f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
set violations [detailed_route_num_drvs]
puts "detailed_route: $violations violations"
if {$violations > 0} {
    error "detailed_route left $violations violations, see $output/route_drc.rpt"
}

# OUTPUTS
write_db $output/$design.odb
write_def $output/$design.def
write_verilog $output/${design}_routed.v
