# Read a written SPEF into OpenSTA

# Check the environment
# sta passes no arguments to a script, so the files come in IMTIDE_ variables.
# The caller fails the read on any output line that holds Warning or Error.
foreach name {IMTIDE_LIBERTY IMTIDE_VERILOG IMTIDE_TOP IMTIDE_SPEF IMTIDE_NETS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: read_spef.tcl needs $name in the environment"
    exit 1
  }
}

# Read the cells and the design
foreach library $::env(IMTIDE_LIBERTY) {
  puts "read_spef.tcl: reading Liberty $library"
  read_liberty $library
}
puts "read_spef.tcl: reading Verilog $::env(IMTIDE_VERILOG)"
read_verilog $::env(IMTIDE_VERILOG)
link_design $::env(IMTIDE_TOP)
set_cmd_units -capacitance fF -resistance ohm -time ps

# Read the parasitics with coupling grounded at its written value
puts "read_spef.tcl: reading SPEF $::env(IMTIDE_SPEF)"
read_spef -coupling_reduction_factor 1 $::env(IMTIDE_SPEF)

# Report the annotation and each net
report_parasitic_annotation -report_unannotated
foreach net $::env(IMTIDE_NETS) {
  report_net -digits 6 $net
}
puts "read_spef.tcl: done"
