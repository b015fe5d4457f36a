# Worst path of a routed block at one corner, with the parasitics of its final layout (sta -exit)

foreach lib $::env(STA_LIBERTY) {
  read_liberty $lib
}
read_verilog $::env(STA_NETLIST)
link_design $::env(STA_DESIGN)
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
