# Map the 4-bit ripple adder to one written Liberty
#
# Run as: yosys -c yosys/map_adder.tcl, with EBCOR_LIBERTY, EBCOR_RTL,
# EBCOR_NETLIST and EBCOR_JSON set. Keep TMPDIR short, because ABC can hang on
# a long one.

yosys -import
foreach name {EBCOR_LIBERTY EBCOR_RTL EBCOR_NETLIST EBCOR_JSON} {
  if {![info exists ::env($name)]} {
    error "map_adder.tcl: $name is not set"
  }
}
set liberty $::env(EBCOR_LIBERTY)

# Synthesis and mapping
read_verilog $::env(EBCOR_RTL)
synth -top adder4 -flatten
abc -liberty $liberty
opt_clean -purge

# Every cell must come from the Liberty
stat -liberty $liberty
select -assert-none t:\$_*
write_verilog -noattr -noexpr $::env(EBCOR_NETLIST)

# The JSON is written from the Verilog read back, because write_verilog
# renames the private $abc names to the _NN_ names that OpenSTA reports.
design -reset
read_verilog $::env(EBCOR_NETLIST)
write_json $::env(EBCOR_JSON)
puts "ebcor map_adder done"
