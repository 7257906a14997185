# ============================================================================
# encoder_synth.tcl        encoder synthesis to sky130_fd_sc_hd cells
# ============================================================================

yosys -import

set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_slang rtl/atrex_encoder.sv
synth -top atrex_encoder -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert
tee -o build/atrex_encoder.stat stat -liberty $liberty
write_json build/atrex_encoder.json
write_verilog -noattr build/atrex_encoder.v
