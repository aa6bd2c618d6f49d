current_design calib

# CLOCKS
# The fast corner's top band reaches 359.3 MHz at vctrl 0.85 V, and vctrl can
# rise to vdd during a transient, so the VCO domain is timed at 400 MHz.
create_clock -name ref -period 100.0 [get_ports ref]
create_clock -name vco -period 2.5 [get_ports vco]

set ref_period [get_property [get_clocks ref] period]
set vco_period [get_property [get_clocks vco] period]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_output_delay -clock ref -max [expr 0.2 * $ref_period] [all_outputs]
set_output_delay -clock ref -min 0.0 [all_outputs]

# CROSSINGS
# OpenSTA spells a datapath-only bound as set_max_delay -ignore_clock_latency.
# Each crossing keeps it and drops its hold check.

# en is asynchronous and clears both domains. Its input delay only names a
# clock for it, since the bounds below replace that relation.
set_input_delay -clock ref 0.0 [get_ports en]
set_max_delay -ignore_clock_latency $ref_period -from [get_ports en] -to [get_clocks ref]
set_max_delay -ignore_clock_latency $vco_period -from [get_ports en] -to [get_clocks vco]
set_false_path -hold -from [get_ports en]

# n is asynchronous too and reaches only its first sampling stage. The bound
# keeps the skew between its bits small against a reference period.
set n_first_stages [get_pins -of_objects [get_cells {n_meta*}] -filter "direction == input && name == D"]
set_input_delay -clock ref 0.0 [get_ports {n[*]}]
set_max_delay -ignore_clock_latency [expr 0.05 * $ref_period] -from [get_ports {n[*]}] -to $n_first_stages
set_false_path -hold -from [get_ports {n[*]}]

# window and the reference itself into their VCO-domain first stages
set vco_first_stages [get_pins -of_objects [get_cells {window_meta* ref_meta*}] -filter "direction == input && name == D"]
set_max_delay -ignore_clock_latency $vco_period -from [list [get_clocks ref] [get_ports ref]] -to $vco_first_stages
set_false_path -hold -from [list [get_clocks ref] [get_ports ref]] -to $vco_first_stages

# The count is read one reference period after its window closes.
set count_registers [get_cells -regexp {count_(low|high)\[[0-9]\].*}]
set_max_delay -ignore_clock_latency $ref_period -from $count_registers -to [get_clocks ref]
set_false_path -hold -from $count_registers -to [get_clocks ref]

# The watchdog sets the sequencer reset at once, and two reference edges release it.
set watchdog_register [get_cells -regexp {idle_high\[4\].*}]
set_max_delay -ignore_clock_latency $ref_period -from $watchdog_register -to [get_cells {reset_meta* seq_reset*}]
set_false_path -hold -from $watchdog_register -to [get_cells {reset_meta* seq_reset*}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
