# SUPPLY NETS
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# RAILS AND STRAPS
# The platform's grid puts a ring on the top metals, which needs a core of 100 um or more. This block has
# Metal1 rails under every row, tied by a few Metal4 straps that run to the die edge and carry the pins.
# Straps on Metal2 left no legal site for the flops.
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.2 -pitch 24.0 -offset 6.0 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}

pdngen
