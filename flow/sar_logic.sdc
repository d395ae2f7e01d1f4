# SAR logic constraints

# ORFS reads clk_period by name for synthesis
set clk_period 1666.7
set half_period [expr {$clk_period / 2}]
set decision_time 600

# Conversion clock
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator clock
# clkc is the inverted CLK gated by the conversion enable in comparator_clock_gate. A combinational
# generated clock on the gate's output lets the timer follow CLK through the gate and time the
# comparator's signals against it. Note that clkc at the gate leads the clkc pin by the pin's
# output buffer.
create_generated_clock -name clkc -source [get_ports clk] -combinational -invert \
  [get_pins comparator_clock_gate/Y]

# Enable against CLK at the gate
# The enable may change only while CLK is high, after CLK has risen at A and before it falls there,
# so the gated clock cannot glitch. The timer infers no gating check on a gate that drives no
# register, so both sides are set as data checks.
set_data_check -rise_from [get_pins comparator_clock_gate/A] -to [get_pins comparator_clock_gate/B_N] -hold 0
set_data_check -fall_from [get_pins comparator_clock_gate/A] -to [get_pins comparator_clock_gate/B_N] -setup 0

# A data check is timed as a zero-cycle check, with its hold one period earlier. Move the setup to
# the falling edge after the launch, and the hold back to the launching edge.
set_multicycle_path -setup 1 -through [get_pins comparator_clock_gate/B_N]
set_multicycle_path -hold -1 -through [get_pins comparator_clock_gate/B_N]

# Propagate clocks once the tree exists
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SAMPLE straddles the rising edge that starts a frame and may change up to the falling edge
set_input_delay -clock clk -max $half_period [get_ports sample]
set_input_delay -clock clk -min 0 [get_ports sample]

# TRIM is static. The tester must change it within 100 ns after a rising edge, while the
# comparator is in reset.
set_input_delay -clock clk -max 100 [get_ports {trim[*]}]
set_input_delay -clock clk -min 0 [get_ports {trim[*]}]

# The comparator decides at most 600 ns after clkc rises, and its SR latch holds the decision
# until clkc rises again
set_input_delay -clock clkc -max $decision_time [get_ports cmp]
set_input_delay -clock clkc -min 0 [get_ports cmp]

# RST_N is released asynchronously, with SAMPLE low. Every register then loads its reset value
# at the next edge anyway, so a release close to a CLK edge is harmless. Bound the reset tree
# instead of its recovery, and drop the removal check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Switch words and track drive the bottom-plate drivers, which need the rest of the high phase
# to settle, so they must be valid 50 ns after the rising edge
set_output_delay -clock clk -max [expr {$clk_period - 50}] [get_ports {sw_p[*] sw_n[*] track track_n}]
set_output_delay -clock clk -min 0 [get_ports {sw_p[*] sw_n[*] track track_n}]

# The mode and the trim word must settle 100 ns before the comparator evaluates, and may change
# only once clkc has fallen, while the comparator is held in reset
set_output_delay -clock clkc -max 100 [get_ports {mode trim_word[*]}]
set_output_delay -clock clkc -clock_fall -min 0 -add_delay [get_ports {mode trim_word[*]}]

# clkc leaves the block as a signal timed against CLK. It must rise at the pin in time for the
# comparator to decide before the rising edge that registers the decision.
set_output_delay -clock clk -max $decision_time [get_ports clkc]

# D and DONE must be valid a half period after the rising edge that updates them
set_output_delay -clock clk -max $half_period [get_ports {d[*] done}]
set_output_delay -clock clk -min 0 [get_ports {d[*] done}]

# CMP must reach the pin 100 ns before the rising edge that registers the decision, so that
# the tester can strobe it on that edge
set_output_delay -clock clk -max 100 [get_ports cmp_out]
set_output_delay -clock clk -min 0 [get_ports cmp_out]
