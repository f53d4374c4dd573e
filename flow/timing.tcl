# Routed logic at one corner

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design wessar_logic
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -violators

# Clock to output of every analog pin
foreach port [get_ports {E[*] D[*] SEL[*] ARM[*] SAMPLE CEN}] {
  foreach side {max min} {
    puts "==== port [get_full_name $port] $side"
    report_checks -to $port -path_delay $side -format full_clock_expanded -digits 4
  }
}
