# Links one hierarchical netlist of this folder and writes it flat, as OpenROAD writes netlists.
# write.sh runs it for each design.
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set design $::env(SOURCESLEW_DESIGN)
read_lef $kit/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $kit/lef/sky130_fd_sc_hd.lef
read_liberty ../../../../lib/sample/sourceslew_hd_sample_tt_025C_1v80.lib
read_verilog $design.v
link_design $design
write_verilog ${design}_flat.v
