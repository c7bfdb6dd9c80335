yosys -import

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(CONTROL_DIR)

# The cells that the flow's ihp-sg13g2 platform keeps out of mapping stay out here too. The RTL places its own
# gating cells.
set dont_use {}
foreach cell {sg13g2_lgcp_1 sg13g2_slgcp_1 sg13g2_sighold sg13g2_dfrbp_2} {
    lappend dont_use -dont_use $cell
}

# READ
read_liberty -lib $liberty
read_verilog -defer designs/dco/rtl/dco_control.v
hierarchy -check -top dco_control

# SYNTHESIS
synth -top dco_control -flatten
opt_clean -purge

# MAPPING
dfflibmap -liberty $liberty {*}$dont_use
opt
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero

# Single-bit nets leave no assign statement in the netlist, so every net keeps one name through OpenROAD.
# Escaped names lose their dots and brackets, because Icarus takes a dot in an SDF instance name for a level
# of hierarchy and leaves such a cell unannotated.
splitnets
yosys rename -unescape
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# CHECKS
check -assert -mapped
tee -o $out/synth_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $out/dco_control_synth.v
