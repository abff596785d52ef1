# ==============================================================================
# mdll_ctrl.sdc  --  timing constraints of the MDLL logic
# ==============================================================================

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# The reference is timed with its shortest high phase (40% duty at 80 MHz),
# which bounds the paths from the rising edge to the falling-edge hand-over.
set ref_period 12.5
create_clock -name ref_clk -period $ref_period -waveform [list 0 [expr {0.4 * $ref_period}]] [get_ports ref_clk]

# div is the ring divided by 8 and clocks only the Gray counter of its own
# edges. The band search counts it while the ring runs free, up to about
# 1.2 GHz in the fastest band at the preset, so its period is set for a ring
# at 1.6 GHz.
set div_period 5.0
create_clock -name div -period $div_period [get_ports div]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set analog_outputs [get_ports {en band[*] trim[*] inject_en pump_en preset}]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $analog_outputs
set_load 0.010 [get_ports {reg_rdata[*]}]

# ------------------------------------------------------------------------------
# Register port
# ------------------------------------------------------------------------------
set_input_delay  -clock ref_clk -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay  -clock ref_clk -min 0.0 $register_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {reg_rdata[*]}]

# ------------------------------------------------------------------------------
# Controls of the analog blocks
# ------------------------------------------------------------------------------
# inject_en, pump_en and preset change on the falling edge and must settle
# while the reference is low, at least 5 ns at 80 MHz, and 1 ns of that is kept
# for the reference's own path into the ring. The other controls get the same
# bound from the rising edge.
set settle 4.0
set_output_delay -clock ref_clk -max [expr {$ref_period - $settle}] [get_ports {en band[*] trim[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {en band[*] trim[*]}]
set_output_delay -clock ref_clk -clock_fall -max [expr {$ref_period - $settle}] [get_ports {inject_en pump_en preset}]
set_output_delay -clock ref_clk -clock_fall -min 0.0 [get_ports {inject_en pump_en preset}]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# early and wide come from the detector's arbiter, which is metastable at lock,
# and enter through two-flip-flop synchronisers. rst_n is released at any
# time and goes to the reset synchroniser and the div counter. Each keeps a
# bound to its first flip-flop in place of a clocked check.
set async_inputs [get_ports {early wide rst_n}]
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# div to ref_clk crossing
# ------------------------------------------------------------------------------
# Only the Gray count crosses, one bit per div edge, into a two-flip-flop
# synchroniser. Its bits are held within one div period of each other so that
# the synchroniser never samples two changes at once.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks ref_clk]
