# Yosys: brz_sequencer to sky130_fd_sc_hd cells (yosys -c flow/synth.tcl)
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output build/seq/brz_sequencer.v

read_liberty -lib $liberty
read_slang rtl/brz_sequencer.sv --top brz_sequencer
synth -top brz_sequencer -flatten

# cell mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_merge -share_all
opt_clean -purge

# The flops take a constant D. A netlist of cells has no constants, so a tie
# cell drives it.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert -noinit
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec $output
