set cell_dir [file dirname [file normalize [info script]]]

# The kit rc file builds its paths from PDK, so a shell set up for another
# kit would break it. Pin the name before sourcing.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :$cell_dir
