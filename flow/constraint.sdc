# wessar logic constraints

current_design wessar_logic

# Clock
set clk_period 2.5
create_clock -name CLK -period $clk_period [get_ports CLK]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers and loads
# The analog loads are the gate estimates of the driven blocks plus 2 fF of wire.
set analog_rise [get_ports {E[*] D[*] SEL[*] ARM[*]}]
set analog_fall [get_ports {SAMPLE CEN}]
set digital_out [get_ports {DOUT[*] DVALID}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports CLK]
set_load 0.015 [get_ports {E[*] SAMPLE}]
set_load 0.010 [get_ports {D[*] SEL[*] ARM[*] CEN}]
set_load 0.010 $digital_out

# Comparator and overlap latch inputs
# The analog side takes CLK at the port, so these budgets count from the port
# edge and leave the tree inside the logic. Q can only change while CLKC is
# high, and CLKC falls 1.69 ns after the edge at ss_cold, so 2.0 ns leaves
# 0.3 ns for the SR latch and the wire. LE and LD are final about 2.2 ns after
# the edge, after the fallback and the latch buffer. The earliest change of
# any of them is CLKC rising, at least 0.25 ns after the edge.
set_input_delay -clock CLK -max 2.0 [get_ports Q]
set_input_delay -clock CLK -max 2.2 [get_ports {LE[*] LD[*]}]
set_input_delay -clock CLK -min 0.25 [get_ports {Q LE[*] LD[*]}]

# The register takes each overlap latch at the end of the clock after its
# evaluation clock, with its strobe low at the edge in between, so LE and LD
# have two clocks to reach it.
set_multicycle_path -setup 2 -from [get_ports {LE[*] LD[*]}]
set_multicycle_path -hold 1 -from [get_ports {LE[*] LD[*]}]

# Reset and phase inputs
set_input_delay -clock CLK -max [expr {0.5 * $clk_period}] [get_ports {RST_N PHASE[*]}]
set_input_delay -clock CLK -min 0 [get_ports {RST_N PHASE[*]}]

# Analog outputs within t_q of 0.7 ns from the CLK port
# SAMPLE and CEN leave falling-edge registers, so their budget counts from the
# falling edge.
set tq_budget 0.7
set_output_delay -clock CLK -max [expr {$clk_period - $tq_budget}] $analog_rise
set_output_delay -clock CLK -min 0 $analog_rise
set_output_delay -clock CLK -clock_fall -max [expr {$clk_period - $tq_budget}] $analog_fall
set_output_delay -clock CLK -clock_fall -min 0 $analog_fall

# Code outputs
set_output_delay -clock CLK -max [expr {0.5 * $clk_period}] $digital_out
set_output_delay -clock CLK -min 0 $digital_out
