# ============================================================================
# synth_logic.tcl    padtrim_logic to sky130_fd_sc_hd gates
# ============================================================================

yosys -import

set channels $::env(CHANNELS)
set out      $::env(OUT)
set liberty  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_slang -G CHANNELS=$channels rtl/padtrim_logic.sv --top padtrim_logic
hierarchy -top padtrim_logic
synth -top padtrim_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly*
opt_clean -purge

# Tie cells
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out.v

# Bit-wide ports for the SPICE writer
splitnets -ports -format _
write_json $out.json
