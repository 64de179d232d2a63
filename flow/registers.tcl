# Latches and flip-flops of the synthesised clugain_dec

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(SLOW_LIB_FILES)
read_verilog $::env(RESULTS_DIR)/1_2_yosys.v
link_design clugain_dec

puts "latches [llength [all_registers -level_sensitive -cells]]"
puts "flip_flops [llength [all_registers -edge_triggered -cells]]"
