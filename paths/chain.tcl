# OpenSTA: the chain's rise and fall paths from in to out, from our Liberty and SPEF, or from an SDF
# The caller sets liberty, verilog, spef, transition (ns), load (pF), digits, sdf_in and sdf_out.

read_liberty $liberty
read_verilog $verilog
link_design chain
read_spef $spef
if {$sdf_in ne ""} {
  read_sdf $sdf_in
}

# the chain's input ramp and output load; side inputs are tied in the netlist, which selects each conditional arc
set_input_transition $transition [get_ports in]
set_load $load [get_ports out]

puts "@@annotation"
report_parasitic_annotation -report_unannotated

foreach edge {rise fall} {
  puts "@@$edge"
  report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] \
    -format full -fields {cap slew input_pin} -digits $digits
}

if {$sdf_out ne ""} {
  write_sdf -digits $digits -no_timestamp -no_version $sdf_out
}
puts "@@done"
