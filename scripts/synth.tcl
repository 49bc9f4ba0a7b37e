# pump_control to sg13g2_stdcell at the typical Liberty corner; run as yosys -c scripts/synth.tcl
yosys -import
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/pump_control.sv
synth -top pump_control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr -noexpr build/pump_control.v
