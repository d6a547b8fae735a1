yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/pfb_sequencer.sv
hierarchy -check -top pfb_sequencer
synth -top pfb_sequencer -flatten

# MAPPING
# The kit has no flop with an asynchronous set, so dfflibmap keeps r_en
# inverted in a reset flop.
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# ro_en and p2_en come from one register, and every output needs a
# driver of its own in the SPICE netlist
insbuf -buf sg13g2_buf_1 A X
setundef -zero
check -assert

stat -liberty $liberty
file mkdir build/rtl
write_verilog -noattr -noexpr build/rtl/pfb_sequencer_cells.v
