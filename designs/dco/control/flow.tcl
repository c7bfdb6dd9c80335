set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set here [file dirname [file normalize [info script]]]
set out $::env(CONTROL_DIR)
set fill_cells {sg13g2_fill_2 sg13g2_fill_1}

set_thread_count 4

# DESIGN
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $out/dco_control_synth.v
link_design dco_control

# FLOORPLAN
initialize_floorplan -utilization 66 -aspect_ratio 1.0 -core_space 2.0 -site CoreSite
make_tracks
source $here/pdn.tcl

# PLACEMENT
# Nothing here buffers, resizes or removes a cell. The counters run on ripple clocks, so the block gets no
# clock tree, and no timing or design repair runs, which keeps the routed netlist equal to the synthesised one.
global_placement -skip_io -density 0.8
# Signal pins go on the left and right edges, clear of the supply pins at the ends of the straps.
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude top:* -exclude bottom:*
global_placement -density 0.8
detailed_placement
optimize_mirroring
check_placement -verbose

# FILL
# Decap cells break rule M1.b, so the rows are filled with plain fill cells only.
filler_placement $fill_cells
global_connect
check_placement -verbose

# ROUTING
# Antenna diodes are never inserted, because Magic's resistance extraction fails on them.
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/route_drc.rpt -verbose 1

# REPORTS
set drc_count [detailed_route_num_drvs]
if { $drc_count != 0 } {
    error "detailed routing left $drc_count violations, listed in $out/route_drc.rpt"
}
tee -file $out/area.rpt { report_design_area }
tee -file $out/antenna.rpt { check_antennas -verbose }

# PARASITICS
define_process_corner -ext_model_index 0 typ
extract_parasitics -ext_model_file $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
write_spef $out/dco_control.spef

# RESULTS
write_db $out/dco_control.odb
write_def $out/dco_control.def
write_verilog $out/dco_control.v
