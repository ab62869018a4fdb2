# yosys -c flow/synth.tcl: the sequencer mapped on the kit's typical cells
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out [lindex $::argv 0]

yosys read_liberty -lib -ignore_miss_dir -setattr blackbox $lib
yosys read_slang rtl/komet_rx_seq.sv
yosys hierarchy -top komet_rx_seq
yosys synth -top komet_rx_seq
yosys dfflibmap -liberty $lib -dont_use sg13g2_lgcp_1 -dont_use *sdf* -dont_use *slgcp*
yosys abc -liberty $lib -dont_use sg13g2_lgcp_1 -dont_use *sdf* -dont_use *slgcp*
yosys opt_clean
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys stat -liberty $lib
yosys check -assert
yosys write_verilog -noattr -noexpr $out
