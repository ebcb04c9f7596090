set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Paths are relative to the repository root.
yosys read_slang rtl/ledrail_ctrl.sv
yosys synth -top ledrail_ctrl

# MAP TO SG13G2 CELLS
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys stat -liberty $liberty
file mkdir build/ctrl
yosys write_verilog -noattr -noexpr build/ctrl/ledrail_ctrl.v
